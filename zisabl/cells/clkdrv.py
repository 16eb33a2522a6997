# ============================================================================
# zisabl/cells/clkdrv.py   single-rail clock driver
# ============================================================================
import hdl21 as h
import sky130_hdl21

from zisabl.sabl import BODY, DRIVES, FLAVOUR, LENGTH, Device

PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
NETS = ("mid",)

# The first stage stays one finger at every drive, so the input pin is alike
# on every drive and the first stage drives a fanout of 1, 2 or 4.
FIRST_STAGE = 1


def devices(drive):
    return [
        Device("mp_in", "p", "mid", "A", "VPWR", FIRST_STAGE),
        Device("mn_in", "n", "mid", "A", "VGND", FIRST_STAGE),
        Device("mp_out", "p", "Y", "mid", "VPWR", drive),
        Device("mn_out", "n", "Y", "mid", "VGND", drive),
    ]


def function(A):
    return bool(A)


# ----------------------------------------------------------------------------
# Hdl21 generator
# ----------------------------------------------------------------------------
@h.paramclass
class ClkdrvParams:
    name = h.Param(dtype=str, desc="Cell name")
    drive = h.Param(dtype=int, desc="Output stage fingers", default=1)


@h.generator
def Clkdrv(params: ClkdrvParams) -> h.Module:
    if params.drive not in DRIVES:
        raise ValueError(f"drive {params.drive} is not one of {DRIVES}")

    module = h.Module(name=params.name)
    nets = {name: module.add(h.Port(name=name)) for name in PORTS}
    nets.update({name: module.add(h.Signal(name=name)) for name in NETS})

    for device in devices(params.drive):
        kind, vth, family = FLAVOUR[device.kind]
        mos = h.Mos(tp=kind, vth=vth, family=family, w=device.width, l=LENGTH)
        module.add(mos(d=nets[device.drain], g=nets[device.gate], s=nets[device.source],
                       b=nets[BODY[device.kind]]), name=device.name)
    return module


def cell_module(name, drive):
    module = Clkdrv(ClkdrvParams(name=name, drive=drive))

    # Hdl21 names a generated module after its parameters
    module.name = name
    sky130_hdl21.compile(module)
    return module
