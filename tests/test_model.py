import numpy as np
import pytest

from model import Parameters, Sample, dnl, endpoint_inl

LSB = 31.25e-6


def sample_with(errors_lsb, reference_lsb=16.0, offset_lsb=0.0):
    parameters = Parameters(reference=reference_lsb)
    sample = Sample.nominal(parameters)
    sample.msb_fixed = sample.msb_fixed + np.asarray(errors_lsb) * LSB
    sample.offset = offset_lsb * LSB
    return sample


# SEARCH
# A trial bit is kept while the MSB is not above the reference, so the search lands on the largest
# code at or below it, as the logic does.
@pytest.mark.parametrize("error_lsb, expected", [(0.05, 7), (-0.05, 8), (0.6, 5), (-0.6, 10), (-1.9, 15),
                                                 (-2.5, 15), (1.9, 0), (2.1, 0)])
def test_search_known_answers(error_lsb, expected):
    sample = sample_with([error_lsb] + [-0.05] * 14)
    codes = sample.calibrate()
    assert codes[0] == expected
    assert list(codes[1:]) == [8] * 14


def test_search_follows_the_reference_not_the_nominal():
    assert list(sample_with([0.0] * 15, reference_lsb=16.3).calibrate()) == [9] * 15
    assert list(sample_with([0.0] * 15, reference_lsb=15.7).calibrate()) == [6] * 15


# OFFSET
# With the MSB 0.4 step below the reference, an offset of 0.45 step puts the two searches one code
# apart, and the rounded average, halves up, brings them back.
@pytest.mark.parametrize("offset_steps", [0.45, -0.45])
def test_swap_cancels_the_offset(offset_steps):
    sample = sample_with([-0.1] * 15, offset_lsb=offset_steps * 0.25)
    direct, swapped = sample.search(0, False), sample.search(0, True)
    assert abs(direct - swapped) == 1
    assert sample.calibrate()[0] == (direct + swapped + 1) >> 1
    assert sample_with([-0.1] * 15).calibrate()[0] == 8


def test_offset_sign_sides_with_load_a():
    # A positive offset makes load A read high: the direct search, with the MSB on A, then stops lower.
    sample = sample_with([-0.1] * 15, offset_lsb=0.12)
    assert sample.search(0, False) == 7
    assert sample.search(0, True) == 8


# OUTPUT
def test_ideal_converter_has_no_inl():
    sample = Sample.nominal(Parameters())
    currents = sample.currents(np.full(15, 8))
    inl, lsb = endpoint_inl(currents)
    assert lsb == pytest.approx(LSB)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl(currents))) < 1e-9


def test_one_high_msb_shows_in_inl_and_dnl():
    sample = sample_with([0.0] * 7 + [0.5] + [0.0] * 7)
    currents = sample.currents(np.full(15, 8))
    inl, _ = endpoint_inl(currents)
    steps = dnl(currents)
    assert np.argmax(steps) == 127
    lsb = 255.5 / 255
    assert steps[127] == pytest.approx(1.5 / lsb - 1, abs=1e-9)
    assert inl[128] == pytest.approx(128.5 / lsb - 128, abs=1e-9)
    assert inl[127] == pytest.approx(127 / lsb - 127, abs=1e-9)


def test_trim_code_adds_its_sources():
    sample = Sample.nominal(Parameters())
    assert sample.msb_current(3, 0) == pytest.approx(14 * LSB)
    assert sample.msb_current(3, 15) == pytest.approx(17.75 * LSB)
    with pytest.raises(ValueError):
        sample.currents(np.full(14, 8))


# MEASURED SAMPLES
# Every MSB gets trim sources of its own, unequal within and across MSBs, so a swapped column, a
# swapped MSB or a factor of 2 moves the currents below.
def measured_trims():
    msb = np.arange(15)[:, None]
    return (np.array([0.25, 0.5, 1.0, 2.0]) + np.array([0.004, -0.006, 0.01, -0.015]) * (msb - 7)) * LSB


