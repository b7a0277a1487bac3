"""Self-checking cases of rx_digital around the model at the typical block parameters."""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock

from model import blocks as blocks_module
from model.receiver import Receiver, word_streams
from tb import registers
from tb.checks import class_votes, stream_offset, unwrap_codes
from tb.lanes import Session

UI = 100e-12
CODE_SECONDS = 200e-12 / 64
BUDGET_WORDS = 18750
OBSERVE_WORDS = 1024
DITHER_WORDS = 256
PPM_PER_WORD = 300e-6 * 16 * UI / CODE_SECONDS    # codes a word at 300 ppm


def settings():
    with open(os.environ["RX_BENCH_CONFIG"]) as handle:
        return json.load(handle)


class Cases:
    """Named checks of one scenario, written out for the bench to count."""

    def __init__(self, scenario):
        self.scenario = scenario
        self.found = []

    def check(self, name, passed, detail):
        self.found.append({"case": f"{self.scenario}.{name}", "passed": bool(passed), "detail": detail})
        cocotb.log.info(f"{'pass' if passed else 'MISS'} {self.scenario}.{name}: {detail}")

    def write(self):
        folder = settings()["out"]
        with open(os.path.join(folder, f"{self.scenario}.json"), "w") as handle:
            json.dump(self.found, handle, indent=1)


async def start(dut, lanes, seed, writes=True, **options):
    config = settings()
    # the path, not a loaded Blocks, so that the receiver also reads the measured jitter_s
    receiver = Receiver(config["blocks"], lanes, seed=seed, **options)
    cocotb.start_soon(Clock(dut.ck4, 800, unit="ps").start())
    session = Session(dut, receiver, lanes)
    await session.reset()
    if writes:
        for address, value in config["writes"]:
            await session.write(address, value)
    return session


def popcount(value):
    return bin(int(value)).count("1")


class Watch:
    """Every word: one cell a step, lock, phases and the data streams of both sides."""

    def __init__(self, lanes):
        self.previous_cells = None
        self.previous_code = None
        self.bad_steps = 0
        self.lock_word = np.full(lanes, -1)
        self.codes, self.phases, self.model_data, self.logic_data, self.edges = [], [], [], [], []

    def word(self, session):
        fields = session.fields
        if self.previous_cells is not None:
            toggled = [popcount(now ^ before) for now, before in zip(fields["pi_cells"], self.previous_cells)]
            moved = (fields["pi"] - self.previous_code + 32) % 64 - 32
            self.bad_steps += int(np.sum((np.array(toggled) > 1) | (np.abs(moved) > 1) | (fields["pi"] < 0)))
        self.previous_cells, self.previous_code = fields["pi_cells"].copy(), fields["pi"].copy()
        locked = fields["locked"] == 1
        self.lock_word[locked & (self.lock_word < 0)] = session.words
        if (self.lock_word >= 0).any():
            streams = word_streams(session.last)
            self.codes.append(fields["pi"].copy())
            self.phases.append(session.receiver.phase_s.mean(axis=1))
            self.model_data.append(streams["data"].copy())
            self.edges.append((streams["data"].copy(), streams["edge"].copy()))
            self.logic_data.append(np.array([[(int(word) >> bit) & 1 for bit in range(16)]
                                             for word in fields["data"]]))

    def observed(self):
        return len(self.codes)


async def run_until_locked(session, watch, observe=OBSERVE_WORDS, limit=BUDGET_WORDS + 3125):
    while session.words < limit:
        await session.word()
        watch.word(session)
        if (watch.lock_word >= 0).all() and watch.observed() >= observe:
            break


async def read_all(session, addresses, lane=0):
    return {address: registers.signed(await session.read(address, lane)) for address in addresses}


