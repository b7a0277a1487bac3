"""The transistor lane at one corner: block runs for the first codes, then PRBS7 through pads and channel."""

import argparse
import hashlib
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import sources  # noqa: E402
from bench.sources import PERIOD, UI  # noqa: E402
from model import codes, measure, spice  # noqa: E402

MISMATCH_SEED = "first lane mismatch"
MISMATCH_SIGMA = 10e-3
SETTLE_BITS = 32
COMPARED_BITS = 135
PULSE_BITS = 100
ISI_SPAN = 12
DEMUX_LATENCY = 1.4e-9         # bound on the time from a bit's sampling to its word at the demux outputs
WORD = 8 * UI
PULSE_CURSORS = range(-2, 13)
STEP = 1e-12                   # grid of the fitted pulse and of the phase search
# largest transient step of every deck with slicers: at fast and -40 C the slicers regenerate well
# inside a 5 ps step, so Newton took 8.5 iterations a point there and the offset decks stalled;
# at 4 ps the fast lane took a quarter fewer iterations, the typical one 14% more, and no deck
# stalled at any corner (doc/notes/lanecost.rst)
MAX_STEP = 4e-12
CTLE_PEAKING = (1, 0)
EDGE_REFERENCE = (1, 1)        # (rho_1, rho_2) of the reference transition
THRESHOLDS = ["spe", "sme", "ee", "spo", "smo", "eo", "xpe", "xme", "xpo", "xmo"]
SUMMER_OF = {"spe": "sde", "sme": "sde", "ee": "sde", "spo": "sdo", "smo": "sdo", "eo": "sdo",
             "xpe": "sxe", "xme": "sxe", "xpo": "sxo", "xmo": "sxo"}
CLOCK_OF = {"sde": "ckd", "sdo": "ckdb", "sxe": "cke", "sxo": "ckeb"}
DEMUX_PATHS = ["de", "do", "xe", "xo", "ee", "eo"]
DEMUX_SAMPLE_DELAY = 400e-12   # after the ck4 rising edge, inside the valid window of q0..q3


