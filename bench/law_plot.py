"""Interpolator law and INL of the data and edge slices, from the block parameters of one corner.

The law is the pi block bench's (bench/pi.sp through bench/pi_post.py) as bench/blocks.py stores it.
The datasheet's doc/pi_law_typical.png is made by

    python3 bench/law_plot.py --blocks tests/cases/blocks_typical.json --out doc/pi_law_typical.png
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import measure  # noqa: E402
from model import blocks as blocks_module  # noqa: E402

STEP_DEG = 360.0 / blocks_module.CODES
SLICES = (("data", "tab:blue"), ("edge", "tab:orange"))


def law_deg(blocks):
    """Phase of every code after the i clock's rising crossing, in degrees of the clock period."""
    return {"data": blocks.law_data / blocks.period * 360.0, "edge": blocks.law_edge / blocks.period * 360.0}


def inl_curve(phase_deg):
    """Phase error of every code from the ideal step, less its circular mean, as measure.inl_deg takes it."""
    error = measure.wrap_deg(np.asarray(phase_deg, dtype=float) - np.arange(blocks_module.CODES) * STEP_DEG)
    curve = measure.wrap_deg(error - measure._circular_mean_deg(error))
    # the plotted curve must be the one that the sign-off figure is taken from
    if not np.isclose(np.max(np.abs(curve)), measure.inl_deg(phase_deg), rtol=0, atol=1e-9):
        raise ValueError("the INL curve departs from measure.inl_deg")
    return curve


def figures(blocks):
    laws = law_deg(blocks)
    curves = {name: inl_curve(law) for name, law in laws.items()}
    spacing = np.mod(laws["edge"] - laws["data"], 360.0)
    found = {f"inl_{name}_deg": float(np.max(np.abs(curve))) for name, curve in curves.items()}
    found["inl_deg"] = max(found["inl_data_deg"], found["inl_edge_deg"])
    found["steps_not_positive"] = sum(measure.nonmonotonic_steps(law) for law in laws.values())
    found["spacing_min_deg"] = float(np.min(spacing))
    found["spacing_max_deg"] = float(np.max(spacing))
    return laws, curves, found


def plot(path, blocks, laws, curves, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(blocks_module.CODES)
    period_ps = blocks.period * 1e12
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    for name, color in SLICES:
        phase_ps = laws[name] / 360.0 * period_ps
        # break the line where the phase wraps through the period
        wraps = np.flatnonzero(np.diff(phase_ps) < 0) + 1
        top.plot(np.insert(codes.astype(float), wraps, np.nan), np.insert(phase_ps, wraps, np.nan), ".-",
                 color=color, markersize=3, linewidth=0.8, label=f"{name} clock")
        bottom.plot(codes, curves[name], ".-", color=color, markersize=3, linewidth=0.8,
                    label=f"{name}, INL {np.max(np.abs(curves[name])):.2f} deg")
    top.set_ylim(0, period_ps)
    top.set_yticks(np.linspace(0, period_ps, 5))
    top.set_ylabel("phase after i (ps)")
    degrees = top.secondary_yaxis("right", functions=(lambda ps: ps / period_ps * 360.0,
                                                        lambda deg: deg / 360.0 * period_ps))
    degrees.set_yticks([0, 90, 180, 270, 360])
    degrees.set_ylabel("degrees")
    top.legend(fontsize=7, loc="lower left")
    bottom.axhline(0, color="gray", linewidth=0.6)
    bottom.set_ylabel("INL (degrees)")
    bottom.set_xlabel("interpolator code")
    bottom.set_xlim(-1, blocks_module.CODES)
    bottom.legend(fontsize=7, ncol=2, loc="lower right")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    top.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def source_label(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(Path(path.parent.name) / path.name)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="interpolator law and INL of both slices from block parameters",
        epilog="datasheet plot: python3 bench/law_plot.py --blocks tests/cases/blocks_typical.json "
               "--out doc/pi_law_typical.png")
    parser.add_argument("--blocks", default="tests/cases/blocks_typical.json",
                        help="block parameters of bench/blocks.py")
    parser.add_argument("--out", default="doc/pi_law_typical.png")
    args = parser.parse_args(argv)
    try:
        blocks = blocks_module.load(Path(args.blocks))
        laws, curves, found = figures(blocks)
        title = (f"Interpolator law, {blocks.corner} corner, schematic (block bench pi)\n"
                 f"from {source_label(args.blocks)}, INL less the ideal {STEP_DEG:g} deg a code and its mean")
        plot(args.out, blocks, laws, curves, title)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
