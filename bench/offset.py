"""Threshold reach of every slicer over fixed mismatch seeds, against the path offset and the summer swing."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks, sources, spice  # noqa: E402
from bench.sources import PERIOD  # noqa: E402
from model import codes  # noqa: E402

SEEDS = [f"offset seed {index:02d}" for index in range(1, 21)]
MISMATCH_SIGMA = 10e-3
SUMMERS = ["sde", "sdo", "sxe", "sxo"]
SLICERS = blocks.THRESHOLDS
SUMMER_OF = blocks.SUMMER_OF
FULL_SCALE = 127
SIDES = {"up": FULL_SCALE, "down": -FULL_SCALE}

# linear output range of the summers, a design value that this bench does not measure
SUMMER_SWING = 0.340

# first search window of the flip point at +127, mirrored for -127, and the level counts of its runs
WINDOW = (0.05, 0.45)
WIDE_PLAN = (11, 9, 7)

# cases that fit each side's flip point as a quadratic in dvin and dvref and a line in the input common mode,
# as steps of DELTA in (dvin, dvref, common mode)
DELTA = 20e-3
CASES = {"nominal": (0, 0, 0), "inplus": (1, 0, 0), "inminus": (-1, 0, 0), "refplus": (0, 1, 0),
         "refminus": (0, -1, 0), "both": (1, 1, 0), "common": (0, 0, 1)}

# each seed's staircase about its predicted flip point, then a wider one where a slicer misses it
FINE_HALF_WIDTH = 2.5e-3
FINE_LEVELS = 4
RETRY_HALF_WIDTH = 15e-3
RETRY_PLAN = (7, 5)

# staircase timing on the 5 GHz slicer clock
SOURCE_OHMS = 200
CLOCK_RISE = 50e-12
LEVEL_CHANGE = 130e-12    # after the clock's rising edge, inside precharge
LEAD = 0.05
READ_AFTER = 120e-12      # the sr latch holds the decision until the next evaluation


def mismatch(seed):
    """delvtrand of one device of every input pair, drawn once from the named seed."""
    generator = blocks.seeded_generator(seed)
    names = ["mm_ctle"] + [f"mm_{summer}" for summer in SUMMERS]
    names += [f"mm_{slicer}_{pair}" for slicer in SLICERS for pair in ("in", "ref")]
    return {name: float(value) for name, value in zip(names, generator.normal(0, MISMATCH_SIGMA, len(names)))}


# path offset

def front_end_deck(draws, cells, nodesets="", operating_point=False):
    """Bias, termination, CTLE and the four summers at rest, one operating point a seed."""
    state = {"taps": {tap: 0 for tap in ("he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3")},
             "thresholds": {name: 0 for name in SLICERS}, "pi": 0, "cal": 0}
    names = ["mm_ctle"] + [f"mm_{summer}" for summer in SUMMERS]
    lines = ["front end at rest over the mismatch seeds", blocks.supply(),
             sources.code_levels(blocks.code_bits(state)),
             blocks.lane_instances(["Xbias", "Xterm", "Xctle", "Xsde", "Xsdo", "Xsxe", "Xsxo"],
                                 blocks.STATIC_DECISIONS, {}),
             "* the threshold DACs' share of the bias",
             blocks.other_dac_diodes(cells, 10),
             ".param " + " ".join(f"{name}=0" for name in names),
             nodesets,
             "* the offset is a small difference of two node voltages near 0.5 V",
             ".options reltol=1e-5",
             ".control"]
    for index, draw in enumerate(draws):
        for name in names:
            lines.append(f"alterparam {name}={draw[name]:.6g}")
        lines += ["reset", "op"]
        if operating_point and index == 0:
            lines.append("print all > nodes.txt")
        for summer in SUMMERS:
            lines.append(f"let offset = v({summer}p)-v({summer}n)")
            lines.append(f'echo "seed{index}_{summer}_offset = $&offset"')
            lines.append(f"let common = (v({summer}p)+v({summer}n))/2")
            lines.append(f'echo "seed{index}_{summer}_common = $&common"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def path_offsets(found, count, vdd):
    """Differential output and common mode of each summer for each seed, with a check of the levels."""
    offsets, commons = [], []
    for index in range(count):
        try:
            offset = {summer: found[f"seed{index}_{summer}_offset"] for summer in SUMMERS}
            common = {summer: found[f"seed{index}_{summer}_common"] for summer in SUMMERS}
        except KeyError as error:
            raise spice.SimulationError(f"front end: no figure {error} for seed {index}") from error
        for summer in SUMMERS:
            # a false operating point leaves the outputs near a rail or far apart
            if not vdd - 0.35 < common[summer] < vdd - 0.05 or abs(offset[summer]) > 0.15:
                raise spice.SimulationError(f"front end, seed {index}: {summer} at {common[summer]:.3f} V common mode "
                                            f"and {offset[summer] * 1e3:.1f} mV differential")
        offsets.append(offset)
        commons.append(common)
    return offsets, commons


# slicer reach

def staircase(low, high, count, ends=False):
    """Levels evenly inside (low, high), or on [low, high] with ends."""
    if not high > low or count < (2 if ends else 1):
        raise ValueError(f"no staircase of {count} levels from {low} to {high}")
    if ends:
        return list(np.linspace(low, high, count))
    return list(low + (high - low) * np.arange(1, count + 1) / (count + 1))


def flip_bracket(applied, decisions, low, high, rising):
    """The bracket of the flip point from one staircase, given in the order applied after its lead-in level.

    decisions[0] answers the lead-in level, which sets the previous decision (0 for a rising staircase, 1 for
    a falling one); each further decision is 1 when the input lies above the threshold. The flip is where the
    decision first changes, so the threshold is the one that follows that previous decision, and later
    decisions may toggle. A window end that the staircase did not reach is taken on trust."""
    applied = [float(level) for level in applied]
    decisions = [int(decision) for decision in decisions]
    if len(decisions) != len(applied) + 1 or not applied:
        raise ValueError(f"{len(applied)} levels against {len(decisions)} decisions with the lead-in")
    steps = np.diff(applied)
    if np.any(steps <= 0 if rising else steps >= 0) or min(applied) < low or max(applied) > high:
        raise ValueError(f"levels must {'rise' if rising else 'fall'} inside the window")
    before, after = (0, 1) if rising else (1, 0)
    if decisions[0] != before:
        raise ValueError(f"the lead-in level gave {decisions[0]}, not {before}")
    change = next((index for index, decision in enumerate(decisions[1:]) if decision == after), None)
    edges = [low if rising else high] + applied + [high if rising else low]
    index = len(applied) if change is None else change
    bracket = tuple(sorted((edges[index], edges[index + 1])))
    if not bracket[1] > bracket[0]:
        raise ValueError(f"the flip lies outside {low * 1e3:.1f} to {high * 1e3:.1f} mV")
    return bracket


def decisions_at(time, wave, instants, vdd):
    """Logic level of a latch output at each instant, which must be a full level."""
    instants = np.asarray(instants)
    if np.any(instants > time[-1]) or np.any(instants < time[0]):
        raise ValueError("a read instant lies outside the waveform")
    values = np.interp(instants, time, wave)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise ValueError(f"a decision sits between the rails: {np.round(values, 3)}")
    return (values > vdd / 2).astype(int)


def read_instants(count):
    """Level k (the lead-in first) is sampled on clock k and read once the latch holds it."""
    return CLOCK_RISE + np.arange(count) * PERIOD + READ_AFTER


def applied_levels(levels, rising, low, high):
    """A lead-in level well past the window that sets the previous decision, then the staircase."""
    ordered = sorted(levels) if rising else sorted(levels, reverse=True)
    return [low - LEAD if rising else high + LEAD] + ordered


def input_source(name, common, levels, edge=10e-12):
    """Differential staircase about the summer common mode through the summer's output resistance.

    Each level is held for one clock and changes while the slicer precharges."""
    times, values = [0.0], [levels[0]]
    for index, (before, after) in enumerate(zip(levels, levels[1:])):
        start = CLOCK_RISE + index * PERIOD + LEVEL_CHANGE
        times += [start, start + edge]
        values += [before, after]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [common + sign * value / 2 for value in values]
        lines.append(sources.pwl_source(f"{name}{side}", f"{name}s{side}", times, points))
        lines.append(f"R{name}{side} {name}s{side} {name}{side} {SOURCE_OHMS}")
    return "\n".join(lines)


def reach_deck(copies, stop, cells, nodesets="", operating_point=False):
    """Slicers, each with its own threshold DAC at +127 or -127, ten DACs' share of a bias block a side.

    copies: name -> side ("up" or "down"), dvin, dvref, common mode and applied levels."""
    lines = ["slicer reach at full-scale thresholds", "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}",
             f"Vclock clocks 0 pulse(0 {{vdd}} {CLOCK_RISE - 7.5e-12:.4e} 15p 15p 85p 200p)"]
    saved = [f"v(q{name}p)" for name in copies]
    for side, code in SIDES.items():
        names = [name for name, copy in copies.items() if copy["side"] == side]
        if not names:
            continue
        if len(names) > 10:
            raise ValueError(f"{len(names)} DACs on one bias block")
        lines.append(f"Iref{side} vbench iref{side} {sources.IREF}")
        lines.append(f"Xbias{side} iref{side} vcm{side} ibctle{side} ibsum{side} ibdac{side} ibpi{side} vdd 0 rx_bias")
        if len(names) < 10:
            lines.append(blocks.other_dac_diodes(cells, 10 - len(names)).replace("Nother ibdac ibdac",
                                                                                f"Nother{side} ibdac{side} ibdac{side}"))
        for bit, value in codes.sign_magnitude(code, codes.THRESHOLD_BITS).items():
            lines.append(f"Vt{side}{bit} t{side}{bit} 0 {'{vdd}' if value else 0}")
        code_nets = " ".join(f"t{side}{bit}" for bit in range(codes.THRESHOLD_BITS - 1, -1, -1))
        for name in names:
            copy = copies[name]
            lines.append(input_source(f"in{name}", copy["common"], copy["applied"]))
            lines.append(f"Rclock{name} clocks clock{name} 100")
            lines.append(f"Xdac{name} {code_nets} refp{name} refn{name} ibdac{side} vdd 0 rx_thdac")
            lines.append(f"Xslicer{name} in{name}p in{name}n refp{name} refn{name} clock{name} q{name}p q{name}n vdd 0 "
                         f"rx_slicer dvin={copy['dvin']:.6g} dvref={copy['dvref']:.6g}")
            # the next stage, one side of a mux's data pair
            lines.append(f"Cq{name}p q{name}p 0 1f\nCq{name}n q{name}n 0 1f")
            for index, net in enumerate((f"refp{name}", f"refn{name}", f"clock{name}", f"in{name}p", f"in{name}n")):
                lines.append(f"Cw{name}{index} {net} 0 {{0.15f*wire}}")
    lines.append(nodesets)
    lines.append(".control")
    if operating_point:
        lines += ["op", "print all > nodes.txt"]
    first = {copy["side"]: name for name, copy in reversed(copies.items())}
    lines += [f"save {' '.join(saved)} " + " ".join(f"v(refp{name}) v(refn{name})" for name in first.values()),
              f"tran 1p {stop:.4e} 0 {blocks.MAX_STEP:.1e}", f"wrdata reach.txt {' '.join(saved)}",
              *spice.end_check(stop)]
    for side, name in first.items():
        lines += [f"let dac = v(refp{name})-v(refn{name})", "let dacstart = dac[0]", f'echo "dac_{side} = $&dacstart"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def node_voltages(text):
    """Node voltages from ngspice's print all, without device-internal nodes and branch currents."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and not words[0].startswith("n."):
            values[words[0]] = float(words[2])
    if not values:
        raise spice.SimulationError("no node voltages in the operating point")
    return values


