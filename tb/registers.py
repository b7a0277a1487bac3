"""Register addresses of rx_digital and its reset edge reference."""

CONTROL = 0x00
STATUS = 0x01
THRESH_FULL = 0x02
TAP_FULL = 0x03
REFERENCE = 0x04
TRIM = 0x05
PHASE = 0x06
INTEGRAL = 0x07
PRBS_ERRORS = 0x08
PRBS_SYNC = 0x09
LOCK_WORDS = 0x0A
THRESHOLD = 0x10
TAP = 0x1A
CALIBRATED = 0x22
LEVEL_EVEN = 0x2C
LEVEL_ODD = 0x2F
X_OFFSET = 0x32
G1 = 0x34
SCALE = 0x36

CONTROL_RESET = 0x0201
# reset values of REFERENCE and TRIM: the one edge reference class and g0 that the lane trains with at
# every corner, since a chip does not know its corner (doc/design_notes.rst, "One reference setting for
# every corner")
RESET_REFERENCE = (-1, 1)
RESET_G0 = 2
CONTROL_EDGE_TAPS_ZERO = 1 << 2
CONTROL_FREEZE = 1 << 4
CONTROL_CLEAR_ERRORS = 1 << 5
SCALE_FRACTION_BITS = 5

THRESHOLD_NAMES = ["tspe", "tsme", "tee", "tspo", "tsmo", "teo", "txpe", "txme", "txpo", "txmo"]
TAP_NAMES = ["he2", "he3", "ho2", "ho3", "ge2", "ge3", "go2", "go3"]


def reference_value(reference):
    """REFERENCE holds a set bit for each of r1 and r2 that is -1."""
    r1, r2 = reference
    if r1 not in (-1, 1) or r2 not in (-1, 1):
        raise ValueError(f"reference pattern {reference} is not a pair of +-1")
    return (r1 < 0) | ((r2 < 0) << 1)


def signed(value, width=16):
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def status_fields(value):
    return {"step": value & 0x7, "locked": (value >> 3) & 1, "full_scale": (value >> 4) & 1,
            "lock_test": (value >> 5) & 1, "code": (value >> 8) & 0xF, "failed_step": (value >> 12) & 0x7}