async def constraint_cases(session, cases, lane):
    """g1 from the registers against -(r1 g2 + r2 g3) x scale + g0, and the X thresholds around it."""
    values = await read_all(session, [registers.REFERENCE, registers.TRIM] +
                            [registers.TAP + 4 + k for k in range(4)] + [registers.G1, registers.G1 + 1] +
                            [registers.SCALE, registers.SCALE + 1] +
                            [registers.CALIBRATED + 6 + k for k in range(4)] +
                            [registers.X_OFFSET, registers.X_OFFSET + 1], lane)
    reference = values[registers.REFERENCE] & 3
    r1 = -1 if reference & 1 else 1
    r2 = -1 if reference & 2 else 1
    g0 = registers.signed(values[registers.TRIM], 8)
    fields = session.fields
    for path, (g2_name, g3_name, plus, minus) in enumerate((("ge2", "ge3", "txpe", "txme"),
                                                            ("go2", "go3", "txpo", "txmo"))):
        g2 = values[registers.TAP + 4 + 2 * path]
        g3 = values[registers.TAP + 5 + 2 * path]
        scale = values[registers.SCALE + path] / 2 ** registers.SCALE_FRACTION_BITS
        g1 = values[registers.G1 + path]
        expected = -(r1 * g2 + r2 * g3) * scale + g0
        cases.check(f"g1_constraint_{lane}_{path}", abs(g1 - expected) <= 1.0,
                    f"g1 {g1} against -({r1} x {g2} + {r2} x {g3}) x {scale:.3f} + {g0} = {expected:.2f}")
        offset = values[registers.X_OFFSET + path]
        calibrated_plus = values[registers.CALIBRATED + 6 + 2 * path]
        calibrated_minus = values[registers.CALIBRATED + 7 + 2 * path]
        plus_code, minus_code = int(fields[plus][lane]), int(fields[minus][lane])
        inside = abs(plus_code) < 127 and abs(minus_code) < 127
        cases.check(f"x_thresholds_{lane}_{path}",
                    inside and abs(plus_code - (calibrated_plus + offset + g1)) <= 1
                    and abs(minus_code - (calibrated_minus + offset - g1)) <= 1,
                    f"X+ {plus_code}, X- {minus_code} against c {calibrated_plus}/{calibrated_minus}, ox {offset}, g1 {g1}")
        cases.check(f"taps_in_range_{lane}_{path}", abs(g2) <= 31 and abs(g3) <= 31, f"g2 {g2}, g3 {g3}")


