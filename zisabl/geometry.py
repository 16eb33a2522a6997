# ============================================================================
# zisabl/geometry.py   placed shapes of a cell
# ============================================================================
from dataclasses import dataclass, field

# layer name: (GDS layer, datatype)
GDS_LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "hvtp":   (78, 44),
    "lvtn":   (125, 44),
    "prbnd":  (235, 4),
}

# pin and label purposes for each conducting layer
GDS_PINS = {
    "li1":   {"pin": (67, 16), "label": (67, 5)},
    "met1":  {"pin": (68, 16), "label": (68, 5)},
    "nwell": {"pin": (64, 16), "label": (64, 5)},
    "pwell": {"pin": (122, 16), "label": (64, 59)},
}


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    @property
    def rect(self):
        return (self.x0, self.y0, self.x1, self.y1)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # INPUT, OUTPUT or INOUT
    use: str                # SIGNAL, POWER or GROUND
    ports: tuple            # (layer, (x0, y0, x1, y1)) pairs, layer li1, met1, nwell or pwell
    label: tuple            # (layer, x, y) of the text label
    abutment: bool = False  # a rail shared with the neighbours


@dataclass
class CellLayout:
    name: str
    width: float
    height: float
    ports: list                         # schematic port order
    pins: list = field(default_factory=list)
    shapes: list = field(default_factory=list)

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]
