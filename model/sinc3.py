import numpy as np

OSR = 128
ORDER = 3
STATE_BITS = 22
MASK = (1 << STATE_BITS) - 1
FULL_SCALE = OSR ** ORDER  # output of a stream of ones, 2**21


def decimate(bits, osr=OSR):
    """Decimated words of a 0/1 bit stream, one every `osr` bits, as non-negative integers.

    The first ORDER - 1 words still hold the filter's start-up and are kept, so that the output lines up with
    the logic word for word."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the decimator takes a 1-D stream of 0 and 1")
    if bits.size < osr:
        raise ValueError(f"need at least {osr} bits, have {bits.size}")

    # INTEGRATORS AT THE BIT RATE
    state = bits.astype(np.int64)
    for _ in range(ORDER):
        state = np.cumsum(state) & MASK

    # DECIMATION AND COMBS
    words = state[osr - 1::osr]
    for _ in range(ORDER):
        words = (words - np.concatenate(([0], words[:-1]))) & MASK
    return words


def readings(bits, osr=OSR):
    """Decimated output as a fraction of full scale, start-up words dropped, so a stream of mean p reads p."""
    return decimate(bits, osr)[ORDER - 1:] / float(osr ** ORDER)


def impulse_response(osr=OSR):
    """Taps of the filter, normalised to a sum of one."""
    taps = np.ones(osr)
    for _ in range(ORDER - 1):
        taps = np.convolve(taps, np.ones(osr))
    return taps / taps.sum()


def noise_gain(osr=OSR):
    """Power gain of the filter for white noise at the bit rate (about 0.55/osr)."""
    return float(np.sum(impulse_response(osr) ** 2))