@cocotb.test()
async def tracking(dut):
    """Lock at +300 and -300 ppm, then the loop, the constraint, the levels and the data."""
    cases = Cases("tracking")
    lanes = int(dut.LANES.value)
    ppm = np.array([300.0, -300.0][:lanes])
    delay = np.array([0.0, 23 * CODE_SECONDS][:lanes])
    session = await start(dut, lanes, "logic bench tracking", ppm=ppm, delay_s=delay)
    watch = Watch(lanes)
    await run_until_locked(session, watch)
    locked = watch.lock_word >= 0
    cases.check("locked_in_budget", locked.all() and (watch.lock_word <= BUDGET_WORDS).all(),
                f"lock words {watch.lock_word.tolist()} against {BUDGET_WORDS}")
    cases.check("one_cell_a_step", watch.bad_steps == 0, f"{watch.bad_steps} words moved more than one cell")
    if not locked.all():
        cases.write()
        return

    codes = unwrap_codes(np.array(watch.codes[-OBSERVE_WORDS:]))
    phases = np.array(watch.phases[-OBSERVE_WORDS:])
    words = np.arange(codes.shape[0])
    for lane in range(lanes):
        dither = 0.0
        for first in range(0, codes.shape[0] - DITHER_WORDS + 1, DITHER_WORDS):
            span = slice(first, first + DITHER_WORDS)
            trend = np.polyval(np.polyfit(words[span], codes[span, lane], 1), words[span])
            dither = max(dither, float(np.ptp(codes[span, lane] - trend)))
        cases.check(f"dither_{lane}", dither <= 2.0,
                    f"{dither:.2f} codes peak to peak about the drift, worst {DITHER_WORDS}-word window, "
                    f"at {ppm[lane]:+.0f} ppm")
        mean = float(np.mean(phases[:, lane]) / CODE_SECONDS)
        cases.check(f"mean_phase_error_{lane}", abs(mean) < 1.0, f"{mean:+.3f} codes from the eye optimum")
        integral = registers.signed(await session.read(registers.INTEGRAL, lane))
        # a faster transmitter brings the data earlier every word, so the code must fall
        expected = -np.sign(ppm[lane]) * PPM_PER_WORD * 1024
        cases.check(f"integral_{lane}", abs(integral - expected) <= 0.25 * abs(expected),
                    f"{integral} against {expected:.0f} (1/1024 code a word)")

    # adaptation is frozen while the constraint's registers are read, so they come from one state
    await session.write(registers.CONTROL, registers.CONTROL_RESET | registers.CONTROL_FREEZE)
    for lane in range(lanes):
        await constraint_cases(session, cases, lane)
    await session.write(registers.CONTROL, registers.CONTROL_RESET)

    edges = [(data[0], edge[0]) for data, edge in watch.edges[-OBSERVE_WORDS:]]
    late = class_votes(edges)
    cases.check("classes_converge", len(late) == 4 and all(0.2 <= value <= 0.8 for value in late.values()),
                f"late fraction by class {({str(key): round(value, 3) for key, value in late.items()})}")

    params = blocks_module.load(settings()["blocks"])
    levels = await read_all(session, [registers.LEVEL_EVEN + k for k in range(3)])
    phase = float(np.mean(phases[:, 0]))
    sampled = session.receiver.optimum + phase
    p0, p1 = (float(params.pulse("data", np.array([sampled + k * UI]))[0]) for k in (0, 1))
    summer = params.summer_offsets["sde"]
    expected = [(p0 + p1 + summer) / params.threshold_lsb, (p0 - p1 + summer) / params.threshold_lsb,
                (-p0 - p1 + summer) / params.threshold_lsb]
    found = [levels[registers.LEVEL_EVEN + k] for k in range(3)]
    cases.check("error_levels", all(abs(a - b) <= 5 for a, b in zip(found, expected)),
                f"L++, L+-, L-- {found} against {[round(value, 1) for value in expected]} codes from the pulse")

    model = np.array(watch.model_data[-OBSERVE_WORDS:])[:, 0, :]
    logic = np.array(watch.logic_data[-OBSERVE_WORDS:])[:, 0, :]
    shift = stream_offset(model, logic)
    cases.check("data_output", shift is not None, f"data[15:0] repeats the model's decisions {shift} bits later")
    status = registers.status_fields(await session.read(registers.STATUS))
    errors = await session.read(registers.PRBS_ERRORS)
    sync = await session.read(registers.PRBS_SYNC)
    cases.check("prbs_checker", sync == 1 and errors == 0, f"sync {sync}, errors {errors}")
    cases.check("codes_in_range", status["full_scale"] == 0, f"status {status}")
    cases.write()


@cocotb.test()
async def path_offsets(dut):
    """Path offsets of 3 sigma, which calibration can't see, are trained out."""
    cases = Cases("path_offsets")
    offsets = {"sde": 0.045, "sdo": -0.045, "sxe": 0.045, "sxo": -0.045}
    session = await start(dut, int(dut.LANES.value), "logic bench path offsets", path_offsets_v=offsets)
    watch = Watch(session.lanes)
    await run_until_locked(session, watch, observe=512)
    cases.check("locked_in_budget", (watch.lock_word >= 0).all() and (watch.lock_word <= BUDGET_WORDS).all(),
                f"lock words {watch.lock_word.tolist()} with path offsets {offsets}")
    await session.write(registers.CONTROL, registers.CONTROL_RESET | registers.CONTROL_CLEAR_ERRORS)
    for _ in range(256):
        await session.word()
    errors = await session.read(registers.PRBS_ERRORS)
    sync = await session.read(registers.PRBS_SYNC)
    cases.check("no_errors", sync == 1 and errors == 0, f"sync {sync}, errors {errors} over 256 words")
    cases.write()


