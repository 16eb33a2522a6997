# ============================================================================
# zisabl/sticks.py   stick diagram parser
# ============================================================================
from dataclasses import dataclass, field, replace
from pathlib import Path

RAILS = {"n": "VGND", "p": "VPWR"}
SIDES = ("both", "left", "right")
HOPS = ("li1", "met2")


class StickError(Exception):
    pass


@dataclass(frozen=True)
class Item:
    kind: str               # "c" diffusion contact, "g" gate
    net: str
    tracks: tuple = ()      # met1 tracks joined, numbered from 1

    def renamed(self, mapping):
        return Item(self.kind, mapping.get(self.net, self.net), self.tracks)


@dataclass(frozen=True)
class Column:
    n: Item | None
    p: Item | None
    side: str = "both"      # both, left, right, or split (left items, then right ones)
    line: int = 0
    right_n: Item | None = None
    right_p: Item | None = None
    copy: int = 0           # copy of a scaled fold that drew the column, from 0


@dataclass(frozen=True)
class Twist:
    first: str              # on track_a left of the twist, track_b right of it
    second: str             # on track_b left of the twist, track_a right of it
    track_a: int
    track_b: int
    line: int = 0
    hop: str = "li1"        # layer on which the second net passes the first


def _untracked(item):
    return None if item is None else replace(item, tracks=())


@dataclass(frozen=True)
class Fold:
    """Half columns that repeat with the drive, a device or a chain of them.

    `columns` is as written, so at one copy in each row the fold is those
    columns. The anchored end stays next to the neighbouring column, which
    may share it, and copies run away from it, each the mirror image of the
    one before and sharing its end contacts. A fold written with a scale
    name repeats each row by the multiplier that the cell's sizing gives
    that scale; a plain fold is three lines of scale "out".
    """
    columns: tuple          # Columns in file order
    supply_first: bool      # the anchored end is written first
    line: int = 0
    scale: str = "out"
    plain: bool = True      # written as three plain fold lines

    @property
    def drain(self):
        return self.columns[-1] if self.supply_first else self.columns[0]

    def rows(self, multipliers):
        """Items of each row from the anchored end, `multipliers` copies each."""
        ordered = self.columns if self.supply_first else self.columns[::-1]
        rows = {}
        for index, row in enumerate(("n", "p")):
            written = [getattr(column, row) for column in ordered]
            items = list(written)
            for copy in range(2, multipliers[index] + 1):
                items += (written[::-1] if copy % 2 == 0 else written)[1:]
            rows[row] = items
        return rows

    def at_multipliers(self, multipliers):
        """The columns with `multipliers` (n, p) copies, left to right."""
        rows = self.rows(multipliers)
        length = max(len(items) for items in rows.values())
        for items in rows.values():
            items += [None] * (length - len(items))
        ordered = self.columns if self.supply_first else self.columns[::-1]
        lines = [column.line for column in ordered]
        for copy in range(2, max(multipliers) + 1):
            lines += (lines[:len(ordered)][::-1] if copy % 2 == 0 else lines[:len(ordered)])[1:]

        # a lone device's drain tracks join its drains, so they go where
        # the fold draws the drain in one column only
        far = len(self.columns) - 1
        single = len(self.columns) == 3 and len(self.drain_columns(multipliers)) < 2
        columns = []
        for index in range(length):
            n_item, p_item = rows["n"][index], rows["p"][index]
            if single and index % (2 * far) == far:
                n_item, p_item = _untracked(n_item), _untracked(p_item)
            copy = 0 if self.plain or index == 0 else (index - 1) // far
            columns.append(Column(n_item, p_item, "both", lines[index], copy=copy))
        return columns if self.supply_first else columns[::-1]

    def drain_columns(self, multipliers):
        """Positions from the anchored end that hold the far end of a copy in some row."""
        rows = self.rows(multipliers)
        far = len(self.columns) - 1
        return {index for row in ("n", "p") for index in range(far, len(rows[row]), 2 * far)
                if rows[row][index] is not None}


