# ============================================================================
# tests/test_trials.py   trial decks, kit lookup and committed paths
# ============================================================================
import re
import subprocess

import pytest

from zisabl import ROOT, spice, trials
from zisabl.cells import and2, buf

LIBRARY_LINE = re.compile(r'^\.lib "\$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice" (\w+)$')
MACHINE_PATH = re.compile(r"/(?:opt|work|tmp|home|usr/local)/")

# a kit of one file whose corner sections each set a marker
FAKE_LIBRARY = """\
* fake model library
.lib tt
.param kit_corner=1
.endl tt
.lib ss
.param kit_corner=2
.endl ss
"""


def fake_kit(folder):
    library = folder / spice.MODEL_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(FAKE_LIBRARY)
    return folder


def buf_trial(corner):
    return trials.Trial("buf", "", "buf DPDN", buf.INPUTS, buf.DPDN, buf.function, corner)


@pytest.fixture
def decks(tmp_path, monkeypatch):
    folder = tmp_path / "decks"
    monkeypatch.setattr(trials, "DECKS", folder)
    monkeypatch.setattr(trials, "RESULTS", tmp_path / "results")
    return folder


# ============================================================================
# PDK_ROOT
# ============================================================================

@pytest.mark.parametrize("value", [None, ""])
def test_unset_pdk_root_stops_the_trials(decks, monkeypatch, capsys, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(trials.TrialError, match="PDK_ROOT is not set"):
        trials.kit_root()
    assert trials.main() == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not decks.exists()


def test_pdk_root_without_the_kit_stops_the_trials(decks, tmp_path, monkeypatch, capsys):
    empty = tmp_path / "nokit"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(trials.TrialError, match="model library not found under PDK_ROOT"):
        trials.kit_root()
    assert trials.main() == 1
    error = capsys.readouterr().err
    assert str(empty / spice.MODEL_LIBRARY) in error
    assert not decks.exists()


def test_relative_pdk_root_is_made_absolute(tmp_path, monkeypatch):
    fake_kit(tmp_path / "kit")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", "kit")
    assert trials.kit_root() == tmp_path / "kit"


# ============================================================================
# Model library of the decks
# ============================================================================

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_deck_names_the_library_through_pdk_root(corner):
    lines = [line for line in trials.deck(buf_trial(corner)).splitlines() if line.lower().startswith(".lib")]
    assert len(lines) == 1
    match = LIBRARY_LINE.match(lines[0])
    assert match and match.group(1) == corner


@pytest.mark.parametrize("first, second", [("tt", "ss"), ("ss", "tt")])
def test_ngspice_reads_the_library_under_the_given_pdk_root(tmp_path, monkeypatch, first, second):
    kit = fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    found = {}
    for corner in (first, second):
        library = next(line for line in trials.deck(buf_trial(corner)).splitlines()
                       if line.startswith(".lib"))
        deck = "\n".join([f"* library probe {corner}", library, "vkit a 0 {kit_corner}", "rkit a 0 1k",
                          ".control", "op", "let corner_code = v(a)", "print corner_code", ".endc",
                          ".end", ""])
        found[corner] = spice.figures(spice.run(deck, tmp_path / corner, "probe"))["corner_code"]
    assert found == {"tt": 1.0, "ss": 2.0}


def test_ngspice_fails_when_pdk_root_lacks_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    library = next(line for line in trials.deck(buf_trial("tt")).splitlines() if line.startswith(".lib"))
    deck = "\n".join(["* library probe", library, "rkit a 0 1k", ".op", ".end", ""])
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run", "probe")


# ============================================================================
# Committed files
# ============================================================================

def test_committed_decks_equal_written_ones():
    committed = {path.name for path in trials.DECKS.glob("*.spice")}
    written = {f"{trial.name}.spice" for trial in trials.trials()}
    assert committed == written
    for trial in trials.trials():
        assert (trials.DECKS / f"{trial.name}.spice").read_text() == trials.deck(trial), trial.name
    assert (trials.DECKS / ".spiceinit").read_text() == trials.SPICEINIT


def tracked_files():
    result = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True)
    assert result.returncode == 0, result.stderr.decode(errors="replace")
    names = [name for name in result.stdout.decode().split("\0") if name]
    assert "zisabl/trials.py" in names
    return names


