"""Checks of the logic bench on the words that the model and the logic exchanged."""

import numpy as np


def unwrap_codes(codes):
    steps = (np.diff(codes, axis=0) + 32) % 64 - 32
    return np.concatenate([codes[:1], codes[:1] + np.cumsum(steps, axis=0)])


def stream_offset(model, logic):
    """Bit shift at which the logic's data stream repeats the model's decisions, or None."""
    model, logic = model.reshape(-1), logic.reshape(-1)
    for shift in range(0, 160):
        length = min(model.size - shift, logic.size) - 64
        if length < 256:
            break
        if np.array_equal(model[:length], logic[shift:shift + length]):
            return shift
    return None


def class_votes(edges, least=50):
    """Late fraction of the edge votes of each transition class (rho1, rho2) after lock."""
    counts = {}
    for data, edge in edges:
        for n in range(2, 15):
            if data[n] == data[n + 1]:
                continue
            d = 2 * data[n - 2:n + 2].astype(int) - 1
            key = (int(d[2] * d[1]), int(d[2] * d[0]))
            late = int(edge[n] == data[n + 1])
            total, lates = counts.get(key, (0, 0))
            counts[key] = (total + 1, lates + late)
    return {key: lates / total for key, (total, lates) in counts.items() if total >= least}
