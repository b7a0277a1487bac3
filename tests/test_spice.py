import pytest

from bench import spice
from bench.spice import SimulationError, solver, transient_seconds

TRANSIENT = "lane\n.control\ntran 1p 2e-9 0 5p\nwrdata lane.txt v(a)\n.endc\n.end\n"
REPORT = """Total analysis time (seconds) = 163.146
Matrix load time = 122.073
Transient analysis time = 102.045
Transient load time = 79.9009
"""


# solver

def test_transient_gets_klu():
    assert solver(TRANSIENT) == ".options klu\n"
    assert solver("lane\n.tran 1p 2n\n.end\n") == ".options klu\n"


def test_noise_and_operating_point_keep_the_default():
    assert solver("noise\n.control\ntran 1p 1n\nnoise v(out) vin dec 10 1e6 1e10\n.endc\n") == ""
    assert solver("tap gain\n.control\nop\nprint v(outp)\n.endc\n") == ""


def test_own_solver_is_kept():
    assert solver("lane\n.options klu=0\n.control\ntran 1p 1n\n.endc\n") == ""
    assert solver("lane\n.option sparse\n.control\ntran 1p 1n\n.endc\n") == ""


def test_a_vector_named_like_tran_is_no_transient():
    assert solver("lane\n.control\nop\nlet trantime = 1\n.endc\n") == ""


# transient time

def test_transient_time_not_total_time():
    assert transient_seconds(REPORT) == pytest.approx(102.045)
    assert transient_seconds("Transient analysis time = 4.5e+01\n") == pytest.approx(45.0)


def test_missing_transient_time_fails():
    with pytest.raises(SimulationError):
        transient_seconds("Total analysis time (seconds) = 163.146\n")
    with pytest.raises(SimulationError):
        transient_seconds("")


def test_garbled_or_repeated_transient_time_fails():
    with pytest.raises(SimulationError):
        transient_seconds("Transient analysis time = 1O2.0\n")
    with pytest.raises(SimulationError):
        transient_seconds("Transient analysis time = 0\n")
    with pytest.raises(SimulationError):
        transient_seconds(REPORT + REPORT)


# finished, truncated and stalled runs

GOOD = "sim_stop = 9.000000e-10\nsim_end = 9.0E-10\nhold = 0.25\n"
STALLED = ("doAnalyses: TRAN:  Timestep too small; time = 3.387e-11, timestep = 6.25e-24: trouble with node \"iref\"\n"
           "sim_stop = 9.000000e-10\nsim_end = 3.387E-11\n")
NO_OPERATING_POINT = ("Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
                      "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"iref\"\n")


def fake_ngspice(monkeypatch, answers, code=0):
    decks = []

    def simulate(deck, timeout_minutes):
        decks.append(deck.read_text())
        return answers[len(decks) - 1], code

    monkeypatch.setattr(spice, "simulate", simulate)
    return decks


def test_a_finished_transient_gives_its_figures(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [GOOD])
    found = spice.run(TRANSIENT, tmp_path, "lane", "typical", cells="")
    assert found["hold"] == 0.25 and len(decks) == 1
    assert (tmp_path / "lane.log").read_text() == GOOD


@pytest.mark.parametrize("log", [
    "hold = 0.25\n",                                   # stopped before the echo lines
    "sim_stop = 9.000000e-10\nhold = 0.25\n",          # stopped between them
    "sim_end = 9.0E-10\nhold = 0.25\n",               # end without its stop
    "sim_stop = 9.000000e-10\nsim_end = 8.99E-10\n",  # a point short
])
def test_a_truncated_transient_fails(monkeypatch, tmp_path, log):
    fake_ngspice(monkeypatch, [log])
    with pytest.raises(SimulationError):
        spice.run(TRANSIENT, tmp_path, "lane", "typical", cells="")


def test_every_transient_of_a_deck_must_finish(monkeypatch, tmp_path):
    two = "slicer\n.control\ntran 1p 1n 0 4p\nrun\ntran 1p 2n 0 4p\n.endc\n.end\n"
    fake_ngspice(monkeypatch, [GOOD, GOOD + "sim_stop = 2e-09\nsim_end = 2e-09\n"])
    with pytest.raises(SimulationError, match="2 tran lines"):
        spice.run(two, tmp_path / "one", "slicer", "typical", cells="")
    assert spice.run(two, tmp_path / "two", "slicer", "typical", cells="")["sim_stop"] == 2e-09


def test_a_stalled_transient_fails_with_ngspice_text_and_is_not_rerun(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [STALLED, GOOD])
    with pytest.raises(SimulationError, match="Timestep too small"):
        spice.run(TRANSIENT, tmp_path, "lane", "typical", cells="")
    assert len(decks) == 1 and "method=gear" not in decks[0]


def test_a_missing_operating_point_fails_and_is_not_rerun(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [NO_OPERATING_POINT, GOOD])
    with pytest.raises(SimulationError, match="Transient op failed"):
        spice.run(TRANSIENT, tmp_path, "gain", "fast", cells="")
    assert len(decks) == 1


def test_a_non_zero_exit_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, [GOOD], code=1)
    with pytest.raises(SimulationError, match="exit code 1"):
        spice.run(TRANSIENT, tmp_path, "lane", "typical", cells="")


def test_an_operating_point_needs_no_end_lines(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, ["tap_plus = 0.05\n"])
    found = spice.run("tap gain\n.control\nop\n.endc\n.end\n", tmp_path, "tap", "typical", cells="",
                      expect=("tap_plus",))
    assert found == {"tap_plus": 0.05}


# run folders

def test_an_earlier_run_leaves_no_result_behind(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, [GOOD, "hold = 0.5\n"])
    spice.run(TRANSIENT, tmp_path, "lane", "typical", cells="")
    (tmp_path / "lane.txt").write_text("1 2\n")
    with pytest.raises(SimulationError):
        spice.run(TRANSIENT, tmp_path, "lane", "typical", cells="")
    assert not (tmp_path / "lane.txt").exists()


def test_a_relative_folder_is_resolved_before_use(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [GOOD])
    seen = []
    simulate = spice.simulate
    monkeypatch.setattr(spice, "simulate", lambda deck, minutes: (seen.append(deck), simulate(deck, minutes))[1])
    monkeypatch.chdir(tmp_path)
    spice.run(TRANSIENT, "runs/lane", "lane", "typical", cells="")
    assert seen[0].is_absolute() and seen[0] == tmp_path / "runs" / "lane" / "lane.sp"
    assert len(decks) == 1 and (tmp_path / "runs" / "lane" / "lane.log").exists()


def test_a_folder_holding_other_files_is_refused(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [GOOD])
    (tmp_path / "README.md").write_text("kept\n")
    with pytest.raises(SimulationError, match="no run wrote"):
        spice.run(TRANSIENT, tmp_path, "lane", "typical", cells="")
    assert (tmp_path / "README.md").read_text() == "kept\n" and not decks
