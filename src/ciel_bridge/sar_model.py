import numpy as np

VREFP = 1.0
VREFN = 0.2
BITS = 10


def ideal_weights(bits=BITS):
    """Top-plate step of each bit per volt of bottom-plate step, bit 0 first."""
    return np.array([2.0 ** bit / 2 ** bits for bit in range(bits)])


def top_plates(vinp, vinn, code, weights, vrefp=VREFP, vrefn=VREFN):
    """Top-plate voltages after sampling at midscale and switching the DAC to `code`.

    A set bit raises its P bottom plate from VREFN to VREFP and lowers the N one,
    so both top plates move apart as bits are set.
    """
    bits = len(weights)
    midscale = 1 << (bits - 1)
    shift = sum(weights[bit] * (((code >> bit) & 1) - ((midscale >> bit) & 1)) for bit in range(bits))
    swing = vrefp - vrefn
    return vinp + shift * swing, vinn - shift * swing


def convert(vinp, vinn, weights=None, keep_when_high=False):
    """One conversion. COMPP is high when the P top plate is above the N one; a trial bit is
    kept when COMPP is low. Returns (D, output code), the output code being NOT D."""
    weights = ideal_weights() if weights is None else np.asarray(weights, dtype=float)
    bits = len(weights)
    code = 1 << (bits - 1)
    for bit in range(bits - 1, -1, -1):
        code |= 1 << bit
        top_p, top_n = top_plates(vinp, vinn, code, weights)
        compp = top_p > top_n
        if compp != keep_when_high:
            code &= ~(1 << bit)
    return code, (~code) & ((1 << bits) - 1)
