# ============================================================================
# tests/test_trials.py   trial decks, sizing study and committed paths
# ============================================================================
import re
import subprocess
from pathlib import Path

import pytest

from zisabl import ROOT, energy, sabl, spice, trials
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
                         corner, energies=[1.0, 1.0 - deviation / 100], logic_error=logic_error,
                         bench=trials.EnergyFigures(1.0, deviation / 100, deviation / 100, 0.0))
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


def test_run_rejects_a_candidate_whose_energy_bench_gives_no_figure(decks, monkeypatch):
    monkeypatch.setattr(trials.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 0}))
    monkeypatch.setattr(trials, "read_waves", lambda path: {})
    monkeypatch.setattr(trials, "measure", lambda trial, waves: None)

    def no_stop(trial):
        raise trials.energy_bench.BenchError("the window from 11 ns reached 12 ns without a stop")

    monkeypatch.setattr(trials, "bench_figures", no_stop)
    decks.mkdir()
    trial = trials.run(buf_trial("ss"))
    assert trial.logic_error.startswith("energy bench: the window")
    assert trial.bench is None


def test_bench_figures_need_a_corner_of_the_trial_process(monkeypatch):
    monkeypatch.setattr(trials, "corners", lambda: [spice.Corner("tt_025C_1v80", "tt", 1.8, 25)])
    with pytest.raises(trials.TrialError, match="no sign-off corner of process ss"):
        trials.bench_figures(buf_trial("ss"))


# ============================================================================
# Frame sizing study
# ============================================================================
CASES = ROOT / "tests" / "cases"
PS = 1e-12
TT = spice.Corner("tt_025C_1v80", "tt", 1.8, 25)
CASE_COLUMNS = ["time", "v(clk)"] + trials.delay_probes(1, 10)


def not_a(A):
    return not A


def case_waves():
    return energy.load(CASES / "sizing_delay.dat", CASE_COLUMNS)


def test_trial_sizings_are_registered_with_their_fingers():
    assert sabl.SIZINGS["scaled3"].out_p == (3, 6, 12)
    assert sabl.SIZINGS["skewed"].precharge == (1, 1, 2)
    assert sabl.SIZINGS["third"].sense == (2, 4, 8)
    assert [sizing for sizing, _ in trials.STUDY] == ["hd", "scaled", "scaled3", "skewed", "third", "tail"]
    assert dict(trials.STUDY)["tail"] == "specified"


def test_a_sizing_name_is_not_registered_twice_with_other_fingers():
    trials.register(trials.TRIAL_SIZINGS)
    other = sabl.Sizing("third", (1, 2, 4), (3, 6, 12), (2, 4, 8), (1, 2, 4), (1, 1, 1))
    with pytest.raises(trials.TrialError, match="already registered"):
        trials.register([other])
    assert sabl.SIZINGS["third"].precharge == (1, 2, 3)


def test_fingers_count_the_frame_and_the_dpdn():
    # buf scaled x1: cross 2, always-on 1, footer 2, output 2, DPDN 2; precharge 2, loads 2, output 4
    assert trials.fingers(buf.DPDN, 1, "scaled", "specified") == (9, 8)
    # and2 third x4: cross 16, always-on 1, footer 16, output 8, DPDN 8 x 8; precharge 6, loads 2,
    # output 24, and one pfet on each of dy, dy_n, n1 and n2
    assert trials.fingers(and2.DPDN, 4, "third", "specified") == (105, 36)


def test_wiring_goes_on_the_sense_and_dpdn_nodes():
    assert trials.wire_nets(and2.INPUTS, and2.DPDN) == ["dy", "dy_n", "f", "n1", "n2"]
    assert trials.wire_nets(buf.INPUTS, buf.DPDN) == ["dy", "dy_n", "f"]
    text = trials.wired(".subckt c A Y\nm1 Y A VGND VGND n\n.ends\n", "c", ["dy"])
    lines = text.splitlines()
    assert lines[-4:] == ["cwire_sy sy VGND 1f", "cwire_sy_n sy_n VGND 1f", "cwire_dy dy VGND 0.5f", ".ends"]
    with pytest.raises(trials.TrialError, match="does not end with .ends"):
        trials.wired(".subckt c A Y\n", "c", ["dy"])


