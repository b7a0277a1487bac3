"""The transistor lane at one corner: block parameters, codes from them, then PRBS7 (or a PRBS31 segment)
through pads and channel."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks, measure, sources, spice, training  # noqa: E402
from bench.blocks import CLOCK_OF, SUMMER_OF, THRESHOLDS, rising_edges, vector_file  # noqa: E402
from bench.sources import PERIOD, UI  # noqa: E402
from model import codes, prbs  # noqa: E402
from model import figures as model_figures  # noqa: E402

COMPARED_BITS = 135
PATTERNS = ("prbs7", "prbs31")
PRBS7_PERIOD = 127
# the PRBS31 segment is cut from this many bits after the generator's all-ones seed; near that state the
# sequence has runs of 19 to 28 bits, against 7 at most in PRBS7
PRBS31_SEARCH = 1 << 16
# an aperiodic pattern is aligned on this many received bits, so that a 16-bit window repeated by
# chance inside the segment cannot make the alignment ambiguous
SEGMENT_WINDOW = 32
ISI_SPAN = 12
DEMUX_LATENCY = 1.4e-9         # bound on the time from a bit's sampling to its word at the demux outputs
WORD = 8 * UI
EDGE_REFERENCE = (-1, -1)      # (rho_1, rho_2) held still by --block-codes; training takes the model's choice
# the error slicer sits on one trained level, so only bits whose model level is this far from it are compared
ERROR_MARGIN = 30e-3
DEMUX_PATHS = ["de", "do", "xe", "xo", "ee", "eo"]


def lane_ports():
    ports = ["padp", "padn", "ip", "in", "qp", "qn", "iref"]
    ports += [f"{path}{index}" for path in DEMUX_PATHS for index in range(4)]
    return ports + ["ck4", "ck8", "vdd", "vddd", "0"]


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


# codes from the block parameters

def pulse_cursors(parameters):
    """The data sampling instant after a bit's start, the data cursors p[-1..3] there and the edge cursors q[0..3]."""
    times, data, edge = blocks.pulse_grid(parameters)
    instant, _ = blocks.sampling_instant(times, data)
    p = {k: blocks.pulse_at(times, data, instant + k * UI) for k in range(-1, 4)}
    q = {k: blocks.pulse_at(times, edge, instant + (k - 0.5) * UI) for k in range(0, 4)}
    return instant, p, q


def clock_target(parameters, instant):
    """Where the data clock must rise, after I's rising crossing, to sample at instant."""
    return (parameters["transmitter_start_s"] + instant - parameters["clock_origin_s"]) % PERIOD


def phase_error(phase, target):
    return (phase - target + PERIOD / 2) % PERIOD - PERIOD / 2


def block_codes(blocks_path, folder):
    """First codes from the block parameters alone, with the interface of the training step.

    Taps cancel the post-cursors, S+ and S- sit at +-h1 and E at the main cursor plus h1, the edge
    thresholds hold the reference transition still, and the interpolator code is the one whose
    data clock rises nearest the widest eye. folder is not used."""
    parameters = blocks.load(blocks_path)
    instant, p, q = pulse_cursors(parameters)
    law = np.array(parameters["law_s"]["data"])
    pi_code = int(np.argmin(np.abs(phase_error(law, clock_target(parameters, instant)))))
    tap_lsb, threshold_lsb = parameters["tap_lsb_v"], parameters["threshold_lsb_v"]
    offsets = parameters["offset_codes"]

    def tap_code(value, kind):
        return codes.clamp(value / tap_lsb[kind], codes.TAP_BITS)

    def threshold_code(value, name):
        return codes.clamp(offsets[name] + value / threshold_lsb, codes.THRESHOLD_BITS)

    h2, h3 = tap_code(p[2], "data"), tap_code(p[3], "data")
    g2, g3 = tap_code(q[2], "edge"), tap_code(q[3], "edge")
    # the reference transition never moves: g1 = -(r1 g2 + r2 g3) in threshold volts
    g1 = -(EDGE_REFERENCE[0] * g2 + EDGE_REFERENCE[1] * g3) * tap_lsb["edge"]
    return {"pi": pi_code,
            "taps": {"he2": h2, "he3": h3, "ho2": h2, "ho3": h3, "ge2": g2, "ge3": g3, "go2": g2, "go3": g3},
            "thresholds": {"spe": threshold_code(p[1], "spe"), "sme": threshold_code(-p[1], "sme"),
                           "ee": threshold_code(p[0] + p[1], "ee"),
                           "spo": threshold_code(p[1], "spo"), "smo": threshold_code(-p[1], "smo"),
                           "eo": threshold_code(p[0] + p[1], "eo"),
                           "xpe": threshold_code(g1, "xpe"), "xme": threshold_code(-g1, "xme"),
                           "xpo": threshold_code(g1, "xpo"), "xmo": threshold_code(-g1, "xmo")}}


