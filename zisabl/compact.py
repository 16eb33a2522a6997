# ============================================================================
# zisabl/compact.py   one-dimensional compaction against the rule table
# ============================================================================
import math
from dataclasses import dataclass, field

from zisabl.geometry import Shape

# internal layer pairs: rule name giving their least spacing
SPACING = {
    ("diff", "diff"):             "difftap.3",
    ("poly", "poly"):             "poly.2",
    ("diff", "poly"):             "poly.4",
    ("licon_diff", "poly"):       "licon.11",
    ("diff", "licon_poly"):       "licon.14",
    ("licon_diff", "licon_diff"): "licon.2",
    ("licon_diff", "licon_poly"): "licon.2",
    ("licon_poly", "licon_poly"): "licon.2",
    ("li1", "li1"):               "li.3",
    ("mcon", "mcon"):             "ct.2",
    ("met1", "met1"):             "m1.2",
    ("via", "via"):               "via.2",
    ("met2", "met2"):             "m2.2",
}

# half of the same-layer spacing, kept from the cell edge so any two cells abut
EDGE = {
    "diff": "difftap.3",
    "poly": "poly.2",
    "licon_diff": "licon.2",
    "licon_poly": "licon.2",
    "li1": "li.3",
    "mcon": "ct.2",
    "met1": "m1.2",
    "via": "via.2",
    "met2": "m2.2",
}

# layer pairs that may touch inside one diffusion strip
IN_STRIP = {("diff", "diff"), ("diff", "poly")}

# gate areas that must keep clear of the cell edge, by row
GATES = {"n": "ngate", "p": "pgate"}

LAYERS = {"diff", "poly", "licon_diff", "licon_poly", "li1", "mcon", "met1", "via", "met2"} | set(GATES.values())


class CompactError(Exception):
    pass


@dataclass(frozen=True)
class Rect(Shape):
    row: str | None = None      # diffusion row, n or p

    def moved(self, dx):
        return Rect(self.layer, self.x0 + dx, self.y0, self.x1 + dx, self.y1, self.net, self.row)

    def mirrored(self):
        return Rect(self.layer, -self.x1, self.y0, -self.x0, self.y1, self.net, self.row)


@dataclass
class Element:
    """A column of geometry placed as one piece, relative to its own x = 0."""
    rects: list
    strips: dict = field(default_factory=dict)   # row -> True when the row has diffusion
    name: str = ""
    column_grid: tuple | None = None             # (origin, pitch) an x it must sit on


def spacing_table(rules):
    table = {}
    for (first, second), name in SPACING.items():
        table[(first, second)] = rules[name]
        table[(second, first)] = rules[name]
    return table


def edge_margins(rules, grid, spec=None):
    margins = {layer: snap_up(rules[name] / 2, grid) for layer, name in EDGE.items()}

    # hvtp ends at the edge of a cell that stands alone, and must still
    # enclose every p gate. A plain p gate keeps the same distance from the
    # hvtp of the neighbour (hvtp.4), so both sets use one margin.
    margins[GATES["p"]] = snap_up(rules["hvtp.3"], grid)

    # lvt n gates sit inside an island that keeps its own distance from the edge
    if spec is not None and spec.lvtn is not None:
        margins[GATES["n"]] = snap_up(spec.lvtn_edge + rules["lvtn.4b"], grid)
    return margins


def snap_up(value, grid):
    return math.ceil(round(value / grid, 6)) * grid


def _needed(left, right, space):
    """Least x offset of `right` (at 0) so it clears `left` (placed) by `space`."""
    gap_y = max(left.y0 - right.y1, right.y0 - left.y1)
    if gap_y >= space:
        return -math.inf
    reach = space if gap_y <= 0 else math.sqrt(space * space - gap_y * gap_y)
    return left.x1 + reach - right.x0


def _in_strip(left, right, rows):
    key = (left.layer, right.layer)
    if key not in IN_STRIP and key[::-1] not in IN_STRIP:
        return False
    diff_rows = {rect.row for rect in (left, right) if rect.layer == "diff"}
    return bool(diff_rows) and diff_rows <= rows