def machine_paths(names, root=ROOT):
    found = []
    for name in names:
        text = (root / name).read_bytes().decode(errors="replace")
        for number, line in enumerate(text.splitlines(), 1):
            if MACHINE_PATH.search(line):
                found.append(f"{name}:{number}: {line.strip()}")
    return found


@pytest.mark.parametrize("folder", ["opt", "work", "tmp", "home", "usr/local"])
def test_path_scan_finds_a_planted_path(tmp_path, folder):
    # The planted path is put together here, so that this file passes its own scan.
    planted = f'.lib "/{folder}/kit/models.lib" tt'
    (tmp_path / "deck.spice").write_text(f"* probe\n{planted}\n")
    (tmp_path / "clean.spice").write_text('* probe\n.lib "$PDK_ROOT/models.lib" tt\n')
    found = machine_paths(["clean.spice", "deck.spice"], tmp_path)
    assert found == [f"deck.spice:2: {planted}"]


def test_no_committed_file_holds_a_machine_path():
    assert machine_paths(tracked_files()) == []


def test_unknown_cell_stops_the_trials_before_any_deck(decks, capsys):
    assert trials.main(["nocell"]) == 1
    assert "no SABL cell nocell" in capsys.readouterr().err
    assert not decks.exists()


# ============================================================================
# Candidates that evaluate a code wrongly
# ============================================================================

def two_corner_candidate(label, devices, deviation, logic_error=""):
    return [trials.Trial("and2", label, "", and2.INPUTS, [("A", "dy", "f")] * devices, and2.function,
                         corner, energies=[1.0, 1.0 - deviation / 100], logic_error=logic_error)
            for corner in trials.CORNERS]


@pytest.mark.parametrize("wrong_corner", list(trials.CORNERS))
def test_a_wrong_code_at_either_corner_rejects_the_candidate(wrong_corner):
    small = two_corner_candidate("S", 5, 1.0)
    for trial in small:
        if trial.corner == wrong_corner:
            trial.logic_error = "and2_S: cycle 3 code {'A': 1}: v(y) = 0.000 V at the end of evaluation"
    large = two_corner_candidate("L", 7, 2.0)
    assert trials.choose(small + large) == "L"
    assert trials.choose(large + small) == "L"
    assert trials.choose(small) is None


def test_report_names_a_wrong_candidate(capsys):
    wrong = two_corner_candidate("W", 6, 0.0, "and2_W_tt: cycle 3 code {'A': 1}: v(y) = 0.000 V at the end "
                                              "of evaluation")
    wrong[0].energies = wrong[1].energies = []
    trials.report(wrong)
    printed = capsys.readouterr().out
    assert "wrong logic, cycle 3 code {'A': 1}: v(y) = 0.000 V" in printed
    assert printed.count("wrong logic") == 2


def test_run_records_a_wrong_code_and_stops_on_a_failed_simulation(decks, tmp_path, monkeypatch):
    trial = buf_trial("tt")
    monkeypatch.setattr(trials.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 0}))
    monkeypatch.setattr(trials, "read_waves", lambda path: {})

    def wrong(trial, waves):
        raise trials.LogicError("buf_tt: cycle 2 code {'A': 0}: v(y) = 1.700 V at the end of evaluation")

    monkeypatch.setattr(trials, "measure", wrong)
    decks.mkdir()
    assert trials.run(trial).logic_error.startswith("buf_tt: cycle 2")

    def garbled(trial, waves):
        raise trials.TrialError("buf_tt: no column v(y)")

    monkeypatch.setattr(trials, "measure", garbled)
    with pytest.raises(trials.TrialError, match="no column"):
        trials.run(buf_trial("tt"))
    monkeypatch.setattr(trials.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 1}))
    with pytest.raises(trials.TrialError, match="ngspice exited with 1"):
        trials.run(buf_trial("tt"))
