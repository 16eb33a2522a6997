# ============================================================================
# zisabl/spice.py   ngspice runs, corners and waveform files
# ============================================================================
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from zisabl import ROOT
from zisabl.config import ConfigError, _read as read_toml

LIMITS = ROOT / "signoff" / "zisabl.limits.toml"
MODEL_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILURES = re.compile(r"^\s*(?:error\b|fatal\b|.*\bmeasure\b.*\bfailed\b|.*\bsimulation\(s\) aborted)",
                      re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The sign-off corners, in the order the limits file gives them."""
    path = Path(path)
    try:
        data = read_toml(path)
    except ConfigError as error:
        raise SpiceError(str(error)) from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{path}: a [[corner]] needs name, process, vdd and temp") from None
    if not found:
        raise SpiceError(f"{path}: no [[corner]]")
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SpiceError(f"{path}: no corner '{name}'")


def signoff_corner():
    """The corner of a sign-off bench run, from the SIGNOFF_* environment."""
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise SpiceError(f"{error.args[0]} is not set; run the bench from signoff") from None
    except ValueError:
        raise SpiceError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None


# ----------------------------------------------------------------------------
# Deck header
# ----------------------------------------------------------------------------
def header(corner):
    """Model, temperature and supply lines of a deck at a corner."""
    signoff = os.environ.get("SIGNOFF_HEADER")
    if signoff:
        return f".include {signoff}\n"
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    library = Path(pdk_root) / MODEL_LIBRARY
    if not library.is_file():
        raise SpiceError(f"{library}: model library not found")
    return (f".lib \"{library}\" {corner.process}\n"
            f".temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}\n")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(deck, folder, name="run"):
    """Run a deck in batch mode in folder and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.spice").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"{folder / name}.spice: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if FAILURES.match(line):
            raise SpiceError(f"{folder / name}.spice: {line.strip()} (see {log})")
    return text


def figures(text):
    """Values printed as 'name = number', by name; a name printed twice keeps a list."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name in found:
            previous = found[name]
            found[name] = (previous if isinstance(previous, list) else [previous]) + [value]
        else:
            found[name] = value
    return found


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no simulation output")
    lines = path.read_text().split("\n")
    header_line = lines[0].split()
    if not header_line or header_line[0] != "time":
        raise SpiceError(f"{path}: no header line")
    waves = {name: [] for name in header_line}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header_line):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {len(header_line)}")
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        for name, value in zip(header_line, values):
            waves[name].append(value)
    if len(waves["time"]) < 2:
        raise SpiceError(f"{path}: no samples")
    return waves
