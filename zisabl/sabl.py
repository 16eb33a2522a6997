# ============================================================================
# zisabl/sabl.py   SABL gate frame and DPDN generator
# ============================================================================
from dataclasses import dataclass

import hdl21 as h
import sky130_hdl21

from zisabl.config import load_spec

DEVICE_SETS = ("specified", "hd")
SPECS = {name: load_spec(devices=name) for name in DEVICE_SETS}
LENGTH = SPECS["hd"].gate_length
DRIVES = (1, 2, 4)

# device names and finger widths of each set, the heights of its bands
DEVICE_NAMES = {name: {"n": spec.n.device, "p": spec.p.device} for name, spec in SPECS.items()}
FINGERS = {name: {"n": spec.n.width, "p": spec.p.width} for name, spec in SPECS.items()}

# the hd set, which the clock driver and the input drivers of the benches use
NFET = DEVICE_NAMES["hd"]["n"]
PFET = DEVICE_NAMES["hd"]["p"]
FINGER = FINGERS["hd"]

CONTROL = ("CLK", "VGND", "VNB", "VPB", "VPWR")
OUTPUTS = ("Y", "Y_N")
FRAME_NETS = ("sy", "sy_n", "dy", "dy_n", "f")
RAILS = ("VPWR", "VGND")


@dataclass(frozen=True)
class Sizing:
    """Fingers of each frame role at drives 1, 2 and 4.

    sense sizes the cross-coupled nfets, and dpdn each DPDN device and each
    half of the footer (as sense where it is not given). The always-on
    device is one finger at every drive.
    """
    name: str
    out_n: tuple
    out_p: tuple
    sense: tuple
    precharge: tuple
    load: tuple
    dpdn: tuple | None = None

    def fingers(self, role, drive):
        if drive not in DRIVES:
            raise ValueError(f"drive {drive} is not one of {DRIVES}")
        if role == "dpdn" and self.dpdn is None:
            role = "sense"
        return getattr(self, role)[DRIVES.index(drive)]


SIZINGS = {
    sizing.name: sizing for sizing in (
        # the first frame: only the output inverters grow
        Sizing("hd",       (1, 2, 4), (1, 2, 4),  (1, 1, 1), (1, 1, 1), (1, 1, 1)),
        # the sense amplifier grows with the drive, output pfet at twice the nfet
        Sizing("scaled",   (1, 2, 4), (2, 4, 8),  (1, 2, 4), (1, 2, 4), (1, 2, 4)),
        # a DPDN drawn in the tail stays one finger with a two-finger footer,
        # and x4 keeps to the width that a tap at each side reaches (LU.2)
        Sizing("tail",     (1, 2, 4), (2, 4, 6),  (1, 2, 2), (1, 2, 2), (1, 2, 2), (1, 1, 1)),
    )
}

# stick fold scales: the roles of the n row and the p row
SCALES = {"out": ("out_n", "out_p"), "sense": ("sense", "precharge")}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    fingers: int
    devices: str = "hd"

    @property
    def width(self):
        return round(self.fingers * FINGERS[self.devices][self.kind], 4)


def port_names(inputs):
    names = []
    for true, complement in dict(inputs).items():
        names += [true, complement]
    return names + list(CONTROL) + list(OUTPUTS)


def frame_devices(drive, sizing="hd", devices="hd"):
    size = SIZINGS[sizing]
    fingers = lambda role: size.fingers(role, drive)
    table = [
        ("mp_pre_sy", "p", "sy", "CLK", "VPWR", fingers("precharge")),
        ("mp_pre_sy_n", "p", "sy_n", "CLK", "VPWR", fingers("precharge")),
        ("mp_load_sy", "p", "sy", "sy_n", "VPWR", fingers("load")),
        ("mp_load_sy_n", "p", "sy_n", "sy", "VPWR", fingers("load")),
        ("mn_cross_sy", "n", "sy", "sy_n", "dy", fingers("sense")),
        ("mn_cross_sy_n", "n", "sy_n", "sy", "dy_n", fingers("sense")),
        ("mn_on", "n", "dy", "VPWR", "dy_n", 1),
        ("mn_foot", "n", "f", "CLK", "VGND", 2 * fingers("dpdn")),
        ("mp_out_y", "p", "Y", "sy", "VPWR", fingers("out_p")),
        ("mn_out_y", "n", "Y", "sy", "VGND", fingers("out_n")),
        ("mp_out_y_n", "p", "Y_N", "sy_n", "VPWR", fingers("out_p")),
        ("mn_out_y_n", "n", "Y_N", "sy_n", "VGND", fingers("out_n")),
    ]
    return [Device(*row, devices) for row in table]


def dpdn_devices(dpdn, drive=1, sizing="hd", devices="hd"):
    fingers = SIZINGS[sizing].fingers("dpdn", drive)
    return [Device(f"mn_dpdn{index}", "n", upper, gate, lower, fingers, devices)
            for index, (gate, upper, lower) in enumerate(dpdn, start=1)]


