# ============================================================================
# tests/test_spice.py   ngspice runner, corners and waveform reader
# ============================================================================
import pytest

from zisabl import spice

LIMITS = """\
[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.8
temp    = 25

[[corner]]
name    = "ss_100C_1v60"
process = "ss"
vdd     = 1.6
temp    = 100
"""


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def test_corners_in_file_order(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    found = spice.corners(path)
    assert [entry.name for entry in found] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert found[1] == spice.Corner("ss_100C_1v60", "ss", 1.6, 100.0)


def test_project_corners_are_tt_and_ss():
    assert [entry.process for entry in spice.corners()] == ["tt", "ss"]


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    with pytest.raises(spice.SpiceError, match="no corner 'nokit'"):
        spice.corner("nokit", path)


@pytest.mark.parametrize("text, message", [
    ("kind = 'cells'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.8\n", "needs name, process, vdd and temp"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 'high'\ntemp = 25\n", "needs name"),
])
def test_incomplete_corners_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.corners(path)


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(spice.SpiceError, match="limits.toml"):
        spice.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="file not found"):
        spice.corners(tmp_path / "absent.toml")


def test_signoff_corner_from_environment(monkeypatch):
    for key, value in (("CORNER", "ss_100C_1v60"), ("PROCESS", "ss"), ("VDD", "1.6"), ("TEMP", "100")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    assert spice.signoff_corner() == spice.Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(spice.SpiceError, match="SIGNOFF_TEMP is not set"):
        spice.signoff_corner()
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(spice.SpiceError, match="must be numbers"):
        spice.signoff_corner()


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
def test_header_prefers_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    text = spice.header(spice.Corner("tt_025C_1v80", "tt", 1.8, 25))
    assert text == f".include {tmp_path / 'header.spice'}\n"


def test_header_from_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    library = tmp_path / spice.MODEL_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = spice.header(spice.Corner("ss_100C_1v60", "ss", 1.6, 100))
    assert f'.lib "{library}" ss' in text
    assert ".temp 100" in text and ".param vdd=1.6" in text


def test_header_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="model library not found"):
        spice.header(spice.Corner("tt", "tt", 1.8, 25))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.header(spice.Corner("tt", "tt", 1.8, 25))


# ----------------------------------------------------------------------------
# Figures and waveforms
# ----------------------------------------------------------------------------
def test_figures_parse_prints_and_measures():
    text = ("Circuit: smoke\n"
            "td                  =  1.234000e-11 targ=  2.0e-11 trig=  1.0e-11\n"
            "energy_fJ = 41.5\n"
            "energy_fJ = -2e1\n"
            "No. of Data Rows : 42\n")
    found = spice.figures(text)
    assert found["td"] == pytest.approx(1.234e-11)
    assert found["energy_fj"] == [41.5, -20.0]
    assert "no" not in found


def test_waves_read(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(y)\n 0 0\n 1e-12 1.8\n")
    assert spice.read_waves(path) == {"time": [0.0, 1e-12], "v(y)": [0.0, 1.8]}


@pytest.mark.parametrize("text, message", [
    ("", "no header line"),
    ("v(y) time\n0 0\n", "no header line"),
    ("time v(y)\n0 0\n1e-12\n", "1 fields, expected 2"),
    ("time v(y)\n0 0\n1e-12 nan-ish\n", "not a number"),
    ("time v(y)\n0 0\n", "no samples"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="no simulation output"):
        spice.read_waves(tmp_path / "absent.dat")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
RC_DECK = """\
* zisabl test deck
vsupply a 0 pwl(0 0 10p 1.8)
rseries a b 1k
cload b 0 100f
.control
tran 1p 1n
meas tran delay trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1
{extra}
.endc
.end
"""


def test_run_gives_rc_delay(tmp_path):
    text = spice.run(RC_DECK.format(extra=""), tmp_path)
    # 50% to 50% of an RC charge from a short ramp: ln 2 R C
    assert spice.figures(text)["delay"] == pytest.approx(0.693e-10, rel=0.02)
    assert (tmp_path / ".spiceinit").read_text().count("num_threads=1") == 1


def test_run_fails_on_a_failed_measure(tmp_path):
    extra = "meas tran late trig v(a) val=0.9 rise=3 targ v(b) val=0.9 rise=3"
    with pytest.raises(spice.SpiceError, match="late"):
        spice.run(RC_DECK.format(extra=extra), tmp_path)


def test_run_fails_on_a_bad_deck(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(RC_DECK.format(extra="").replace("cload b 0 100f", "xcell b nocell"), tmp_path)