def _merged(left, right):
    """One column for two touching fold ends that hold the same contacts, else None."""
    items = {}
    for row in ("n", "p"):
        a, b = getattr(left, row), getattr(right, row)
        if a is not None and b is not None and a != b:
            return None
        item = a if a is not None else b
        if item is not None and item.kind != "c":
            return None
        items[row] = item
    if items["n"] is None and items["p"] is None:
        return None
    return Column(items["n"], items["p"], "both", left.line)


@dataclass
class Stick:
    path: Path
    cell: str = ""
    ports: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    pairs: dict = field(default_factory=dict)
    half: list = field(default_factory=list)
    centre: list = field(default_factory=list)
    tail: list = field(default_factory=list)
    spans: list = field(default_factory=list)       # (net, track, line)

    def complement(self, net):
        return self.pairs.get(net, net)

    def known(self, net):
        return net in self.ports or net in self.nets

    @property
    def folds(self):
        return [element for element in self.half + self.tail if isinstance(element, Fold)]

    def at_drive(self, drive, scales=None):
        """The stick with every fold drawn at a drive: plain columns only.

        `scales` maps a fold scale to its (n, p) multipliers at this drive;
        by default "out" is the drive in both rows.
        """
        if not isinstance(drive, int) or drive < 1:
            raise StickError(f"{self.path}: drive must be a whole number from 1, found '{drive}'")
        if drive != 1 and not self.folds:
            raise StickError(f"{self.path}: drive {drive} needs a fold, and there is none")
        scales = dict(scales or {"out": (drive, drive)})
        for fold in self.folds:
            if fold.scale not in scales:
                raise StickError(f"{self.path}:{fold.line}: unknown fold scale '{fold.scale}' "
                                 f"(scales: {', '.join(sorted(scales))})")
            drain = fold.drain
            items = [item for item in (drain.n, drain.p) if item is not None]
            drains = len(fold.drain_columns(scales[fold.scale]))
            if len(fold.columns) == 3 and drains > 1 and not any(item.tracks for item in items):
                raise StickError(f"{self.path}:{drain.line}: at drive {drive} a fold has "
                                 f"{drains} drains, and its drain has no track to join them, "
                                 f"found '{items[0].kind}:{items[0].net}'")

        def unfolded(section):
            columns = []
            previous_fold = False
            for element in section:
                if not isinstance(element, Fold):
                    columns.append(element)
                    previous_fold = False
                    continue
                drawn = element.at_multipliers(scales[element.scale])
                joined = _merged(columns[-1], drawn[0]) if previous_fold else None
                if joined is not None:
                    columns[-1] = joined
                    drawn = drawn[1:]
                columns += drawn
                previous_fold = True
            return columns

        return replace(self, half=unfolded(self.half), tail=unfolded(self.tail))


def _fail(path, number, message, token):
    raise StickError(f"{path}:{number}: {message} '{token}'")


def _item(path, number, token, stick, row, tracks):
    if token == "-":
        return None
    kind, sep, rest = token.partition(":")
    if not sep or kind not in ("c", "g") or not rest:
        _fail(path, number, "expected -, c:NET or g:NET, found", token)
    net, _, track_text = rest.partition("@")
    if not stick.known(net):
        _fail(path, number, "unknown net", net)
    joined = ()
    if track_text:
        try:
            joined = tuple(int(value) for value in track_text.split(","))
        except ValueError:
            _fail(path, number, "bad track list", track_text)
        for value in joined:
            if not 1 <= value <= tracks:
                _fail(path, number, f"track out of range 1..{tracks}", str(value))
    if kind == "c" and net in RAILS.values() and net != RAILS[row]:
        _fail(path, number, f"rail net on the wrong row ({row})", net)
    return Item(kind, net, joined)


def _is_rail(item, row):
    return item.kind == "c" and item.net == RAILS[row]


