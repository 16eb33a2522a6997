# ============================================================================
# zisabl/sticks.py   stick diagram parser
# ============================================================================
from dataclasses import dataclass, field
from pathlib import Path

RAILS = {"n": "VGND", "p": "VPWR"}
SIDES = ("both", "left", "right")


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

    def complement(self, net):
        return self.pairs.get(net, net)

    def known(self, net):
        return net in self.ports or net in self.nets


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


def parse(path, tracks=6):
    """Read a stick file into a Stick, or raise StickError naming file, line and token."""
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: stick file not found")
    stick = Stick(path=path)
    section = "half"

    last_line = 0
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, arguments = words[0], words[1:]
        previous_line, last_line = last_line, number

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
            if side == "right" and previous is not None and previous.side == "left" \
                    and previous.line == previous_line:
                # a right line straight after a left line shares its column
                stick.half[-1] = Column(previous.n, previous.p, "split", previous.line, n_item, p_item)
            else:
                getattr(stick, section).append(Column(n_item, p_item, side, number))
        elif keyword == "twist":
            if section != "centre":
                _fail(path, number, "a twist belongs to the centre section, found", keyword)
            if len(arguments) != 4:
                _fail(path, number, "twist takes NET NET TRACK TRACK, found", raw.strip())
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
            stick.centre.append(Twist(arguments[0], arguments[1], track_a, track_b, number))
        else:
            _fail(path, number, "unknown keyword", keyword)

    if not stick.cell:
        raise StickError(f"{path}: no cell statement")
    if not stick.ports:
        raise StickError(f"{path}: no ports statement")
    if not stick.half and not stick.centre and not stick.tail:
        raise StickError(f"{path}: no columns")
    return stick
