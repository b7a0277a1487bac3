"""Bit-by-bit model of the receiver lane, one ck8 word of every lane at a time."""

import hashlib
import json
from pathlib import Path

import numpy as np

from model import blocks as blocks_module
from model import optimum
from model.prbs import prbs7

WORD_BITS = 16
HALF_BITS = 8
TAPS = ("he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3")
THRESHOLDS = ("tspe", "tsme", "tee", "tspo", "tsmo", "teo", "txpe", "txme", "txpo", "txmo")
CODE_KEYS = ("pi", "cal") + TAPS + THRESHOLDS
TAP_LIMIT = 31
THRESHOLD_LIMIT = 127
PATHS = ("de", "do", "xe", "xo", "ee", "eo")
SLOTS = np.arange(WORD_BITS)
MIDDLE = (WORD_BITS - 1) / 2
SUMMER_BASE = np.array([0, 1])[:, None, None]
SLICER_ROW = {name: row for row, name in enumerate(blocks_module.SLICERS)}
PLUS = [SLICER_ROW["spe"], SLICER_ROW["spo"]]
MINUS = [SLICER_ROW["sme"], SLICER_ROW["smo"]]
ERROR = [SLICER_ROW["ee"], SLICER_ROW["eo"]]
XPLUS = [SLICER_ROW["xpe"], SLICER_ROW["xpo"]]
XMINUS = [SLICER_ROW["xme"], SLICER_ROW["xmo"]]
# slicer thresholds in the order S-, S+, E, X+, X-, each (even, odd)
PARITY_COLUMNS = MINUS + PLUS + ERROR + XPLUS + XMINUS
# taps in the order h2, h3, g2, g3, each (even, odd)
TAP_ORDER = ("he2", "ho2", "he3", "ho3", "ge2", "go2", "ge3", "go3")
TAP_ROWS = [CODE_KEYS.index(name) for name in TAP_ORDER]
CODE_LOW = np.array([[0], [0]] + [[-TAP_LIMIT]] * len(TAPS) + [[-THRESHOLD_LIMIT]] * len(THRESHOLDS))
CODE_HIGH = np.array([[63], [1]] + [[TAP_LIMIT]] * len(TAPS) + [[THRESHOLD_LIMIT]] * len(THRESHOLDS))
THRESHOLD_ROWS = [CODE_KEYS.index("t" + name) for name in blocks_module.SLICERS]
# column of each demux bit in data[0:16], edge[16:32], error[32:48]
DEMUX_ORDER = np.array([16 * stream + 8 * half + 2 * index + parity
                        for half in (0, 1) for stream, parity in ((0, 0), (0, 1), (1, 0), (1, 1), (2, 0), (2, 1))
                        for index in range(4)])