def read_state(path):
    """A code state from a file: the state itself, or a mapping that holds it under state."""
    try:
        given = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    state = given.get("state", given) if isinstance(given, dict) else None
    if not isinstance(state, dict) or sorted(state) != ["pi", "taps", "thresholds"] \
            or sorted(state["taps"]) != sorted(blocks.TAPS) or sorted(state["thresholds"]) != sorted(THRESHOLDS):
        raise ValueError(f"{path}: expected pi, taps ({', '.join(blocks.TAPS)}) and thresholds "
                         f"({', '.join(THRESHOLDS)})")
    values = [state["pi"], *state["taps"].values(), *state["thresholds"].values()]
    if not all(isinstance(value, int) and not isinstance(value, bool) for value in values):
        raise ValueError(f"{path}: every code must be an integer")
    # out-of-range codes fail here, before any simulation
    blocks.code_bits(state)
    return state


# sent patterns

def runs(bits):
    """Start and length of every run of equal bits."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty 1-D array of 0 and 1")
    starts = np.concatenate(([0], np.nonzero(np.diff(bits))[0] + 1))
    return starts, np.diff(np.concatenate((starts, [bits.size])))


def prbs31_segment(count, first, compared, search=PRBS31_SEARCH):
    """count bits of PRBS31 whose compared bits, first to first + compared, hold its longest run in their middle.

    The run is the longest of the first search bits after the seed that lies wholly inside them (the
    earliest of equals). Returns the bits, the segment's offset in the sequence and the run's start and
    length in the segment."""
    if not 0 <= first < first + compared <= count:
        raise ValueError(f"the compared bits {first} to {first + compared} do not lie inside {count} sent bits")
    sequence = prbs.prbs31(search)
    starts, lengths = runs(sequence)
    inner = (starts > 0) & (starts + lengths < sequence.size)
    if not inner.any():
        raise ValueError("the searched bits hold no whole run")
    longest = int(np.flatnonzero(inner)[np.argmax(lengths[inner])])
    if lengths[longest] > compared:
        raise ValueError(f"the longest run ({lengths[longest]} bits) is longer than the compared bits")
    offset = int(starts[longest] + lengths[longest] // 2) - (first + compared // 2)
    if offset < 0:
        raise ValueError("the longest run lies too near the seed to sit in the middle of the compared bits")
    bits = prbs.prbs31(offset + count)[offset:]
    return bits, offset, int(starts[longest]) - offset, int(lengths[longest])


def sent_bits(pattern, count, first, compared):
    """The lane's sent bits and the period of the pattern (None for an aperiodic segment)."""
    if pattern == "prbs7":
        return prbs.prbs7(count), PRBS7_PERIOD, {}
    if pattern == "prbs31":
        bits, offset, run_start, run_length = prbs31_segment(count, first, compared)
        return bits, None, {"segment_offset": offset, "longest_run_start": run_start,
                            "longest_run_bits": run_length}
    raise ValueError(f"unknown pattern {pattern!r}; the lane sends {', '.join(PATTERNS)}")


# the lane's own interpolator law

def interpolator_deck(code, stop):
    """The interpolator and clock buffers at one static code, loaded as in the lane."""
    bits = {f"reg_c{bit}": value for bit, value in codes.interpolator_bits(code).items()}
    cbits = " ".join(f"reg_c{bit}" for bit in range(31, -1, -1))
    return f"""interpolator phase at one code
{blocks.supply()}
{sources.quadrature_clocks(stop, blocks.CLOCK_ORIGIN)}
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
{spice.transient_control(stop, 3e-12, {"law.txt": ["v(ckd)", "v(cke)"]}, save=["v(ckd)", "v(cke)"])}"""


