"""Checks of the arrays and numbers that the figure definitions and the bench measurements take."""

import numpy as np


def values(name, given, dtype=float):
    try:
        array = np.asarray(given, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    return array


def scalar(name, given):
    try:
        number = float(given)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise ValueError(f"{name} is nan or inf")
    return number


def whole(name, given):
    try:
        number = int(given)
    except (TypeError, ValueError, OverflowError) as error:
        raise ValueError(f"{name} is not a whole number") from error
    if number != given:
        raise ValueError(f"{name} is not a whole number")
    return number


def per_instant(name, given, count):
    array = np.asarray(given, dtype=float)
    if array.ndim == 0:
        array = np.full(count, float(array))
    if array.shape != (count,):
        raise ValueError(f"{name} must be a scalar or one value per instant")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    return array


def bits(name, given):
    array = values(name, given)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def increasing(name, given):
    if np.any(np.diff(given) <= 0):
        raise ValueError(f"{name} must be strictly increasing")


def same_length(*named):
    lengths = {name: len(array) for name, array in named}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")