def seeded_generator(name):
    return np.random.default_rng(int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little"))


def measured_jitter(params):
    """rms jitter of the worst sampling clock, jitter_s of the block parameters (bench/clkjitter.sp)."""
    if isinstance(params, blocks_module.Blocks):
        raise ValueError("a Blocks object carries no jitter_s; give the block parameters themselves or jitter_s")
    if isinstance(params, (str, Path)):
        try:
            params = json.loads(str(params) if str(params).lstrip().startswith("{") else Path(params).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"block parameters: {error}") from error
    if not isinstance(params, dict) or "jitter_s" not in params:
        raise ValueError("the block parameters have no jitter_s, measured by bench/clkjitter.sp")
    jitter = params["jitter_s"]
    if isinstance(jitter, bool) or not isinstance(jitter, (int, float)) or not np.isfinite(jitter) or jitter <= 0:
        raise ValueError(f"jitter_s = {jitter!r} is not a positive number")
    return float(jitter)


def look_ahead(y, t_minus, t_plus, h2, h3, earlier, noise=0.0):
    """Data decisions d(n) = sign(y(n) - T_sel(d(n-1)) - h2 d(n-2) - h3 d(n-3)) of a word, +1 or -1.

    y, the thresholds, the taps and the noise are (lane, slot), and T_sel is S+ (t_plus) after a one
    and S- (t_minus) after a zero. earlier holds d(n-3), d(n-2) and d(n-1) of the word's first slot."""
    below = (y - t_minus + noise).T
    above = (y - t_plus + noise).T
    h2, h3 = h2.T, h3.T

    # d[n] is slot n - 3, so that the three decisions before the word sit in d[0:3]
    d = np.concatenate((earlier.T, np.empty(below.shape)))
    for n in range(3, d.shape[0]):
        sliced = np.where(d[n - 1] > 0, above[n - 3], below[n - 3])
        d[n] = np.where(sliced > h2[n - 3] * d[n - 2] + h3[n - 3] * d[n - 3], 1.0, -1.0)
    return d[3:].T


class Receiver:
    """Lanes of the receiver driven by one PRBS pattern, each with its own ppm offset and start code.

    noise_v is the rms noise added at every slicer decision, by default the noise deck's figures in the
    block parameters (the data summer's at the data and error slicers, the edge summer's at the edge
    slicers), or one number for all of them, or a mapping of data and edge. jitter_s is the rms jitter
    of every sampling clock edge, by default the clock-path bench's figure. path_offsets_v
    adds volts to what a slicer sees while the summer's main pair is on (calibration can't see it),
    slicer_offsets_v adds volts to a slicer's own offset (calibration sees it). Both take slicer names
    (spe ... xmo) or summer names (sde ... sxo, meaning its every slicer), each a scalar or one value
    per lane. A positive ppm is a transmitter faster than the receiver's reference clock, and delay_s
    sends a lane's bits that much later, which stands for a channel of another length (a lane whose
    logic starts at code 0 then starts delay_s / 200 ps x 64 codes from its data)."""

    def __init__(self, params, lanes=1, ppm=0.0, start_code=0, seed="model lane noise", noise_v=None,
                 jitter_s=None, pattern=None, path_offsets_v=None, slicer_offsets_v=None, optimum_s=None,
                 delay_s=0.0):
        if jitter_s is None:
            jitter_s = measured_jitter(params)
        self.blocks = blocks_module.load(params)
        blocks = self.blocks
        if int(lanes) != lanes or lanes < 1:
            raise ValueError("lanes must be a positive whole number")
        self.lanes = int(lanes)
        if noise_v is None:
            if blocks.noise is None:
                raise ValueError("the block parameters have no noise_v, measured by the noise deck of bench/blocks.py")
            noise_v = blocks.noise
        if not isinstance(noise_v, dict):
            noise_v = {"data": noise_v, "edge": noise_v}
        try:
            self.noise_v = {name: float(noise_v[name]) for name in ("data", "edge")}
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"noise_v must be a number or hold data and edge: {error!r}") from error
        self.jitter_s = float(jitter_s)
        if not all(np.isfinite(value) and value >= 0 for value in self.noise_v.values()) or self.jitter_s < 0:
            raise ValueError("noise and jitter must not be negative")
        # the draws are data, error and edge, so the data summer's figure scales the first two
        self.noise_scale = np.array([self.noise_v["data"], self.noise_v["data"], self.noise_v["edge"]])[:, None, None]
        self.seed = str(seed)
        self.generator = seeded_generator(self.seed)

        # sent bits
        pattern = prbs7(127) if pattern is None else np.asarray(pattern)
        if pattern.ndim != 1 or pattern.size < 4 or not np.all((pattern == 0) | (pattern == 1)):
            raise ValueError("pattern must be a 1-D array of 0 and 1, at least 4 bits")
        self.pattern = pattern.astype(np.int8)
        self.symbols = np.where(self.pattern > 0, 1.0, -1.0)
        self.ppm = self._per_lane("ppm", ppm)
        self.transmitter_ui = blocks.ui / (1 + self.ppm * 1e-6)
        self.transmitter_start = blocks.transmitter_start + self._per_lane("delay_s", delay_s)

        # interpolator state, the data clock phase unwrapped across the 63 -> 0 wrap
        start_code = self._per_lane("start_code", start_code)
        if np.any(start_code != np.round(start_code)) or np.any(start_code < 0) or np.any(start_code > 63):
            raise ValueError("start_code must be whole codes 0 to 63")
        self.code = start_code.astype(int)
        self.clock_phase = blocks.law_data[self.code].copy()
        self.code_jumps = np.zeros(self.lanes, dtype=int)

        # offsets in volts, (slicer, lane) in the order of blocks.SLICERS
        path = self._slicer_volts("path_offsets_v", path_offsets_v)
        extra = self._slicer_volts("slicer_offsets_v", slicer_offsets_v)
        summer = np.array([[blocks.summer_offsets[blocks_module.SUMMER_OF[name]]] for name in blocks_module.SLICERS])
        codes_at_rest = np.array([[blocks.offset_codes[name]] for name in blocks_module.SLICERS])
        # a slicer flips at code o with the summer at its resting offset s, so its own offset is s - o lsb
        self.path_volts = summer + path
        self.slicer_volts = summer - codes_at_rest * blocks.threshold_lsb + extra
        self.tap_volts = np.array([blocks.tap_lsb["data" if name.startswith("h") else "edge"] for name in TAP_ORDER])

        # pulse table: p then q, each zero two UI before its span and four after
        self.cursors = int(np.ceil((blocks.pulse_last - blocks.pulse_first) / blocks.ui)) + 2
        self.lead = int(np.ceil(2 * blocks.ui / blocks.pulse_step))
        tail = np.zeros(int(np.ceil(4 * blocks.ui / blocks.pulse_step)))
        pulses = np.stack([np.concatenate((np.zeros(self.lead), values, tail))
                           for values in (blocks.data_pulse, blocks.edge_pulse)])
        self.samples = pulses.shape[1]
        self.values = np.append(pulses.reshape(-1), 0.0)
        self.value_steps = np.diff(self.values)
        self.cursor_ui = (np.arange(self.cursors) - 1)[None, None, :] * self.transmitter_ui[None, :, None]

        # bit windows: windows[r, j, i] = b(r + i - j + 1), cursor j - 1 and slot i
        period = self.pattern.size
        shift = np.arange(WORD_BITS)[None, :] - np.arange(self.cursors)[:, None] + 1
        self.windows = self.symbols[(np.arange(period)[:, None, None] + shift[None]) % period]

        self.optimum = optimum.eye_optimum(blocks)["phase_s"] if optimum_s is None else float(optimum_s)
        self.word = 0
        # the transmitter has sent its pattern for ever, and decisions before the first word are zeros
        self.decisions = -np.ones((self.lanes, 3))
        self.sent = self.bit_index = self.phase_s = self.data_instants = self.edge_instants = self.levels = None

    # inputs

    def _per_lane(self, name, value):
        array = np.asarray(value, dtype=float)
        if array.ndim == 0:
            array = np.full(self.lanes, float(array))
        if array.shape != (self.lanes,) or not np.all(np.isfinite(array)):
            raise ValueError(f"{name} must be a scalar or one finite value per lane")
        return array

    def _slicer_volts(self, name, given):
        volts = np.zeros((len(blocks_module.SLICERS), self.lanes))
        for key, value in (given or {}).items():
            if key in blocks_module.SUMMERS:
                targets = [slicer for slicer in blocks_module.SLICERS if blocks_module.SUMMER_OF[slicer] == key]
            elif key in blocks_module.SLICERS:
                targets = [key]
            else:
                raise ValueError(f"{name}: {key} is neither a slicer nor a summer")
            for slicer in targets:
                volts[SLICER_ROW[slicer]] += self._per_lane(f"{name}.{key}", value)
        return volts

    def _codes(self, codes):
        """(code, lane) integers in the order of CODE_KEYS, each checked against its range."""
        try:
            values = [codes[key] for key in CODE_KEYS]
        except KeyError as error:
            raise ValueError(f"codes lack {error.args[0]}") from error
        try:
            stacked = np.array(values)
            if stacked.shape != (len(CODE_KEYS), self.lanes):
                stacked = np.array([np.broadcast_to(value, (self.lanes,)) for value in values])
        except ValueError as error:
            raise ValueError(f"every code must be a scalar or one value per lane: {error}") from error
        found = stacked.astype(np.int64)
        if stacked.dtype.kind not in "iub" and not np.array_equal(found, stacked):
            raise ValueError("codes must be whole numbers")
        outside = (found < CODE_LOW) | (found > CODE_HIGH)
        if outside.any():
            rows = np.nonzero(outside.any(axis=1))[0]
            raise ValueError(f"codes outside their range: {', '.join(CODE_KEYS[row] for row in rows)}")
        return found

    # signal path

    def _cursors(self, offset):
        """p, q, then their slopes, at offset + (j - 1) T after a bit's start: (lane, 4, cursor j)."""
        blocks = self.blocks
        position = (offset[:, :, None] + self.cursor_ui - blocks.pulse_first) / blocks.pulse_step + self.lead
        np.clip(position, 0, self.samples - 1, out=position)
        index = position.astype(np.intp)
        fraction = position - index
        index += SUMMER_BASE * self.samples
        steps = np.take(self.value_steps, index)
        return np.concatenate((np.take(self.values, index) + fraction * steps,
                               steps / blocks.pulse_step)).transpose(1, 0, 2)

    def step(self, codes):
        """The 48 demultiplexer bits of the next word, half 0 first, each half in demux order."""
        blocks = self.blocks
        lanes = self.lanes
        codes = self._codes(codes)
        main_pair = 1.0 - codes[1]

        # interpolator: the code moves the data clock by the law's step, taken the short way round
        code = codes[0]
        self.code_jumps += np.abs((code - self.code + 32) % 64 - 32) > 1
        self.clock_phase = self.clock_phase + (blocks.law_data[code] - blocks.law_data[self.code]
                                               + blocks.period / 2) % blocks.period - blocks.period / 2
        self.code = code
        spacing = blocks.spacing[code]

        # data slot i of the word on ckd (even) or ckdb (odd), its edge slot the law's spacing later
        first_clock = blocks.clock_origin + self.word * WORD_BITS * blocks.ui + self.clock_phase
        clock = first_clock[:, None] + SLOTS * blocks.ui
        random = self.generator.standard_normal((5, lanes, WORD_BITS))
        jitter = random[:2] * self.jitter_s
        noise = random[2:] * self.noise_scale
        self.data_instants = clock + jitter[0]
        self.edge_instants = self.data_instants + (spacing[:, None] + jitter[1] - jitter[0])

        # the sent bit of each data slot and its phase from the optimum, on the clock without jitter
        after = clock - (self.transmitter_start[:, None] + self.optimum)
        self.bit_index = np.round(after / self.transmitter_ui[:, None]).astype(np.int64)
        self.phase_s = after - self.bit_index * self.transmitter_ui[:, None]
        self.sent = self.pattern[self.bit_index % self.pattern.size]

        # untapped summers: y(i) = sum_j b(n_i - j) p(x + jT) with bit n_i = n_0 + i and x taken at the
        # word's middle slot. Jitter and the ppm drift inside a word move a slot by picoseconds, so they
        # enter through the pulse's slope, which keeps the pulse look-up to one per lane and cursor.
        drift = blocks.ui - self.transmitter_ui
        middle = first_clock - (self.transmitter_start + blocks.pulse_first) + MIDDLE * drift
        newest = np.floor(middle / self.transmitter_ui)
        offset = blocks.pulse_first + middle - newest * self.transmitter_ui
        pulses = self._cursors(np.stack((offset, offset + spacing)))
        windows = np.take(self.windows, newest.astype(np.int64) % self.pattern.size, axis=0)
        summed = np.matmul(pulses, windows)
        moved = (SLOTS - MIDDLE) * drift[:, None] + jitter
        data_summer = main_pair[:, None] * (summed[:, 0] + moved[0] * summed[:, 2])
        edge_summer = main_pair[:, None] * (summed[:, 1] + moved[1] * summed[:, 3])

        # every slicer's threshold less its input offset, and every tap, in volts: (lane, slot)
        threshold = (codes[THRESHOLD_ROWS] * blocks.threshold_lsb + self.slicer_volts
                     - main_pair * self.path_volts).T
        taps = codes[TAP_ROWS].T * self.tap_volts
        per_parity = np.concatenate((threshold[:, PARITY_COLUMNS], taps), axis=1).reshape(lanes, 9, 1, 2)
        t_minus, t_plus, t_error, t_xplus, t_xminus, h2, h3, g2, g3 = \
            np.broadcast_to(per_parity.transpose(1, 0, 2, 3), (9, lanes, HALF_BITS, 2)).reshape(9, lanes, WORD_BITS)

        # data slicers: loop-unrolled tap 1, h2 through the look-ahead mux and h3 fed back
        data = look_ahead(data_summer, t_minus, t_plus, h2, h3, self.decisions, noise[0])
        older = np.concatenate((self.decisions, data), axis=1)
        self.decisions = older[:, -3:]
        d1, d2, d3 = older[:, 2:-1], older[:, 1:-2], older[:, :-3]

        # error slicer on the tapped data summer
        self.levels = data_summer - h2 * d2 - h3 * d3
        error = self.levels - t_error + noise[1] > 0

        # edge (n, n+1): taps on d(n-1) and d(n-2), X+ or X- selected by d(n)
        edge = edge_summer - g2 * d1 - g3 * d2 - np.where(data > 0, t_xplus, t_xminus) + noise[2] > 0

        self.word += 1
        streams = np.concatenate((data > 0, edge, error), axis=1)
        return streams[:, DEMUX_ORDER].astype(np.uint8)

    def assumptions(self):
        return {"noise_v": dict(self.noise_v), "jitter_s": self.jitter_s, "seed": self.seed}


def demux_word(data, edge, error):
    """(lanes, 48): two ck4 halves of 24 bits, demux[4 p + j] = path p's q_j."""
    streams = {"de": data[:, 0::2], "do": data[:, 1::2], "xe": edge[:, 0::2], "xo": edge[:, 1::2],
               "ee": error[:, 0::2], "eo": error[:, 1::2]}
    halves = [np.concatenate([streams[path][:, 4 * half:4 * half + 4] for path in PATHS], axis=1)
              for half in (0, 1)]
    return np.concatenate(halves, axis=1)


def word_streams(word):
    """data, edge and error (lanes, 16) of a 48-bit word, index i = bit m + i."""
    word = np.asarray(word)
    halves = word.reshape(word.shape[0], 2, len(PATHS), 4)
    found = {}
    for name, even, odd in (("data", 0, 1), ("edge", 2, 3), ("error", 4, 5)):
        stream = np.empty((word.shape[0], WORD_BITS), dtype=word.dtype)
        stream[:, 0::2] = halves[:, :, even, :].reshape(word.shape[0], -1)
        stream[:, 1::2] = halves[:, :, odd, :].reshape(word.shape[0], -1)
        found[name] = stream
    return found
