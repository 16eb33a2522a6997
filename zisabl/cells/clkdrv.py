# ============================================================================
# zisabl/cells/clkdrv.py   single-rail clock driver
# ============================================================================
import hdl21 as h
import sky130_hdl21

from zisabl.sabl import DRIVES, Device, mos_of

PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
NETS = ("mid",)
DEVICES = "specified"

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
# (n, p) fingers of each stage at drives 1, 2 and 4. Both stages have three
# pfet fingers per nfet finger, which balances the rise and fall slews of
# the 0.42 um pfet_01v8 against the nfet_01v8_lvt at tt and ss. The first
# stage is doubled at x4, because at one size for every drive x4 was no
# faster than x2 at 30 fF.
STAGES = {
    "first": ((1, 3), (1, 3), (2, 6)),
    "out":   ((1, 3), (2, 6), (4, 12)),
}


def scales(drive):
    """Fold scales of the stick at a drive: (n, p) copies of each stage."""
    if drive not in DRIVES:
        raise ValueError(f"drive {drive} is not one of {DRIVES}")
    return {stage: fingers[DRIVES.index(drive)] for stage, fingers in STAGES.items()}


def devices(drive):
    (first_n, first_p), (out_n, out_p) = scales(drive)["first"], scales(drive)["out"]
    return [
        Device("mp_in", "p", "mid", "A", "VPWR", first_p, DEVICES),
        Device("mn_in", "n", "mid", "A", "VGND", first_n, DEVICES),
        Device("mp_out", "p", "Y", "mid", "VPWR", out_p, DEVICES),
        Device("mn_out", "n", "Y", "mid", "VGND", out_n, DEVICES),
    ]


def function(A):
    return bool(A)


# ----------------------------------------------------------------------------
# Rating
# ----------------------------------------------------------------------------
# A leaf drives the CLK pins of one slice and the wire between them. The
# busiest leaf is CKL, on two mux2, an xnor2, a cswap and a dr2sr. Its wire
# is taken as 200 um of met1 and met2 at 0.12 fF/um, an estimate until the
# tile is routed.
RATING    = 20.0        # fF per unit of drive
LEAF_PINS = 5
LEAF_WIRE = 24.0        # fF


def rated_load(drive):
    """Rated output load in fF."""
    if drive not in DRIVES:
        raise ValueError(f"drive {drive} is not one of {DRIVES}")
    return RATING * drive


def leaf_load(pins, wire):
    """Load of a leaf in fF: its CLK pins and its wire, all in fF."""
    pins = list(pins)
    if not pins:
        raise ValueError("a leaf drives at least one pin")
    if any(value <= 0 for value in pins) or wire < 0:
        raise ValueError("pin loads must be positive and the wire not negative")
    return sum(pins) + wire


def least_drive(load):
    """The smallest drive whose rated load covers `load` fF."""
    for drive in DRIVES:
        if rated_load(drive) >= load:
            return drive
    raise ValueError(f"{load:g} fF is over the rated load of clkdrv_{DRIVES[-1]} "
                     f"({rated_load(DRIVES[-1]):g} fF)")


# ----------------------------------------------------------------------------
# Hdl21 generator
# ----------------------------------------------------------------------------
@h.paramclass
class ClkdrvParams:
    name = h.Param(dtype=str, desc="Cell name")
    drive = h.Param(dtype=int, desc="Drive, 1, 2 or 4", default=1)


@h.generator
def Clkdrv(params: ClkdrvParams) -> h.Module:
    if params.drive not in DRIVES:
        raise ValueError(f"drive {params.drive} is not one of {DRIVES}")

    module = h.Module(name=params.name)
    nets = {name: module.add(h.Port(name=name)) for name in PORTS}
    nets.update({name: module.add(h.Signal(name=name)) for name in NETS})

    for device in devices(params.drive):
        mos, body = mos_of(device)
        module.add(mos(d=nets[device.drain], g=nets[device.gate], s=nets[device.source],
                       b=nets[body]), name=device.name)
    return module


def cell_module(name, drive):
    module = Clkdrv(ClkdrvParams(name=name, drive=drive))

    # Hdl21 names a generated module after its parameters
    module.name = name
    sky130_hdl21.compile(module)
    return module