def clock_phase(run, folder, code, vdd):
    """Rising-edge time of the data clock after I's rising crossing, modulo the period, once settled."""
    stop = 2.4e-9
    run(interpolator_deck(code, stop), folder / f"law{code}", "law")
    time, waves = vector_file(folder / f"law{code}" / "law.txt")
    edges = rising_edges(time, waves[:, 0], vdd / 2)
    edges = edges[edges > stop / 2]
    if len(edges) < 3:
        raise spice.SimulationError(f"interpolator code {code}: the data clock does not run")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (edges - blocks.CLOCK_ORIGIN) / PERIOD)))
    return (angle / (2 * np.pi) * PERIOD) % PERIOD


# the lane

def lane_settings(corner_name):
    """Integration options and the largest step of the lane transient at a corner.

    At the fast process the slicers regenerate inside one 4 ps step, and the lane stalled there with
    KLU and with Sparse 1.3 at 4 ps, on singular Jacobians from which no smaller step recovered. Gear
    integration at 2 ps is the setting with which every such fast deck has run to its end; the other
    corners keep trapezoidal integration at 4 ps, which costs about a third less."""
    process = spice.corners()[corner_name.partition(":")[0]]["process"]
    if process == "ff":
        return ".options method=gear\n", 2e-12
    return "", blocks.MAX_STEP


def lane_deck(bits, start, stop, state, mismatches, settings=("", blocks.MAX_STEP)):
    """The whole lane; its divider and demultiplexers power up in the first 100 ps, as at start-up."""
    options, max_step = settings
    saved = ["xlane.sdep", "xlane.sden", "xlane.sdop", "xlane.sdon", "xlane.sxep", "xlane.sxen", "xlane.sxop",
             "xlane.sxon", "xlane.ckd", "xlane.ckdb", "xlane.cke", "xlane.ckeb", "ck4"]
    saved += [f"{path}{index}" for path in DEMUX_PATHS for index in range(4)]
    vectors = [f"v({name})" for name in saved]
    return f"""receiver lane
{options}{blocks.supply()}
Vddd vddd 0 pwl(0 0 100p {{vdd}})
{sources.transmitter(bits, start)}
Xch txp txn padp padn fr4_channel
{sources.quadrature_clocks(stop, blocks.CLOCK_ORIGIN)}
{sources.code_levels(blocks.code_bits(state))}
{lane_instance(mismatches)}
* the look-ahead loop has many DC solutions, and from zero the operating point failed at typical and
* slow, so the solver starts the data muxes' outputs from a live state; it settles with all four high,
* which the first zero of the pattern ends
.nodeset v(xlane.dep)={{vdd}} v(xlane.den)=0 v(xlane.dop)={{vdd}} v(xlane.don)=0
* logic inputs
{chr(10).join(f"C{path}{index} {path}{index} 0 1f" for path in DEMUX_PATHS for index in range(4))}
Cck4 ck4 0 2f
Cck8 ck8 0 2f
{spice.transient_control(stop, max_step, {"lane.txt": vectors + ["i(vdd)+i(vddd)"]},
                         save=vectors + ["i(vdd)", "i(vddd)"])}"""


def words(time, waves, names, ck4, vdd):
    """q0..q3 of every demux at each falling crossing of ck4, the logic's capture edge."""
    instants = rising_edges(time, -ck4, -vdd / 2)
    if instants.size < 2:
        raise ValueError(f"ck4 falls through vdd/2 {instants.size} times")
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


