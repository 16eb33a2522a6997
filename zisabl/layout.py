# ============================================================================
# zisabl/layout.py   sticks to placed geometry and GDS
# ============================================================================
import math
from dataclasses import dataclass, field

from zisabl.compact import (GATES, Element, Rect, edge_margins, least_offset, place,
                            pull_right, shared_rows, snap_up, spacing_table, violations)
from zisabl.geometry import GDS_LAYERS, GDS_PINS, CellLayout, Pin, Shape
from zisabl.sticks import RAILS, Twist

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
GDS_OF = dict(GDS_LAYERS, licon_diff=GDS_LAYERS["licon"], licon_poly=GDS_LAYERS["licon"])


class LayoutError(Exception):
    pass


@dataclass
class Content:
    """One side's drawing of a column, relative to x = 0."""
    rects: list = field(default_factory=list)
    anchors: list = field(default_factory=list)     # (net, track, x)
    pads: dict = field(default_factory=dict)        # (net, track) -> rects dropped if the track is lone
    rows: dict = field(default_factory=dict)        # row -> Item or None
    problems: list = field(default_factory=list)
    twisted: bool = False                           # a twist is drawn over this column


class Drawer:
    def __init__(self, spec, rules):
        self.spec = spec
        self.rules = rules
        self.half_licon = rules["licon.1"] / 2
        self.diff_half = self.half_licon + rules["licon.5c"]
        self.gate_half = spec.gate_length / 2
        self.pad_half_x = self.half_licon + rules["licon.8a"]
        self.pad_half_y = self.half_licon + rules["licon.8"]
        self.li_cap = rules["li.5"]
        self.mcon_half = rules["ct.1"] / 2
        self.met_half_x = self.mcon_half + rules["m1.5"]
        self.met_half_y = self.mcon_half + rules["m1.4"]
        self.endcap = rules["poly.8"]
        self.bands = {"n": spec.n, "p": spec.p}
        self.pad_rows = {"n": spec.row_a_y, "p": spec.row_b_y}
        self.rail_y = {net: spec.rails[net]["y"] for net in ("VGND", "VPWR")}

    # -----------------------------------------------------------------------
    # Column content
    # -----------------------------------------------------------------------
    def track_y(self, track):
        return self.spec.tracks[track - 1]

    def _join(self, content, net, tracks, span):
        """Stretch a li1 span to reach tracks and rails, dropping mcons on the tracks."""
        low, high = span
        if net in RAILS.values():
            rail = self.rail_y[net]
            low, high = min(low, rail), max(high, rail)
        for track in tracks:
            y = self.track_y(track)
            low = min(low, y - self.mcon_half)
            high = max(high, y + self.mcon_half)
            pad = [Rect("mcon", -self.mcon_half, y - self.mcon_half, self.mcon_half, y + self.mcon_half, net),
                   Rect("met1", -self.met_half_x, y - self.met_half_y, self.met_half_x, y + self.met_half_y, net)]
            content.pads.setdefault((net, track), []).extend(pad)
            content.anchors.append((net, track, 0.0))
        return (low, high)

    def content(self, n_item, p_item, line):
        content = Content(rows={"n": n_item, "p": p_item})
        spans = []                                          # (net, low, high)
        shared = (n_item is not None and p_item is not None and n_item.kind == p_item.kind == "g"
                  and n_item.net == p_item.net)
        if n_item is not None and p_item is not None and n_item.kind == p_item.kind == "g" \
                and not shared:
            problem = split_gate_problem(self.spec, self.rules, line)
            if problem:
                content.problems.append(problem)

        for row, item in (("n", n_item), ("p", p_item)):
            if item is None:
                continue
            band = self.bands[row]
            if item.kind == "c":
                y = band.contact_y
                content.rects.append(Rect("diff", -self.diff_half, band.diff[0], self.diff_half, band.diff[1],
                                          item.net, row))
                content.rects.append(Rect("licon_diff", -self.half_licon, y - self.half_licon,
                                          self.half_licon, y + self.half_licon, item.net))
                span = (y - self.half_licon - self.li_cap, y + self.half_licon + self.li_cap)
                spans.append((item.net,) + self._join(content, item.net, item.tracks, span))
                continue

            content.rects.append(Rect("diff", -self.gate_half, band.diff[0], self.gate_half, band.diff[1],
                                      None, row))
            if row in GATES:
                content.rects.append(Rect(GATES[row], -self.gate_half, band.diff[0], self.gate_half,
                                          band.diff[1], None, row))
            if shared and row == "p":
                continue
            pad_row = row
            if shared:
                tracks = n_item.tracks + p_item.tracks
                pad_row = "n" if n_item.tracks or (not p_item.tracks and item.net != "VPWR") else "p"
            else:
                tracks = item.tracks
                # a tied gate takes the pad row nearer its rail
                if item.net in RAILS.values():
                    pad_row = "p" if item.net == "VPWR" else "n"
            pad_y = self.pad_rows[pad_row]
            low = self.spec.n.diff[0] - self.endcap if (shared or row == "n") else pad_y
            high = self.spec.p.diff[1] + self.endcap if (shared or row == "p") else pad_y
            content.rects.append(Rect("poly", -self.gate_half, low, self.gate_half, high, item.net))
            content.rects.append(Rect("poly", -self.pad_half_x, pad_y - self.pad_half_y,
                                      self.pad_half_x, pad_y + self.pad_half_y, item.net))
            content.rects.append(Rect("licon_poly", -self.half_licon, pad_y - self.half_licon,
                                      self.half_licon, pad_y + self.half_licon, item.net))
            span = (pad_y - self.half_licon - self.li_cap, pad_y + self.half_licon + self.li_cap)
            spans.append((item.net,) + self._join(content, item.net, tracks, span))

        # li1 of one column: same net joins, other nets must clear
        merged = {}
        for net, low, high in spans:
            if net in merged:
                low, high = min(low, merged[net][0]), max(high, merged[net][1])
            merged[net] = (low, high)
        space = self.rules["li.3"]
        names = list(merged)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                a, b = merged[first], merged[second]
                if max(a[0], b[0]) - min(a[1], b[1]) < space - 1e-9:
                    content.problems.append(f"line {line}: li1 of {first} and {second} clash in one column")
        for net, (low, high) in merged.items():
            content.rects.append(Rect("li1", -self.half_licon, low, self.half_licon, high, net))

        # met1 pads of one column on neighbouring tracks
        tracks_used = sorted({(track, net) for net, track, _ in content.anchors})
        for (track_a, net_a), (track_b, net_b) in zip(tracks_used, tracks_used[1:]):
            if track_a == track_b and net_a != net_b:
                content.problems.append(f"line {line}: {net_a} and {net_b} share track {track_a} in one column")
            if track_b - track_a == 1:
                content.problems.append(f"line {line}: pads on neighbouring tracks {track_a} and {track_b}")
        for rects in content.pads.values():
            content.rects.extend(rects)
        return content

    def twist(self, twist):
        """Exchange two nets between two tracks at the centre line."""
        content = Content(rows={})
        y_a, y_b = self.track_y(twist.track_a), self.track_y(twist.track_b)
        low, high = min(y_a, y_b), max(y_a, y_b)
        wire = self.spec.track_width / 2
        offset = snap_up(self.met_half_x + self.rules["m1.2"] + wire, self.spec.grid)

        # first net stays on met1 and steps between the tracks
        content.rects.append(Rect("met1", -wire, low - wire, wire, high + wire, twist.first))
        content.anchors += [(twist.first, twist.track_a, 0.0), (twist.first, twist.track_b, 0.0)]

        if twist.hop == "met2":
            self._hop_met2(content, twist, wire)
            return content

        # second net passes under it on li1
        for x, track in ((-offset, twist.track_b), (offset, twist.track_a)):
            y = self.track_y(track)
            content.rects.append(Rect("mcon", x - self.mcon_half, y - self.mcon_half,
                                      x + self.mcon_half, y + self.mcon_half, twist.second))
            content.rects.append(Rect("met1", x - self.met_half_x, y - self.met_half_y,
                                      x + self.met_half_x, y + self.met_half_y, twist.second))
            content.anchors.append((twist.second, track, x))
        y_b_li = self.track_y(twist.track_b)
        y_a_li = self.track_y(twist.track_a)
        content.rects.append(Rect("li1", -offset - self.half_licon, min(y_a_li, y_b_li) - self.half_licon,
                                  -offset + self.half_licon, max(y_a_li, y_b_li) + self.half_licon,
                                  twist.second))
        content.rects.append(Rect("li1", -offset - self.half_licon, y_a_li - self.half_licon,
                                  offset + self.half_licon, y_a_li + self.half_licon, twist.second))
        return content


    def _hop_met2(self, content, twist, wire):
        """The second net passes over the first on met2, between two vias."""
        rules = self.rules
        via_half = rules["via.1a"] / 2
        pad_x = via_half + rules["via.5a"]
        pad_y = via_half + rules["via.4a"]
        top_x = via_half + rules["m2.5"]
        top_y = via_half + rules["m2.4"]
        offset = snap_up(wire + rules["m1.2"] + pad_x, self.spec.grid)
        y_a, y_b = self.track_y(twist.track_a), self.track_y(twist.track_b)
        net = twist.second
        for x, y, track in ((-offset, y_b, twist.track_b), (offset, y_a, twist.track_a)):
            content.rects.append(Rect("via", x - via_half, y - via_half, x + via_half, y + via_half, net))
            content.rects.append(Rect("met1", x - pad_x, y - pad_y, x + pad_x, y + pad_y, net))
            content.rects.append(Rect("met2", x - top_x, y - top_y, x + top_x, y + top_y, net))
            content.anchors.append((net, track, x))

        half = self.spec.track_width / 2

        content.rects.append(Rect("met2", -offset, y_b - half, 0.0 + half, y_b + half, net))
        content.rects.append(Rect("met2", -half, min(y_a, y_b) - half, half, max(y_a, y_b) + half, net))
        content.rects.append(Rect("met2", -half, y_a - half, offset, y_a + half, net))


