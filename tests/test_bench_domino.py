# ============================================================================
# tests/test_bench_domino.py   domino mux2 deck on schematic cells
# ============================================================================
import re

import pytest

from test_bench_drives import TT, schematic_deck
from zisabl import spice

CELLS = ["zisabl_buf_1", "zisabl_buf_4", "zisabl_and2_1", "zisabl_xnor2_1", "zisabl_mux2_1",
         "zisabl_clkdrv_4"]
CYCLES = 13


def domino_run(folder, old=None, new=None):
    deck = schematic_deck("domino_mux2.sp", TT, CELLS, folder)
    if old is not None:
        assert deck.count(old) == 1
        deck = deck.replace(old, new)
    return spice.figures(spice.run(deck, folder, "domino_mux2"))


def test_deck_has_no_mismatch(tmp_path):
    figures = domino_run(tmp_path)
    assert figures["mismatches"] == 0
    delays = [figures[f"a0_delay_{cycle:02d}"] for cycle in range(CYCLES)]
    assert all(300e-12 < seconds < 2500e-12 for seconds in delays)
    assert figures["a0_arrival_ps"] == pytest.approx(max(delays) * 1e12, abs=0.01)


def test_wrong_expected_code_is_counted(tmp_path):
    figures = domino_run(tmp_path, "y_05 != 1", "y_05 != 0")
    assert figures["mismatches"] == 1


def test_rail_missing_from_its_cycle_fails_the_run(tmp_path):
    # the window closes before A0 of cycle 5 arrives, as if neither rail rose
    with pytest.raises(spice.SpiceError):
        domino_run(tmp_path, "rise=1 from=35n to=42n", "rise=1 from=35n to=36n")
    assert re.search(r"a0_rise_05 .*failed", (tmp_path / "domino_mux2.log").read_text())