def lane_figures(folder, bits, start, stop, vdd, first_compared, period=PRBS7_PERIOD):
    """Bits, eye, crossings and energy of a finished lane run, with the codes it used.

    period is that of the sent pattern, whose bits then repeat, or None for bits that do not."""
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
    error_bits = interleave(sampled["ee"], sampled["eo"])[settled_words * 8:]
    data, edges = data[settled_words * 8:], edges[settled_words * 8:]
    if period:
        offset = measure.align_offset(bits, data) % period
        errors, compared = measure.count_bit_errors(bits[:period], data, period=period)
        sent = np.array([bits[(offset + index) % period] for index in range(len(data) + 1)])
    else:
        offset = measure.align_offset(bits, data, SEGMENT_WINDOW)
        errors, compared = measure.count_bit_errors(bits, data, SEGMENT_WINDOW)
        if offset + len(data) + 1 > len(bits):
            raise ValueError(f"the lane decided {len(data)} bits from sent bit {offset}, more than were sent")
        sent = np.asarray(bits[offset:offset + len(data) + 1])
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
    eye = model_figures.eye_height(np.array(levels), np.array(truth), np.array(selected))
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
        crossings = model_figures.crossing_times(time, signal, np.array(thresholds), np.array(near), UI)
        offsets_edge += list(crossings - np.array(near))
    offsets_edge = np.array(offsets_edge)
    # a transition that never crosses within a UI of its edge clock spreads the crossings by a UI at least
    missing = int(np.sum(np.isnan(offsets_edge)))
    spread = max(1.0, model_figures.crossing_spread_ui(offsets_edge[~np.isnan(offsets_edge)], UI)) if missing \
        else model_figures.crossing_spread_ui(offsets_edge, UI)

    # every lane block draws from vdd, so its current over the settled run is the lane's energy
    steady = (first_compared - DEMUX_LATENCY, stop - 4 * UI)
    energy = measure.energy_pj_per_bit(time, -waves[:, column["idd"]], vdd, *steady,
                                       int(round((steady[1] - steady[0]) / UI)))
    rails = sum(codes.at_rail(value, codes.TAP_BITS) for value in state["taps"].values())
    rails += sum(codes.at_rail(value, codes.THRESHOLD_BITS) for value in state["thresholds"].values())
    return {"edge_errors": edge_errors, "data_errors": errors, "bit_errors": errors + edge_errors,
            "bits_compared": compared, "eye_height_mv": eye * 1e3, "crossing_spread_ui": spread,
            "crossings_missing": missing,
            "energy_pj_per_bit": energy, "codes_at_rail": rails,
            "_error_bits": error_bits, "_first_sent": offset}


def error_mismatches(error_bits, first_sent, levels, thresholds, margin=ERROR_MARGIN, period=PRBS7_PERIOD):
    """Error slicer decisions of the lane that differ from the model's on the same bits.

    levels maps a sent bit's index to the model's tapped data level and thresholds gives the error
    threshold of each parity in volts. Only bits whose model level sits more than margin from that
    threshold are compared, because the error slicer is trained onto one of the levels. With a
    period, a decision is matched to the first bit of its phase in the pattern; without one, to its
    own bit."""
    by_phase = {}
    for index, level in levels.items():
        by_phase.setdefault(index % period if period else index, (index, level))
    compared = mismatched = 0
    for position, decided in enumerate(error_bits):
        phase = (first_sent + position) % period if period else first_sent + position
        if phase not in by_phase:
            continue
        index, level = by_phase[phase]
        threshold = thresholds[index % 2]
        if abs(level - threshold) <= margin:
            continue
        compared += 1
        mismatched += int(bool(decided) != bool(level > threshold))
    return mismatched, compared


def agreement_pct(model, lane):
    return abs(model - lane) / abs(lane) * 100


