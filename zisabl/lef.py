# ============================================================================
# zisabl/lef.py   LEF abstract of a placed cell
# ============================================================================
from pathlib import Path

from zisabl.geometry import GDS_LAYERS, GDS_PINS

PIN_LAYERS = tuple(GDS_PINS)
OBS_LAYERS = ("li1", "met1", "met2")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")
GRID_TOLERANCE = 1e-6


class LefError(ValueError):
    pass


# ============================================================================
# Checks and numbers
# ============================================================================

def _number(value):
    # Rounding can leave -0.0, which would print as -0.000.
    return f"{round(value, 3) + 0.0:.3f}"


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) <= GRID_TOLERANCE


def _check_rect(cell, owner, layer, rect, grid):
    if len(rect) != 4:
        raise LefError(f"{cell}: {owner} on {layer} has a rectangle of {len(rect)} numbers")
    x0, y0, x1, y1 = rect
    if not (x0 < x1 and y0 < y1):
        raise LefError(f"{cell}: {owner} on {layer} has an empty rectangle {rect}")
    for value in rect:
        if not _on_grid(value, grid):
            raise LefError(f"{cell}: {owner} on {layer} is off the {grid} um grid at {value}")


def _check_size(layout, spec):
    if abs(layout.height - spec.height) > GRID_TOLERANCE:
        raise LefError(f"{layout.name}: height {layout.height} is not the row height {spec.height}")
    sites = layout.width / spec.site_width
    if sites < 1 - GRID_TOLERANCE or abs(sites - round(sites)) > GRID_TOLERANCE:
        raise LefError(f"{layout.name}: width {layout.width} is not a whole number of "
                       f"{spec.site_name} sites ({spec.site_width} um)")


def _inside(inner, outer):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


def _drop_contained(rects):
    """Drop every rectangle that lies wholly inside another, keeping the first of equals."""
    kept = []
    for index, rect in enumerate(rects):
        covered = any(_inside(rect, other) and (other != rect or other_index < index)
                      for other_index, other in enumerate(rects) if other_index != index)
        if not covered:
            kept.append(rect)
    return kept


def _by_layer(pairs):
    layers = {}
    for layer, rect in pairs:
        layers.setdefault(layer, []).append(tuple(rect))
    return {layer: _drop_contained(rects) for layer, rects in layers.items()}


def _geometry(layers, indent):
    lines = []
    for layer, rects in layers.items():
        lines.append(f"{indent}LAYER {layer} ;")
        for rect in rects:
            lines.append(f"{indent}  RECT {' '.join(_number(value) for value in rect)} ;")
    return lines


# ============================================================================
# Text
# ============================================================================

def lef_text(layout, spec):
    cell = layout.name
    _check_size(layout, spec)

    # pins
    names = [pin.name for pin in layout.pins]
    for name in names:
        if names.count(name) > 1:
            raise LefError(f"{cell}: pin {name} is listed twice")
    port_rects = {layer: [] for layer in PIN_LAYERS}
    pin_lines = []
    for pin in sorted(layout.pins, key=lambda pin: pin.name):
        if pin.direction not in DIRECTIONS:
            raise LefError(f"{cell}: pin {pin.name} has direction {pin.direction!r}")
        if pin.use not in USES:
            raise LefError(f"{cell}: pin {pin.name} has use {pin.use!r}")
        if not pin.ports:
            raise LefError(f"{cell}: pin {pin.name} has no ports")
        for layer, rect in pin.ports:
            if layer not in PIN_LAYERS:
                raise LefError(f"{cell}: pin {pin.name} has a port on layer {layer!r}")
            _check_rect(cell, f"pin {pin.name}", layer, rect, spec.grid)
            port_rects[layer].append(tuple(rect))
        pin_lines += [f"  PIN {pin.name}",
                      f"    DIRECTION {pin.direction} ;",
                      f"    USE {pin.use} ;"]
        if pin.abutment:
            pin_lines.append("    SHAPE ABUTMENT ;")
        pin_lines.append("    PORT")
        pin_lines += _geometry(_by_layer(pin.ports), "      ")
        pin_lines += ["    END", f"  END {pin.name}"]

    # obstructions
    obstructions = []
    for shape in layout.shapes:
        if shape.layer not in GDS_LAYERS:
            raise LefError(f"{cell}: shape on unknown layer {shape.layer!r}")
        owner = f"shape of net {shape.net}" if shape.net else "shape"
        _check_rect(cell, owner, shape.layer, shape.rect, spec.grid)
        if shape.layer not in OBS_LAYERS:
            continue
        if any(_inside(shape.rect, port) for port in port_rects.get(shape.layer, ())):
            continue
        obstructions.append((shape.layer, shape.rect))
    obstructions.sort(key=lambda pair: OBS_LAYERS.index(pair[0]))

    lines = ["VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {cell}",
             "  CLASS CORE ;",
             f"  FOREIGN {cell} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_number(layout.width)} BY {_number(layout.height)} ;",
             "  SYMMETRY X Y R90 ;",
             f"  SITE {spec.site_name} ;"]
    lines += pin_lines
    if obstructions:
        lines.append("  OBS")
        lines += _geometry(_by_layer(obstructions), "    ")
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(layout, path, spec):
    text = lef_text(layout, spec)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