def node_template(text, copies):
    """Operating-point voltages of the first copy of each side, from ngspice's print all."""
    values = node_voltages(text)
    template = {}
    for side in SIDES:
        name = next(name for name, copy in copies.items() if copy["side"] == side)
        own = {}
        for node, value in values.items():
            for prefix in ("xdac", "xslicer"):
                if node.startswith(f"{prefix}{name}."):
                    own[prefix + "{}" + node[len(prefix + name):]] = value
            for net in ("refp", "refn", "q"):
                if node.startswith(net + name) and node[len(net + name):] in ("", "p", "n"):
                    own[net + "{}" + node[len(net + name):]] = value
            if node.startswith(f"xbias{side}.") or node in [f"{net}{side}" for net in
                                                             ("iref", "vcm", "ibctle", "ibsum", "ibdac", "ibpi")]:
                own[node] = value
        if not own:
            raise spice.SimulationError(f"no operating point of the {side} copies to start from")
        template[side] = own
    return template


def nodeset_lines(template, copies):
    lines, done = [], set()
    for name, copy in copies.items():
        for node, value in template[copy["side"]].items():
            node = node.format(name)
            if node not in done:
                done.add(node)
                lines.append(f".nodeset v({node})={value:.6g}")
    return "\n".join(lines)


def search(run, folder, copies, windows, vdd, cells, plan, template=None, operating_point=False):
    """Flip point brackets of every copy, run after run, each run a staircase of plan's level counts.

    The first run's staircase includes the window ends. A copy whose flip lies outside its window is
    returned among the missed and dropped from later runs."""
    brackets, missed, active = dict(windows), [], dict(copies)
    found = {}
    for step, count in enumerate(plan):
        for name, copy in active.items():
            levels = staircase(*brackets[name], count, ends=step == 0)
            copy["applied"] = applied_levels(levels, copy["rising"], *brackets[name])
        instants = read_instants(count + 1)
        where = folder / f"reach{step}"
        nodesets = nodeset_lines(template, active) if template else ""
        found = run(reach_deck(active, instants[-1] + 10e-12, cells, nodesets, operating_point and step == 0),
                    where, "reach")
        time, waves = blocks.vector_file(where / "reach.txt")
        if waves.shape[1] != len(active):
            raise spice.SimulationError(f"{where}: {waves.shape[1]} decisions written for {len(active)} slicers")
        for column, (name, copy) in enumerate(list(active.items())):
            try:
                decisions = decisions_at(time, waves[:, column], instants, vdd)
                brackets[name] = flip_bracket(copy["applied"][1:], decisions, *brackets[name], copy["rising"])
            except ValueError as error:
                if step == 0 and "flip lies outside" in str(error):
                    print(f"{where}: slicer {name}: {error}", file=sys.stderr, flush=True)
                    missed.append(name)
                    del active[name], brackets[name]
                    continue
                raise spice.SimulationError(f"{where}: slicer {name}: {error}") from error
        if not active:
            break
    return brackets, {side: found[f"dac_{side}"] for side in SIDES if f"dac_{side}" in found}, missed


