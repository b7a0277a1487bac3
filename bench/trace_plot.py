"""Training trace of one lane on the model: interpolator code, sampling phase and codes against time."""

import argparse
import json
import sys
from pathlib import Path

WORD_US = 1.6e-3


def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result["trace"]
    if len(trace) < 10:
        raise ValueError("the run holds no training trace")
    time = [row["word"] * WORD_US for row in trace]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.2), dpi=100, sharex=True)
    top.plot(time, [row["pi"] for row in trace], color="tab:blue", linewidth=0.8)
    top.set_ylabel("interpolator code")
    middle.plot(time, [row["phase_ui"] for row in trace], color="tab:red", linewidth=0.8)
    middle.axhline(0, color="gray", linewidth=0.6)
    middle.set_ylabel("phase from optimum (UI)")
    for name, color in (("tspe", "tab:green"), ("tsme", "tab:olive"), ("tee", "tab:purple"), ("txpe", "tab:orange"),
                        ("txme", "tab:brown")):
        bottom.plot(time, [row[name] for row in trace], color=color, linewidth=0.8, label=name)
    for name, color in (("he2", "black"), ("ge2", "tab:gray")):
        bottom.plot(time, [4 * row[name] for row in trace], color=color, linewidth=0.8, linestyle="--",
                    label=f"{name} x 4")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time from reset (us)")
    bottom.legend(fontsize=6, ncol=4, loc="lower right")
    locked = [row["word"] * WORD_US for row in trace if row["locked"]]
    for axes in (top, middle, bottom):
        if locked:
            axes.axvline(locked[0], color="gray", linewidth=0.6, linestyle=":")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="training trace plot of a lock run")
    parser.add_argument("run", help="lock.json of bench/model.py or training.json of bench/lane.py")
    parser.add_argument("png")
    parser.add_argument("--title", default="training on the model, typical corner, lane 0")
    args = parser.parse_args()
    try:
        plot(json.loads(Path(args.run).read_text()), args.png, args.title)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
