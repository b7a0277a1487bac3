"""Block parameters of the transistor lane at one corner, for the lane's codes and the bit-by-bit model."""

import argparse
import hashlib
import json
import os
import re
import resource
import shlex
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import clkjitter_post, pi_post, sources, spice  # noqa: E402
from bench.sources import PERIOD, UI  # noqa: E402
from model import codes, optimum  # noqa: E402
from model.prbs import prbs7  # noqa: E402

MISMATCH_SEED = "first lane mismatch"
MISMATCH_SIGMA = 10e-3
TRANSMITTER_START = 100e-12    # the first bit's start at the transmitter, in every deck with a transmitter
CLOCK_ORIGIN = 0.0             # I rises through its common mode here and every period after, in the lane
CHANNEL = ROOT / "channel" / "fr4_14db.sp"
SETTLE_BITS = 32
PULSE_BITS = 100               # a 64-bit fit left the model's crossing spread about 4% short of the lane's
# the pulse is fitted over PULSE_CURSORS and kept through cursor 12 at least, and further until the
# tail of either summer stays below TAIL_V
PULSE_CURSORS = range(-2, 31)
KEPT_CURSORS = 15
TAIL_V = 1e-3
# the block decks take Sparse 1.3, whose dynamic gmin stepping finds every operating point, where KLU
# lost one offset deck at fast and found the typical pulse deck's only by source stepping
BLOCK_SOLVER = ".options sparse\n"
STEP = 1e-12                   # grid of the fitted pulse and of the phase search
# largest transient step of every deck with slicers: at fast and -40 C the slicers regenerate well
# inside a 5 ps step, so Newton took 8.5 iterations a point there and the offset decks stalled;
# at 4 ps the fast lane took a quarter fewer iterations, the typical one 14% more, and no deck
# stalled at any corner (doc/notes/lanecost.rst)
MAX_STEP = 4e-12
CTLE_PEAKING = (1, 0)
TAPS = ("he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3")
THRESHOLDS = ["spe", "sme", "ee", "spo", "smo", "eo", "xpe", "xme", "xpo", "xmo"]
SUMMERS = ["sde", "sdo", "sxe", "sxo"]
SUMMER_OF = {"spe": "sde", "sme": "sde", "ee": "sde", "spo": "sdo", "smo": "sdo", "eo": "sdo",
             "xpe": "sxe", "xme": "sxe", "xpo": "sxo", "xmo": "sxo"}
CLOCK_OF = {"sde": "ckd", "sdo": "ckdb", "sxe": "cke", "sxo": "ckeb"}

# the pulse deck's data clock rises first here, near the typical lane's sampling instant, and once
# more at the fitted instant when the two lie further apart than the tolerance
PULSE_CLOCK_GUESS = 57.5e-12
PULSE_CLOCK_TOLERANCE = 15e-12
PULSE_CLOCK_RUNS = 2
# the guess above holds for the 14 dB channel, whose own pulse peaks this long after the bit's start
# (channel_peak); another channel moves the first clock and the settling bits by its extra delay
PULSE_CLOCK_CHANNEL_PEAK = 1.976e-9
CHANNEL_STOP = 6e-9

FRONT_END = ["Xbias", "Xterm", "Xctle", "Xsde", "Xsdo", "Xsxe", "Xsxo"]
SLICERS = ["Xsspe", "Xssme", "Xsee", "Xsspo", "Xssmo", "Xseo", "Xsxpe", "Xsxme", "Xsxpo", "Xsxmo"]
DACS = ["Xtspe", "Xtsme", "Xtee", "Xtspo", "Xtsmo", "Xteo", "Xtxpe", "Xtxme", "Xtxpo", "Xtxmo"]
STATIC_DECISIONS = {net: ("vdd" if net.endswith("p") else "0")
                    for net in ["dep", "den", "dop", "don", "r1ep", "r1en", "r2ep", "r2en",
                                "r1op", "r1on", "r2op", "r2on"]}


