"""Bathtub of the model's data decisions on trained codes, against sampling phase and slicer threshold.

The datasheet's doc/margin_typical.png is made from the typical lane run of `make` by

    python3 bench/margin_plot.py --training build/lane/typical/training.json \\
        --blocks tests/cases/blocks_typical.json --out doc/margin_typical.png

The codes stay as trained (no adaptation and no CDR). Each step of the phase scan is a lane of the
model whose bits arrive that much earlier, and each step of the threshold scan adds that many volts
to the four data slicers at the locked phase. Both count data errors against the bit that the locked
clock samples, with the summer noise and the clock jitter of the block parameters."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks as blocks_module  # noqa: E402
from model.receiver import CODE_KEYS, Receiver, word_streams  # noqa: E402

SEED = "margin scan noise"
WORDS = 8192
WARMUP_WORDS = 4
PHASE_SPAN_UI = 0.5
PHASE_STEP_UI = 1 / 128
VOLTAGE_SPAN_V = 0.15
VOLTAGE_STEP_V = 1e-3
DATA_SLICERS = ("spe", "sme", "spo", "smo")
# the block benches measure the CTLE at this peaking code, and the model knows no other
PEAKING = 2


def symmetric_grid(span, step):
    """Steps of step from -span to +span, zero among them."""
    if not (np.isfinite(span) and np.isfinite(step)) or step <= 0 or span < step:
        raise ValueError(f"a grid of step {step:g} over +-{span:g} needs a positive step within the span")
    count = int(np.floor(span / step + 1e-9))
    return np.arange(-count, count + 1) * step


def error_free(offsets, errors):
    """Outermost offsets of the run of error-free steps that holds offset zero.

    A scan whose step at zero has errors, or whose run reaches either end, has no margin to give."""
    offsets = np.asarray(offsets, dtype=float)
    errors = np.asarray(errors)
    if offsets.ndim != 1 or offsets.shape != errors.shape or offsets.size < 3:
        raise ValueError("offsets and errors must be 1-D, of the same length, at least 3")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must increase")
    zero = np.flatnonzero(np.isclose(offsets, 0.0, rtol=0, atol=1e-12 * np.ptp(offsets)))
    if zero.size != 1:
        raise ValueError("the scan holds no step at zero")
    center = int(zero[0])
    if errors[center]:
        raise ValueError(f"{int(errors[center])} errors at zero offset")
    low = high = center
    while low > 0 and errors[low - 1] == 0:
        low -= 1
    while high < offsets.size - 1 and errors[high + 1] == 0:
        high += 1
    if low == 0 or high == offsets.size - 1:
        raise ValueError("the error-free run reaches the end of the scan; widen it")
    return float(offsets[low]), float(offsets[high])


# inputs

def read_codes(path):
    """Codes in the model's keys from a training.json of bench/lane.py, or a codes.json holding a state."""
    found = json.loads(Path(path).read_text())
    if "final" in found:
        final = {name: values[0] for name, values in found["final"].items()}
        if final.get("locked") != 1:
            raise ValueError(f"{path}: the lane did not end locked")
        if final.get("pk", PEAKING) != PEAKING:
            raise ValueError(f"{path}: CTLE peaking {final['pk']}, while the blocks are measured at {PEAKING}")
        codes = {name: final[name] for name in CODE_KEYS if name in final}
    elif "state" in found:
        state = found["state"]
        codes = {"pi": state["pi"], "cal": 0, **state["taps"],
                 **{f"t{name}": value for name, value in state["thresholds"].items()}}
    else:
        raise ValueError(f"{path}: neither a training result nor a code state")
    if missing := [name for name in CODE_KEYS if name not in codes]:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {name: int(codes[name]) for name in CODE_KEYS}


def check_same_blocks(params, training_path):
    """The codes were trained on the blocks.json beside the training, so the scan must run on the same."""
    beside = Path(training_path).parent / "blocks.json"
    if not beside.is_file():
        return
    trained = json.loads(beside.read_text())
    if differing := [key for key in blocks_module.REQUIRED if trained.get(key) != params.get(key)]:
        raise ValueError(f"the codes were trained on other block parameters ({', '.join(differing)} differ)")


