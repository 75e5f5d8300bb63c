"""Tests of PRBS7, bit alignment and recovery of the serial stream."""

import numpy as np
import pytest

from bench.measure import (PRBS7_PERIOD, MeasureError, align, bit_errors, interleave_words,
                           prbs7, sample_at_edges)

SENT = prbs7(PRBS7_PERIOD)


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


# generator

def test_prbs7_follows_its_polynomial():
    bits = prbs7(400).astype(int)
    n = np.arange(7, bits.size)
    np.testing.assert_array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


def test_prbs7_is_a_maximal_sequence():
    bits = prbs7(2 * PRBS7_PERIOD)
    np.testing.assert_array_equal(bits[:PRBS7_PERIOD], bits[PRBS7_PERIOD:])
    assert np.count_nonzero(SENT) == 64
    assert longest_run(np.tile(SENT, 2), 1) == 7
    assert longest_run(np.tile(SENT, 2), 0) == 6


def test_prbs7_seed_holds_the_previous_bits():
    np.testing.assert_array_equal(prbs7(7, seed=0x7F), [0, 0, 0, 0, 0, 0, 1])
    np.testing.assert_array_equal(prbs7(3, seed=0x40), [1, 0, 0])


def test_other_seed_is_a_rotation():
    other = prbs7(PRBS7_PERIOD, seed=0x15)
    assert not np.array_equal(other, SENT)
    assert align(other, SENT, periodic=True).errors == 0


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


# alignment

@pytest.mark.parametrize("lag", [0, 3, 40])
def test_align_finds_the_lag(lag):
    rng = np.random.default_rng(lag)
    received = np.concatenate((rng.integers(0, 2, lag), SENT, rng.integers(0, 2, 40 - lag)))
    found = align(received, SENT)
    assert found == (lag, 0, PRBS7_PERIOD)


def test_align_counts_errors_at_the_lag():
    received = np.concatenate((np.zeros(9, dtype=int), SENT, np.ones(5, dtype=int)))
    received[[10, 50, 51, 120]] ^= 1
    assert align(received, SENT) == (9, 4, PRBS7_PERIOD)


def test_wrong_lag_shows_half_the_bits_in_error():
    received = np.concatenate((np.zeros(9, dtype=int), SENT, SENT))
    for lag in (8, 10, 3, 30, 60):
        errors, compared = bit_errors(received, SENT, lag)
        assert compared == PRBS7_PERIOD
        assert 0.35 < errors / compared < 0.65

    # every wrong rotation of an m-sequence differs in exactly 64 of 127 bits
    for lag in range(1, PRBS7_PERIOD):
        assert bit_errors(SENT, SENT, lag, periodic=True) == (64, PRBS7_PERIOD)


@pytest.mark.parametrize("better_first", [True, False])
def test_align_takes_the_fewer_errors(better_first):
    first = SENT.copy()
    second = SENT.copy()
    better, worse = (first, second) if better_first else (second, first)
    better[[5]] ^= 1
    worse[[7, 70, 100]] ^= 1
    received = np.concatenate((first, np.zeros(11, dtype=int), second))

    found = align(received, SENT)
    assert found.lag == (0 if better_first else PRBS7_PERIOD + 11)
    assert found.errors == 1


@pytest.mark.parametrize("rotation", [0, 1, 63, 126])
def test_periodic_align_finds_the_rotation(rotation):
    received = np.tile(SENT, 4)[PRBS7_PERIOD - rotation:][:260]
    assert align(received, SENT, periodic=True) == (rotation, 0, 260)
    np.testing.assert_array_equal(received[rotation:rotation + PRBS7_PERIOD], SENT)


def test_align_limits_overlap():
    received = np.concatenate((np.ones(100, dtype=int), SENT[:30]))
    assert align(received, SENT, min_overlap=30) == (100, 0, 30)
    with pytest.raises(MeasureError, match="overlap"):
        align(SENT[:20], SENT, min_overlap=30)


def test_align_rejects_bad_bits():
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        align(np.array([0, 1, 2, 1]), SENT)
    with pytest.raises(MeasureError, match="non-empty"):
        align([], SENT)


# deserialiser words