def test_delay_deck_ramps_loads_and_instances(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit")))
    netlists = {}
    for drive in (1, 2, 4):
        name = f"zisabl_buf_{drive}"
        netlists[drive] = tmp_path / f"{name}.spice"
        netlists[drive].write_text(f".subckt {name} A A_N CLK VGND VNB VPB VPWR Y Y_N\n.ends\n")
    lines = trials.delay_deck("buf", buf.INPUTS, netlists, TT).splitlines()
    cells = [line for line in lines if line.startswith("x")]
    assert cells == [f"x{drive}_{load} in_a in_a_n clk 0 0 vpwr vpwr y_{drive}_{load} y_n_{drive}_{load} "
                     f"zisabl_buf_{drive}" for drive, load in trials.DELAY_POINTS]
    assert f"cy_n_4_40 y_n_4_40 0 40f" in lines
    assert f"cy_2_10 y_2_10 0 10f" in lines

    # order [1, 0, 1]: A in cycles 0 and 2, A_N in cycle 1, each set 500 ps before the clock
    source = next(line for line in lines if line.startswith("vin_a_n "))
    assert "2500p 0 2600p 1.8 4050p 1.8 4150p 0" in source
    source = next(line for line in lines if line.startswith("vin_a "))
    assert "500p 0 600p 1.8 2050p 1.8 2150p 0 4500p 0 4600p 1.8" in source


def test_delay_order_needs_two_codes():
    assert trials.delay_order(4) == [3, 0, 1, 2, 3]
    with pytest.raises(trials.TrialError):
        trials.delay_order(1)


# ----------------------------------------------------------------------------
# Delay measurement
# ----------------------------------------------------------------------------
def test_delays_and_sense_levels_of_the_case():
    waves = case_waves()
    order = trials.delay_order(2)
    delays = trials.code_delays(waves, buf.INPUTS, buf.function, order, 1.8, 1, 10)
    assert delays == pytest.approx([225 * PS, 275 * PS], abs=0.01 * PS)
    assert trials.worst(delays) == pytest.approx(275 * PS, abs=0.01 * PS)

    # sy_n in code 0, sy in code 1, and not the warm-up cycle's 50%
    level = trials.sense_level(waves, buf.INPUTS, buf.function, order, 1.8, 1, 10)
    assert level == pytest.approx(0.15 / 1.8)


def test_a_code_evaluated_the_wrong_way_fails():
    with pytest.raises(trials.TrialError, match="evaluated wrongly"):
        trials.code_delays(case_waves(), buf.INPUTS, not_a, trials.delay_order(2), 1.8, 1, 10)


def straight(times, corners):
    def value(time):
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return corners[-1][1] if time > corners[-1][0] else corners[0][1]
    return [value(time) for time in times]


@pytest.mark.parametrize("shift, found", [(-1, True), (1, False)])
def test_output_just_inside_and_just_past_the_evaluation(shift, found):
    # the output reaches 50% one ps before or after the clock starts to fall
    times = [index * PS for index in range(0, 3001)]
    rise = 1000 * PS
    clock = straight(times, [(0, 0), (rise, 0), (rise + 50 * PS, 1.8), (3000 * PS, 1.8)])
    middle = rise + trials.PERIOD / 2 + shift * PS
    output = straight(times, [(0, 0), (middle - 100 * PS, 0), (middle + 100 * PS, 1.8), (3000 * PS, 1.8)])
    if found:
        assert trials.rise_delay(times, clock, output, 1.8, rise) == pytest.approx(middle - rise - 25 * PS)
    else:
        with pytest.raises(energy.EnergyError, match="no rising crossing"):
            trials.rise_delay(times, clock, output, 1.8, rise)


def test_a_clock_that_never_rises_fails():
    times = [index * PS for index in range(0, 3001)]
    with pytest.raises(energy.EnergyError, match="no rising crossing"):
        trials.rise_delay(times, [0.0] * len(times), [1.8] * len(times), 1.8, 1000 * PS)


def test_missing_column_and_garbled_file_fail():
    with pytest.raises(energy.EnergyError, match="no column v\\(y_4_40\\)"):
        energy.load(CASES / "sizing_delay.dat", CASE_COLUMNS + ["v(y_4_40)"])
    with pytest.raises(spice.SpiceError, match="not a number"):
        energy.load(CASES / "trial_garbled.dat", ["time"])


@pytest.mark.parametrize("values", [[200 * PS, 250 * PS], [250 * PS, 200 * PS]])
def test_worst_code_in_either_order(values):
    assert trials.worst(values) == 250 * PS


@pytest.mark.parametrize("values", [[], [200 * PS, 0.0], [float("nan"), 200 * PS]])
def test_worst_of_nothing_or_of_a_bad_value_fails(values):
    with pytest.raises(trials.TrialError):
        trials.worst(values)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def test_drive_row_must_fall_strictly():
    assert trials.drive_row([300 * PS, 250 * PS, 249.999 * PS])
    assert not trials.drive_row([300 * PS, 250 * PS, 250 * PS])
    assert not trials.drive_row([250 * PS, 300 * PS, 200 * PS])
    assert not trials.drive_row([200 * PS, 250 * PS, 300 * PS])


def test_drive_row_with_the_extraction_factors():
    # 100, 97, 96 fall, but 121, 121.25, 120.96 do not
    delays = [100 * PS, 97 * PS, 96 * PS]
    assert trials.drive_row(delays)
    assert not trials.drive_row(delays, trials.EXTRACTION["and2"])
    assert trials.drive_row([100 * PS, 96 * PS, 95 * PS], trials.EXTRACTION["and2"])


def test_scaling_row_at_and_just_past_the_limit():
    assert trials.scaling_row(200 * PS, 200 * PS, 200 * PS)
    assert not trials.scaling_row(200 * PS, 200.001 * PS, 150 * PS)
    assert not trials.scaling_row(200 * PS, 150 * PS, 200.001 * PS)
    # buf factors: x2 at 1.17 / 1.11 of x1 is exactly no slower
    factors = trials.EXTRACTION["buf"]
    assert trials.scaling_row(117 * PS, 111 * PS, 100 * PS, factors)
    assert not trials.scaling_row(117 * PS, 111.001 * PS, 100 * PS, factors)


def test_a_row_with_a_missing_delay_fails():
    with pytest.raises(trials.TrialError, match="not measured"):
        trials.drive_row([300 * PS, None, 200 * PS])
    with pytest.raises(trials.TrialError, match="not measured"):
        trials.scaling_row(300 * PS, 200 * PS, None)
    assert trials.verdict(lambda: trials.drive_row([300 * PS, None, 200 * PS])) == "not run"


@pytest.mark.parametrize("window, period", [(0.021, 0.018), (0.018, 0.021)])
def test_energy_is_judged_on_the_larger_deviation(window, period):
    assert trials.EnergyFigures(40e-15, window, period, 1.0).deviation == 0.021


def test_bound_and_sense_limit_just_past():
    assert trials.under_bound(2.2)
    assert not trials.under_bound(2.2001)
    assert trials.settled([0.0999, 0.05])
    assert not trials.settled([0.05, 0.1])
    assert not trials.settled([0.1, 0.05])
    with pytest.raises(trials.TrialError):
        trials.settled([])


# ----------------------------------------------------------------------------
# Runs that cannot be made
# ----------------------------------------------------------------------------
def test_runs_without_a_netlist_fail_and_are_listed(tmp_path, capsys):
    jobs = [(("energy", "buf", "hd", "tt", 1), trials.energy_job,
             ("buf", tmp_path / "zisabl_buf_1.spice", tmp_path / "energy", TT)),
            (("characterise", "buf", "hd", 1), trials.characterisation_job,
             ("zisabl_buf_1", tmp_path, tmp_path / "characterise", TT))]
    results, failures = trials.run_study(jobs, workers=1)
    assert results == {}
    assert sorted(failures) == [("characterise", "buf", "hd", 1), ("energy", "buf", "hd", "tt", 1)]
    printed = capsys.readouterr().out
    assert "failed energy buf hd tt 1" in printed and "failed characterise buf hd 1" in printed


def test_tables_say_not_run_where_a_result_is_missing():
    delay = trials.DelayFigures({(1, 10): 300 * PS, (2, 10): 250 * PS, (4, 10): 200 * PS,
                                 (2, 20): 280 * PS}, {1: 0.01, 2: 0.02}, 1.0)
    results = {("delay", "buf", "hd", "ss"): delay}
    table = trials.delay_table(["buf"], results, ["ss"])
    row = next(line for line in table.splitlines() if line.startswith("buf   hd"))
    assert row.split()[3:] == ["300", "250", "200", "280", "not", "run", "yes", "yes", "not", "run",
                               "not", "run"]
    cost = trials.cost_table(["buf"], results)
    row = next(line for line in cost.splitlines() if line.startswith("buf   hd"))
    assert "not run" in row and "0.0" not in row
    assert trials.sense_settled(["buf"], results)[("buf", "hd")] is None


def test_garbled_waves_of_an_energy_run_fail(tmp_path, monkeypatch):
    netlist = tmp_path / "zisabl_buf_1.spice"
    netlist.write_text(trials.spice("zisabl_buf_1", buf.INPUTS, buf.DPDN, 1))
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit")))

    def garbled(deck, folder, name):
        (Path(folder) / "energy.dat").write_text((CASES / "trial_garbled.dat").read_text())
        return ""

    monkeypatch.setattr(trials, "run_deck", garbled)
    with pytest.raises(spice.SpiceError, match="not a number"):
        trials.energy_job("buf", netlist, tmp_path / "energy", TT)


# ----------------------------------------------------------------------------
# Second measurement
# ----------------------------------------------------------------------------
def test_delays_agree_with_ngspice_measures(tmp_path):
    netlists = trials.study_netlists(["buf"], tmp_path)
    row, _, wired_netlists = netlists["buf", "hd"]
    deck = trials.delay_deck("buf", buf.INPUTS, wired_netlists, TT)

    # code 0 raises Y_N in cycle 1 and code 1 raises Y in cycle 2
    measures = ["meas tran check_a0 trig v(clk) val=0.9 rise=2 targ v(y_n_1_10) val=0.9 rise=1 td=2n",
                "meas tran check_a1 trig v(clk) val=0.9 rise=3 targ v(y_1_10) val=0.9 rise=2"]
    deck = deck.replace("\nwrdata ", "\n" + "\n".join(measures) + "\nwrdata ")
    figures = spice.figures(spice.run(deck, row / "check", "delay"))
    waves = energy.load(row / "check" / trials.DELAY_WAVES, ["time", "v(clk)"] + trials.delay_probes(1, 10))
    delays = trials.code_delays(waves, buf.INPUTS, buf.function, trials.delay_order(2), 1.8, 1, 10)
    assert delays == pytest.approx([figures["check_a0"], figures["check_a1"]], abs=0.5 * PS)