def least_offset(placed, element, table, rows=frozenset()):
    """Least x for `element` against rectangles already placed (absolute).

    `rows` holds the rows in which the two share a diffusion strip.
    """
    best = -math.inf
    for left in placed:
        for right in element.rects:
            key = (left.layer, right.layer)
            space = table.get(key)
            if space is None:
                continue
            if rows and _in_strip(left, right, rows):
                continue
            # same-net met1 on one track merges into the wire
            if (key == ("met1", "met1") and left.net is not None and left.net == right.net
                    and min(left.y1, right.y1) > max(left.y0, right.y0)):
                continue
            best = max(best, _needed(left, right, space))
    return best


def _validate(elements):
    for element in elements:
        for rect in element.rects:
            if rect.layer not in LAYERS:
                raise CompactError(f"{element.name}: unknown layer '{rect.layer}'")
            if not (rect.x0 < rect.x1 and rect.y0 < rect.y1):
                raise CompactError(f"{element.name}: empty rectangle on {rect.layer}")


def place(elements, table, margins, grid, start=0.0, fixed=()):
    """Place elements left to right from `start`, each at its least legal x.

    The first elements may already have `fixed` positions. Consecutive
    elements that both have diffusion in a row share a strip there and may
    touch on the strip's layers. Returns the positions of all elements.
    """
    _validate(elements)
    positions = list(fixed)
    for index in range(len(positions), len(elements)):
        element = elements[index]
        x = positions[-1] if positions else start
        for rect in element.rects:
            margin = margins.get(rect.layer)
            if margin is not None:
                x = max(x, margin - rect.x0)
        for other_index, other in enumerate(elements[:index]):
            rows = shared_rows(elements, other_index, index)
            rects = [rect.moved(positions[other_index]) for rect in other.rects]
            x = max(x, least_offset(rects, element, table, rows))
        x = snap_up(x, grid)
        if element.column_grid:
            origin, pitch = element.column_grid
            x = round(origin + snap_up(x - origin, pitch), 6)
        positions.append(x)
    return positions


def pull_right(elements, positions, first, table, grid):
    """Move each contact that starts a strip right, up to the element after it.

    Only elements from `first` on move. A contact left of a gate that sits on
    the column grid would otherwise keep the slack as diffusion of its net.
    Returns new positions.
    """
    positions = list(positions)
    for index in range(len(elements) - 2, max(first, 1) - 1, -1):
        element = elements[index]
        rows = [row for row, state in element.strips.items() if state is True]
        if not rows or element.column_grid or any(rect.layer == "poly" for rect in element.rects):
            continue
        if any(elements[index - 1].strips.get(row) is True for row in rows):
            continue
        most = math.inf
        for later in range(index + 1, len(elements)):
            shared = shared_rows(elements, index, later)
            needed = least_offset(list(element.rects), elements[later], table, shared)
            most = min(most, positions[later] - needed)
        if math.isinf(most):
            continue
        most = math.floor(round(most / grid, 6)) * grid
        if most > positions[index] + 1e-9:
            positions[index] = round(most, 6)
    return positions


def shared_rows(elements, first, second):
    """Rows in which elements `first` < `second` lie in one diffusion strip."""
    rows = set()
    for row in ("n", "p"):
        if elements[first].strips.get(row) is not True:
            continue
        if elements[second].strips.get(row) is not True:
            continue
        between = [elements[k].strips.get(row) for k in range(first + 1, second)]
        # a row with None is transparent (a twist); False breaks the strip
        if all(state is not False for state in between):
            rows.add(row)
    return frozenset(rows)


def violations(elements, positions, table, margins=None):
    """Pairs of placed rectangles closer than their rule, as text."""
    _validate(elements)
    found = []
    for second in range(len(elements)):
        for rect in elements[second].rects:
            margin = (margins or {}).get(rect.layer)
            if margin is not None and rect.x0 + positions[second] < margin - 1e-9:
                found.append(f"{elements[second].name}: {rect.layer} within {margin} of the edge")
        for first in range(second):
            rows = shared_rows(elements, first, second)
            for left in elements[first].rects:
                left = left.moved(positions[first])
                for right in elements[second].rects:
                    right = right.moved(positions[second])
                    if least_offset([left], Element([right.moved(-positions[second])]), table, rows) \
                            > positions[second] + 1e-9:
                        found.append(f"{elements[first].name} {left.layer} to "
                                     f"{elements[second].name} {right.layer}")
    return found