# ---------------------------------------------------------------------------
# Vertical plan
# ---------------------------------------------------------------------------
def band_problems(spec, rules):
    """Check the spec's bands and rows against the rule table, as text."""
    half = rules["licon.1"] / 2
    pad_met = rules["ct.1"] / 2 + rules["m1.4"]
    n_low, n_high = spec.n.diff
    p_low, p_high = spec.p.diff
    rail = spec.rails["VGND"]["met1_width"] / 2
    checks = [
        ("licon.14", (spec.row_a_y - half) - n_high),
        ("licon.9 + psd.5a", p_low - (spec.row_b_y + half), rules["licon.9"] + rules["psd.5a"]),
        ("poly.2 to the row below", 2 * (n_low - rules["poly.8"]), rules["poly.2"]),
        ("poly.2 to the row above", 2 * (spec.height - p_high - rules["poly.8"]), rules["poly.2"]),
        ("difftap.8", p_low - spec.nwell[0]),
        ("difftap.9", spec.nwell[0] - n_high),
        ("nsd.5a", spec.nsdm[1] - n_high),
        ("psd.5a", p_low - spec.psdm[0]),
        ("licon.15 below", (spec.row_a_y - half) - spec.npc[0]),
        ("licon.15 above", spec.npc[1] - (spec.row_b_y + half)),
        ("npc.4 below", spec.npc[0] - n_high),
        ("npc.4 above", p_low - spec.npc[1]),
        ("hvtp.1", spec.hvtp[1] - spec.hvtp[0]),
        ("licon.5a in n diff", min(spec.n.contact_y - half - n_low, n_high - spec.n.contact_y - half)),
        ("licon.5a in p diff", min(spec.p.contact_y - half - p_low, p_high - spec.p.contact_y - half)),
        ("m1.2 to the rails", min(spec.tracks) - pad_met - rail, rules["m1.2"]),
        ("m1.2 to the top rail", spec.height - rail - max(spec.tracks) - pad_met, rules["m1.2"]),
    ]
    if spec.hvtp[0] <= p_low:
        # hvtp over the p row encloses every p gate
        checks += [("hvtp.3 below", p_low - spec.hvtp[0]),
                   ("hvtp.3 above", spec.hvtp[1] - p_high)]
    else:
        # hvtp is a band above plain p gates
        checks += [("hvtp.4", spec.hvtp[0] - p_high)]
    if spec.lvtn is not None:
        low, high = spec.lvtn
        checks += [
            ("lvtn.1", high - low),
            ("lvtn.2 to the row below", 2 * low, rules["lvtn.2"]),
            ("lvtn.4b below", n_low - low),
            ("lvtn.4b above", high - n_high),
            ("lvtn.3b", p_low - high),
            ("lvtn.2 to the side edges", 2 * spec.lvtn_edge, rules["lvtn.2"]),
        ]
    found = []
    for check in checks:
        name, value = check[0], check[1]
        limit = check[2] if len(check) > 2 else rules[name.split()[0]]
        if value < limit - 1e-9:
            found.append(f"spec: {name} is {value:.3f}, below {limit:.3f}")
    return found