def seeded_generator(name):
    return np.random.default_rng(int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little"))


def mismatch():
    """delvtrand on one device of every input pair, drawn once from the named seed."""
    generator = seeded_generator(MISMATCH_SEED)
    names = ["mm_ctle", "mm_sde", "mm_sdo", "mm_sxe", "mm_sxo"]
    names += [f"mm_{slicer}_{pair}" for slicer in THRESHOLDS for pair in ("in", "ref")]
    return {name: float(value) for name, value in zip(names, generator.normal(0, MISMATCH_SIGMA, len(names)))}


def lane_ports():
    ports = ["padp", "padn", "ip", "in", "qp", "qn", "iref"]
    ports += [f"{path}{index}" for path in DEMUX_PATHS for index in range(4)]
    return ports + ["ck4", "ck8", "vdd", "vddd", "0"]


def code_bits(state):
    """Every static code bit of the lane, from the code state, by its global register net."""
    bits = {"pk1": CTLE_PEAKING[0], "pk0": CTLE_PEAKING[1], "cal": state.get("cal", 0)}
    for tap in ("he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3"):
        for bit, value in codes.sign_magnitude(state["taps"][tap], codes.TAP_BITS).items():
            bits[f"{tap}_{bit}"] = value
    for threshold in THRESHOLDS:
        for bit, value in codes.sign_magnitude(state["thresholds"][threshold], codes.THRESHOLD_BITS).items():
            bits[f"t{threshold}_{bit}"] = value
    for bit, value in codes.interpolator_bits(state["pi"]).items():
        bits[f"c{bit}"] = value
    return {f"reg_{name}": value for name, value in bits.items()}


def lane_instance(mismatches):
    lines, line = [], "Xlane"
    for port in lane_ports():
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + port
    lines.append(line + " rx_lane")
    lines.append("+ " + " ".join(f"{name}={value:.6g}" for name, value in mismatches.items()))
    return "\n".join(lines) + "\n"


def supply():
    return "Vdd vdd 0 {vdd}\nVbench vbench 0 {vdd}\n" + sources.reference_current("vbench")


def vector_file(path):
    """Columns of a wrdata file: time, then one value per vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise spice.SimulationError(f"{path}: no waveform")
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


FRONT_END = ["Xbias", "Xterm", "Xctle", "Xsde", "Xsdo", "Xsxe", "Xsxo"]
SLICERS = ["Xsspe", "Xssme", "Xsee", "Xsspo", "Xssmo", "Xseo", "Xsxpe", "Xsxme", "Xsxpo", "Xsxmo"]
DACS = ["Xtspe", "Xtsme", "Xtee", "Xtspo", "Xtsmo", "Xteo", "Xtxpe", "Xtxme", "Xtxpo", "Xtxmo"]
STATIC_DECISIONS = {net: ("vdd" if net.endswith("p") else "0")
                    for net in ["dep", "den", "dop", "don", "r1ep", "r1en", "r2ep", "r2en",
                                "r1op", "r1on", "r2op", "r2on"]}


# pulse response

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


def pulse_deck(bits, start, stop, mismatches, cells):
    """Front end and summers with every tap at zero, loaded by their slicers with the clocks at rest."""
    state = {"taps": {tap: 0 for tap in ("he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3")},
             "thresholds": {name: 0 for name in THRESHOLDS}, "pi": 0}
    at_rest = {**STATIC_DECISIONS, "ckd": "0", "ckdb": "0", "cke": "0", "ckeb": "0"}
    at_rest.update({f"r{name}{side}": f"rth{side}" for name in THRESHOLDS for side in "pn"})
    return f"""pulse response of the front end
{supply()}
{sources.transmitter(bits, start)}
Xch txp txn padp padn fr4_channel
{sources.code_levels(code_bits(state))}
{lane_instances(FRONT_END + SLICERS, at_rest, mismatches)}
* one threshold DAC at zero stands for the ten
Xth reg_tspe_7 reg_tspe_6 reg_tspe_5 reg_tspe_4 reg_tspe_3 reg_tspe_2 reg_tspe_1 reg_tspe_0 rthp rthn ibdac vdd 0 rx_thdac
{other_dac_diodes(cells, 9)}.control
save v(sdep) v(sden) v(sxep) v(sxen)
tran 1p {stop:.4e} 0 {MAX_STEP:.1e}
wrdata pulse.txt v(sdep)-v(sden) v(sxep)-v(sxen)
let tend = time[length(time)-1]
echo "sim_stop = {stop:.6e}"
echo "sim_end = $&tend"
.endc
.end
"""


def fit_pulse(time, wave, bits, start):
    """p(t) on a 1 ps grid by least squares over every sampling phase of the UI.

    The first estimate of the channel delay is the cursor with the largest correlation."""
    symbols = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    grid = np.arange(time[0], time[-1], STEP)
    uniform = np.interp(grid, time, wave)
    first = SETTLE_BITS
    last = int((time[-1] - start) / UI) - 2
    samples = np.arange(first, last)

    def sampled(phase):
        return np.interp(start + samples * UI + phase, grid, uniform)

    middle = sampled(UI / 2)
    correlation = [abs(np.dot(middle - middle.mean(), symbols[samples - delay])) for delay in range(0, first)]
    delay = int(np.argmax(correlation))
    cursors = [delay + cursor for cursor in PULSE_CURSORS if 0 <= delay + cursor < first]
    phases = np.arange(0, UI, STEP)
    pulse = np.zeros((len(cursors), len(phases)))
    for column, phase in enumerate(phases):
        design = np.column_stack([symbols[samples - cursor] for cursor in cursors] + [np.ones(len(samples))])
        solution, *_ = np.linalg.lstsq(design, sampled(phase), rcond=None)
        pulse[:, column] = solution[:-1]
    times = np.concatenate([cursor * UI + phases for cursor in cursors])
    return times, pulse.reshape(-1)


def pulse_at(times, values, instant):
    return float(np.interp(instant, times, values))


def sampling_instant(times, values):
    """The data sampling instant after a bit's start with the widest eye once taps 1 to 3 are cancelled."""
    best, best_margin = None, -np.inf
    peak = times[np.argmax(values)]
    candidates = (np.abs(times - peak) < 0.6 * UI) & (times > times[0] + 2 * UI) & (times < times[-1] - 11 * UI)
    for instant in times[candidates]:
        main = pulse_at(times, values, instant)
        residual = abs(pulse_at(times, values, instant - UI)) + abs(pulse_at(times, values, instant - 2 * UI))
        residual += sum(abs(pulse_at(times, values, instant + k * UI)) for k in range(4, 11))
        if main - residual > best_margin:
            best, best_margin = instant, main - residual
    if best is None:
        raise spice.SimulationError("the pulse response has no main cursor inside the fitted span")
    return best, best_margin


# interpolator law

def interpolator_deck(code, stop):
    """The interpolator and clock buffers at one static code, loaded as in the lane."""
    bits = {f"reg_c{bit}": value for bit, value in codes.interpolator_bits(code).items()}
    cbits = " ".join(f"reg_c{bit}" for bit in range(31, -1, -1))
    return f"""interpolator phase at one code
{supply()}
{sources.quadrature_clocks(stop)}
{sources.code_levels(bits)}
Xbias iref vcm ibctle ibsum ibdac ibpi vdd 0 rx_bias
Xpi ip in qp qn {cbits} pidp pidn piep pien ibpi vdd 0 rx_pi
Xbufd pidp pidn ckd ckdb vdd 0 rx_clkbuf
Xbufe piep pien cke ckeb vdd 0 rx_clkbuf
* slicer, mux, divider and demux clock loads
Cld ckd 0 40f
Cldb ckdb 0 40f
Cle cke 0 30f
Cleb ckeb 0 30f
.control
save v(ckd) v(cke)
tran 1p {stop:.4e} 0 3p
wrdata law.txt v(ckd) v(cke)
let tend = time[length(time)-1]
echo "sim_stop = {stop:.6e}"
echo "sim_end = $&tend"
.endc
.end
"""


def clock_phase(run, folder, code, vdd):
    """Rising-edge time of the data clock after each I rising crossing, modulo the period, once settled."""
    stop = 2.4e-9
    run(interpolator_deck(code, stop), folder / f"law{code}", "law")
    time, waves = vector_file(folder / f"law{code}" / "law.txt")
    edges = rising_edges(time, waves[:, 0], vdd / 2)
    edges = edges[edges > stop / 2]
    if len(edges) < 3:
        raise spice.SimulationError(f"interpolator code {code}: the data clock does not run")
    angle = np.angle(np.mean(np.exp(2j * np.pi * edges / PERIOD)))
    return (angle / (2 * np.pi) * PERIOD) % PERIOD


def interpolator_code(run, folder, target, vdd):
    """The code whose data clock rises nearest the target, from the nominal law and two measured codes."""
    def error(code):
        return (clock_phase(run, folder, code, vdd) - target + PERIOD / 2) % PERIOD - PERIOD / 2

    first = error(0)
    guess = int(round(-first / (PERIOD / 64))) % 64
    measured = {0: first, guess: error(guess)}
    step = int(round(-measured[guess] / (PERIOD / 64)))
    if step:
        measured[(guess + step) % 64] = error((guess + step) % 64)
    return min(measured, key=lambda code: abs(measured[code])), measured


# slicer offsets and gains

def slicer_clocks(stop):
    """The four sampling clocks from the bench, CMOS levels through 50 ohm with 15 ps edges."""
    lines = ["* bench sampling clocks"]
    for name, delay in (("ckd", 0.0), ("ckdb", UI), ("cke", UI / 2), ("ckeb", 1.5 * UI)):
        lines.append(f"V{name} {name}s 0 pulse(0 {{vdd}} {delay + 50e-12:.4e} 15p 15p 85p 200p)")
        lines.append(f"R{name} {name}s {name} 50")
    return "\n".join(lines) + "\n"


def offset_deck(thresholds, stop, mismatches, cal=0):
    """Front end at rest, summers with every tap at zero, and each slicer at its threshold code."""
    state = {"taps": {tap: 0 for tap in ("he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3")},
             "thresholds": thresholds, "pi": 0, "cal": cal}
    saved = " ".join(f"v(q{name}p)" for name in THRESHOLDS)
    outputs = " ".join(f"v({summer}p)-v({summer}n)" for summer in ("sde", "sdo", "sxe", "sxo"))
    outputs += " (v(sdep)+v(sden))/2"
    return f"""slicer thresholds at rest
{supply()}
* pads at rest on their termination
{slicer_clocks(stop)}
{sources.code_levels(code_bits(state))}
{lane_instances(FRONT_END + DACS + SLICERS, STATIC_DECISIONS, mismatches)}
.control
save {saved} {" ".join(f"v({s}p) v({s}n)" for s in ("sde", "sdo", "sxe", "sxo"))}
tran 1p {stop:.4e} 0 {MAX_STEP:.1e}
wrdata decisions.txt {saved}
wrdata summers.txt {outputs}
let tend = time[length(time)-1]
echo "sim_stop = {stop:.6e}"
echo "sim_end = $&tend"
.endc
.end
"""


def search_thresholds(run, folder, mismatches):
    """Each slicer's threshold code at its 50% point with the lane at rest (path and slicer offset)."""
    low = {name: -127 for name in THRESHOLDS}
    high = {name: 127 for name in THRESHOLDS}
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
            summer_offsets = dict(zip(("sde", "sdo", "sxe", "sxo", "common_mode"), settled))
        for column, name in enumerate(THRESHOLDS):
            ones = np.mean(decisions[late, column] > 0.35)
            # decision 1 means the signal sits above the threshold, so raise it
            if ones > 0.5:
                low[name] = middle[name]
            else:
                high[name] = middle[name]
    return {name: (low[name] + high[name]) / 2 for name in THRESHOLDS}, summer_offsets


def gain_deck(inputs, thresholds, common_mode, stop, cells):
    lines = ["threshold against code", supply(), "Vclk clks 0 pulse(0 {vdd} 50p 15p 15p 85p 200p)",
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
    lines.append(f""".control
tran 1p {stop:.4e} 0 {MAX_STEP:.1e}
wrdata gain.txt {" ".join(f"v(qp{index})" for index in range(len(inputs)))}
let tend = time[length(time)-1]
echo "sim_stop = {stop:.6e}"
echo "sim_end = $&tend"
.endc
.end
""")
    return "\n".join(lines)


def threshold_gain(run, folder, common_mode, cells):
    """Volts at the slicer input per threshold code, from two known inputs of opposite sign."""
    inputs = (0.1, -0.1)
    low, high = [-127, -127], [127, 127]
    stop = 1.0e-9
    for step in range(8):
        middle = [(low[index] + high[index]) // 2 for index in range(2)]
        run(gain_deck(inputs, middle, common_mode, stop, cells), folder / f"gain{step}", "gain")
        time, decisions = vector_file(folder / f"gain{step}" / "gain.txt")
        late = time > stop - 3 * PERIOD
        for index in range(2):
            if np.mean(decisions[late, index] > 0.35) > 0.5:
                low[index] = middle[index]
            else:
                high[index] = middle[index]
    flips = [(low[index] + high[index]) / 2 for index in range(2)]
    if flips[0] == flips[1]:
        raise spice.SimulationError("the threshold does not move with its code")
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


# the lane

def lane_deck(bits, start, stop, state, mismatches):
    """The whole lane; its divider and demultiplexers power up in the first 100 ps, as at start-up."""
    saved = ["xlane.sdep", "xlane.sden", "xlane.sdop", "xlane.sdon", "xlane.sxep", "xlane.sxen", "xlane.sxop",
             "xlane.sxon", "xlane.ckd", "xlane.ckdb", "xlane.cke", "xlane.ckeb", "ck4"]
    saved += [f"{path}{index}" for path in DEMUX_PATHS for index in range(4)]
    vectors = " ".join(f"v({name})" for name in saved)
    return f"""receiver lane
{supply()}
Vddd vddd 0 pwl(0 0 100p {{vdd}})
{sources.transmitter(bits, start)}
Xch txp txn padp padn fr4_channel
{sources.quadrature_clocks(stop)}
{sources.code_levels(code_bits(state))}
{lane_instance(mismatches)}
* logic inputs
{chr(10).join(f"C{path}{index} {path}{index} 0 1f" for path in DEMUX_PATHS for index in range(4))}
Cck4 ck4 0 2f
Cck8 ck8 0 2f
.control
save {vectors} i(vdd) i(vddd)
tran 1p {stop:.4e} 0 {MAX_STEP:.1e}
rusage trantime traniter tranpoints
wrdata lane.txt {vectors} i(vdd)+i(vddd)
let tend = time[length(time)-1]
echo "sim_stop = {stop:.6e}"
echo "sim_end = $&tend"
.endc
.end
"""


def words(time, waves, names, ck4, vdd):
    """q0..q3 of every demux at each ck4 word, sampled inside the valid window."""
    instants = rising_edges(time, ck4, vdd / 2) + DEMUX_SAMPLE_DELAY
    instants = instants[instants < time[-1]]
    column = {name: index for index, name in enumerate(names)}
    sampled = {}
    for path in DEMUX_PATHS:
        sampled[path] = np.stack([np.interp(instants, time, waves[:, column[f"{path}{index}"]]) > vdd / 2
                                  for index in range(4)], axis=1).astype(int)
    return instants, sampled


def interleave(even, odd):
    stream = np.empty(even.size + odd.size, dtype=int)
    stream[0::2], stream[1::2] = even.reshape(-1), odd.reshape(-1)
    return stream


def eye_plot(path, time, signal, clock):
    """The even data summer output folded on its sampling clock, two UI wide."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for instant in clock[1:-1]:
        span = (time > instant - UI) & (time < instant + UI)
        axes.plot((time[span] - instant) * 1e12, signal[span] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("time from the data clock (ps)")
    axes.set_ylabel("summer output (mV)")
    axes.set_title("data eye at the even slicers")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def lane_figures(folder, bits, start, stop, vdd, first_compared):
    """Bits, eye, crossings and energy of a finished lane run, with the codes it used."""
    saved = json.loads((folder / "codes.json").read_text())
    state, offsets, summer_offsets = saved["state"], saved["offsets"], saved["summer_offsets"]
    volts_per_code, instant = saved["threshold_volts_per_code"], saved["sampling_instant"]
    names = ["sdep", "sden", "sdop", "sdon", "sxep", "sxen", "sxop", "sxon", "ckd", "ckdb", "cke", "ckeb", "ck4"]
    names += [f"{path}{index}" for path in DEMUX_PATHS for index in range(4)] + ["idd"]
    time, waves = vector_file(folder / "lane" / "lane.txt")
    column = {name: index for index, name in enumerate(names)}
    instants, sampled = words(time, waves, names, waves[:, column["ck4"]], vdd)

    data = interleave(sampled["de"], sampled["do"])
    edges = interleave(sampled["xe"], sampled["xo"])
    settled_words = int(np.searchsorted(instants, first_compared))
    data, edges = data[settled_words * 8:], edges[settled_words * 8:]
    offset = measure.align_offset(bits, data) % 127
    errors, compared = measure.count_bit_errors(bits[:127], data, period=127)
    sent = np.array([bits[(offset + index) % 127] for index in range(len(data) + 1)])
    equal = np.nonzero(sent[:-2] == sent[1:-1])[0]
    edge_errors = int(np.sum(edges[equal] != sent[equal]))

    # eye at the data slicers, crossings at the edge summers
    def threshold_volts(name):
        return (state["thresholds"][name] - offsets[name]) * volts_per_code + summer_offsets[SUMMER_OF[name]]

    window = (time > first_compared - DEMUX_LATENCY) & (time < stop - 4 * UI)
    levels, truth, selected, offsets_edge = [], [], [], []
    for summer, plus, minus in (("sde", "spe", "sme"), ("sdo", "spo", "smo")):
        clock = rising_edges(time[window], waves[window, column[CLOCK_OF[summer]]], vdd / 2)
        signal = waves[:, column[summer + "p"]] - waves[:, column[summer + "n"]]
        for instant_clock in clock:
            index = int(round((instant_clock - start - instant) / UI))
            if index < 1 or index >= len(bits):
                continue
            levels.append(np.interp(instant_clock, time, signal))
            truth.append(bits[index])
            selected.append(threshold_volts(plus if bits[index - 1] else minus))
    eye = measure.eye_height(np.array(levels), np.array(truth), np.array(selected))
    eye_plot(folder / "eye.png", time[window], waves[window, column["sdep"]] - waves[window, column["sden"]],
             rising_edges(time[window], waves[window, column["ckd"]], vdd / 2))
    for summer, plus, minus in (("sxe", "xpe", "xme"), ("sxo", "xpo", "xmo")):
        clock = rising_edges(time[window], waves[window, column[CLOCK_OF[summer]]], vdd / 2)
        signal = waves[:, column[summer + "p"]] - waves[:, column[summer + "n"]]
        near, thresholds = [], []
        for instant_clock in clock:
            index = int(round((instant_clock - start - instant - UI / 2) / UI))
            if index < 0 or index + 1 >= len(bits) or bits[index] == bits[index + 1]:
                continue
            near.append(instant_clock)
            thresholds.append(threshold_volts(plus if bits[index] else minus))
        crossings = measure.crossing_times(time, signal, np.array(thresholds), np.array(near), UI)
        offsets_edge += list(crossings - np.array(near))
    offsets_edge = np.array(offsets_edge)
    # a transition that never crosses within a UI of its edge clock spreads the crossings by a UI at least
    missing = int(np.sum(np.isnan(offsets_edge)))
    spread = max(1.0, measure.crossing_spread_ui(offsets_edge[~np.isnan(offsets_edge)], UI)) if missing \
        else measure.crossing_spread_ui(offsets_edge, UI)

    # every lane block draws from vdd, so its current over the settled run is the lane's energy
    steady = (first_compared - DEMUX_LATENCY, stop - 4 * UI)
    energy = measure.energy_pj_per_bit(time, -waves[:, column["idd"]], vdd, *steady,
                                       int(round((steady[1] - steady[0]) / UI)))
    rails = sum(codes.at_rail(value, codes.TAP_BITS) for value in state["taps"].values())
    rails += sum(codes.at_rail(value, codes.THRESHOLD_BITS) for value in state["thresholds"].values())
    return {"edge_errors": edge_errors, "data_errors": errors, "bit_errors": errors + edge_errors,
            "bits_compared": compared, "eye_height_mv": eye * 1e3, "crossing_spread_ui": spread,
            "crossings_missing": missing,
            "energy_pj_per_bit": energy, "codes_at_rail": rails}


def main():
    parser = argparse.ArgumentParser(description="receiver lane at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--wire", type=float, default=None)
    parser.add_argument("--folder")
    parser.add_argument("--behavioural", action="store_true", help="every block from bench/behavioural")
    parser.add_argument("--stand-in", default="", help="comma-separated cells taken from bench/behavioural")
    parser.add_argument("--channel", default=str(ROOT / "channel" / "fr4_14db.sp"))
    parser.add_argument("--codes-only", action="store_true", help="stop once the first codes are derived")
    parser.add_argument("--short", type=float, metavar="STOP",
                        help="run the lane deck to STOP seconds with the codes of an earlier --codes-only run "
                             "in the same folder, and print its cost only")
    args = parser.parse_args()
    wire = args.wire if args.wire is not None else (float(os.environ["SIGNOFF_WIRE"]) if "SIGNOFF_WIRE" in os.environ else None)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(spice.corners()[args.corner]["vdd"])

    cells = spice.netlist()
    stand_ins = spice.leaf_cells() if args.behavioural else [cell for cell in args.stand_in.split(",") if cell]
    if stand_ins:
        if "SIGNOFF_NETLIST" in os.environ:
            raise spice.SimulationError("a signed-off lane takes no behavioural stand-in")
        cells = "\n".join((ROOT / ("bench/behavioural" if cell in stand_ins else "analog") / f"{cell}.sp").read_text()
                           for cell in spice.leaf_cells())
    cells += "\n" + (ROOT / "analog" / "rx_lane.sp").read_text() + "\n" + Path(args.channel).read_text()
    header_wire = None if wire is None or "SIGNOFF_WIRE" in os.environ else wire

    def run(body, where, name):
        print(f"running {Path(where).name}", file=sys.stderr, flush=True)
        return spice.run(body, where, name, args.corner, wire=header_wire, cells=cells)

    mismatches = mismatch()
    start = 100e-12

    if args.short:
        state = json.loads((folder / "codes.json").read_text())["state"]
        bits = measure.prbs7(int(np.ceil((args.short - start) / UI)) + 1)
        run(lane_deck(bits, start, args.short, state, mismatches), folder / "lane_short", "lane")
        cpu = spice.transient_seconds((folder / "lane_short" / "lane.log").read_text())
        print(f"cpu_s_per_ui = {cpu / (args.short / UI):.3g}")
        return 0

    pulse_bits = measure.prbs7(SETTLE_BITS + PULSE_BITS)
    pulse_stop = start + len(pulse_bits) * UI

    # pulse response at the data and edge summers
    run(pulse_deck(pulse_bits, start, pulse_stop, mismatches, cells), folder / "pulse", "pulse")
    time, waves = vector_file(folder / "pulse" / "pulse.txt")
    pulse_times, data_pulse = fit_pulse(time, waves[:, 0], pulse_bits, start)
    _, edge_pulse = fit_pulse(time, waves[:, 1], pulse_bits, start)
    instant, margin = sampling_instant(pulse_times, data_pulse)
    p = {k: pulse_at(pulse_times, data_pulse, instant + k * UI) for k in range(-1, 4)}
    q = {k: pulse_at(pulse_times, edge_pulse, instant + (k - 0.5) * UI) for k in range(0, 4)}

    # interpolator code at the data sampling instant
    pi_code, clock_errors = interpolator_code(run, folder, (start + instant) % PERIOD, vdd)

    # thresholds, tap gains and offsets
    offsets, summer_offsets = search_thresholds(run, folder, mismatches)
    summer_common_mode = summer_offsets.pop("common_mode")
    volts_per_code = threshold_gain(run, folder, summer_common_mode, cells)
    tap_volts = {}
    for cell in ("rx_sum_data", "rx_sum_edge"):
        found = run(tap_gain_deck(cell, 31), folder / f"tap_{cell}", "tap")
        # a decision of +1 on a positive code must pull the output down
        tap_volts[cell] = (found["tap_minus"] - found["tap_plus"]) / 2 / 31

    def tap_code(value, cell):
        return codes.clamp(value / tap_volts[cell], codes.TAP_BITS)

    def threshold_code(value, name):
        return codes.clamp(offsets[name] + value / volts_per_code, codes.THRESHOLD_BITS)

    h2, h3 = tap_code(p[2], "rx_sum_data"), tap_code(p[3], "rx_sum_data")
    g2, g3 = tap_code(q[2], "rx_sum_edge"), tap_code(q[3], "rx_sum_edge")
    # the reference transition never moves: g1 = -(r1 g2 + r2 g3) in threshold volts
    g1 = -(EDGE_REFERENCE[0] * g2 * tap_volts["rx_sum_edge"] + EDGE_REFERENCE[1] * g3 * tap_volts["rx_sum_edge"])
    state = {"pi": pi_code,
             "taps": {"he2": h2, "he3": h3, "ho2": h2, "ho3": h3, "ge2": g2, "ge3": g3, "go2": g2, "go3": g3},
             "thresholds": {"spe": threshold_code(p[1], "spe"), "sme": threshold_code(-p[1], "sme"),
                            "ee": threshold_code(p[0] + p[1], "ee"),
                            "spo": threshold_code(p[1], "spo"), "smo": threshold_code(-p[1], "smo"),
                            "eo": threshold_code(p[0] + p[1], "eo"),
                            "xpe": threshold_code(g1, "xpe"), "xme": threshold_code(-g1, "xme"),
                            "xpo": threshold_code(g1, "xpo"), "xmo": threshold_code(-g1, "xmo")}}

    (folder / "codes.json").write_text(json.dumps({"state": state, "offsets": offsets, "summer_offsets": summer_offsets,
                                                   "threshold_volts_per_code": volts_per_code, "tap_volts": tap_volts,
                                                   "sampling_instant": instant, "pulse": p, "edge_pulse": q,
                                                   "clock_errors": {str(code): error for code, error in clock_errors.items()}},
                                                  indent=1))

    if args.codes_only:
        return 0

    # whole lane, long enough for the compared bits to clear the channel, the ISI span and the demux
    first_compared = start + instant + ISI_SPAN * UI + DEMUX_LATENCY
    stop = first_compared + COMPARED_BITS * UI + WORD + 2 * UI
    bits = measure.prbs7(int(np.ceil((stop - start) / UI)))
    run(lane_deck(bits, start, stop, state, mismatches), folder / "lane", "lane")
    cpu = spice.transient_seconds((folder / "lane" / "lane.log").read_text())
    figures = lane_figures(folder, bits, start, stop, vdd, first_compared)

    for name, value in state["taps"].items():
        print(f"code_{name} = {value}")
    for name, value in state["thresholds"].items():
        print(f"code_t{name} = {value}")
    print(f"code_pi = {pi_code}")
    print(f"sampling_error_ps = {clock_errors[pi_code] * 1e12:.2f}")
    print(f"pulse_p0_mv = {p[0] * 1e3:.2f}")
    print(f"pulse_p1_mv = {p[1] * 1e3:.2f}")
    print(f"pulse_p2_mv = {p[2] * 1e3:.2f}")
    print(f"pulse_p3_mv = {p[3] * 1e3:.2f}")
    print(f"threshold_lsb_mv = {volts_per_code * 1e3:.3f}")
    print(f"tap_lsb_mv = {tap_volts['rx_sum_data'] * 1e3:.3f}")
    print(f"edge_tap_lsb_mv = {tap_volts['rx_sum_edge'] * 1e3:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s_per_ui = {cpu / (stop / UI):.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