def seeded_generator(name):
    return np.random.default_rng(int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little"))


def mismatch():
    """delvtrand on one device of every input pair, drawn once from the named seed."""
    generator = seeded_generator(MISMATCH_SEED)
    names = ["mm_ctle", "mm_sde", "mm_sdo", "mm_sxe", "mm_sxo"]
    names += [f"mm_{slicer}_{pair}" for slicer in THRESHOLDS for pair in ("in", "ref")]
    return {name: float(value) for name, value in zip(names, generator.normal(0, MISMATCH_SIGMA, len(names)))}


def code_bits(state):
    """Every static code bit of the lane, from the code state, by its global register net."""
    bits = {"pk1": CTLE_PEAKING[0], "pk0": CTLE_PEAKING[1], "cal": state.get("cal", 0)}
    for tap in TAPS:
        for bit, value in codes.sign_magnitude(state["taps"][tap], codes.TAP_BITS).items():
            bits[f"{tap}_{bit}"] = value
    for threshold in THRESHOLDS:
        for bit, value in codes.sign_magnitude(state["thresholds"][threshold], codes.THRESHOLD_BITS).items():
            bits[f"t{threshold}_{bit}"] = value
    for bit, value in codes.interpolator_bits(state["pi"]).items():
        bits[f"c{bit}"] = value
    return {f"reg_{name}": value for name, value in bits.items()}


def resting_state(thresholds=None, cal=0):
    return {"taps": {tap: 0 for tap in TAPS}, "thresholds": thresholds or {name: 0 for name in THRESHOLDS},
            "pi": 0, "cal": cal}


def supply():
    return "Vdd vdd 0 {vdd}\nVbench vbench 0 {vdd}\n" + sources.reference_current("vbench")


def vector_file(path):
    """Columns of a wrdata file: time, then one value per vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise spice.SimulationError(f"{path}: no waveform")
    if not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1::2]


def rising_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


# partial decks from the lane's own instance lines

def lane_instances(names, nets, mismatches):
    """Instance lines of analog/rx_lane.sp, at the top level with some nets renamed."""
    nets = {"vss": "0", **nets}
    lines = []
    for line in (ROOT / "analog" / "rx_lane.sp").read_text().splitlines():
        if not line.startswith("X") or line.split()[0] not in names:
            continue
        words = [nets.get(word, word) for word in line.split()]
        line = " ".join(words)
        for name, value in mismatches.items():
            line = line.replace("{" + name + "}", f"{value:.6g}")
        lines.append(line)
    if len(lines) != len(names):
        raise spice.SimulationError("analog/rx_lane.sp lacks an instance that a partial deck needs")
    return "\n".join(lines) + "\n"


def other_dac_diodes(cells, count):
    """The bias diodes of DACs left out of a partial deck, so that the rest keep their share of ibdac."""
    body = cells[cells.index(".subckt rx_thdac"):]
    body = body[:body.index(".ends")]
    for line in body.splitlines():
        words = line.split()
        if words and words[0].startswith("N") and words[1:3] == ["ibias", "ibias"]:
            fins = int(next(word for word in words if word.startswith("nfin="))[5:]) * count
            model = words[5]
            return (f"Nother ibdac ibdac 0 0 {model} l=20n nfin={fins} asej={{{fins}*fin_area}} adej={{{fins}*fin_area}} "
                    f"psej={{{fins}*fin_perim+end_perim}} pdej={{{fins}*fin_perim+end_perim}}\n")
    raise spice.SimulationError("rx_thdac has no diode on ibias")


def slicer_clocks(stop, data_rise=57.5e-12):
    """The four sampling clocks from the bench, CMOS levels through 50 ohm with 15 ps edges.

    The data clock's source is halfway up at data_rise and every period after, and the others follow
    at a quarter, a half and three quarters of the period, as in the lane."""
    lines = ["* bench sampling clocks"]
    for name, delay in (("ckd", 0.0), ("ckdb", UI), ("cke", UI / 2), ("ckeb", 1.5 * UI)):
        first = (data_rise - 7.5e-12 + delay) % PERIOD
        lines.append(f"V{name} {name}s 0 pulse(0 {{vdd}} {first:.4e} 15p 15p 85p 200p)")
        lines.append(f"R{name} {name}s {name} 50")
    return "\n".join(lines) + "\n"


# channel delay

def channel_subckt(cells):
    """The name of the one channel subcircuit (fr4_channel...) in a netlist."""
    names = re.findall(r"^\.subckt\s+(fr4_channel\S*)", cells, re.M | re.I)
    if len(names) != 1:
        raise spice.SimulationError(f"the netlist holds {len(names)} channel subcircuits, not one")
    return names[0]


def channel_deck(channel, start):
    """The channel alone from the bench transmitter's source and pads into 50 ohm and 200 fF per side, one bit."""
    times, values = sources.pwl_points([sources.TX_SWING / 2, 0.0], start, UI, sources.TX_EDGE)
    return f"""pulse of the channel alone
{sources.pwl_source("chp", "chep", times, values)}
{sources.pwl_source("chn", "chen", times, [-value for value in values])}
Rchp chep txp 50
Rchn chen txn 50
Cchp txp 0 200f
Cchn txn 0 200f
Xch txp txn outp outn {channel}
Rloadp outp 0 50
Rloadn outn 0 50
Cloadp outp 0 200f
Cloadn outn 0 200f
{spice.transient_control(CHANNEL_STOP, 2e-12, {"channel.txt": ["v(outp)-v(outn)"]}, save=["v(outp)", "v(outn)"])}"""


def peak_time(time, wave):
    """Time of a wave's largest value, from the parabola through its largest sample and their neighbours."""
    if len(time) < 3 or not np.all(np.isfinite(wave)) or not np.all(np.diff(time) > 0):
        raise spice.SimulationError("the channel's pulse is not a finite wave on a rising time axis")
    index = int(np.argmax(wave))
    if not 0 < index < len(time) - 1 or not wave[index] > 0:
        raise spice.SimulationError("the channel's pulse has no positive peak inside its run")
    offsets = time[index - 1:index + 2] - time[index]
    curvature, slope, _ = np.polyfit(offsets, wave[index - 1:index + 2], 2)
    return float(time[index] - slope / (2 * curvature)) if curvature < 0 else float(time[index])


def channel_peak(run, folder, channel):
    """Peak of the channel's own pulse after the bit's start at the transmitter."""
    run(channel_deck(channel, TRANSMITTER_START), folder / "channel", "channel")
    data = np.loadtxt(folder / "channel" / "channel.txt", ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise spice.SimulationError(f"{folder / 'channel' / 'channel.txt'}: no waveform")
    peak = peak_time(data[:, 0], data[:, 1])
    if peak > CHANNEL_STOP - 10 * UI:
        raise spice.SimulationError(f"the channel's pulse peaks at {peak * 1e9:.3f} ns, too near the run's end")
    return peak - TRANSMITTER_START


# pulse response

def pulse_deck(bits, start, stop, mismatches, cells, data_rise, channel="fr4_channel"):
    """Front end and summers with every tap at zero, loaded by their slicers, which sample on running clocks.

    The slicers' kickback onto the summer outputs is in the fitted pulse, as it is in the lane."""
    nets = {**STATIC_DECISIONS, **{f"r{name}{side}": f"rth{side}" for name in THRESHOLDS for side in "pn"}}
    return f"""pulse response of the front end
{BLOCK_SOLVER}{supply()}
{sources.transmitter(bits, start)}
Xch txp txn padp padn {channel}
{slicer_clocks(stop, data_rise)}
{sources.code_levels(code_bits(resting_state()))}
{lane_instances(FRONT_END + SLICERS, nets, mismatches)}
* one threshold DAC at zero stands for the ten
Xth reg_tspe_7 reg_tspe_6 reg_tspe_5 reg_tspe_4 reg_tspe_3 reg_tspe_2 reg_tspe_1 reg_tspe_0 rthp rthn ibdac vdd 0 rx_thdac
{other_dac_diodes(cells, 9)}{spice.transient_control(stop, MAX_STEP, {"pulse.txt": ["v(sdep)-v(sden)", "v(sxep)-v(sxen)"]},
                                                     save=["v(sdep)", "v(sden)", "v(sxep)", "v(sxen)"])}"""


def fit_pulse(time, wave, bits, start):
    """p(t) on a 1 ps grid by least squares over every sampling phase of the UI.

    The channel delay is the cursor with the largest correlation, searched over the bits sent before
    the last PULSE_BITS, and the fit starts once the window's latest cursor has been sent."""
    symbols = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    if not time[-1] >= start + (len(bits) - 1) * UI or not np.all(np.isfinite(wave)):
        raise spice.SimulationError("the pulse run ends before its last bit or is not finite")
    grid = np.arange(time[0], time[-1], STEP)
    uniform = np.interp(grid, time, wave)
    search = max(SETTLE_BITS, len(bits) - PULSE_BITS)
    last = int((time[-1] - start) / UI) - 2

    def sampled(phase, samples):
        return np.interp(start + samples * UI + phase, grid, uniform)

    searched = np.arange(search, last)
    middle = sampled(UI / 2, searched)
    correlation = [abs(np.dot(middle - middle.mean(), symbols[searched - delay])) for delay in range(0, search)]
    delay = int(np.argmax(correlation))
    cursors = [delay + cursor for cursor in PULSE_CURSORS if delay + cursor >= 0]
    samples = np.arange(max(search, cursors[-1] + 1), last)
    if len(samples) < 2 * len(cursors):
        raise spice.SimulationError(f"the pulse run leaves {len(samples)} bits to fit after a channel delay "
                                    f"of {delay} UI")
    phases = np.arange(0, UI, STEP)
    pulse = np.zeros((len(cursors), len(phases)))
    for column, phase in enumerate(phases):
        design = np.column_stack([symbols[samples - cursor] for cursor in cursors] + [np.ones(len(samples))])
        solution, *_ = np.linalg.lstsq(design, sampled(phase, samples), rcond=None)
        pulse[:, column] = solution[:-1]
    times = np.concatenate([cursor * UI + phases for cursor in cursors])
    return times, pulse.reshape(-1)


def tail_end(times, *pulses):
    """Samples of the fitted span to keep: cursors -2 to 12, and on until every later cursor of every
    pulse stays below TAIL_V at every phase."""
    cursors = len(times) // int(round(UI / STEP))
    if cursors * int(round(UI / STEP)) != len(times) or cursors < KEPT_CURSORS:
        raise spice.SimulationError("the fitted pulse is not whole cursors over the fitted span")
    largest = np.max([np.abs(np.asarray(pulse)).reshape(cursors, -1).max(axis=1) for pulse in pulses], axis=0)
    if not np.all(np.isfinite(largest)):
        raise spice.SimulationError("the fitted pulse is not finite")
    above = np.flatnonzero(largest >= TAIL_V)
    kept = max(KEPT_CURSORS, int(above[-1]) + 2 if above.size else 0)
    if kept >= cursors:
        raise spice.SimulationError(f"the pulse's tail is still {largest[-1] * 1e3:.2f} mV at the fitted "
                                    f"span's last cursor, above {TAIL_V * 1e3:g} mV")
    return kept * int(round(UI / STEP))


def pulse_at(times, values, instant):
    return float(np.interp(instant, times, values))


def sampling_instant(times, values):
    """The data sampling instant after a bit's start, at the model's eye optimum, and the eye height there.

    The instant must lie more than one UI after the fitted span's start and eleven before its end."""
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError("the pulse response is not finite")
    try:
        found = optimum.pulse_optimum(times, values, UI)
    except ValueError as error:
        raise spice.SimulationError(f"the pulse response has no sampling instant: {error}") from error
    instant = found["phase_s"]
    # the fit starts two cursors before the one with the strongest mid-bit sample, so the optimum can
    # lie under two UI after its start (1.96 UI on the 18 dB channel); cursors outside the span count
    # as zero, as in the model
    if not times[0] + UI < instant < times[-1] - 11 * UI:
        raise spice.SimulationError("the pulse response has no main cursor inside the fitted span")
    return instant, found["eye_v"]


def pulse_response(run, folder, mismatches, cells):
    """The fitted pulse at the data and edge summers, with the data clock moved to the fitted instant once if need be.

    The channel's own delay, from a deck of the channel alone, moves the first data clock and the bits
    sent before the fit from where they stand for the 14 dB channel. Both are rounded, so a channel
    within half a picosecond of it runs the same deck."""
    channel = channel_subckt(cells)
    extra = channel_peak(run, folder, channel) - PULSE_CLOCK_CHANNEL_PEAK
    bits = prbs7(SETTLE_BITS + max(0, round(extra / UI)) + PULSE_BITS)
    start, stop = TRANSMITTER_START, TRANSMITTER_START + len(bits) * UI
    next_rise = (PULSE_CLOCK_GUESS + round(extra / STEP) * STEP) % PERIOD
    for attempt in range(PULSE_CLOCK_RUNS):
        data_rise = next_rise
        where = folder / ("pulse" if attempt == 0 else f"pulse{attempt}")
        run(pulse_deck(bits, start, stop, mismatches, cells, data_rise, channel), where, "pulse")
        time, waves = vector_file(where / "pulse.txt")
        times, data = fit_pulse(time, waves[:, 0], bits, start)
        _, edge = fit_pulse(time, waves[:, 1], bits, start)
        kept = tail_end(times, data, edge)
        times, data, edge = times[:kept], data[:kept], edge[:kept]
        instant, _ = sampling_instant(times, data)
        # both data clocks run, so the data clock need only lie near the instant modulo a UI
        miss = (start + instant - data_rise + UI / 2) % UI - UI / 2
        if abs(miss) <= PULSE_CLOCK_TOLERANCE:
            break
        next_rise = (start + instant) % PERIOD
    return {"step_s": STEP, "first_s": float(times[0]), "data_v": [float(value) for value in data],
            "edge_v": [float(value) for value in edge], "data_clock_s": float(data_rise),
            "clock_miss_s": float(miss)}


# slicer offsets and gains

def offset_deck(thresholds, stop, mismatches):
    """Front end at rest, summers with every tap at zero, and each slicer at its threshold code."""
    saved = [f"v(q{name}p)" for name in THRESHOLDS]
    outputs = [f"v({summer}p)-v({summer}n)" for summer in SUMMERS] + ["(v(sdep)+v(sden))/2"]
    return f"""slicer thresholds at rest
{BLOCK_SOLVER}{supply()}
* pads at rest on their termination
{slicer_clocks(stop)}
{sources.code_levels(code_bits(resting_state(thresholds)))}
{lane_instances(FRONT_END + DACS + SLICERS, STATIC_DECISIONS, mismatches)}
{spice.transient_control(stop, MAX_STEP, {"decisions.txt": saved, "summers.txt": outputs},
                         save=saved + [f"v({summer}{side})" for summer in SUMMERS for side in "pn"])}"""


def search_thresholds(run, folder, mismatches):
    """Each slicer's threshold code at its 50% point with the lane at rest (path and slicer offset)."""
    low = {name: -127 for name in THRESHOLDS}
    high = {name: 127 for name in THRESHOLDS}
    decided = {name: set() for name in THRESHOLDS}
    summer_offsets = None
    stop = 0.9e-9
    for step in range(8):
        middle = {name: (low[name] + high[name]) // 2 for name in THRESHOLDS}
        run(offset_deck(middle, stop, mismatches), folder / f"offset{step}", "offset")
        time, decisions = vector_file(folder / f"offset{step}" / "decisions.txt")
        late = time > stop - 4 * PERIOD
        if summer_offsets is None:
            stime, outputs = vector_file(folder / f"offset{step}" / "summers.txt")
            settled = outputs[stime > stop / 2].mean(axis=0)
            summer_offsets = dict(zip(SUMMERS + ["common_mode"], settled))
        for column, name in enumerate(THRESHOLDS):
            ones = np.mean(decisions[late, column] > 0.35)
            decided[name].add(bool(ones > 0.5))
            # decision 1 means the signal sits above the threshold, so raise it
            if ones > 0.5:
                low[name] = middle[name]
            else:
                high[name] = middle[name]
    if stuck := [name for name in THRESHOLDS if len(decided[name]) < 2]:
        raise spice.SimulationError(f"slicer {', '.join(stuck)} gave one decision at every code of the search")
    return {name: (low[name] + high[name]) / 2 for name in THRESHOLDS}, summer_offsets


def gain_deck(inputs, thresholds, common_mode, stop, cells):
    lines = ["threshold against code", BLOCK_SOLVER + supply(), "Vclk clks 0 pulse(0 {vdd} 50p 15p 15p 85p 200p)",
             "Rclk clks clk 100", "Cclk clk 0 4f"]
    for index, (level, code) in enumerate(zip(inputs, thresholds)):
        for bit, value in codes.sign_magnitude(code, 8).items():
            lines.append(f"Vt{index}_{bit} t{index}_{bit} 0 {'{vdd}' if value else 0}")
        lines.append(f"Vip{index} ips{index} 0 {common_mode + level / 2:.5f}")
        lines.append(f"Vin{index} ins{index} 0 {common_mode - level / 2:.5f}")
        lines.append(f"Rip{index} ips{index} ip{index} 200")
        lines.append(f"Rin{index} ins{index} in{index} 200")
        bits = " ".join(f"t{index}_{bit}" for bit in range(7, -1, -1))
        lines.append(f"Xdac{index} {bits} rp{index} rn{index} ibdac vdd 0 rx_thdac")
        lines.append(f"Xsl{index} ip{index} in{index} rp{index} rn{index} clk qp{index} qn{index} vdd 0 rx_slicer")
    lines.append("Xbias iref vcm ibctle ibsum ibdac ibpi vdd 0 rx_bias")
    lines.append(other_dac_diodes(cells, 10 - len(inputs)))
    lines.append(spice.transient_control(stop, MAX_STEP, {"gain.txt": [f"v(qp{index})" for index in range(len(inputs))]}))
    return "\n".join(lines)


def threshold_gain(run, folder, common_mode, cells):
    """Volts at the slicer input per threshold code, from two known inputs of opposite sign."""
    inputs = (0.1, -0.1)
    low, high = [-127, -127], [127, 127]
    decided = [set(), set()]
    stop = 1.0e-9
    for step in range(8):
        middle = [(low[index] + high[index]) // 2 for index in range(2)]
        run(gain_deck(inputs, middle, common_mode, stop, cells), folder / f"gain{step}", "gain")
        time, decisions = vector_file(folder / f"gain{step}" / "gain.txt")
        late = time > stop - 3 * PERIOD
        for index in range(2):
            one = bool(np.mean(decisions[late, index] > 0.35) > 0.5)
            decided[index].add(one)
            if one:
                low[index] = middle[index]
            else:
                high[index] = middle[index]
    flips = [(low[index] + high[index]) / 2 for index in range(2)]
    if min(len(seen) for seen in decided) < 2:
        raise spice.SimulationError("a gain slicer gave one decision at every code of the search")
    if not flips[0] > flips[1]:
        raise spice.SimulationError("the flip code does not rise with the input")
    return (inputs[0] - inputs[1]) / (flips[0] - flips[1])


def tap_gain_deck(cell, code):
    prefix = "h" if cell == "rx_sum_data" else "g"
    lines = ["tap gain at full scale", supply(), "Xbias iref vcm ibctle ibsum ibdac ibpi vdd 0 rx_bias"]
    tap_bits = {f"{prefix}2_{bit}": value for bit, value in codes.sign_magnitude(code, 6).items()}
    tap_bits.update({f"{prefix}3_{bit}": 0 for bit in range(6)})
    for name, value in tap_bits.items():
        lines.append(f"V{name} {name} 0 {'{vdd}' if value else 0}")
    lines.append("Vcal cal 0 {vdd}")
    lines.append("Vin inp 0 {vdd-0.14}\nVinn inn 0 {vdd-0.14}")
    lines.append("Vd2 d2p 0 {vdd}\nVd2n d2n 0 0\nVd3 d3p 0 {vdd}\nVd3n d3n 0 0")
    ports = " ".join([f"{prefix}2_{bit}" for bit in range(5, -1, -1)] + [f"{prefix}3_{bit}" for bit in range(5, -1, -1)])
    lines.append(f"Xs inp inn outp outn d2p d2n d3p d3n {ports} cal ibsum vdd 0 {cell}")
    lines.append("Xs2 inp inn o2p o2n d2p d2n d3p d3n " + ports + f" cal ibsum vdd 0 {cell}")
    lines.append("Xs3 inp inn o3p o3n d2p d2n d3p d3n " + ports + f" cal ibsum vdd 0 {cell}")
    lines.append("Xs4 inp inn o4p o4n d2p d2n d3p d3n " + ports + f" cal ibsum vdd 0 {cell}")
    lines.append(""".control
op
let plus = v(outp)-v(outn)
echo "tap_plus = $&plus"
alter vd2 dc=0
alter vd2n dc=$&vdd
op
let minus = v(outp)-v(outn)
echo "tap_minus = $&minus"
.endc
.end
""".replace("$&vdd", "{vdd}"))
    return "\n".join(lines)


def tap_lsbs(run, folder):
    """Volts per tap code of the data and edge summers, from tap 2 at full scale."""
    found = {}
    for kind, cell in (("data", "rx_sum_data"), ("edge", "rx_sum_edge")):
        figures = run(tap_gain_deck(cell, 31), folder / f"tap_{cell}", "tap", expect=("tap_plus", "tap_minus"))
        # a decision of +1 on a positive code must pull the output down
        found[kind] = (figures["tap_minus"] - figures["tap_plus"]) / 2 / 31
        if not found[kind] > 0:
            raise spice.SimulationError(f"the {kind} summer's tap does not subtract on a positive code")
    return found


# interpolator law

def interpolator_law(run, folder):
    """Rising edge of ckd and cke after I's rising crossing, mod the period, for codes 0 to 63 (bench/pi.sp)."""
    run((ROOT / "bench" / "pi.sp").read_text(), folder / "pi", "pi")
    data, edge = pi_post.laws_s(folder / "pi")
    return {"data": [float(value) for value in data], "edge": [float(value) for value in edge]}


# input-referred noise

# the summer outputs' noise falls as one pole from about 45 GHz, so the sweep runs on to 10 THz, and a
# sweep with more than 2% of its noise power past its end is refused
NOISE_BAND_HZ = (1e6, 1e13)
NOISE_POINTS_PER_DECADE = 20
NOISE_TAIL_SHARE = 0.02
# ngspice integrates the same spectrum in its own way, and the two totals must agree this well
NOISE_TOTAL_AGREEMENT = 0.02
NOISE_OUTPUTS = {"data": "v(sdep,sden)", "edge": "v(sxep,sxen)"}
NOISE_LEVELS = {"one": 1, "zero": -1}
NOISE_NOTE = "note: the noise figures are the summer outputs' alone, without the slicers' own noise"


def noise_control(outputs, source, levels, band=NOISE_BAND_HZ, points=NOISE_POINTS_PER_DECADE):
    """The .control tail of a noise deck: a sweep of every output (name -> vector) at every level
    (name -> value of the deck's param level), its spectrum written to noise_NAME.txt and ngspice's
    own total echoed as onoise_NAME, NAME being the level's name and the output's (one_data)."""
    low, high = band
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for level, value in levels.items():
        lines += [f"alterparam level = {value}", "reset"]
        for output, vector in outputs.items():
            name = f"{level}_{output}"
            lines += [f"noise {vector} {source} dec {points} {low:g} {high:g}", "setplot noise1",
                      f"wrdata noise_{name}.txt onoise_spectrum", "setplot noise2", "let total = onoise_total",
                      f'echo "onoise_{name} = $&total"', "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def hold_deck(channel):
    """The DC path of a transmitter held at a one: its source resistance, the channel and the termination."""
    level = sources.TX_SWING / 2
    return f"""transmitter held at a one
Vdd vdd 0 {{vdd}}
* the termination common mode moves the current by a few parts in a million from 0.3 to 0.55 V
Vcm vcm 0 0.45
Vtxp txep vcm {level:g}
Vtxn txen vcm {-level:g}
Rtxp txep txp 50
Rtxn txen txn 50
Xch txp txn padp padn {channel}
Xterm padp padn vcm vdd 0 rx_term
.control
op
let current = -i(vtxp)
let pads = v(padp)-v(padn)
echo "hold_current = $&current"
echo "hold_pads = $&pads"
.endc
.end
"""


def hold_current(run, folder, channel):
    """The current that a long run of ones drives through the channel into the termination."""
    found = run(hold_deck(channel), folder / "noise_hold", "hold", expect=("hold_current", "hold_pads"))
    if not (np.isfinite(found["hold_current"]) and found["hold_current"] > 0 and found["hold_pads"] > 0):
        raise spice.SimulationError(f"a transmitter held at a one drives {found['hold_current']} A "
                                    f"and {found['hold_pads']} V between the pads")
    return found["hold_current"]


def noise_deck(mismatches, cells, current, channel="fr4_channel"):
    """The pulse deck's front end and loads at the operating point of a long run of one bit.

    The coupling capacitors leave the pads at rest at DC, so a current between them, which no noise
    sweep sees, sets the pads where a long run of ones or zeros holds them."""
    nets = {**STATIC_DECISIONS, **{f"r{name}{side}": f"rth{side}" for name in THRESHOLDS for side in "pn"}}
    clocks = "\n".join(f"V{name} {name} 0 0" for name in ("ckd", "ckdb", "cke", "ckeb"))
    return f"""input noise of the front end
{BLOCK_SOLVER}{supply()}
.param level=1
* bench transmitter; ac 1 on vtxp only names the noise input
Vtxp txep 0 dc 0 ac 1
Vtxn txen 0 dc 0
Rtxp txep txsp 50
Rtxn txen txsn 50
Ctxpp txsp 0 200f
Ctxpn txsn 0 200f
Ctxap txsp txp 10n
Ctxan txsn txn 10n
Xch txp txn padp padn {channel}
Ihold padn padp dc {{level*{current:.6g}}}
* the slicers' clocks are held low, in reset, because held high the operating point leaves every latch
* balanced at its metastable point; the slicers' own noise is not in the figures
{clocks}
{sources.code_levels(code_bits(resting_state()))}
{lane_instances(FRONT_END + SLICERS, nets, mismatches)}
* one threshold DAC at zero stands for the ten
Xth reg_tspe_7 reg_tspe_6 reg_tspe_5 reg_tspe_4 reg_tspe_3 reg_tspe_2 reg_tspe_1 reg_tspe_0 rthp rthn ibdac vdd 0 rx_thdac
{other_dac_diodes(cells, 9)}{noise_control(NOISE_OUTPUTS, "vtxp", NOISE_LEVELS)}"""


def noise_spectrum(path, band=NOISE_BAND_HZ, points=NOISE_POINTS_PER_DECADE):
    """Frequency and output noise density (V/sqrt(Hz)) of a sweep that wrdata wrote."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise spice.SimulationError(f"{path}: expected the columns frequency onoise_spectrum")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    low, high = band
    steps = int(np.floor(np.log10(high / low) * points + 1e-6))
    if table.shape != (steps + 1, 2):
        raise spice.SimulationError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                                    f"not {steps + 1} rows of 2")
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise spice.SimulationError(f"{path}: the sweep must rise and every density must be finite and not negative")
    last = low * 10 ** (steps / points)
    if not (np.isclose(frequency[0], low, rtol=1e-3) and np.isclose(frequency[-1], last, rtol=1e-3)):
        raise spice.SimulationError(f"{path}: the sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, "
                                    f"not {low:g} to {last:g}")
    return frequency, density


def rms_noise(path, band=NOISE_BAND_HZ, points=NOISE_POINTS_PER_DECADE):
    """rms output noise (V) over the band of one sweep, refused when much of it lies past the band."""
    frequency, density = noise_spectrum(path, band, points)
    power = density ** 2
    if clkjitter_post.tail_share(frequency, power) > NOISE_TAIL_SHARE:
        raise spice.SimulationError(f"{path}: more than {100 * NOISE_TAIL_SHARE:.0f}% of the noise lies past "
                                    f"{frequency[-1]:g} Hz")
    return float(np.sqrt(clkjitter_post.band_power(frequency, power)))


def noise_totals(folder, found, names):
    """rms noise of each named sweep in folder, checked against ngspice's own total (onoise_NAME)."""
    noise = {}
    for name in names:
        noise[name] = rms_noise(Path(folder) / f"noise_{name}.txt")
        total = found.get(f"onoise_{name}", np.nan)
        if not abs(total - noise[name]) <= NOISE_TOTAL_AGREEMENT * noise[name]:
            raise spice.SimulationError(f"{folder}: the {name} sweep integrates to {noise[name]:.4g} V, "
                                        f"ngspice's total is {total:.4g} V")
    return noise


def input_noise(run, folder, mismatches, cells):
    """rms noise at the data and edge summer outputs, the worse of a long run of ones and of zeros."""
    channel = channel_subckt(cells)
    current = hold_current(run, folder, channel)
    names = [f"{level}_{output}" for level in NOISE_LEVELS for output in NOISE_OUTPUTS]
    where = folder / "noise"
    found = run(noise_deck(mismatches, cells, current, channel), where, "noise",
                expect=[f"onoise_{name}" for name in names])
    noise = noise_totals(where, found, names)
    return {output: max(noise[f"{level}_{output}"] for level in NOISE_LEVELS) for output in NOISE_OUTPUTS}


# sampling clock jitter

def sampling_jitter(run, folder):
    """rms random jitter of the worst sampling clock over the clock-path bench's codes (bench/clkjitter.sp)."""
    run((ROOT / "bench" / "clkjitter.sp").read_text(), folder / "clkjitter", "clkjitter")
    return clkjitter_post.figures(folder / "clkjitter")["rms_ps"] * 1e-12


# blocks.json

def check(blocks):
    """Raise ValueError on a block parameter set that is missing a key or holds a value out of its kind."""
    def number(value, name, positive=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"blocks: {name} is not a finite number")
        if positive and not value > 0:
            raise ValueError(f"blocks: {name} must be positive")
        return value

    def numbers(values, name, count=None):
        if not isinstance(values, list) or (count is not None and len(values) != count) or len(values) < 2:
            raise ValueError(f"blocks: {name} must be a list of {count or 'several'} numbers")
        for index, value in enumerate(values):
            number(value, f"{name}[{index}]")
        return values

    if not isinstance(blocks, dict):
        raise ValueError("blocks: not a mapping")
    required = ["corner", "vdd", "ui_s", "transmitter_start_s", "clock_origin_s", "pulse", "tap_lsb_v",
                "threshold_lsb_v", "offset_codes", "summer_offsets_v", "law_s", "mismatch_seed", "jitter_s",
                "noise_v"]
    if missing := [key for key in required if key not in blocks]:
        raise ValueError(f"blocks: no {', '.join(missing)}")
    for key in ("corner", "mismatch_seed"):
        if not isinstance(blocks[key], str) or not blocks[key]:
            raise ValueError(f"blocks: {key} must be a name")
    number(blocks["vdd"], "vdd", positive=True)
    if number(blocks["ui_s"], "ui_s") != UI:
        raise ValueError(f"blocks: ui_s is {blocks['ui_s']}, not {UI}")
    number(blocks["transmitter_start_s"], "transmitter_start_s")
    number(blocks["clock_origin_s"], "clock_origin_s")
    pulse = blocks["pulse"]
    if not isinstance(pulse, dict):
        raise ValueError("blocks: pulse is not a mapping")
    for key in ("step_s", "first_s", "data_v", "edge_v"):
        if key not in pulse:
            raise ValueError(f"blocks: pulse has no {key}")
    number(pulse["step_s"], "pulse.step_s", positive=True)
    number(pulse["first_s"], "pulse.first_s")
    data = numbers(pulse["data_v"], "pulse.data_v")
    numbers(pulse["edge_v"], "pulse.edge_v", len(data))
    if len(data) * pulse["step_s"] < 4 * UI:
        raise ValueError("blocks: the pulse spans less than 4 UI")
    if not isinstance(blocks["tap_lsb_v"], dict) or sorted(blocks["tap_lsb_v"]) != ["data", "edge"]:
        raise ValueError("blocks: tap_lsb_v must hold data and edge")
    for kind, value in blocks["tap_lsb_v"].items():
        number(value, f"tap_lsb_v.{kind}", positive=True)
    number(blocks["threshold_lsb_v"], "threshold_lsb_v", positive=True)
    if not isinstance(blocks["offset_codes"], dict) or sorted(blocks["offset_codes"]) != sorted(THRESHOLDS):
        raise ValueError(f"blocks: offset_codes must hold exactly {', '.join(THRESHOLDS)}")
    for name, value in blocks["offset_codes"].items():
        if abs(number(value, f"offset_codes.{name}")) > 127:
            raise ValueError(f"blocks: offset code {name} = {value} is outside +-127")
    if not isinstance(blocks["summer_offsets_v"], dict) or sorted(blocks["summer_offsets_v"]) != sorted(SUMMERS):
        raise ValueError(f"blocks: summer_offsets_v must hold exactly {', '.join(SUMMERS)}")
    for name, value in blocks["summer_offsets_v"].items():
        number(value, f"summer_offsets_v.{name}")
    if not isinstance(blocks["law_s"], dict) or sorted(blocks["law_s"]) != ["data", "edge"]:
        raise ValueError("blocks: law_s must hold data and edge")
    for kind, values in blocks["law_s"].items():
        numbers(values, f"law_s.{kind}", 64)
        if min(values) < 0 or max(values) >= PERIOD:
            raise ValueError(f"blocks: law_s.{kind} must lie in [0, {PERIOD}) s")
    number(blocks["jitter_s"], "jitter_s", positive=True)
    if not isinstance(blocks["noise_v"], dict) or sorted(blocks["noise_v"]) != ["data", "edge"]:
        raise ValueError("blocks: noise_v must hold data and edge")
    for kind, value in blocks["noise_v"].items():
        number(value, f"noise_v.{kind}", positive=True)
    if "slicer" in blocks:
        for key, value in blocks["slicer"].items():
            number(value, f"slicer.{key}", positive=True)
    return blocks


def load(path):
    try:
        blocks = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    return check(blocks)


def pulse_grid(blocks):
    """Times after a bit's start at the transmitter, and p(t) at the data and edge summers."""
    pulse = blocks["pulse"]
    times = pulse["first_s"] + pulse["step_s"] * np.arange(len(pulse["data_v"]))
    return times, np.array(pulse["data_v"]), np.array(pulse["edge_v"])


def measure_blocks(corner, folder, cells=None, wire=None, log=sys.stderr):
    """Run every block deck of the lane at one corner in folder and write folder/blocks.json.

    cells is the netlist of every deck (the leaf cells and the channel); wire scales the wire loads
    over the corner's. Returns the block parameters, with the CPU seconds of each kind of deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if cells is None:
        cells = spice.netlist() + "\n" + CHANNEL.read_text()
    name, _, rest = corner.partition(":")
    vdd = float(spice.corners()[name]["vdd"])
    for item in filter(None, rest.split(",")):
        if item.startswith("vdd="):
            vdd = float(item[4:])
    cpu = {}

    def run(body, where, deck, expect=()):
        print(f"running {Path(where).name}", file=log, flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found = spice.run(body, where, deck, corner, wire=wire, expect=expect, cells=cells)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu[deck] = cpu.get(deck, 0.0) + (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return found

    mismatches = mismatch()
    pulse = pulse_response(run, folder, mismatches, cells)
    law = interpolator_law(run, folder)
    jitter = sampling_jitter(run, folder)
    noise = input_noise(run, folder, mismatches, cells)
    offsets, summer_offsets = search_thresholds(run, folder, mismatches)
    common_mode = summer_offsets.pop("common_mode")
    threshold_lsb = threshold_gain(run, folder, common_mode, cells)
    tap_lsb = tap_lsbs(run, folder)
    blocks = {"corner": corner, "vdd": vdd, "ui_s": UI, "transmitter_start_s": TRANSMITTER_START,
              "clock_origin_s": CLOCK_ORIGIN, "pulse": pulse, "tap_lsb_v": tap_lsb, "threshold_lsb_v": threshold_lsb,
              "offset_codes": offsets, "summer_offsets_v": {name: float(value) for name, value in summer_offsets.items()},
              "summer_common_mode_v": float(common_mode), "law_s": law, "mismatch_seed": MISMATCH_SEED,
              "jitter_s": jitter, "noise_v": noise, "cpu_s": cpu}
    check(blocks)
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
    return blocks


def figures(blocks):
    """The printed figures of a block parameter set."""
    times, data, edge = pulse_grid(blocks)
    instant, _ = sampling_instant(times, data)
    found = {"pulse_peak_mv": float(np.max(data)) * 1e3, "pulse_peak_after_start_ps": float(times[np.argmax(data)]) * 1e12,
             "sampling_instant_ps": instant * 1e12, "pulse_clock_miss_ps": blocks["pulse"].get("clock_miss_s", np.nan) * 1e12}
    for k in range(-1, 4):
        found[f"pulse_p{k}_mv" if k >= 0 else "pulse_pre_mv"] = pulse_at(times, data, instant + k * UI) * 1e3
    found["edge_pulse_peak_mv"] = float(np.max(edge)) * 1e3
    found["threshold_lsb_mv"] = blocks["threshold_lsb_v"] * 1e3
    found["tap_lsb_mv"] = blocks["tap_lsb_v"]["data"] * 1e3
    found["edge_tap_lsb_mv"] = blocks["tap_lsb_v"]["edge"] * 1e3
    # the summer output's noise, so the slicers' own noise is not in it
    found["summer_noise_data_mv_rms"] = blocks["noise_v"]["data"] * 1e3
    found["summer_noise_edge_mv_rms"] = blocks["noise_v"]["edge"] * 1e3
    for name, value in blocks["offset_codes"].items():
        found[f"offset_code_{name}"] = value
    for name, value in blocks["summer_offsets_v"].items():
        found[f"summer_offset_{name}_mv"] = value * 1e3
    for kind in ("data", "edge"):
        law = np.array(blocks["law_s"][kind])
        found[f"law_{kind}_code0_ps"] = law[0] * 1e12
        steps = (np.diff(np.append(law, law[0])) + PERIOD / 2) % PERIOD - PERIOD / 2
        found[f"law_{kind}_step_min_ps"] = float(np.min(steps)) * 1e12
        found[f"law_{kind}_step_max_ps"] = float(np.max(steps)) * 1e12
    for deck, seconds in blocks.get("cpu_s", {}).items():
        found[f"cpu_s_{deck}"] = seconds
    return found


def main():
    parser = argparse.ArgumentParser(description="block parameters of the lane at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--channel", default=str(CHANNEL))
    parser.add_argument("--out", help="also write the parameters here, marked as generated by this command")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blocks" / args.corner).resolve()
    cells = spice.netlist() + "\n" + Path(args.channel).read_text()
    blocks = measure_blocks(args.corner, folder, cells, args.wire)
    if args.out:
        given = ["python3", "bench/blocks.py", "--corner", args.corner]
        if args.wire is not None:
            given += ["--wire", f"{args.wire:g}"]
        if Path(args.channel).resolve() != CHANNEL:
            given += ["--channel", os.path.relpath(args.channel, ROOT)]
        given += ["--out", os.path.relpath(args.out, ROOT)]
        stored = {"generated_by": f"generated by {shlex.join(given)}; not edited by hand"}
        stored.update({key: value for key, value in blocks.items() if key != "cpu_s"})
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(json.dumps(stored, indent=1) + "\n")
    for name, value in figures(blocks).items():
        print(f"{name} = {value:.6g}")
    print(NOISE_NOTE, file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