def split_gate_problem(spec, rules, line):
    """A column with a different gate in each row needs both pad rows apart."""
    pad = rules["licon.1"] / 2 + rules["licon.8"]
    li = rules["licon.1"] / 2 + rules["li.5"]
    for name, gap, limit in (("poly.2", (spec.row_b_y - pad) - (spec.row_a_y + pad), rules["poly.2"]),
                             ("li.3", (spec.row_b_y - li) - (spec.row_a_y + li), rules["li.3"])):
        if gap < limit - 1e-9:
            return (f"line {line}: a different gate in each row needs the gate rows "
                    f"{name} apart, and they are {gap:.3f} apart")
    return None


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
@dataclass
class Placed:
    x: float
    content: Content
    mirrored: bool = False

    def rects(self):
        for rect in self.content.rects:
            yield (rect.mirrored() if self.mirrored else rect).moved(self.x)

    def anchors(self):
        for net, track, dx in self.content.anchors:
            yield net, track, self.x + (-dx if self.mirrored else dx)


def _strip_state(left, right):
    """A half column's row is part of a strip only where both sides draw it."""
    states = {}
    for row in ("n", "p"):
        states[row] = left.rows.get(row) is not None and right.rows.get(row) is not None
    return states


def build(stick, spec, rules, drive=1, scales=None):
    """Compact a stick at a drive into a CellLayout; problems found go into layout.problems."""
    stick = stick.at_drive(drive, scales)
    drawer = Drawer(spec, rules)
    pins = {port for port in stick.ports if port not in SUPPLIES}

    def pin_grid(*contents, copy=0):
        """Columns that carry a pin sit on the met2 column grid.

        Only the first copy of a scaled fold does, because its wire on a
        track joins the others and the pin needs one access on the grid.
        """
        if copy:
            return None
        for content in contents:
            if any(item is not None and item.net in pins for item in content.rows.values()):
                return (spec.first_column, spec.column_pitch)
        return None

    table = spacing_table(rules)
    margins = edge_margins(rules, spec.grid, spec)
    problems = band_problems(spec, rules)

    # half columns: left and right drawings
    halves = []
    for column in stick.half:
        left_n, left_p = (column.n, column.p) if column.side != "right" else (None, None)
        if column.side == "both":
            right_n = column.n.renamed(stick.pairs) if column.n else None
            right_p = column.p.renamed(stick.pairs) if column.p else None
        elif column.side == "right":
            right_n, right_p = column.n, column.p
        elif column.side == "split":
            right_n, right_p = column.right_n, column.right_p
        else:
            right_n = right_p = None
        left = drawer.content(left_n, left_p, column.line)
        right = drawer.content(right_n, right_p, column.line)
        problems += left.problems + right.problems
        union = left.rects + [rect.mirrored() for rect in right.rects]
        element = Element(union, _strip_state(left, right), f"line {column.line}",
                          pin_grid(left, right, copy=column.copy))
        halves.append((left, right, element))

    # A twist that follows a column is drawn over that column and placed
    # with it as one element, so the crossing sits on the column's axis.
    centre = []
    for element in stick.centre:
        if isinstance(element, Twist):
            content = drawer.twist(element)
            if centre and centre[-1][0].rows:
                # the column's element holds the same list of rectangles
                column = centre[-1][0]
                column.rects += content.rects
                column.anchors += content.anchors
                column.twisted = True
                continue
            centre.append((content, Element(content.rects, {"n": None, "p": None}, f"line {element.line}")))
        else:
            content = drawer.content(element.n, element.p, element.line)
            problems += content.problems
            strips = {row: content.rows[row] is not None for row in ("n", "p")}
            centre.append((content, Element(content.rects, strips, f"line {element.line}",
                                            pin_grid(content))))

    # left half and centre, left to right
    elements = [entry[2] for entry in halves] + [entry[1] for entry in centre]
    positions = place(elements, table, margins, spec.grid)

    # right half is the mirror image about the centre line x = c
    mirrored = [Element([rect.mirrored() for rect in element.rects], element.strips, element.name)
                for element in reversed([entry[2] for entry in halves])]
    sequence = elements + mirrored
    half_x = positions[:len(halves)]
    pitch = spec.site_width

    def least_centre():
        line = 0.0
        for offset, element in enumerate(mirrored):
            index = len(elements) + offset
            own_x = half_x[len(halves) - 1 - offset]
            for other_index in range(len(elements)):
                rows = shared_rows(sequence, other_index, index)
                rects = [rect.moved(positions[other_index]) for rect in elements[other_index].rects]
                needed = least_offset(rects, element, table, rows)
                line = max(line, (needed + own_x) / 2)
        extent = max((rect.x1 + x for element, x in zip(elements, positions) for rect in element.rects),
                     default=0.0)
        return max(line, extent / 2)

    def on_site(line):
        return round(math.ceil(round(2 * line / pitch, 6)) * pitch, 4) / 2

    # The centre columns move as one group so that their axis (the twist,
    # else their middle) lies on the centre line. The group only moves
    # right, away from the true half, and each move of s widens the
    # complement half's need by s / 2, so s = 2 (c - axis) settles it.
    centre_line = on_site(least_centre())
    if centre:
        first = len(halves)
        twists = [index for index, (content, _) in enumerate(centre)
                  if not content.rows or content.twisted]
        if twists:
            axis = positions[first + twists[0]]
        else:
            axis = (positions[first] + positions[-1]) / 2
        if centre_line > axis + 1e-9:
            shift = 2 * (centre_line - axis)
            positions[first:] = [round(x + shift, 4) for x in positions[first:]]
            axis += shift
            centre_line = on_site(max(least_centre(), axis))
        shift = round(centre_line - axis, 4)
        positions[first:] = [round(x + shift, 4) for x in positions[first:]]
        if least_centre() > centre_line + 1e-9:
            problems.append("centre columns do not fit about the centre line")
    width = round(2 * centre_line, 4)

    # tail columns follow the right half, one-sided
    tail = []
    for column in stick.tail:
        if isinstance(column, Twist):
            content = drawer.twist(column)
            tail.append((content, Element(content.rects, {"n": False, "p": False}, f"line {column.line}")))
            continue
        content = drawer.content(column.n, column.p, column.line)
        problems += content.problems
        strips = {row: content.rows[row] is not None for row in ("n", "p")}
        tail.append((content, Element(content.rects, strips, f"line {column.line}",
                                      pin_grid(content, copy=column.copy))))
    final = positions + [round(2 * centre_line - x, 4) for x in reversed(half_x)]
    if tail:
        sequence = sequence + [entry[1] for entry in tail]
        start = max(final, default=0.0)
        placed_x = place(sequence, table, margins, spec.grid, start, fixed=final)
        tail_x = pull_right(sequence, placed_x, len(final), table, spec.grid)[len(final):]
        final = final + tail_x
        extent = max(rect.x1 + x + margins.get(rect.layer, 0.0)
                     for (content, element), x in zip(tail, tail_x) for rect in element.rects)
        width = round(math.ceil(round(extent / pitch, 6)) * pitch, 4)
        width = max(width, round(2 * centre_line, 4))
    else:
        tail_x = []

    # the placement is checked again whole, right half included
    problems += [f"spacing: {text}" for text in violations(sequence, final, table, margins)]
    for element, x in zip(sequence, final):
        for rect in element.rects:
            margin = margins.get(rect.layer)
            if margin is not None and rect.x1 + x > width - margin + 1e-9:
                problems.append(f"spacing: {element.name} {rect.layer} within {margin} of the right edge")

    placed = [Placed(x, left) for (left, _, _), x in zip(halves, half_x)]
    placed += [Placed(x, content) for (content, _), x in zip(centre, positions[len(halves):])]
    placed += [Placed(round(2 * centre_line - x, 4), right, mirrored=True)
               for (_, right, _), x in reversed(list(zip(halves, half_x)))]
    placed += [Placed(x, content) for (content, _), x in zip(tail, tail_x)]

    layout = CellLayout(name=stick.cell, width=width, height=spec.height, ports=list(stick.ports))
    layout.problems = problems
    layout.centre_line = centre_line
    _draw(layout, placed, drawer, stick, spec, margins["met1"])
    return layout


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def _draw(layout, placed, drawer, stick, spec, edge):
    shapes = layout.shapes
    problems = layout.problems

    # wires, and lone pads dropped
    anchors = {}
    for item in placed:
        for net, track, x in item.anchors():
            anchors.setdefault((net, track), []).append(x)
    lone = {key for key, xs in anchors.items() if len(xs) < 2}
    lone -= {(net, track) for net, track, _ in stick.spans}
    pad_ids = set()
    for item in placed:
        for key, rects in item.content.pads.items():
            if key in lone:
                pad_ids.update(id(rect) for rect in rects)

    for item in placed:
        for rect in item.content.rects:
            if id(rect) in pad_ids or rect.layer == "diff" or rect.layer in GATES.values():
                continue
            moved = (rect.mirrored() if item.mirrored else rect).moved(item.x)
            layer = "licon" if moved.layer.startswith("licon") else moved.layer
            shapes.append(Shape(layer, moved.x0, moved.y0, moved.x1, moved.y1, moved.net))

    # a span runs the wire on over the true half from the left edge
    spans = {}
    for net, track, line in stick.spans:
        if (net, track) not in anchors:
            problems.append(f"line {line}: span of {net} on track {track}, which it does not reach")
            continue
        spans[(net, track)] = edge

    # A net's wire on a track breaks where another net's item lies between
    # two of its own, so a tail twist can hand a track back to the net that
    # left it.
    wire = spec.track_width / 2
    for (net, track), xs in anchors.items():
        if (net, track) in lone:
            continue
        y = spec.tracks[track - 1]
        others = sorted(x for (other, other_track), other_xs in anchors.items()
                        if other != net and other_track == track and (other, other_track) not in lone
                        for x in other_xs)
        runs = []
        for x in sorted(xs):
            if runs and not any(runs[-1][-1] < other < x for other in others):
                runs[-1].append(x)
            else:
                runs.append([x])
        for index, run in enumerate(runs):
            start = spans.get((net, track), run[0]) if index == 0 else run[0]
            if len(run) < 2 and start == run[0]:
                problems.append(f"{net} on track {track}: an item at x = {run[0]:.3f} is cut off "
                                "from its wire by another net")
                continue
            shapes.append(Shape("met1", start, y - wire, run[-1], y + wire, net))

    # diffusion strips per row, in x order
    for row in ("n", "p"):
        band = drawer.bands[row]
        columns = [(item.x, item.content.rows[row]) for item in placed if row in item.content.rows]
        strip = []
        for x, entry in columns + [(math.inf, None)]:
            if entry is not None:
                strip.append((x, entry))
                continue
            if strip:
                if strip[0][1].kind != "c" or strip[-1][1].kind != "c":
                    problems.append(f"{row} strip at x = {strip[0][0]:.3f} does not end on contacts")
                shapes.append(Shape("diff", strip[0][0] - drawer.diff_half, band.diff[0],
                                    strip[-1][0] + drawer.diff_half, band.diff[1], None))
                for (x_a, a), (x_b, b) in zip(strip, strip[1:]):
                    if a.kind == b.kind == "c" and a.net != b.net:
                        problems.append(f"{row} strip: two contacts side by side at x = {x_a:.3f}")
            strip = []

    _check_spacing(shapes, problems, drawer.rules)

    # rails, wells and implants
    width = layout.width
    for net in ("VGND", "VPWR"):
        rail = spec.rails[net]
        y = rail["y"]
        shapes.append(Shape("met1", 0.0, y - rail["met1_width"] / 2, width, y + rail["met1_width"] / 2, net))
        shapes.append(Shape("li1", 0.0, y - rail["li1_width"] / 2, width, y + rail["li1_width"] / 2, net))
        x = spec.first_column
        while x + drawer.mcon_half <= width:
            shapes.append(Shape("mcon", x - drawer.mcon_half, y - drawer.mcon_half,
                                x + drawer.mcon_half, y + drawer.mcon_half, net))
            x += spec.column_pitch
    overhang = spec.nwell_overhang
    shapes.append(Shape("nwell", -overhang, spec.nwell[0], width + overhang, spec.nwell[1], "VPB"))
    shapes.append(Shape("nsdm", 0.0, spec.nsdm[0], width, spec.nsdm[1]))
    shapes.append(Shape("psdm", 0.0, spec.psdm[0], width, spec.psdm[1]))
    shapes.append(Shape("hvtp", 0.0, spec.hvtp[0], width, spec.hvtp[1]))
    if spec.lvtn is not None:
        shapes.append(Shape("lvtn", spec.lvtn_edge, spec.lvtn[0], width - spec.lvtn_edge, spec.lvtn[1]))
    shapes.append(Shape("npc", 0.0, spec.npc[0], width, spec.npc[1]))
    shapes.append(Shape("prbnd", 0.0, 0.0, width, spec.height))

    # pins
    outputs = set(stick.outputs)
    for port in stick.ports:
        if port in SUPPLIES:
            continue
        ports = tuple((shape.layer, shape.rect) for shape in shapes
                      if shape.net == port and shape.layer in ("li1", "met1"))
        li = [shape for shape in shapes if shape.net == port and shape.layer == "li1"]
        if not li:
            problems.append(f"pin {port} has no li1")
            continue
        biggest = max(li, key=lambda shape: (shape.y1 - shape.y0) * (shape.x1 - shape.x0))
        label = ("li1", round((biggest.x0 + biggest.x1) / 2, 3), round((biggest.y0 + biggest.y1) / 2, 3))
        direction = "OUTPUT" if port in outputs else "INPUT"
        layout.pins.append(Pin(port, direction, "SIGNAL", ports, label))
    label_x = spec.first_column
    for net, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        rail = spec.rails[net]
        y = rail["y"]
        rect = (0.0, y - rail["met1_width"] / 2, width, y + rail["met1_width"] / 2)
        layout.pins.append(Pin(net, "INOUT", use, (("met1", rect),), ("met1", label_x, y), abutment=True))
    layout.pins.append(Pin("VPB", "INOUT", "POWER",
                           (("nwell", (-overhang, spec.nwell[0], width + overhang, spec.nwell[1])),),
                           ("nwell", label_x, spec.height)))
    layout.pins.append(Pin("VNB", "INOUT", "GROUND",
                           (("pwell", (0.0, 0.0, width, spec.nwell[0])),),
                           ("pwell", label_x, 0.0)))