# prediction

def fit_reach(flips, delta=DELTA):
    """One side's flip point as a quadratic in dvin and dvref with a cross term, and a line in the common mode."""
    missing = [case for case in CASES if case not in flips]
    if missing:
        raise ValueError(f"no flip point for {', '.join(missing)}")
    nominal = flips["nominal"]
    linear_in = (flips["inplus"] - flips["inminus"]) / (2 * delta)
    square_in = (flips["inplus"] + flips["inminus"] - 2 * nominal) / (2 * delta ** 2)
    linear_ref = (flips["refplus"] - flips["refminus"]) / (2 * delta)
    square_ref = (flips["refplus"] + flips["refminus"] - 2 * nominal) / (2 * delta ** 2)
    cross = (flips["both"] - nominal - (linear_in + linear_ref) * delta - (square_in + square_ref) * delta ** 2) / delta ** 2
    linear_common = (flips["common"] - nominal) / delta
    return {"nominal": nominal, "linear_in": linear_in, "square_in": square_in, "linear_ref": linear_ref,
            "square_ref": square_ref, "cross": cross, "linear_common": linear_common}


def predict(fit, dvin, dvref, common_step=0.0):
    return (fit["nominal"] + fit["linear_in"] * dvin + fit["square_in"] * dvin ** 2 + fit["linear_ref"] * dvref
            + fit["square_ref"] * dvref ** 2 + fit["cross"] * dvin * dvref + fit["linear_common"] * common_step)


