import numpy as np
import pytest

from mekar.prbs import align_and_count, prbs, prbs7, prbs31

# b[n] = b[n-7] ^ b[n-6] worked by hand from seven ones
PRBS7_FIRST_28 = "0000001" "0000011" "0000101" "0001111"

# b[n] = b[n-31] ^ b[n-28] from 31 ones: 28 zeros, three ones, then zeros
# until b[56] = b[25] ^ b[28] = 1
PRBS31_FIRST_57 = "0" * 28 + "111" + "0" * 25 + "1"


def bits(text):
    return [int(c) for c in text]


def test_prbs7_first_bits_from_all_ones():
    assert list(prbs7(28)) == bits(PRBS7_FIRST_28)


def test_prbs7_period_and_balance():
    sequence = prbs7(3 * 127)
    assert np.array_equal(sequence[:127], sequence[127:254])
    assert np.array_equal(sequence[:127], sequence[254:])
    assert int(sequence[:127].sum()) == 64

    # no shorter period
    for shift in range(1, 127):
        assert not np.array_equal(sequence[:127], sequence[shift:shift + 127])


def test_prbs7_every_seed_gives_a_shift():
    reference = prbs7(254)
    for seed in (1, 0x40, 0x55):
        sequence = prbs7(127, seed)
        assert any(np.array_equal(sequence, reference[s:s + 127]) for s in range(127))


def test_prbs31_first_bits_and_recurrence():
    sequence = prbs31(400)
    assert list(sequence[:57]) == bits(PRBS31_FIRST_57)
    n = np.arange(31, 400)
    assert np.array_equal(sequence[n], sequence[n - 31] ^ sequence[n - 28])


@pytest.mark.parametrize("order, seed", [(7, 0), (31, 0), (7, 0x80), (7, -1), (7, 1.5), (9, 1)])
def test_bad_seed_or_order_fails(order, seed):
    with pytest.raises(ValueError):
        prbs(order, 10, seed)


def stream(offset, length, skip=0):
    pattern = prbs7(127)
    garbage = [1, 0, 0, 1, 1][:skip]
    return garbage + list(pattern[(offset + np.arange(length)) % 127])


def test_clean_stream_at_random_offsets():
    rng = np.random.default_rng(7)
    for offset in rng.integers(0, 127, 5):
        result = align_and_count(stream(int(offset), 300, skip=3), prbs7(127), min_bits=127, skip=3)
        assert (result.errors, result.bits, result.offset, result.inverted) == (0, 300, offset, False)


@pytest.mark.parametrize("position", [0, 1, 6, 150, 299])
def test_one_flipped_bit(position):
    received = stream(40, 300)
    received[position] ^= 1
    result = align_and_count(received, prbs7(127))
    assert (result.errors, result.offset) == (1, 40)


def test_flips_in_the_first_seven_bits():
    received = stream(90, 200)
    for k in range(7):
        received[k] ^= 1
    assert align_and_count(received, prbs7(127)).errors == 7


def test_skipped_garbage_is_not_counted_but_unskipped_is():
    received = stream(5, 200, skip=4)
    assert align_and_count(received, prbs7(127), skip=4).errors == 0
    assert align_and_count(received, prbs7(127), skip=0).errors > 0


def test_inverted_stream_is_a_failure_unless_allowed():
    received = [1 - b for b in stream(12, 254)]
    fixed = align_and_count(received, prbs7(127))
    assert fixed.errors >= 120 and not fixed.inverted
    free = align_and_count(received, prbs7(127), allow_inverted=True)
    assert (free.errors, free.offset, free.inverted) == (0, 12, True)
    upright = align_and_count(stream(12, 254), prbs7(127), allow_inverted=True)
    assert (upright.errors, upright.offset, upright.inverted) == (0, 12, False)


def test_stuck_stream_fails():
    assert align_and_count([0] * 200, prbs7(127)).errors >= 80
    assert align_and_count([1] * 200, prbs7(127)).errors >= 80


@pytest.mark.parametrize("length, min_bits", [(126, None), (100, 50), (200, 201)])
def test_too_short_stream_fails(length, min_bits):
    with pytest.raises(ValueError, match="need at least"):
        align_and_count(stream(0, length), prbs7(127), min_bits=min_bits)


def test_skip_leaves_too_few_bits():
    with pytest.raises(ValueError, match="need at least"):
        align_and_count(stream(0, 130), prbs7(127), skip=4)


@pytest.mark.parametrize("bad", [2, -1, 0.5, float("nan"), "1"])
def test_garbage_values_fail(bad):
    received = stream(0, 200)
    received[100] = bad
    with pytest.raises(ValueError):
        align_and_count(received, prbs7(127))


def test_bad_reference_fails():
    with pytest.raises(ValueError):
        align_and_count(stream(0, 200), [0] * 127)
    with pytest.raises(ValueError):
        align_and_count(stream(0, 200), [])
