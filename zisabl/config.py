# ============================================================================
# zisabl/config.py   specification and rule table loader
# ============================================================================
import tomllib
from dataclasses import dataclass
from pathlib import Path

from zisabl import ROOT

SPEC_PATH = ROOT / "spec" / "zisabl.toml"
RULES_PATH = ROOT / "rules" / "sky130.toml"
DEVICE_SET = "specified"


class ConfigError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: file not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def _get(data, path, key, kind):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ConfigError(f"{path}: missing key '{key}'")
        node = node[part]
    if kind is float and isinstance(node, int) and not isinstance(node, bool):
        node = float(node)
    if kind == "pair":
        ok = (isinstance(node, list) and len(node) == 2
              and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in node)
              and node[0] < node[1])
        if not ok:
            raise ConfigError(f"{path}: key '{key}' must be [low, high] with low < high")
        return (float(node[0]), float(node[1]))
    if kind == "floats":
        ok = (isinstance(node, list) and node
              and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in node))
        if not ok:
            raise ConfigError(f"{path}: key '{key}' must be a list of numbers")
        return [float(v) for v in node]
    if not isinstance(node, kind) or isinstance(node, bool) and kind is not bool:
        raise ConfigError(f"{path}: key '{key}' must be {kind.__name__}")
    return node


@dataclass(frozen=True)
class Band:
    diff: tuple
    contact_y: float
    device: str

    @property
    def width(self):
        return round(self.diff[1] - self.diff[0], 4)


@dataclass(frozen=True)
class Spec:
    site_name: str
    site_width: float
    height: float
    grid: float
    track_pitch: float
    first_track: float
    column_pitch: float
    first_column: float
    rails: dict
    nwell: tuple
    nwell_overhang: float
    nsdm: tuple
    psdm: tuple
    hvtp: tuple
    npc: tuple
    n: Band
    p: Band
    gate_length: float
    row_a_y: float
    row_b_y: float
    tracks: list
    track_width: float
    pin_layer: str
    devices: str = DEVICE_SET
    lvtn: tuple | None = None       # y extent of the lvtn islands, where the set is lvt
    lvtn_edge: float = 0.0          # least distance of an island from a side edge


def load_spec(path=SPEC_PATH, devices=DEVICE_SET):
    """The specification with the bands and implants of one device set."""
    data = _read(path)
    g = lambda key, kind=float: _get(data, path, key, kind)
    sets = g("devices", dict)
    if devices not in sets:
        raise ConfigError(f"{path}: no device set '{devices}' (sets: {', '.join(sets)})")
    d = lambda key, kind=float: g(f"devices.{devices}.{key}", kind)
    lvt = "lvtn" in sets[devices]
    spec = Spec(
        site_name=g("site.name", str),
        site_width=g("site.width"),
        height=g("site.height"),
        grid=g("grid.manufacturing"),
        track_pitch=g("grid.track_pitch"),
        first_track=g("grid.first_track"),
        column_pitch=g("grid.column_pitch"),
        first_column=g("grid.first_column"),
        rails={name: {"y": g(f"rails.{name}.y"),
                      "met1_width": g(f"rails.{name}.met1_width"),
                      "li1_width": g(f"rails.{name}.li1_width")}
               for name in ("VGND", "VPWR")},
        nwell=g("wells.nwell", "pair"),
        nwell_overhang=g("wells.nwell_overhang"),
        nsdm=g("wells.nsdm", "pair"),
        psdm=g("wells.psdm", "pair"),
        hvtp=d("hvtp", "pair"),
        npc=d("npc", "pair"),
        n=Band(d("n_diff", "pair"), d("n_contact_y"), d("n_device", str)),
        p=Band(d("p_diff", "pair"), d("p_contact_y"), d("p_device", str)),
        gate_length=g("gates.length"),
        row_a_y=d("row_a_y"),
        row_b_y=d("row_b_y"),
        tracks=g("tracks.y", "floats"),
        track_width=g("tracks.width"),
        pin_layer=g("pins.layer", str),
        devices=devices,
        lvtn=d("lvtn", "pair") if lvt else None,
        lvtn_edge=d("lvtn_edge") if lvt else 0.0,
    )
    steps = spec.height / spec.track_pitch
    if abs(steps - round(steps)) > 1e-6:
        raise ConfigError(f"{path}: key 'site.height' must be a whole number of track pitches")
    return spec


class Rules:
    """The rule table, looked up by the kit's rule name."""

    def __init__(self, path=RULES_PATH):
        self.path = Path(path)
        data = _read(self.path)
        table = data.get("rules")
        if not isinstance(table, dict):
            raise ConfigError(f"{self.path}: missing key 'rules'")
        self.values = {}
        for name, entry in table.items():
            value = entry.get("value") if isinstance(entry, dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise ConfigError(f"{self.path}: key 'rules.\"{name}\".value' must be a positive number")
            self.values[name] = float(value)

    def __getitem__(self, name):
        if name not in self.values:
            raise ConfigError(f"{self.path}: missing key 'rules.\"{name}\"'")
        return self.values[name]
