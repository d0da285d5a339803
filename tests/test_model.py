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