def internal_nodes(dpdn):
    """DPDN nodes other than the top nodes, the footer node and the rails, in order of use."""
    found = []
    for _, upper, lower in dpdn:
        for node in (upper, lower):
            if node not in FRAME_NETS + RAILS and node not in found:
                found.append(node)
    return found


def precharged_nodes(dpdn):
    """DPDN nodes that a CLK pfet resets to VPWR: none, or the top and internal nodes."""
    internal = internal_nodes(dpdn)
    return ["dy", "dy_n"] + internal if internal else []


def precharge_devices(dpdn, devices="hd"):
    # An internal node left floating while CLK is low meets a top node below
    # its level when an early rail joins them, and the sense node that dips
    # can then win against a late deciding rail. Top nodes that charge only
    # through the cross-coupled pair keep drifting after the clock rises, so
    # a late rail's delay would hang on the precharge time and the previous
    # code. One finger resets each of them to VPWR.
    return [Device(f"mp_pre_{node}", "p", node, "CLK", "VPWR", 1, devices)
            for node in precharged_nodes(dpdn)]


def devices(dpdn, drive, sizing="hd", device_set="hd"):
    return (frame_devices(drive, sizing, device_set) + dpdn_devices(dpdn, drive, sizing, device_set)
            + precharge_devices(dpdn, device_set))


# ----------------------------------------------------------------------------
# Hdl21 generator
# ----------------------------------------------------------------------------
@h.paramclass
class SablParams:
    name = h.Param(dtype=str, desc="Cell name")
    inputs = h.Param(dtype=tuple, desc="Input pairs as (true, complement)")
    dpdn = h.Param(dtype=tuple, desc="DPDN devices as (gate, node, node)")
    drive = h.Param(dtype=int, desc="Drive, 1, 2 or 4", default=1)
    sizing = h.Param(dtype=str, desc="Frame sizing, a key of SIZINGS", default="hd")
    devices = h.Param(dtype=str, desc="Device set, one of DEVICE_SETS", default="hd")


def mos_flavour(name, kind):
    """Hdl21 type, threshold and family of the kit device called `name`."""
    wanted = {"n": h.MosType.NMOS, "p": h.MosType.PMOS}[kind]
    for key, module in sky130_hdl21.xtors.items():
        if module.name != name:
            continue
        flavour = {type(part): part for part in key[1:]}
        if flavour.get(h.MosType) != wanted:
            raise ValueError(f"{name} is not a {kind}fet")
        return flavour[h.MosType], flavour[h.MosVth], flavour[h.MosFamily]
    raise ValueError(f"{name} is not a MOS device of sky130_hdl21")


FLAVOURS = {name: {kind: mos_flavour(device, kind) for kind, device in names.items()}
            for name, names in DEVICE_NAMES.items()}
FLAVOUR = FLAVOURS["hd"]
BODY = {"n": "VNB", "p": "VPB"}


def mos_of(device):
    kind, vth, family = FLAVOURS[device.devices][device.kind]
    mos = h.Mos(tp=kind, vth=vth, family=family, w=device.width, l=LENGTH)
    return mos, BODY[device.kind]


@h.generator
def Sabl(params: SablParams) -> h.Module:
    if params.drive not in DRIVES:
        raise ValueError(f"drive {params.drive} is not one of {DRIVES}")
    if params.sizing not in SIZINGS:
        raise ValueError(f"sizing '{params.sizing}' is not one of {', '.join(SIZINGS)}")
    if params.devices not in DEVICE_SETS:
        raise ValueError(f"device set '{params.devices}' is not one of {', '.join(DEVICE_SETS)}")

    module = h.Module(name=params.name)
    nets = {}
    for name in port_names(params.inputs):
        nets[name] = module.add(h.Port(name=name))
    for name in FRAME_NETS:
        nets[name] = module.add(h.Signal(name=name))

    # Nets named only by the DPDN are made internal so that a broken
    # network still netlists and is left to the DPDN analysis.
    cell_devices = devices(params.dpdn, params.drive, params.sizing, params.devices)
    for device in cell_devices:
        for name in (device.drain, device.gate, device.source):
            if name not in nets:
                nets[name] = module.add(h.Signal(name=name))

    for device in cell_devices:
        mos, body = mos_of(device)
        module.add(mos(d=nets[device.drain], g=nets[device.gate],
                       s=nets[device.source], b=nets[body]), name=device.name)
    return module


def frame_of(source):
    """The sizing and device set that a cells module names, the first frame's by default."""
    return getattr(source, "SIZING", "hd"), getattr(source, "DEVICES", "hd")


def cell_module(name, inputs, dpdn, drive, sizing="hd", devices="hd"):
    params = SablParams(name=name,
                        inputs=tuple(dict(inputs).items()),
                        dpdn=tuple(tuple(device) for device in dpdn),
                        drive=drive, sizing=sizing, devices=devices)
    module = Sabl(params)

    # Hdl21 names a generated module after its parameters, so the cell
    # name is set back to keep the subckt named as the cell.
    module.name = name
    sky130_hdl21.compile(module)
    return module