def _fold(path, lines, scale=None):
    """Check fold lines, (number, text, n item, p item, tokens), and make a Fold.

    A plain fold (no scale) is three lines, a contact, a gate and a contact
    in each row it uses, with a supply end and a drain end. A scaled fold is
    any odd number of lines from three, with contacts on the odd lines and
    gates on the even ones wherever a row has an item, and is anchored at
    its supply end, or at its first line where neither end is all supply.
    """
    if all(item is None for line in lines for item in line[2:4]):
        _fail(path, lines[0][0], "a fold needs a device, found", lines[0][1])
    if scale is not None:
        if len(lines) < 3 or len(lines) % 2 == 0:
            _fail(path, lines[-1][0], f"a fold of scale '{scale}' takes an odd number of lines from "
                  f"three, it ends after {len(lines)} at", lines[-1][1])
        for position, (number, _, *items, tokens) in enumerate(lines):
            for index, item in enumerate(items):
                if item is not None and item.kind != ("g" if position % 2 else "c"):
                    _fail(path, number, "a fold alternates contacts and gates from a contact, found",
                          tokens[index])
        ends = []
        for number, text, n_item, p_item, _ in (lines[0], lines[-1]):
            present = [(row, item) for row, item in (("n", n_item), ("p", p_item)) if item is not None]
            ends.append(bool(present) and all(_is_rail(item, row) for row, item in present))
        columns = tuple(Column(n_item, p_item, "both", number) for number, _, n_item, p_item, _ in lines)
        return Fold(columns, ends[0] or not ends[1], lines[0][0], scale, plain=False)

    for index in (0, 1):                    # n row, p row
        if all(line[2 + index] is None for line in lines):
            continue                        # a row that the fold leaves empty
        for position, (number, _, *items, tokens) in enumerate(lines):
            item = items[index]
            if item is None:
                _fail(path, number, "a fold row is empty in all three lines or in none, found",
                      tokens[index])
            if item.kind != ("g" if position == 1 else "c"):
                _fail(path, number, "a fold is a contact, a gate and a contact, found", tokens[index])

    # the supply end holds rail contacts only, the drain end none
    ends = []
    for number, text, n_item, p_item, _ in (lines[0], lines[2]):
        rails = [_is_rail(item, row) for row, item in (("n", n_item), ("p", p_item)) if item is not None]
        if all(rails):
            ends.append("supply")
        elif not any(rails):
            ends.append("drain")
        else:
            _fail(path, number, "a fold end is all rail contacts (supply) or none (drain), found", text)
    if ends[0] == ends[1]:
        _fail(path, lines[2][0], f"a fold has a drain end and a supply end, both are {ends[0]} at",
              lines[2][1])
    columns = tuple(Column(n_item, p_item, "both", number) for number, _, n_item, p_item, _ in lines)
    return Fold(columns, ends[0] == "supply", lines[0][0])


