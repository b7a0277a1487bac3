"""Lock runs of rx_digital around the model, every lane from its own start code and ppm."""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock

from model.receiver import Receiver
from tb.lanes import WORD_SECONDS, Session

UI = 100e-12


def config():
    with open(os.environ["RX_BENCH_CONFIG"]) as handle:
        return json.load(handle)


@cocotb.test()
async def lock(dut):
    settings = config()
    with open(settings["blocks"]) as handle:
        params = json.load(handle)
    lanes = int(dut.LANES.value)
    receiver = Receiver(params, lanes, ppm=np.array(settings["ppm"], dtype=float),
                        delay_s=np.array(settings.get("delay_s", 0.0)), seed=settings["seed"],
                        **settings.get("receiver", {}))
    cocotb.start_soon(Clock(dut.ck4, 800, unit="ps").start())
    session = Session(dut, receiver, lanes)
    await session.reset()
    for address, value in settings.get("writes", []):
        await session.write(address, value)

    locked_at = np.full(lanes, -1)
    worst_phase = np.zeros(lanes)
    lost = np.zeros(lanes, dtype=int)
    trace = []
    observe = settings["observe_words"]
    while session.words < settings["max_words"]:
        fields = await session.word()
        locked = fields["locked"] == 1
        locked_at[locked & (locked_at < 0)] = session.words
        lost += (~locked) & (locked_at >= 0)
        settled = locked_at >= 0
        if settled.any():
            phase = np.max(np.abs(receiver.phase_s), axis=1) / UI
            worst_phase[settled] = np.maximum(worst_phase[settled], phase[settled])
        if session.words % settings.get("trace_every", 16) == 0:
            trace.append({"word": session.words, "pi": int(fields["pi"][0]), "locked": int(locked[0]),
                          "phase_ui": float(np.mean(receiver.phase_s[0]) / UI),
                          **{name: int(fields[name][0]) for name in ("he2", "he3", "ge2", "ge3", "tspe", "tsme",
                                                                      "tee", "txpe", "txme")}})
        if settled.all() and session.words - locked_at.max() >= observe:
            break

    final = {name: [int(value) for value in values] for name, values in fields.items()
             if name not in ("data", "pi_cells")}
    result = {"lanes": lanes, "words": session.words,
              "lock_word": [int(word) for word in locked_at],
              "lock_time_us": [float(word * WORD_SECONDS * 1e6) if word >= 0 else None for word in locked_at],
              "phase_error_ui": [float(value) for value in worst_phase],
              "lost_lock_words": [int(value) for value in lost],
              "final": final, "trace": trace, "bits": session.words * 16 * lanes,
              **receiver.assumptions()}
    with open(settings["out"], "w") as handle:
        json.dump(result, handle)
