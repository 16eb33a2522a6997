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
    """Three half columns, drain, gate and supply, that repeat with the drive.

    `columns` is as written, so at drive 1 the fold is those three columns.
    The supply end is the one that holds rail contacts: it stays next to the
    neighbouring column, which may share it.
    """
    columns: tuple          # three Columns in file order
    supply_first: bool      # the supply column is written first
    line: int = 0

    @property
    def drain(self):
        return self.columns[2] if self.supply_first else self.columns[0]

    @staticmethod
    def drains(drive):
        return (drive + 1) // 2

    def at(self, drive):
        """The columns at a drive, left to right: `drive` gates between
        alternating supply and drain contacts, a supply at the shared end.

        The drain's tracks join the drains, so they are dropped where the
        fold draws one drain only (drive 1 and 2).
        """
        first, gate, last = self.columns
        supply, drain = (first, last) if self.supply_first else (last, first)
        if self.drains(drive) < 2:
            drain = replace(drain, n=_untracked(drain.n), p=_untracked(drain.p))
        sequence = [supply]
        for finger in range(1, drive + 1):
            sequence += [gate, drain if finger % 2 else supply]
        return sequence if self.supply_first else sequence[::-1]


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

    def at_drive(self, drive):
        """The stick with every fold drawn at a drive: plain columns only."""
        if not isinstance(drive, int) or drive < 1:
            raise StickError(f"{self.path}: drive must be a whole number from 1, found '{drive}'")
        if drive != 1 and not self.folds:
            raise StickError(f"{self.path}: drive {drive} needs a fold, and there is none")
        for fold in self.folds:
            drain = fold.drain
            items = [item for item in (drain.n, drain.p) if item is not None]
            if fold.drains(drive) > 1 and not any(item.tracks for item in items):
                raise StickError(f"{self.path}:{drain.line}: at drive {drive} a fold has "
                                 f"{fold.drains(drive)} drains, and its drain has no track to join "
                                 f"them, found '{items[0].kind}:{items[0].net}'")

        def unfolded(section):
            columns = []
            for element in section:
                columns += element.at(drive) if isinstance(element, Fold) else [element]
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


def _fold(path, lines):
    """Check three fold lines, (number, text, n item, p item, tokens), and make a Fold."""
    if all(item is None for line in lines for item in line[2:4]):
        _fail(path, lines[0][0], "a fold needs a device, found", lines[0][1])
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
    folding = []                            # fold lines of the group being read

    last_line = 0
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, arguments = words[0], words[1:]
        previous_line, last_line = last_line, number
        if folding and keyword != "fold":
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
            if len(arguments) != 2:
                _fail(path, number, "a column has an n item and a p item, found", raw.strip())
            n_item = _item(path, number, arguments[0], stick, "n", tracks)
            p_item = _item(path, number, arguments[1], stick, "p", tracks)
            folding.append((number, " ".join(words), n_item, p_item, tuple(arguments)))
            if len(folding) == 3:
                getattr(stick, section).append(_fold(path, folding))
                folding = []
        elif keyword == "twist":
            if section != "centre":
                _fail(path, number, "a twist belongs to the centre section, found", keyword)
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
            stick.centre.append(Twist(arguments[0], arguments[1], track_a, track_b, number, hop))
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
