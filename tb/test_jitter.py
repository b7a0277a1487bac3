"""Lanes of rx_digital trained on the model from reset, then held locked for a fixed count of words."""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock

from model.receiver import Receiver, word_streams
from tb.lanes import WORD_SECONDS, Session


def config():
    with open(os.environ["RX_BENCH_CONFIG"]) as handle:
        return json.load(handle)


def sampling_phases(receiver):
    """Each data slot's sampling instant, jitter included, from its bit's eye-height optimum."""
    bit_start = receiver.transmitter_start[:, None] + receiver.bit_index * receiver.transmitter_ui[:, None]
    return receiver.data_instants - (bit_start + receiver.optimum)


@cocotb.test()
async def locked_run(dut):
    settings = config()
    with open(settings["blocks"]) as handle:
        params = json.load(handle)
    lanes = int(dut.LANES.value)
    receiver = Receiver(params, lanes, ppm=np.array(settings["ppm"], dtype=float), seed=settings["seed"])
    cocotb.start_soon(Clock(dut.ck4, 800, unit="ps").start())
    session = Session(dut, receiver, lanes)
    await session.reset()
    for address, value in settings.get("writes", []):
        await session.write(address, value)

    # training until every lane is locked, or the word limit
    locked_at = np.full(lanes, -1)
    while session.words < settings["max_words"]:
        fields = await session.word()
        locked = fields["locked"] == 1
        locked_at[locked & (locked_at < 0)] = session.words
        if (locked_at >= 0).all():
            break

    # the observed words, counted from the last lane's lock or from the limit
    phases, errors, lost = [], np.zeros(lanes, dtype=int), np.zeros(lanes, dtype=int)
    for _ in range(settings["observe_words"]):
        fields = await session.word()
        lost += fields["locked"] != 1
        phases.append(sampling_phases(receiver))
        errors += np.sum(word_streams(session.last)["data"] != receiver.sent, axis=1)

    final = {name: [int(value) for value in values] for name, values in fields.items()
             if name not in ("data", "pi_cells")}
    phases = np.concatenate(phases, axis=1)
    result = {"lanes": lanes, "words": session.words, "observe_words": settings["observe_words"],
              "lock_time_us": [float(word * WORD_SECONDS * 1e6) if word >= 0 else None for word in locked_at],
              "lost_lock_words": [int(value) for value in lost],
              "phases_s": [[float(value) for value in lane] for lane in phases],
              "errors": [int(value) for value in errors], "bits": [int(phases.shape[1])] * lanes,
              "final": final, **receiver.assumptions()}
    with open(settings["out"], "w") as handle:
        json.dump(result, handle)