# scans

def count_errors(receiver, codes, words, reference):
    """Data errors of every lane over words, against the bits that lane reference samples."""
    errors = np.zeros(receiver.lanes, dtype=np.int64)
    for word in range(WARMUP_WORDS + words):
        data = word_streams(receiver.step(codes))["data"]
        sent = receiver.pattern[receiver.bit_index[reference] % receiver.pattern.size]
        if word >= WARMUP_WORDS:
            errors += np.count_nonzero(data != sent, axis=1)
    return errors


def phase_scan(params, codes, phases_ui, words=WORDS, noise_v=None, seed=SEED):
    """Errors with the data clock moved by phases_ui from the trained code's phase; 0 must be a step."""
    blocks = blocks_module.load(params)
    phases_ui = np.asarray(phases_ui, dtype=float)
    reference = int(np.argmin(np.abs(phases_ui)))
    if phases_ui[reference] != 0:
        raise ValueError("the phase grid holds no zero step")
    # a clock later by x is the same as bits earlier by x
    receiver = Receiver(params, phases_ui.size, start_code=codes["pi"], delay_s=-phases_ui * blocks.ui,
                        seed=seed, noise_v=noise_v)
    errors = count_errors(receiver, codes, words, reference)

    # the model's own phase of every lane, against the grid, to catch a wrong sign or scale
    moved = (receiver.phase_s[:, 0] - receiver.phase_s[reference, 0]) / blocks.ui
    if np.max(np.abs((moved - phases_ui + 0.5) % 1 - 0.5)) > 1e-6:
        raise ValueError("the model's sampling phases do not follow the grid")
    return {"phases_ui": phases_ui, "errors": errors, "bits": words * 16, "ui_s": blocks.ui,
            "locked_from_optimum_ui": float(receiver.phase_s[reference, 0] / blocks.ui), **receiver.assumptions()}


def voltage_scan(params, codes, offsets_v, words=WORDS, noise_v=None, seed=SEED):
    """Errors at the trained code's phase with offsets_v added to the threshold of every data slicer."""
    offsets_v = np.asarray(offsets_v, dtype=float)
    receiver = Receiver(params, offsets_v.size, start_code=codes["pi"], seed=seed, noise_v=noise_v,
                        slicer_offsets_v={name: offsets_v for name in DATA_SLICERS})
    errors = count_errors(receiver, codes, words, 0)
    return {"offsets_v": offsets_v, "errors": errors, "bits": words * 16, **receiver.assumptions()}


# plot

def bathtub(axes, offsets, errors, bits, edges, scale, label):
    floor = 0.5 / bits
    ratio = np.asarray(errors) / bits
    seen = ratio > 0
    axes.axvspan(edges[0] * scale, edges[1] * scale, color="tab:green", alpha=0.12, linewidth=0)
    axes.semilogy(offsets * scale, np.where(seen, ratio, np.nan), "o-", color="tab:red", markersize=2.5,
                  linewidth=0.8, label="errors / bits")
    axes.semilogy(offsets[~seen] * scale, np.full(np.count_nonzero(~seen), floor), "|", color="tab:green",
                  markersize=5, label=f"no error in {bits} bits")
    axes.axvline(0, color="gray", linewidth=0.6, linestyle=":")
    axes.set_ylim(floor / 2, 1)
    axes.set_xlabel(label)
    axes.grid(True, which="major", linewidth=0.3)