def measured_sample(msbs_lsb, reference_lsb=16.0, trims=None):
    trims = measured_trims() if trims is None else trims
    parameters = Parameters(reference=reference_lsb)
    return Sample.from_currents(parameters, np.asarray(msbs_lsb) * LSB, [LSB, 2 * LSB, 4 * LSB, 8 * LSB],
                                reference_lsb * LSB, 0.0, trims)


def test_from_currents_uses_each_msb_own_trims():
    sample = measured_sample(16.0 + 0.01 * np.arange(15))
    # MSB 2: T0..T3 = 0.23, 0.53, 0.95, 2.075 LSB, and 16.02 LSB at code 8
    assert sample.msb_current(2, 8) == pytest.approx(16.02 * LSB, rel=1e-12)
    assert sample.msb_current(2, 0) == pytest.approx(13.945 * LSB, rel=1e-12)
    assert sample.msb_current(2, 5) == pytest.approx((13.945 + 0.23 + 0.95) * LSB, rel=1e-12)
    assert sample.msb_current(2, 15) == pytest.approx((13.945 + 3.785) * LSB, rel=1e-12)
    # MSB 12: T0..T3 = 0.27, 0.47, 1.05, 1.925 LSB, and 16.12 LSB at code 8
    assert sample.msb_current(12, 7) == pytest.approx((16.12 - 1.925 + 1.79) * LSB, rel=1e-12)
    currents = sample.msb_currents(np.array([7] * 15))
    assert currents[12] == pytest.approx((16.12 - 1.925 + 1.79) * LSB, rel=1e-12)
    assert currents[2] == pytest.approx((16.02 - 2.075 + 1.71) * LSB, rel=1e-12)


def test_search_follows_the_msb_own_trims():
    # MSB 3 reads 0.1 LSB above the reference with a 2 LSB source of only 1.8 LSB, so code 7 is
    # still 0.05 LSB high and the search ends on 6. With the first MSB's sources it would end on 7.
    trims = np.tile(np.array([0.25, 0.5, 1.0, 2.0]) * LSB, (15, 1))
    trims[3, 3] = 1.8 * LSB
    msbs = [15.95] * 15
    msbs[3] = 16.1
    codes = measured_sample(msbs, trims=trims).calibrate()
    assert codes[3] == 6
    assert list(np.delete(codes, 3)) == [8] * 14
    nominal = trims.copy()
    nominal[3] = trims[0]
    assert measured_sample(msbs, trims=nominal).calibrate()[3] == 7


def test_from_currents_keeps_the_msb_order():
    trims = measured_trims()
    forward = measured_sample([16.0] * 15, trims=trims)
    backward = measured_sample([16.0] * 15, trims=trims[::-1])
    assert forward.msb_current(0, 0) == pytest.approx((16.0 - 2.105) * LSB, rel=1e-12)
    assert backward.msb_current(0, 0) == pytest.approx((16.0 - 1.895) * LSB, rel=1e-12)


@pytest.mark.parametrize("trims", [
    measured_trims()[:, :3],
    measured_trims()[:14],
    measured_trims().T,
    np.where(np.arange(4) == 2, np.nan, measured_trims()),
    np.where(np.arange(4) == 1, -measured_trims(), measured_trims()),
    [["0.25"] * 4] * 14 + [["x"] * 4],
    [[LSB] * 4] * 14 + [[LSB] * 3],
    None,
])
def test_from_currents_refuses_garbled_trims(trims):
    with pytest.raises(ValueError):
        Sample.from_currents(Parameters(), [16 * LSB] * 15, [LSB] * 4, 16 * LSB, 0.0, trims)


def test_from_currents_needs_the_trims():
    with pytest.raises(TypeError):
        Sample.from_currents(Parameters(), [16 * LSB] * 15, [LSB] * 4, 16 * LSB, 0.0)
    with pytest.raises(ValueError):
        Sample.from_currents(Parameters(), [16 * LSB] * 14, [LSB] * 4, 16 * LSB, 0.0, measured_trims())
