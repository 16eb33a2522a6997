# ============================================================================
# zisabl/sabl.py   SABL gate frame and DPDN generator
# ============================================================================
from dataclasses import dataclass

import hdl21 as h
import sky130_hdl21

from zisabl.config import load_spec

# finger widths are the heights of the spec's diffusion bands
_SPEC = load_spec()
NFET = _SPEC.n.device
PFET = _SPEC.p.device
FINGER = {"n": _SPEC.n.width, "p": _SPEC.p.width}
LENGTH = _SPEC.gate_length
DRIVES = (1, 2, 4)

CONTROL = ("CLK", "VGND", "VNB", "VPB", "VPWR")
OUTPUTS = ("Y", "Y_N")
FRAME_NETS = ("sy", "sy_n", "dy", "dy_n", "f")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    fingers: int

    @property
    def width(self):
        return round(self.fingers * FINGER[self.kind], 4)


def port_names(inputs):
    names = []
    for true, complement in dict(inputs).items():
        names += [true, complement]
    return names + list(CONTROL) + list(OUTPUTS)


def frame_devices(drive):
    return [
        Device("mp_pre_sy", "p", "sy", "CLK", "VPWR", 1),
        Device("mp_pre_sy_n", "p", "sy_n", "CLK", "VPWR", 1),
        Device("mp_load_sy", "p", "sy", "sy_n", "VPWR", 1),
        Device("mp_load_sy_n", "p", "sy_n", "sy", "VPWR", 1),
        Device("mn_cross_sy", "n", "sy", "sy_n", "dy", 1),
        Device("mn_cross_sy_n", "n", "sy_n", "sy", "dy_n", 1),
        Device("mn_on", "n", "dy", "VPWR", "dy_n", 1),
        Device("mn_foot", "n", "f", "CLK", "VGND", 2),
        Device("mp_out_y", "p", "Y", "sy", "VPWR", drive),
        Device("mn_out_y", "n", "Y", "sy", "VGND", drive),
        Device("mp_out_y_n", "p", "Y_N", "sy_n", "VPWR", drive),
        Device("mn_out_y_n", "n", "Y_N", "sy_n", "VGND", drive),
    ]


def dpdn_devices(dpdn):
    return [Device(f"mn_dpdn{index}", "n", upper, gate, lower, 1)
            for index, (gate, upper, lower) in enumerate(dpdn, start=1)]


def devices(dpdn, drive):
    return frame_devices(drive) + dpdn_devices(dpdn)


# ----------------------------------------------------------------------------
# Hdl21 generator
# ----------------------------------------------------------------------------
@h.paramclass
class SablParams:
    name = h.Param(dtype=str, desc="Cell name")
    inputs = h.Param(dtype=tuple, desc="Input pairs as (true, complement)")
    dpdn = h.Param(dtype=tuple, desc="DPDN devices as (gate, node, node)")
    drive = h.Param(dtype=int, desc="Output inverter fingers", default=1)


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


FLAVOUR = {"n": mos_flavour(NFET, "n"), "p": mos_flavour(PFET, "p")}
BODY = {"n": "VNB", "p": "VPB"}


def _mos(device):
    kind, vth, family = FLAVOUR[device.kind]
    mos = h.Mos(tp=kind, vth=vth, family=family, w=device.width, l=LENGTH)
    return mos, BODY[device.kind]


@h.generator
def Sabl(params: SablParams) -> h.Module:
    if params.drive not in DRIVES:
        raise ValueError(f"drive {params.drive} is not one of {DRIVES}")

    module = h.Module(name=params.name)
    nets = {}
    for name in port_names(params.inputs):
        nets[name] = module.add(h.Port(name=name))
    for name in FRAME_NETS:
        nets[name] = module.add(h.Signal(name=name))

    # Nets named only by the DPDN are made internal so that a broken
    # network still netlists and is left to the DPDN analysis.
    for device in devices(params.dpdn, params.drive):
        for name in (device.drain, device.gate, device.source):
            if name not in nets:
                nets[name] = module.add(h.Signal(name=name))

    for device in devices(params.dpdn, params.drive):
        mos, body = _mos(device)
        module.add(mos(d=nets[device.drain], g=nets[device.gate],
                       s=nets[device.source], b=nets[body]), name=device.name)
    return module


def cell_module(name, inputs, dpdn, drive):
    params = SablParams(name=name,
                        inputs=tuple(dict(inputs).items()),
                        dpdn=tuple(tuple(device) for device in dpdn),
                        drive=drive)
    module = Sabl(params)

    # Hdl21 names a generated module after its parameters, so the cell
    # name is set back to keep the subckt named as the cell.
    module.name = name
    sky130_hdl21.compile(module)
    return module
