# ============================================================================
# Makefile   zisabl library build, tests and sign-off
# ============================================================================
CELLS   ?= zisabl_buf_1 zisabl_buf_2 zisabl_buf_4 zisabl_and2_1 zisabl_and2_2 zisabl_and2_4 \
           zisabl_clkdrv_1 zisabl_clkdrv_2 zisabl_clkdrv_4 \
           zisabl_ao21_1 zisabl_ao21_2 \
           zisabl_xnor2_1 zisabl_xnor2_2 zisabl_xnor2_4 \
           zisabl_mux2_1 zisabl_mux2_2 zisabl_mux2_4
VENV    := .venv
PY      := $(VENV)/bin/python
BUILD   := build
MAGIC   ?= magic
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; set it to the folder that holds the sky130A PDK)
endif
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SOURCES := $(wildcard zisabl/*.py zisabl/cells/*.py zisabl/cells/*.stick) \
           spec/zisabl.toml rules/sky130.toml

.PHONY: all venv schematics layouts mags extracted liberty verilog views test pytest signoff \
        figures trials sizing clean

all: schematics layouts mags liberty verilog

# ---------------------------------------------------------------------------
# Virtual environment
# ---------------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3.11 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# ---------------------------------------------------------------------------
# Schematics, layouts and views
# ---------------------------------------------------------------------------
schematics: $(CELLS:%=$(BUILD)/schematic/%.spice)

$(BUILD)/schematic/%.spice: $(VENV)/.done $(SOURCES)
	$(PY) -m zisabl.netlist --out $(BUILD)/schematic $*

layouts: $(VENV)/.done $(SOURCES)
	$(PY) -m zisabl.build --out $(BUILD) $(CELLS)

mags: layouts
	mkdir -p $(BUILD)/mag
	for cell in $(CELLS); do \
	  (cd $(BUILD)/mag && CELL=$$cell GDS=../gds/$$cell.gds \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../magic/gds2mag.tcl \
	    > $$cell.magic.log 2>&1) || { cat $(BUILD)/mag/$$cell.magic.log; exit 1; }; \
	  test -s $(BUILD)/mag/$$cell.mag || { echo "no $(BUILD)/mag/$$cell.mag"; exit 1; }; \
	done

# ---------------------------------------------------------------------------
# Extraction, characterisation and models
# ---------------------------------------------------------------------------
extracted: schematics layouts
	signoff extract signoff/zisabl.toml $(CELLS)

# The stamps keep `make test` after `make` from characterising twice; the
# views follow from the sources alone, so they are remade when one changes.
liberty: $(BUILD)/lib/.done

# prints its own CPU time for each cell and corner
$(BUILD)/lib/.done: $(VENV)/.done $(SOURCES)
	$(MAKE) --no-print-directory extracted
	$(PY) -m zisabl.characterise --out $(BUILD)/lib $(CELLS)
	touch $@

verilog: $(BUILD)/verilog/.done

$(BUILD)/verilog/.done: $(BUILD)/lib/.done
	rm -f $(BUILD)/verilog/*.v
	$(PY) -m zisabl.verilog --out $(BUILD)/verilog $(BUILD)/lib/zisabl_tt_025C_1v80.lib
	touch $@

# Copy the rebuilt views over the committed ones.
views: layouts liberty verilog
	cp $(CELLS:%=$(BUILD)/lef/%.lef) lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(CELLS:%=$(BUILD)/verilog/%.v) verilog/

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: pytest signoff

# each prints its own CPU time, children included
pytest: $(VENV)/.done
	@bash -c 'TIMEFORMAT="cpu: pytest user %U s, system %S s"; time $(PY) -m pytest -q'

signoff: all
	@bash -c 'TIMEFORMAT="cpu: signoff user %U s, system %S s"; time signoff run signoff/zisabl.toml'

# the datasheet's chart, from the energy benches of the last sign-off run
figures: $(VENV)/.done
	$(PY) -m zisabl.plot --out doc/figures/energy_transitions.svg energy_buf_1 energy_and2_1

# TRIAL_CELLS="xnor2 ao21" runs only those cells' trials; every deck is written
trials: $(VENV)/.done
	$(PY) -m zisabl.trials $(TRIAL_CELLS)

# the frame sizing study of buf and and2; SIZING_CELLS=buf runs one cell
sizing: $(VENV)/.done
	$(PY) -m zisabl.trials --sizing $(SIZING_CELLS)

clean:
	rm -rf $(BUILD)
