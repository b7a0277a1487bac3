import pytest

from model import spice
from model.spice import SimulationError, solver, stall_rerun, transient_seconds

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


# stalled transients

GOOD = "sim_stop = 9.000000e-10\nsim_end = 9.0E-10\nhold = 0.25\n"
STALLED = ("doAnalyses: TRAN:  Timestep too small; time = 3.387e-11, timestep = 6.25e-24: trouble with node \"iref\"\n"
           "sim_stop = 9.000000e-10\nsim_end = 3.387E-11\n")


def test_rerun_takes_gear_and_a_2_ps_step():
    body = stall_rerun("\nV1 a 0 1\n.control\ntran 1p 9.0000e-10 0 5p\n.endc\n.end\n")
    assert "tran 1p 9.0000e-10 0 2p\n" in body
    assert body.index(".options method=gear") < body.index(".control")
    assert "0 2p" in stall_rerun("\n.control\ntran 1p 2.1e-08 0 5.0e-12\n.endc\n")


def fake_ngspice(monkeypatch, answers):
    decks = []

    def simulate(deck, timeout_minutes):
        decks.append(deck.read_text())
        return answers[len(decks) - 1], 0

    monkeypatch.setattr(spice, "simulate", simulate)
    return decks


def test_a_stalled_transient_is_run_once_more(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [STALLED, GOOD])
    found = spice.run(TRANSIENT, tmp_path, "lane", "typical", cells="")
    assert found["hold"] == 0.25
    assert len(decks) == 2 and "method=gear" not in decks[0] and "method=gear" in decks[1]
    assert (tmp_path / "lane_stalled.log").read_text() == STALLED


def test_a_rerun_that_stalls_again_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, [STALLED, STALLED, GOOD])
    with pytest.raises(SimulationError, match="Timestep too small"):
        spice.run(TRANSIENT, tmp_path, "lane", "typical", cells="")


def test_an_operating_point_is_not_rerun(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [STALLED, GOOD])
    with pytest.raises(SimulationError):
        spice.run("tap gain\n.control\nop\n.endc\n.end\n", tmp_path, "tap", "typical", cells="")
    assert len(decks) == 1


# operating points that KLU misses

NO_OPERATING_POINT = ("Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
                      "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"iref\"\n")


def test_a_failed_operating_point_is_run_once_more_with_sparse(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [NO_OPERATING_POINT, GOOD])
    found = spice.run(TRANSIENT, tmp_path, "gain", "fast", cells="")
    assert found["hold"] == 0.25
    assert len(decks) == 2
    assert ".options klu" in decks[0] and ".options sparse" not in decks[0]
    assert ".options sparse" in decks[1] and ".options klu" not in decks[1] and "method=gear" not in decks[1]
    assert (tmp_path / "gain_klu.log").read_text() == NO_OPERATING_POINT


def test_no_operating_point_with_either_solver_fails(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [NO_OPERATING_POINT, NO_OPERATING_POINT, NO_OPERATING_POINT, GOOD])
    with pytest.raises(SimulationError, match="Transient op failed"):
        spice.run(TRANSIENT, tmp_path, "gain", "fast", cells="")
    assert len(decks) == 3 and "method=gear" in decks[2]


def test_a_deck_with_its_own_solver_is_not_switched(monkeypatch, tmp_path):
    own = "gain\n.options sparse\n.control\ntran 1p 1n 0 5p\n.endc\n.end\n"
    decks = fake_ngspice(monkeypatch, [NO_OPERATING_POINT, GOOD])
    spice.run(own, tmp_path, "gain", "fast", cells="")
    assert decks[1].count(".options sparse") == 1 and "method=gear" in decks[1]


def test_rerun_notices_quote_no_failure_text(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, [STALLED, GOOD, NO_OPERATING_POINT, GOOD])
    spice.run(TRANSIENT, tmp_path / "stall", "lane", "typical", cells="")
    spice.run(TRANSIENT, tmp_path / "klu", "gain", "fast", cells="")
    notices = capsys.readouterr().err.lower()
    assert "lane_stalled.log" in notices and "gain_klu.log" in notices
    assert "too small" not in notices and "error" not in notices and "failed" not in notices


def test_stall_rerun_limits_a_short_tran_line_alone():
    body = stall_rerun("\n.control\ntran 0.25p 300p\nlet half = 2\nmeas tran t0 when v(a)=half fall=1\n.endc\n")
    assert "\ntran 0.25p 300p 0 2p\nlet half = 2\n" in body
    assert "meas tran t0 when v(a)=half fall=1" in body


# deck cache

CELLS = """.subckt inner a b
R1 a b 1k
.ends
.subckt outer a b
Xi a b inner
.ends
.subckt spare a b
R1 a b 2k
.ends
"""
USING = "lane\nXo 1 0 outer\n.control\ntran 1p 2e-9 0 5p\nwrdata lane.txt v(a)\n.endc\n.end\n"


def test_an_identical_deck_is_taken_from_the_cache(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [GOOD, GOOD])
    first = spice.run(USING, tmp_path / "one", "lane", "typical", cells=CELLS)
    second = spice.run(USING, tmp_path / "two", "lane", "typical", cells=CELLS)
    assert len(decks) == 1 and first == second
    assert (tmp_path / "two" / "lane.log").read_text() == GOOD


def test_a_change_in_a_used_cell_or_the_corner_runs_the_deck_again(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [GOOD, GOOD, GOOD, GOOD])
    spice.run(USING, tmp_path / "one", "lane", "typical", cells=CELLS)
    spice.run(USING, tmp_path / "two", "lane", "typical", cells=CELLS.replace("1k", "1.1k"))
    spice.run(USING, tmp_path / "three", "lane", "slow", cells=CELLS)
    assert len(decks) == 3
    spice.run(USING, tmp_path / "four", "lane", "typical", cells=CELLS.replace("2k", "3k"))
    assert len(decks) == 3


def test_a_failed_run_is_not_kept(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [STALLED, STALLED, GOOD])
    with pytest.raises(SimulationError):
        spice.run(USING, tmp_path / "one", "lane", "typical", cells=CELLS)
    spice.run(USING, tmp_path / "two", "lane", "typical", cells=CELLS)
    assert len(decks) == 3


def test_used_cells_follow_instances_through_other_cells():
    found = spice.used_cells(CELLS, USING)
    assert ".subckt outer" in found and ".subckt inner" in found and "spare" not in found


def test_the_path_of_junction_sp_does_not_change_the_key():
    one = '* fast\n.temp -40\n.include "/one/place/analog/junction.sp"\n'
    other = '* fast\n.temp -40\n.include "/another/copy/analog/junction.sp"\n'
    hotter = '* fast\n.temp 125\n.include "/one/place/analog/junction.sp"\n'
    assert spice.deck_key(one, CELLS, USING) == spice.deck_key(other, CELLS, USING)
    assert spice.deck_key(one, CELLS, USING) != spice.deck_key(hotter, CELLS, USING)
