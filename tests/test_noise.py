import copy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks, spice  # noqa: E402
from model.receiver import Receiver, seeded_generator, word_streams  # noqa: E402
from tests import model_cases  # noqa: E402

BOLTZMANN = 1.380649e-23
ROOM_K = 300.15
HOLD_A = 2.9e-3
POLE_HZ = 45e9


def kt_over_c(farads):
    return np.sqrt(BOLTZMANN * ROOM_K / farads)


# integration of ngspice's own sweeps, on resistors and capacitors

def rc_deck():
    """kT/C at a single-ended RC whose capacitor the param level scales, and at a differential pair of RCs."""
    return f"""rc noise
.options sparse
.temp 27
.param level=1
V1 in 0 dc 0 ac 1
R1 in a 1k
C1 a 0 {{level*1p}}
Rp p 0 1k
Cp p 0 1p
Rn n 0 1k
Cn n 0 1p
{blocks.noise_control({"single": "v(a)", "pair": "v(p,n)"}, "v1", {"one": 1, "four": 4})}"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(rc_deck())
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    text = result.stdout + result.stderr
    assert result.returncode == 0 and not spice.failures(text), text
    return folder, spice.figures(text)


def test_rc_noise_is_kt_over_c(rc_run):
    folder, found = rc_run
    noise = blocks.noise_totals(folder, found, ["one_single", "four_single", "one_pair", "four_pair"])
    assert noise["one_single"] == pytest.approx(kt_over_c(1e-12), rel=0.02)
    assert noise["four_single"] == pytest.approx(kt_over_c(4e-12), rel=0.02)
    # both sides of a pair add in power
    assert noise["one_pair"] == pytest.approx(np.sqrt(2) * kt_over_c(1e-12), rel=0.02)
    assert noise["four_pair"] == pytest.approx(noise["one_pair"], rel=1e-6)


def test_rc_sweep_covers_the_band(rc_run):
    folder, _ = rc_run
    frequency, density = blocks.noise_spectrum(folder / "noise_one_single.txt")
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e13)
    assert frequency.size == 7 * blocks.NOISE_POINTS_PER_DECADE + 1
    # the resistor's own 4kTR below the corner
    assert density[0] == pytest.approx(np.sqrt(4 * BOLTZMANN * ROOM_K * 1e3), rel=0.01)


def spectrum_text(frequency, density):
    rows = [f" {f:.10e}  {d:.10e} " for f, d in zip(frequency, density)]
    return " frequency         onoise_spectrum  \n" + "\n".join(rows) + "\n"


def pole_spectrum(level=7e-9, pole=POLE_HZ):
    frequency = 1e6 * 10 ** (np.arange(7 * blocks.NOISE_POINTS_PER_DECADE + 1) / blocks.NOISE_POINTS_PER_DECADE)
    return frequency, level / np.sqrt(1 + (frequency / pole) ** 2)


def pole_rms(level=7e-9, pole=POLE_HZ):
    low, high = blocks.NOISE_BAND_HZ
    return level * np.sqrt(pole * (np.arctan(high / pole) - np.arctan(low / pole)))


def test_a_known_pole_integrates_exactly(tmp_path):
    frequency, density = pole_spectrum()
    (tmp_path / "noise_data.txt").write_text(spectrum_text(frequency, density))
    assert blocks.rms_noise(tmp_path / "noise_data.txt") == pytest.approx(pole_rms(), rel=2e-3)
    (tmp_path / "noise_edge.txt").write_text(spectrum_text(frequency, 2 * density))
    assert blocks.rms_noise(tmp_path / "noise_edge.txt") == pytest.approx(2 * pole_rms(), rel=2e-3)


def with_row(lines, index, *words):
    return "\n".join(lines[:index] + ["  ".join(words)] + lines[index + 1:]) + "\n"


@pytest.mark.parametrize("garble", [
    lambda lines: "",
    lambda lines: "\n".join([lines[0].replace("onoise_spectrum", "inoise_spectrum")] + lines[1:]),
    lambda lines: with_row(lines, 5, lines[5].split()[0], "nan"),
    lambda lines: with_row(lines, 5, lines[5].split()[0]),
    lambda lines: with_row(lines, 5, lines[5].split()[0], "-7e-09"),
    lambda lines: with_row(lines, 5, lines[4].split()[0], lines[5].split()[1]),
    lambda lines: "\n".join(lines[:-3]) + "\n",
    lambda lines: "\n".join(lines[:1] + lines[2:]) + "\n",
    lambda lines: "\n".join(lines[:1] + [f"{float(line.split()[0]) * 10:.10e}  {line.split()[1]}"
                                         for line in lines[1:]]) + "\n",
])
def test_a_garbled_sweep_fails(tmp_path, garble):
    frequency, density = pole_spectrum()
    (tmp_path / "noise_data.txt").write_text(garble(spectrum_text(frequency, density).splitlines()))
    with pytest.raises(spice.SimulationError):
        blocks.rms_noise(tmp_path / "noise_data.txt")


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        blocks.rms_noise(tmp_path / "noise_data.txt")
    with pytest.raises(spice.SimulationError):
        blocks.noise_totals(tmp_path, {"onoise_data": 1e-3}, ["data"])


def test_noise_left_past_the_sweep_fails(tmp_path):
    # a pole at 2 THz leaves 7% of the power past 10 THz
    frequency, density = pole_spectrum(pole=2e12)
    (tmp_path / "noise_data.txt").write_text(spectrum_text(frequency, density))
    with pytest.raises(spice.SimulationError, match="past"):
        blocks.rms_noise(tmp_path / "noise_data.txt")


def test_ngspice_total_must_agree(tmp_path):
    frequency, density = pole_spectrum()
    (tmp_path / "noise_data.txt").write_text(spectrum_text(frequency, density))
    assert blocks.noise_totals(tmp_path, {"onoise_data": pole_rms()}, ["data"])["data"] == pytest.approx(pole_rms(),
                                                                                                          rel=2e-3)
    for total in (2 * pole_rms(), 0.5 * pole_rms(), float("nan")):
        with pytest.raises(spice.SimulationError):
            blocks.noise_totals(tmp_path, {"onoise_data": total}, ["data"])
    with pytest.raises(spice.SimulationError):
        blocks.noise_totals(tmp_path, {}, ["data"])


# the noise deck and its figures

def cells():
    return spice.netlist() + "\n.subckt fr4_channel inp inn outp outn\n.ends\n"


def test_noise_deck_holds_the_front_end_still():
    deck = blocks.noise_deck(blocks.mismatch(), cells(), HOLD_A)
    slicers = [line.split() for line in deck.splitlines() if line.startswith("Xs") and line.split()[-3] == "rx_slicer"]
    assert len(slicers) == 10
    assert sorted({words[5] for words in slicers}) == ["ckd", "ckdb", "cke", "ckeb"]
    for clock in ("ckd", "ckdb", "cke", "ckeb"):
        assert f"V{clock} {clock} 0 0" in deck.splitlines()
    assert "pulse(" not in deck and not spice.TRANSIENT.search(deck)
    assert [line.split()[-1] for line in deck.splitlines() if line.startswith("Xth")] == ["rx_thdac"]
    assert "Ihold padn padp dc {level*0.0029}" in deck
    # klu refuses .noise
    assert blocks.BLOCK_SOLVER in deck and spice.solver(deck) == ""
    sweeps = [line for line in deck.splitlines() if line.startswith("noise ")]
    assert sweeps == ["noise v(sdep,sden) vtxp dec 20 1e+06 1e+13", "noise v(sxep,sxen) vtxp dec 20 1e+06 1e+13"] * 2
    assert deck.index("alterparam level = 1") < deck.index("alterparam level = -1")


def fake_noise_run(levels, hold=(HOLD_A, 0.29)):
    """A stand-in for ngspice that writes a one-pole sweep of each level and output at the given densities."""
    decks = []

    def run(body, where, deck, expect=()):
        decks.append((deck, body))
        if deck == "hold":
            return {"hold_current": hold[0], "hold_pads": hold[1]}
        where.mkdir(parents=True, exist_ok=True)
        found = {}
        for level, outputs in levels.items():
            for output, density in outputs.items():
                frequency, values = pole_spectrum(density)
                (where / f"noise_{level}_{output}.txt").write_text(spectrum_text(frequency, values))
                found[f"onoise_{level}_{output}"] = pole_rms(density)
        return found

    return run, decks


@pytest.mark.parametrize("ones, zeros", [((7e-9, 5e-9), (6e-9, 6e-9)), ((6e-9, 6e-9), (7e-9, 5e-9))])
def test_input_noise_takes_the_worse_level_of_each_summer(tmp_path, ones, zeros):
    run, decks = fake_noise_run({"one": dict(zip(("data", "edge"), ones)), "zero": dict(zip(("data", "edge"), zeros))})
    found = blocks.input_noise(run, tmp_path, blocks.mismatch(), cells())
    assert found["data"] == pytest.approx(pole_rms(7e-9), rel=2e-3)
    assert found["edge"] == pytest.approx(pole_rms(6e-9), rel=2e-3)
    assert [deck for deck, _ in decks] == ["hold", "noise"]
    assert f"Ihold padn padp dc {{level*{HOLD_A:g}}}" in decks[1][1]


@pytest.mark.parametrize("hold", [(-HOLD_A, -0.29), (0.0, 0.0), (float("nan"), 0.29)])
def test_a_held_transmitter_that_drives_no_current_fails(tmp_path, hold):
    run, _ = fake_noise_run({"one": {"data": 7e-9, "edge": 7e-9}, "zero": {"data": 7e-9, "edge": 7e-9}}, hold)
    with pytest.raises(spice.SimulationError):
        blocks.input_noise(run, tmp_path, blocks.mismatch(), cells())


def test_a_missing_level_fails(tmp_path):
    run, _ = fake_noise_run({"one": {"data": 7e-9, "edge": 7e-9}})
    with pytest.raises(spice.SimulationError):
        blocks.input_noise(run, tmp_path, blocks.mismatch(), cells())



# the model's noise at its slicers

def decisions(given, words=24, **options):
    model = Receiver(given, seed="slicer noise", optimum_s=1.55e-9, start_code=16, jitter_s=0.0, **options)
    found = {"data": [], "edge": [], "error": []}
    for _ in range(words):
        streams = word_streams(model.step(model_cases.codes(pi=16)))
        for name in found:
            found[name].append(streams[name])
    return {name: np.concatenate(values, axis=1) for name, values in found.items()}, model


def measured(data, edge):
    return model_cases.params() | {"noise_v": {"data": data, "edge": edge}}


def test_the_data_figure_reaches_the_data_and_error_slicers_only():
    quiet, _ = decisions(measured(1e-6, 1e-6))
    noisy, model = decisions(measured(1.0, 1e-6))
    assert model.noise_v == {"data": 1.0, "edge": 1e-6}
    assert np.mean(noisy["data"] != quiet["data"]) > 0.3
    assert np.mean(noisy["error"] != quiet["error"]) > 0.3
    assert np.array_equal(noisy["edge"], quiet["edge"])


def test_the_edge_figure_reaches_the_edge_slicers_only():
    quiet, _ = decisions(measured(1e-6, 1e-6))
    noisy, model = decisions(measured(1e-6, 1.0))
    assert model.assumptions()["noise_v"] == {"data": 1e-6, "edge": 1.0}
    assert np.mean(noisy["edge"] != quiet["edge"]) > 0.3
    assert np.array_equal(noisy["data"], quiet["data"])
    assert np.array_equal(noisy["error"], quiet["error"])


def test_a_given_noise_overrides_the_measured_and_draws_the_same_numbers():
    by_default, model = decisions(measured(1e-3, 2e-3))
    given, _ = decisions(measured(5.0, 5.0), noise_v={"edge": 2e-3, "data": 1e-3})
    for name in by_default:
        assert np.array_equal(given[name], by_default[name])
    # one number is both figures
    both, _ = decisions(measured(2e-3, 2e-3))
    given, other = decisions(measured(5.0, 5.0), noise_v=2e-3)
    assert other.noise_v == {"data": 2e-3, "edge": 2e-3}
    for name in both:
        assert np.array_equal(given[name], both[name])
    # five draws a slot, as many as before the measured figures
    generator = seeded_generator("slicer noise")
    for _ in range(24):
        generator.standard_normal((5, 1, 16))
    assert model.generator.bit_generator.state == generator.bit_generator.state


@pytest.mark.parametrize("garble", [
    lambda given: given.pop("noise_v"),
    lambda given: given["noise_v"].pop("edge"),
    lambda given: given["noise_v"].__setitem__("data", -1e-3),
    lambda given: given["noise_v"].__setitem__("edge", float("nan")),
    lambda given: given["noise_v"].__setitem__("data", None),
    lambda given: given.__setitem__("noise_v", 1e-3),
])
def test_the_model_refuses_a_missing_or_garbled_noise(garble):
    given = copy.deepcopy(model_cases.params())
    garble(given)
    with pytest.raises(ValueError):
        Receiver(given)


@pytest.mark.parametrize("noise_v", [-1e-3, float("nan"), {"data": 1e-3}, {"data": 1e-3, "edge": -1.0}, "loud"])
def test_a_garbled_given_noise_fails(noise_v):
    with pytest.raises(ValueError):
        Receiver(model_cases.params(), noise_v=noise_v)