def _check_spacing(shapes, problems, rules):
    """Report touching or too-close wiring of different nets."""
    for layer, rule in (("li1", "li.3"), ("met1", "m1.2"), ("met2", "m2.2")):
        space = rules[rule] - 1e-9
        pieces = [shape for shape in shapes if shape.layer == layer]
        for i, a in enumerate(pieces):
            for b in pieces[i + 1:]:
                if a.net == b.net:
                    continue
                gap_x = max(a.x0 - b.x1, b.x0 - a.x1)
                gap_y = max(a.y0 - b.y1, b.y0 - a.y1)
                if gap_x <= 0 and gap_y <= 0:
                    problems.append(f"{layer} short between {a.net} and {b.net} near x = {a.x0:.3f}")
                elif math.hypot(max(gap_x, 0), max(gap_y, 0)) < space:
                    problems.append(f"{layer} of {a.net} and {b.net} too close near x = {a.x0:.3f}")


# ---------------------------------------------------------------------------
# GDS
# ---------------------------------------------------------------------------
def write_gds(layout, path):
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for shape in layout.shapes:
        layer, datatype = GDS_OF[shape.layer]
        cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=layer, datatype=datatype))
    half = 0.085
    for pin in layout.pins:
        layer_name, x, y = pin.label
        label_layer, label_type = GDS_PINS[layer_name]["label"]
        cell.add(gdstk.Label(pin.name, (x, y), layer=label_layer, texttype=label_type))
        pin_layer, pin_type = GDS_PINS[layer_name]["pin"]
        if layer_name in ("nwell", "pwell"):
            cell.add(gdstk.rectangle((x - half, y - half), (x + half, y + half),
                                     layer=pin_layer, datatype=pin_type))
            continue
        for port_layer, rect in pin.ports:
            port_pin = GDS_PINS[port_layer]["pin"]
            cell.add(gdstk.rectangle(rect[:2], rect[2:], layer=port_pin[0], datatype=port_pin[1]))
    library.write_gds(str(path))