def plot(path, phase, voltage, phase_edges, voltage_edges, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 4), dpi=100, sharey=True)
    bathtub(left, phase["phases_ui"], phase["errors"], phase["bits"], phase_edges, 1.0,
            "data clock from locked phase (UI)")
    left.axvline(-phase["locked_from_optimum_ui"], color="tab:blue", linewidth=0.8, linestyle="--",
                 label="eye-height optimum")
    left.set_ylabel("bit error ratio")
    width = phase_edges[1] - phase_edges[0]
    left.set_title(f"phase, error-free {width:.3f} UI ({width * phase['ui_s'] * 1e12:.1f} ps)", fontsize=8)
    left.legend(fontsize=6, loc="upper center")
    bathtub(right, voltage["offsets_v"], voltage["errors"], voltage["bits"], voltage_edges, 1e3,
            "data slicer threshold offset (mV)")
    right.set_title(f"threshold at locked phase, {voltage_edges[0] * 1e3:+.0f} to {voltage_edges[1] * 1e3:+.0f} mV",
                    fontsize=8)
    figure.suptitle(title, fontsize=7.5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run_label(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(Path(path.parent.name) / path.name)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="bathtub of the model's data decisions on trained codes, against phase and threshold",
        epilog="datasheet plot: python3 bench/margin_plot.py --training build/lane/typical/training.json "
               "--blocks tests/cases/blocks_typical.json --out doc/margin_typical.png")
    parser.add_argument("--training", default="build/lane/typical/training.json",
                        help="training.json of bench/lane.py, or a codes.json holding a state")
    parser.add_argument("--blocks", default="tests/cases/blocks_typical.json",
                        help="block parameters that the codes were trained on, with jitter_s")
    parser.add_argument("--out", default="doc/margin_typical.png")
    parser.add_argument("--words", type=int, default=WORDS, help="16-bit words counted at every step")
    parser.add_argument("--noise-mv", type=float,
                        help="rms noise at every slicer, in place of the block parameters' noise_v")
    parser.add_argument("--run", help="name of the run in the title, by default the training file")
    args = parser.parse_args(argv)
    try:
        if args.words < 1 or (args.noise_mv is not None and not args.noise_mv >= 0):
            raise ValueError("--words must be at least 1 and --noise-mv at least 0")
        noise_v = None if args.noise_mv is None else args.noise_mv * 1e-3
        params = json.loads(Path(args.blocks).read_text())
        codes = read_codes(args.training)
        check_same_blocks(params, args.training)
        phase = phase_scan(params, codes, symmetric_grid(PHASE_SPAN_UI, PHASE_STEP_UI), args.words, noise_v)
        voltage = voltage_scan(params, codes, symmetric_grid(VOLTAGE_SPAN_V, VOLTAGE_STEP_V), args.words, noise_v)
        phase_edges = error_free(phase["phases_ui"], phase["errors"])
        voltage_edges = error_free(voltage["offsets_v"], voltage["errors"])
        corner = blocks_module.load(params).corner
        title = (f"Model estimate, {corner} corner, codes of {args.run or run_label(args.training)} "
                 f"(pi {codes['pi']}) held fixed\n"
                 f"PRBS7, {phase['bits']} bits a step, {phase['noise_v']['data'] * 1e3:.2f} mV rms data and "
                 f"{phase['noise_v']['edge'] * 1e3:.2f} mV rms edge slicer noise, "
                 f"{phase['jitter_s'] * 1e12:.2f} ps rms clock jitter")
        plot(args.out, phase, voltage, phase_edges, voltage_edges, title)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    width = phase_edges[1] - phase_edges[0]
    for name, value in (("bits_per_step", phase["bits"]), ("noise_data_mv", phase["noise_v"]["data"] * 1e3),
                        ("noise_edge_mv", phase["noise_v"]["edge"] * 1e3),
                        ("jitter_ps", phase["jitter_s"] * 1e12), ("pi_code", codes["pi"]),
                        ("locked_from_optimum_ui", phase["locked_from_optimum_ui"]),
                        ("error_free_early_ui", phase_edges[0]), ("error_free_late_ui", phase_edges[1]),
                        ("error_free_width_ui", width), ("error_free_width_ps", width * phase["ui_s"] * 1e12),
                        ("threshold_low_mv", voltage_edges[0] * 1e3), ("threshold_high_mv", voltage_edges[1] * 1e3),
                        ("threshold_span_mv", (voltage_edges[1] - voltage_edges[0]) * 1e3)):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
