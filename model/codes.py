"""Code words of the analog blocks: interpolator cells, tap DACs and threshold DACs."""

AXIS_GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}   # +I, +Q, -I, -Q as (bit 1, bit 0)
TAP_BITS = 6
THRESHOLD_BITS = 8


def interpolator_bits(code):
    """c[31:0] for code 0..63: code mod 16 of the lowest cells on the next axis."""
    if not 0 <= code < 64:
        raise ValueError(f"interpolator code {code} is outside 0..63")
    quadrant, moved = divmod(code, 16)
    bits = {}
    for cell in range(16):
        axis = (quadrant + 1) % 4 if cell < moved else quadrant
        high, low = AXIS_GRAY[axis]
        bits[2 * cell + 1], bits[2 * cell] = high, low
    return bits


def sign_magnitude(value, width):
    """Bits width-1..0 of a sign and magnitude code, sign set for a negative value."""
    limit = (1 << (width - 1)) - 1
    if abs(value) > limit:
        raise ValueError(f"code {value} is outside +-{limit}")
    magnitude = abs(int(value))
    bits = {width - 1: int(value < 0)}
    bits.update({bit: (magnitude >> bit) & 1 for bit in range(width - 1)})
    return bits


def clamp(value, width):
    limit = (1 << (width - 1)) - 1
    return max(-limit, min(limit, int(round(value))))


def at_rail(value, width):
    return abs(value) >= (1 << (width - 1)) - 1