def parse(path, tracks=6):
    """Read a stick file into a Stick, or raise StickError naming file, line and token."""
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: stick file not found")
    stick = Stick(path=path)
    section = "half"
    folding = []                            # plain fold lines of the group being read
    scaled = None                           # (scale, section, lines) of a scaled fold

    last_line = 0
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, arguments = words[0], words[1:]
        previous_line, last_line = last_line, number
        scale = arguments[0] if keyword == "fold" and len(arguments) == 3 else None
        if scaled and (keyword != "fold" or scale != scaled[0]):
            getattr(stick, scaled[1]).append(_fold(path, scaled[2], scaled[0]))
            scaled = None
        if folding and (keyword != "fold" or scale is not None):
            _fail(path, folding[-1][0], "a fold takes three lines, drain, gate and supply, "
                  f"it ends after {len(folding)} at", folding[-1][1])

        if keyword == "cell":
            if len(arguments) != 1:
                _fail(path, number, "cell takes one name, found", raw.strip())
            stick.cell = arguments[0]
        elif keyword in ("ports", "nets"):
            if not arguments:
                _fail(path, number, f"{keyword} needs names, found", raw.strip())
            getattr(stick, keyword).extend(arguments)
        elif keyword == "outputs":
            for net in arguments:
                if net not in stick.ports:
                    _fail(path, number, "output is not a port", net)
            stick.outputs.extend(arguments)
        elif keyword == "pair":
            if len(arguments) != 2:
                _fail(path, number, "pair takes two nets, found", raw.strip())
            for net in arguments:
                if not stick.known(net):
                    _fail(path, number, "unknown net", net)
            first, second = arguments
            stick.pairs[first] = second
            stick.pairs[second] = first
        elif keyword in ("half", "centre", "tail"):
            if arguments:
                _fail(path, number, f"{keyword} takes no arguments, found", arguments[0])
            section = keyword
        elif keyword in ("col", "left", "right"):
            if len(arguments) != 2:
                _fail(path, number, "a column has an n item and a p item, found", raw.strip())
            side = "both" if keyword == "col" else keyword
            if section != "half" and side != "both":
                _fail(path, number, f"{section} columns are one-sided already, found", keyword)
            n_item = _item(path, number, arguments[0], stick, "n", tracks)
            p_item = _item(path, number, arguments[1], stick, "p", tracks)
            previous = stick.half[-1] if stick.half else None
            if side == "right" and isinstance(previous, Column) and previous.side == "left" \
                    and previous.line == previous_line:
                # a right line straight after a left line shares its column
                stick.half[-1] = Column(previous.n, previous.p, "split", previous.line, n_item, p_item)
            else:
                getattr(stick, section).append(Column(n_item, p_item, side, number))
        elif keyword == "fold":
            if section == "centre":
                _fail(path, number, "a fold belongs to the half or the tail, not the centre, found",
                      keyword)
            if len(arguments) not in (2, 3):
                _fail(path, number, "a fold line has [SCALE] an n item and a p item, found", raw.strip())
            items = arguments[-2:]
            n_item = _item(path, number, items[0], stick, "n", tracks)
            p_item = _item(path, number, items[1], stick, "p", tracks)
            entry = (number, " ".join(words), n_item, p_item, tuple(items))
            if scale is not None:
                if scaled is None:
                    scaled = (scale, section, [])
                scaled[2].append(entry)
                continue
            folding.append(entry)
            if len(folding) == 3:
                getattr(stick, section).append(_fold(path, folding))
                folding = []
        elif keyword == "twist":
            if section not in ("centre", "tail"):
                _fail(path, number, "a twist belongs to the centre or the tail, found", keyword)
            if len(arguments) not in (4, 5):
                _fail(path, number, "twist takes NET NET TRACK TRACK [li1|met2], found", raw.strip())
            hop = arguments[4] if len(arguments) == 5 else "li1"
            if hop not in HOPS:
                _fail(path, number, "a twist passes on li1 or met2, found", hop)
            for net in arguments[:2]:
                if not stick.known(net):
                    _fail(path, number, "unknown net", net)
            try:
                track_a, track_b = int(arguments[2]), int(arguments[3])
            except ValueError:
                _fail(path, number, "bad track", " ".join(arguments[2:]))
            for value in (track_a, track_b):
                if not 1 <= value <= tracks:
                    _fail(path, number, f"track out of range 1..{tracks}", str(value))
            getattr(stick, section).append(Twist(arguments[0], arguments[1], track_a, track_b, number, hop))
        elif keyword == "span":
            if section != "tail":
                _fail(path, number, "a span belongs to the tail section, found", keyword)
            if len(arguments) != 2:
                _fail(path, number, "span takes NET TRACK, found", raw.strip())
            if not stick.known(arguments[0]):
                _fail(path, number, "unknown net", arguments[0])
            try:
                track = int(arguments[1])
            except ValueError:
                _fail(path, number, "bad track", arguments[1])
            if not 1 <= track <= tracks:
                _fail(path, number, f"track out of range 1..{tracks}", str(track))
            stick.spans.append((arguments[0], track, number))
        else:
            _fail(path, number, "unknown keyword", keyword)

    if scaled:
        getattr(stick, scaled[1]).append(_fold(path, scaled[2], scaled[0]))
    if folding:
        _fail(path, folding[-1][0], "a fold takes three lines, drain, gate and supply, "
              f"it ends after {len(folding)} at", folding[-1][1])
    if not stick.cell:
        raise StickError(f"{path}: no cell statement")
    if not stick.ports:
        raise StickError(f"{path}: no ports statement")
    if not stick.half and not stick.centre and not stick.tail:
        raise StickError(f"{path}: no columns")
    return stick