def deal(serial, first, oldest):
    """Split serial bits into even and odd words (q3..q0 columns), as the receiver does."""
    pairs = np.asarray(serial).reshape(-1, 4, 2)
    leading, trailing = pairs[:, :, 0], pairs[:, :, 1]
    even, odd = (leading, trailing) if first == "even" else (trailing, leading)
    if oldest == "q0":
        even, odd = even[:, ::-1], odd[:, ::-1]
    return even, odd


def test_interleave_places_each_bit():
    # serial bits 0..7 of one load with a 1 in bit 2 only
    serial = np.zeros(8, dtype=int)
    serial[2] = 1
    cases = {
        ("even", "q0"): ([[0, 0, 1, 0]], [[0, 0, 0, 0]]),
        ("even", "q3"): ([[0, 1, 0, 0]], [[0, 0, 0, 0]]),
        ("odd", "q0"): ([[0, 0, 0, 0]], [[0, 0, 1, 0]]),
        ("odd", "q3"): ([[0, 0, 0, 0]], [[0, 1, 0, 0]]),
    }
    for (first, oldest), (even, odd) in cases.items():
        np.testing.assert_array_equal(interleave_words(even, odd, first, oldest), serial)
        assert [word.tolist() for word in deal(serial, first, oldest)] == [even, odd]


@pytest.mark.parametrize("first", ["even", "odd"])
@pytest.mark.parametrize("oldest", ["q0", "q3"])
def test_interleave_round_trip_and_wrong_order(first, oldest):
    serial = prbs7(8 * 16)
    even, odd = deal(serial, first, oldest)
    np.testing.assert_array_equal(interleave_words(even, odd, first, oldest), serial)

    other_first = "odd" if first == "even" else "even"
    other_oldest = "q3" if oldest == "q0" else "q0"
    for wrong in ((other_first, oldest), (first, other_oldest)):
        rebuilt = interleave_words(even, odd, *wrong)
        errors, compared = bit_errors(rebuilt, serial, 0)
        assert errors > compared / 4


def test_interleave_rejects_bad_words():
    with pytest.raises(MeasureError, match="shape"):
        interleave_words(np.zeros((3, 4)), np.zeros((2, 4)))
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        interleave_words(np.full((1, 4), 0.5), np.zeros((1, 4)))
    with pytest.raises(ValueError):
        interleave_words(np.zeros((1, 4)), np.zeros((1, 4)), oldest="q1")


# sampling at clock edges

def clocked_waves(vdd=1.2):
    """A 1 GHz clock, q updated 50 ps after each rising edge, and the inverted clock."""
    t = np.arange(0.0, 10e-9, 1e-12)
    rising = np.arange(10) * 1e-9 + 0.5e-9
    clock_t = np.sort(np.concatenate((rising - 15e-12, rising + 15e-12,
                                      rising + 485e-12, rising + 515e-12)))
    clock_v = np.tile([0.0, vdd, vdd, 0.0], 10)
    clock = np.interp(t, clock_t, clock_v)

    pattern = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1])
    held = np.searchsorted(rising + 50e-12, t, side="right") - 1
    q = np.where(held >= 0, vdd * pattern[np.clip(held, 0, 9)], 0.0)
    return t, clock, q, vdd - clock, pattern


def test_sampling_after_rising_edges():
    t, clock, q, inverted, pattern = clocked_waves()
    bits = sample_at_edges(t, clock, [q, inverted], 1.2, delay=300e-12)

    assert bits.shape == (10, 2)
    np.testing.assert_array_equal(bits[:, 0], pattern)
    np.testing.assert_array_equal(bits[:, 1], 0)


def test_sampling_delay_and_range():
    t, clock, q, _, pattern = clocked_waves()
    early = sample_at_edges(t, clock, [q], 1.2, delay=20e-12)
    np.testing.assert_array_equal(early[1:, 0], pattern[:-1])

    middle = sample_at_edges(t, clock, [q], 1.2, delay=300e-12, t_start=2e-9, t_stop=6e-9)
    np.testing.assert_array_equal(middle[:, 0], pattern[2:6])


def test_sampling_without_clock_fails():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="no rising clock edge"):
        sample_at_edges(t, np.zeros(t.size), [np.zeros(t.size)], 1.2)
    with pytest.raises(MeasureError):
        sample_at_edges(t, np.zeros(t.size), [np.zeros(5)], 1.2)
