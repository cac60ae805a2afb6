"""PRBS generators and the bit-error count of a received stream."""

from dataclasses import dataclass

import numpy as np

# order: feedback stage beside the last one
TAPS = {7: 6, 31: 28}


def prbs(order, count, seed=None):
    """Return `count` bits of PRBS`order` (x^order + x^tap + 1) as an int array.

    The register holds the last `order` bits, newest in bit 0 of `seed`. Each
    step emits stage order XOR stage tap and shifts it in, so bit n of the
    output is b[n-order] ^ b[n-tap]. The default seed is all ones.
    """
    if order not in TAPS:
        raise ValueError(f"PRBS order must be one of {sorted(TAPS)}, not {order!r}")
    mask = (1 << order) - 1
    if seed is None:
        seed = mask
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"PRBS seed must be an integer, not {seed!r}")
    if not 0 < seed <= mask:
        raise ValueError(f"PRBS{order} seed must be in 1..{mask}, not {seed}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")

    tap = TAPS[order]
    state = int(seed)
    bits = np.empty(count, dtype=int)
    for n in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[n] = bit
    return bits


def prbs7(count=127, seed=0x7F):
    return prbs(7, count, seed)


def prbs31(count, seed=0x7FFFFFFF):
    return prbs(31, count, seed)


def as_bits(values, name):
    """Return `values` as an int array of 0/1, or fail on anything else."""
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat sequence of bits, got shape {array.shape}")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must hold numbers 0 and 1, got dtype {array.dtype}")
    bad = ~np.isin(array, (0, 1))
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise ValueError(f"{name} holds {array[index]!r} at index {index}; only 0 and 1 are bits")
    return array.astype(int)


@dataclass(frozen=True)
class BitCount:
    errors: int
    bits: int
    offset: int  # received[skip + i] is compared with reference[(offset + i) % period]
    inverted: bool


def align_and_count(received, reference, min_bits=None, skip=0, allow_inverted=False):
    """Count bit errors of `received` against the periodic pattern `reference`.

    `reference` is one whole period (for example prbs7(127)). The first `skip`
    received bits are dropped. Every offset into the period is tried over the
    whole record and the one with the fewest errors is kept, so a flipped bit
    anywhere, the first ones included, is counted. At least one period and at
    least `min_bits` bits must be compared. The polarity is fixed unless
    `allow_inverted` is set; an inverted PRBS7 then shows about half the bits
    wrong.
    """
    reference = as_bits(reference, "reference")
    received = as_bits(received, "received")
    period = len(reference)
    if period < 2 or reference.min() == reference.max():
        raise ValueError("reference period must hold both 0 and 1")
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, not {skip!r}")
    if min_bits is None:
        min_bits = period

    # one period at least, or a wrong offset can match a short record
    needed = max(int(min_bits), period)
    data = received[skip:]
    if len(data) < needed:
        raise ValueError(
            f"only {len(data)} bits after skipping {skip}, need at least {needed}")

    # every offset over the whole record
    steps = np.arange(len(data))
    errors = np.array([np.count_nonzero(reference[(offset + steps) % period] != data)
                       for offset in range(period)])
    best = int(np.argmin(errors))
    result = BitCount(int(errors[best]), len(data), best, False)

    if allow_inverted:
        inverse = len(data) - errors
        flipped = int(np.argmin(inverse))
        if inverse[flipped] < result.errors:
            result = BitCount(int(inverse[flipped]), len(data), flipped, True)
    return result