@cocotb.test()
async def calibration_fails(dut):
    """A slicer offset beyond the threshold DAC's reach: the sequencer stops and reports it."""
    cases = Cases("calibration_fails")
    session = await start(dut, int(dut.LANES.value), "logic bench failed calibration",
                          slicer_offsets_v={"spe": 0.30})
    status = None
    while session.words < 3000:
        status = registers.status_fields(await session.read(registers.STATUS))
        if status["code"]:
            break
        for _ in range(30):
            await session.word()
    cases.check("reports_failure", status["code"] == 1 and status["failed_step"] == 1,
                f"status {status} at word {session.words}")
    cases.check("inside_budget", session.words <= 1875 + 200, f"reported at word {session.words}")
    fields = session.fields
    inside = all(abs(int(fields[name][0])) <= 127 for name in registers.THRESHOLD_NAMES) and \
        all(abs(int(fields[name][0])) <= 31 for name in registers.TAP_NAMES)
    for _ in range(500):
        await session.word()
    again = registers.status_fields(await session.read(registers.STATUS))
    cases.check("holds_and_answers", inside and again["code"] == status["code"] and session.fields["locked"][0] == 0,
                f"codes in range {inside}, status {again} 500 words later")
    cases.write()


@cocotb.test()
async def clamp(dut):
    """Edge ISI beyond the taps' reach: g2 and g3 stop together and g1 keeps its relation."""
    cases = Cases("clamp")
    config = settings()
    params = json.loads(open(config["blocks"]).read())
    edge = np.array(params["pulse"]["edge_v"])
    peak = int(np.argmax(edge))
    tail = peak + int(round(UI / params["pulse"]["step_s"]))
    edge[tail:] *= 12.0
    params["pulse"]["edge_v"] = edge.tolist()
    receiver = Receiver(params, 1, seed="logic bench clamp")
    cocotb.start_soon(Clock(dut.ck4, 800, unit="ps").start())
    session = Session(dut, receiver, 1)
    await session.reset()
    for address, value in config["writes"]:
        await session.write(address, value)
    while session.words < BUDGET_WORDS + 512:
        await session.word()
    taps = await read_all(session, [registers.TAP + 4 + k for k in range(4)])
    cases.check("taps_stop_at_range", all(abs(value) <= 31 for value in taps.values()),
                f"edge taps {list(taps.values())}")
    full = await session.read(registers.TAP_FULL)
    cases.check("clamp_engaged", (full >> 4) & 0xF != 0, f"full-scale flags of the edge taps {full >> 4:04b}")
    await session.write(registers.CONTROL, registers.CONTROL_RESET | registers.CONTROL_FREEZE)
    await constraint_cases(session, cases, 0)
    cases.write()


@cocotb.test()
async def registers_written(dut):
    """A reference pattern and g0 other than their reset values, written after reset, read back."""
    cases = Cases("registers_written")
    session = await start(dut, int(dut.LANES.value), "logic bench register writes", writes=False)
    written = {registers.REFERENCE: registers.reference_value((1, -1)), registers.TRIM: 0x85}
    for address, value in written.items():
        await session.write(address, value)
    values = await read_all(session, list(written))
    cases.check("reference", values[registers.REFERENCE] == written[registers.REFERENCE],
                f"read {values[registers.REFERENCE]}, wrote {written[registers.REFERENCE]}")
    cases.check("trim", values[registers.TRIM] & 0xFF == written[registers.TRIM],
                f"read {values[registers.TRIM] & 0xFF}, wrote {written[registers.TRIM]}")
    cases.write()