def main():
    parser = argparse.ArgumentParser(description="receiver lane at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--wire", type=float, default=None)
    parser.add_argument("--folder")
    parser.add_argument("--behavioural", action="store_true", help="every block from bench/behavioural")
    parser.add_argument("--stand-in", default="", help="comma-separated cells taken from bench/behavioural")
    parser.add_argument("--channel", default=str(blocks.CHANNEL))
    parser.add_argument("--pattern", choices=PATTERNS, default="prbs7",
                        help="sent bits: PRBS7, or the PRBS31 segment with its longest run among the compared bits")
    parser.add_argument("--blocks", metavar="FILE", help="block parameters of an earlier run, in place of the block decks")
    parser.add_argument("--codes", metavar="FILE", help="run the lane on these codes (a state, or a file holding one)")
    parser.add_argument("--codes-only", action="store_true", help="stop once the codes are trained")
    parser.add_argument("--block-codes", action="store_true",
                        help="codes derived from the block parameters alone, in place of training on the model")
    parser.add_argument("--short", type=float, metavar="STOP",
                        help="run the lane deck to STOP seconds with the codes of an earlier --codes-only run "
                             "in the same folder, and print its cost only")
    args = parser.parse_args()
    wire = args.wire if args.wire is not None else (float(os.environ["SIGNOFF_WIRE"]) if "SIGNOFF_WIRE" in os.environ else None)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / args.corner).resolve()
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

    mismatches = blocks.mismatch()
    start = blocks.TRANSMITTER_START

    if args.short:
        state = json.loads((folder / "codes.json").read_text())["state"]
        bits = prbs.prbs7(int(np.ceil((args.short - start) / UI)) + 1)
        run(lane_deck(bits, start, args.short, state, mismatches, lane_settings(args.corner)), folder / "lane_short", "lane")
        cpu = spice.transient_seconds((folder / "lane_short" / "lane.log").read_text())
        print(f"cpu_s_per_ui = {cpu / (args.short / UI):.3g}")
        return 0

    # block parameters, then codes
    if args.blocks:
        blocks_path = Path(args.blocks)
        parameters = blocks.load(blocks_path)
    else:
        parameters = blocks.measure_blocks(args.corner, folder, cells, header_wire)
        blocks_path = folder / "blocks.json"
    if args.codes:
        state = read_state(args.codes)
    elif args.block_codes:
        state = block_codes(blocks_path, folder)
    else:
        state = training.train_lane(blocks_path, folder)
    instant, p, q = pulse_cursors(parameters)
    (folder / "codes.json").write_text(json.dumps({"state": state, "offsets": parameters["offset_codes"],
                                                   "summer_offsets": parameters["summer_offsets_v"],
                                                   "threshold_volts_per_code": parameters["threshold_lsb_v"],
                                                   "tap_volts": parameters["tap_lsb_v"], "sampling_instant": instant,
                                                   "pulse": p, "edge_pulse": q}, indent=1))

    # the data clock at the lane's code, from the lane's own law deck
    phase = clock_phase(run, folder, state["pi"], vdd)
    sampling_error = phase_error(phase, clock_target(parameters, instant))
    law_difference = phase_error(phase, parameters["law_s"]["data"][state["pi"]])

    for name, value in state["taps"].items():
        print(f"code_{name} = {value}")
    for name, value in state["thresholds"].items():
        print(f"code_t{name} = {value}")
    print(f"code_pi = {state['pi']}")
    print(f"sampling_error_ps = {sampling_error * 1e12:.2f}")
    print(f"law_difference_ps = {law_difference * 1e12:.2f}")
    for k in range(0, 4):
        print(f"pulse_p{k}_mv = {p[k] * 1e3:.2f}")
    print(f"threshold_lsb_mv = {parameters['threshold_lsb_v'] * 1e3:.3f}")
    print(f"tap_lsb_mv = {parameters['tap_lsb_v']['data'] * 1e3:.3f}")
    print(f"edge_tap_lsb_mv = {parameters['tap_lsb_v']['edge'] * 1e3:.3f}")
    print(f"noise_data_mv_rms = {parameters['noise_v']['data'] * 1e3:.3g}")
    print(f"noise_edge_mv_rms = {parameters['noise_v']['edge'] * 1e3:.3g}", flush=True)
    if args.codes_only:
        return 0

    # whole lane, long enough for the compared bits to clear the channel, the ISI span and the demux
    first_compared = start + instant + ISI_SPAN * UI + DEMUX_LATENCY
    stop = first_compared + COMPARED_BITS * UI + WORD + 2 * UI
    count = int(np.ceil((stop - start) / UI))
    bits, period, segment = sent_bits(args.pattern, count, ISI_SPAN, COMPARED_BITS)
    for name, value in segment.items():
        print(f"{name} = {value}")
    run(lane_deck(bits, start, stop, state, mismatches, lane_settings(args.corner)), folder / "lane", "lane")
    cpu = spice.transient_seconds((folder / "lane" / "lane.log").read_text())
    figures = lane_figures(folder, bits, start, stop, vdd, first_compared, period)

    # the model on the same codes and bits
    window = (first_compared - DEMUX_LATENCY, stop - 4 * UI)
    model = model_figures.lane_figures(parameters, state, bits, *window, instant)
    thresholds = [(state["thresholds"][name] - parameters["offset_codes"][name]) * parameters["threshold_lsb_v"]
                  for name in ("ee", "eo")]
    mismatched, compared = error_mismatches(figures.pop("_error_bits"), figures.pop("_first_sent"),
                                            model["data_levels"], thresholds, period=period)
    figures["error_bit_mismatches"] = mismatched
    figures["error_bits_compared"] = compared
    figures["bit_errors"] += mismatched
    figures["model_eye_height_mv"] = model["eye_height_mv"]
    figures["model_crossing_spread_ui"] = model["crossing_spread_ui"]
    figures["eye_agreement_pct"] = agreement_pct(model["eye_height_mv"], figures["eye_height_mv"])
    figures["crossing_agreement_pct"] = agreement_pct(model["crossing_spread_ui"], figures["crossing_spread_ui"])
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