# margin

def margins(reach, offsets, swing=SUMMER_SWING):
    """How far each slicer's threshold reaches past the summer's swing shifted by its path offset, at each side.

    reach holds the flip points (differential volts at the slicer input) at +127 and -127 by slicer, offsets
    the summers' differential outputs at rest."""
    result = {}
    for slicer in SLICERS:
        up, down = reach[f"{slicer}up"], reach[f"{slicer}down"]
        offset = offsets[SUMMER_OF[slicer]]
        if not up > down:
            raise ValueError(f"slicer {slicer}: the threshold at +127 ({up:.4f}) is not above that at -127 ({down:.4f})")
        result[slicer] = {"up": up - offset - swing / 2, "down": offset - down - swing / 2}
    return result


def worst(by_seed):
    """The least margin over seeds, slicers and sides, with where it was met."""
    least = None
    for seed, by_slicer in by_seed.items():
        for slicer, by_side in by_slicer.items():
            for side, value in by_side.items():
                if not np.isfinite(value):
                    raise ValueError(f"{seed}, slicer {slicer}, {side}: margin {value}")
                if least is None or value < least[0]:
                    least = (value, seed, slicer, side)
    if least is None:
        raise ValueError("no margin to judge")
    return least


# bench

def conservative_direction(history):
    """Whether each side's staircase rises: the one that finds the threshold nearer zero, so the reach is not
    overstated. history is the falling threshold less the rising one."""
    return {"up": history["up"] >= 0, "down": history["down"] < 0}


