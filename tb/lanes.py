"""Words in and codes out of rx_lanes, a ck8 cycle at a time."""

import numpy as np
from cocotb.triggers import RisingEdge

from model import codes

TAPS = ["he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3"]
THRESHOLDS = ["tspe", "tsme", "tee", "tspo", "tsmo", "teo", "txpe", "txme", "txpo", "txmo"]
OUTPUT_FIELDS = [("data", 16), ("pk", 2), ("cal", 1)] + [(name, 6) for name in TAPS] \
    + [(name, 8) for name in THRESHOLDS] + [("pi_cells", 32), ("locked", 1)]
OUTPUT_BITS = sum(width for _, width in OUTPUT_FIELDS)
WORD_BITS = 48
WORD_SECONDS = 1.6e-9
CELL_CODES = {sum(value << bit for bit, value in codes.interpolator_bits(code).items()): code for code in range(64)}


def unpack(value, lanes, width):
    raw = np.frombuffer(int(value).to_bytes((lanes * width + 7) // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little")[:lanes * width].reshape(lanes, width)


def pack(bits):
    return int.from_bytes(np.packbits(np.asarray(bits, dtype=np.uint8).reshape(-1), bitorder="little").tobytes(),
                          "little")


def field_values(bits, width):
    weights = 1 << np.arange(width, dtype=np.int64)
    return bits @ weights


def sign_magnitude(raw, width):
    magnitude = raw & ((1 << (width - 1)) - 1)
    return np.where(raw >> (width - 1), -magnitude, magnitude)


def decode(value, lanes):
    """Every output of every lane, with tap and threshold codes as signed integers and the
    interpolator code read back from its cells (-1 for a pattern that is no code)."""
    bits = unpack(value, lanes, OUTPUT_BITS)
    fields, position = {}, 0
    for name, width in OUTPUT_FIELDS:
        raw = field_values(bits[:, position:position + width], width)
        position += width
        if name in TAPS or name in THRESHOLDS:
            fields[name] = sign_magnitude(raw, width)
        else:
            fields[name] = raw
    fields["pi"] = np.array([CELL_CODES.get(int(cells), -1) for cells in fields["pi_cells"]])
    return fields


def model_codes(fields):
    """The codes as the model takes them."""
    return {"pi": fields["pi"], "cal": fields["cal"], "pk": fields["pk"],
            **{name: fields[name] for name in TAPS},
            **{name: fields[name] for name in THRESHOLDS}}


def unknown_bits(value):
    return sum(1 for character in str(value) if character not in "01")


class Session:
    """rx_lanes around the model: each ck8 cycle the model takes the codes that the logic gave
    `latency` cycles before and hands over the next 48 bits of every lane."""

    def __init__(self, dut, receiver, lanes, latency=1):
        self.dut, self.receiver, self.lanes = dut, receiver, lanes
        self.pending = [None] * latency
        self.fields = None
        self.words = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.rsel.value = 0
        dut.words.value = 0

    async def word(self):
        await RisingEdge(self.dut.ck8)
        value = self.dut.outs.value
        if unknown_bits(value):
            raise AssertionError(f"word {self.words}: an output of rx_digital is unknown")
        self.fields = decode(value, self.lanes)
        self.pending.append(model_codes(self.fields))
        codes_now = self.pending.pop(0)
        if codes_now is not None:
            self.last = self.receiver.step(codes_now)
            self.dut.words.value = pack(self.last)
        self.words += 1
        return self.fields

    async def reset(self, cycles=8):
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await RisingEdge(self.dut.ck8)
        self.dut.rst_n.value = 1
        # the logic releases its reset through two flops, so a register write must wait for them
        for _ in range(4):
            await self.word()

    async def write(self, address, data):
        self.dut.addr.value = address
        self.dut.wdata.value = data & 0xFFFF
        self.dut.we.value = 1
        await self.word()
        self.dut.we.value = 0

    async def read(self, address, lane=0):
        self.dut.addr.value = address
        self.dut.rsel.value = lane
        await self.word()
        await self.word()
        return int(self.dut.rdata.value)