def mirrored(window, side):
    return window if side == "up" else (-window[1], -window[0])


def main():
    parser = argparse.ArgumentParser(description="threshold reach over the fixed mismatch seeds at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first N seeds, while designing")
    parser.add_argument("--wide", action="store_true", help="search every seed from the wide window")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "offset" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[args.corner]["vdd"])
    seeds = SEEDS[:args.seeds]
    cells = spice.netlist()

    def run(body, where, name):
        print(f"running {Path(where).relative_to(folder)}", file=sys.stderr, flush=True)
        return spice.run(body, where, name, args.corner, cells=cells)

    draws = {seed: mismatch(seed) for seed in seeds}
    (folder / "seeds.json").write_text(json.dumps({"sigma_v": MISMATCH_SIGMA, "draws": draws}, indent=1))

    # path offsets, one operating point a seed, each started from the balanced one
    balanced = {name: 0.0 for name in next(iter(draws.values()))}
    run(front_end_deck([balanced], cells, operating_point=True), folder / "balanced", "front_end")
    nodesets = "\n".join(f".nodeset v({node})={value:.6g}"
                          for node, value in node_voltages((folder / "balanced" / "nodes.txt").read_text()).items())
    found = run(front_end_deck(list(draws.values()), cells, nodesets), folder / "front_end", "front_end")
    offsets, commons = path_offsets(found, len(seeds), vdd)
    common = float(np.mean([value for by_summer in commons for value in by_summer.values()]))

    # flip point against mismatch from the wide window, rising, and the nominal slicer falling too
    cases = {f"{case}{side}": {"side": side, "dvin": DELTA * unit_in, "dvref": DELTA * unit_ref,
                               "common": common + DELTA * unit_common, "rising": True}
             for side in SIDES for case, (unit_in, unit_ref, unit_common) in CASES.items()}
    cases.update({f"falling{side}": {"side": side, "dvin": 0.0, "dvref": 0.0, "common": common, "rising": False}
                  for side in SIDES})
    brackets, nominal_dac, missed = search(run, folder / "cases", cases, {name: mirrored(WINDOW, copy["side"])
                                                                          for name, copy in cases.items()},
                                           vdd, cells, WIDE_PLAN, operating_point=True)
    if missed:
        raise spice.SimulationError(f"the flip of {', '.join(missed)} lies outside the search window")
    fits = {side: fit_reach({case: sum(brackets[f"{case}{side}"]) / 2 for case in CASES}) for side in SIDES}
    history = {side: sum(brackets[f"falling{side}"]) / 2 - fits[side]["nominal"] for side in SIDES}
    rising = conservative_direction(history)
    template = node_template((folder / "cases" / "reach0" / "nodes.txt").read_text(), cases)

    # every seed's slicers about their predicted flip points, in wider windows where one misses
    results, by_seed, resolution, retries = {}, {}, 0.0, 0
    for index, seed in enumerate(seeds):
        draw = draws[seed]
        copies = {f"{slicer}{side}": {"side": side, "dvin": draw[f"mm_{slicer}_in"], "dvref": draw[f"mm_{slicer}_ref"],
                                      "common": commons[index][SUMMER_OF[slicer]], "rising": rising[side]}
                  for side in SIDES for slicer in SLICERS}
        predicted = {name: predict(fits[copy["side"]], copy["dvin"], copy["dvref"], copy["common"] - common)
                     + (0.0 if rising[copy["side"]] else history[copy["side"]]) for name, copy in copies.items()}
        where = folder / f"seed{index + 1:02d}"
        attempts = [(FINE_HALF_WIDTH, (FINE_LEVELS,)), (RETRY_HALF_WIDTH, RETRY_PLAN), (None, WIDE_PLAN)]
        brackets, dac, remaining = {}, {}, dict(copies)
        for attempt, (half_width, plan) in enumerate(attempts[2:] if args.wide else attempts):
            if half_width is None:
                windows = {name: mirrored(WINDOW, copy["side"]) for name, copy in remaining.items()}
            else:
                windows = {name: (predicted[name] - half_width, predicted[name] + half_width) for name in remaining}
            found, found_dac, missed = search(run, where / f"attempt{attempt}", remaining, windows, vdd, cells, plan,
                                              template)
            brackets.update(found)
            dac = dac or found_dac
            if not missed:
                break
            if half_width is None:
                raise spice.SimulationError(f"{seed}: the flip of {', '.join(missed)} lies outside the search window")
            retries += len(missed)
            remaining = {name: copies[name] for name in missed}
        brackets = {name: brackets[name] for name in copies}
        reach = {name: sum(bracket) / 2 for name, bracket in brackets.items()}
        resolution = max([resolution] + [(high - low) / 2 for low, high in brackets.values()])
        by_seed[seed] = margins(reach, offsets[index])
        results[seed] = {"mismatch": draw, "path_offsets": offsets[index], "common_modes": commons[index],
                         "predicted": predicted, "reach": reach, "brackets": brackets, "dac": dac,
                         "margins": by_seed[seed]}
    (folder / "offset.json").write_text(json.dumps({"fits": fits, "history": history, "rising": rising,
                                                    "nominal_dac": nominal_dac, "seeds": results}, indent=1))

    value, seed, slicer, side = worst(by_seed)
    print(f"worst: {seed}, slicer {slicer}, at {'+' if side == 'up' else '-'}{FULL_SCALE}", file=sys.stderr)
    reach_up = min(result["reach"][f"{name}up"] for result in results.values() for name in SLICERS)
    reach_down = max(result["reach"][f"{name}down"] for result in results.values() for name in SLICERS)
    errors = [abs(result["reach"][name] - result["predicted"][name]) for result in results.values()
              for name in result["reach"]]
    figures = {"cal_margin_mv": value * 1e3, "resolution_mv": resolution * 1e3, "seeds": len(seeds),
               "worst_seed": seeds.index(seed) + 1, "worst_slicer": SLICERS.index(slicer) + 1,
               "worst_code": FULL_SCALE if side == "up" else -FULL_SCALE,
               "path_offset_max_mv": max(abs(v) for offset in offsets for v in offset.values()) * 1e3,
               "reach_up_min_mv": reach_up * 1e3, "reach_down_max_mv": reach_down * 1e3,
               "reach_up_nominal_mv": fits["up"]["nominal"] * 1e3, "reach_down_nominal_mv": fits["down"]["nominal"] * 1e3,
               "dac_up_mv": nominal_dac["up"] * 1e3, "dac_down_mv": nominal_dac["down"] * 1e3,
               "history_up_mv": history["up"] * 1e3, "history_down_mv": history["down"] * 1e3,
               "prediction_error_max_mv": max(errors) * 1e3, "retries": retries}
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
