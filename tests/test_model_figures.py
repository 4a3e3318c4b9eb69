import math
import sys

import numpy
import pytest

from conftest import SCRIPTS

sys.path.insert(0, str(SCRIPTS))
from model_figures import FigureError, agreement, code_density, read_codes, sndr_db, worst  # noqa: E402

LSB = 1.2 / 1024


def quantise(vin, edges=None):
    """Ideal 10-bit codes, or codes from a sorted list of 1023 transition levels."""
    if edges is None:
        return numpy.clip(numpy.floor(512 + vin / LSB + 0.5), 0, 1023).astype(int)
    return numpy.searchsorted(edges, vin, side="right")


def ramp(count=40000, span=0.62):
    return numpy.linspace(-span, span, count)


# CODE DENSITY

def test_ideal_ramp_has_flat_codes():
    dnl, inl = code_density(quantise(ramp()))
    assert len(dnl) == 1022
    assert worst(dnl) < 0.05
    assert worst(inl) < 0.05


def test_one_wide_code_gives_its_dnl_with_the_sign():
    # code 600 one and a half LSB wide, code 601 half an LSB
    edges = (numpy.arange(1, 1024) - 512 - 0.5) * LSB
    edges[600] += 0.5 * LSB
    dnl, inl = code_density(quantise(ramp(80000), edges))
    assert dnl[599] == pytest.approx(0.5, abs=0.06)
    assert dnl[600] == pytest.approx(-0.5, abs=0.06)
    assert inl[599] == pytest.approx(0.5, abs=0.08)
    assert worst(dnl) == pytest.approx(0.5, abs=0.06)


def test_bowed_transfer_gives_its_inl():
    # transitions raised by up to 2 LSB at mid-scale and fixed at both ends;
    # INL is the shift of a code's upper transition
    level = (numpy.arange(1, 1024) - 512 - 0.5)
    edges = (level + 2 * (1 - (level / 511.5) ** 2)) * LSB
    dnl, inl = code_density(quantise(ramp(80000), edges))
    assert worst(inl) == pytest.approx(2.0, abs=0.1)
    assert inl[510] == pytest.approx(2.0, abs=0.1)


def test_worst_in_both_orders():
    assert worst([0.4, -0.6, 0.1]) == pytest.approx(0.6)
    assert worst([0.1, -0.6, 0.4][::-1]) == pytest.approx(0.6)
    assert worst([-0.2, 0.7]) == pytest.approx(0.7)
    assert worst([0.7, -0.2]) == pytest.approx(0.7)


def test_short_ramp_fails():
    with pytest.raises(FigureError, match="hits a code"):
        code_density(quantise(ramp(10000)))


def test_ramp_inside_the_range_gives_missing_codes():
    # a converter whose codes stop short of both ends has missing codes there
    dnl, _ = code_density(quantise(ramp(80000, span=0.5)))
    assert dnl[0] == -1
    assert dnl[-1] == -1
    assert worst(dnl) == pytest.approx(1.0)


def test_missing_code_in_the_middle():
    edges = (numpy.arange(1, 1024) - 512 - 0.5) * LSB
    edges[299] = edges[300]   # code 300 has no width
    dnl, _ = code_density(quantise(ramp(80000), edges))
    assert dnl[299] == -1
    assert worst(dnl) == pytest.approx(1.0, abs=0.05)


def test_worst_of_nothing_fails():
    with pytest.raises(FigureError):
        worst([])
    with pytest.raises(FigureError):
        worst([0.1, float("nan")])


# SNDR

def tone(amplitude, cycles=2039, count=4096, noise=0.0, seed=3):
    phase = 2 * math.pi * cycles * numpy.arange(count) / count
    vin = amplitude * numpy.sin(phase + 0.3)
    if noise:
        vin = vin + numpy.random.default_rng(seed).normal(0, noise, count)
    return vin


def test_ideal_quantiser_sndr():
    # 6.02 N + 1.76 dB, less 1 dB for the tone at -1 dBFS
    codes = quantise(tone(0.6 * 10 ** (-1 / 20)))
    assert sndr_db(codes, 2039) == pytest.approx(60.96, abs=0.3)


def test_known_noise_sets_the_sndr():
    # 1 LSB of rms noise beside 1/sqrt(12) LSB of quantisation noise
    amplitude = 0.6 * 10 ** (-1 / 20)
    codes = quantise(tone(amplitude, noise=LSB))
    expected = 10 * math.log10((amplitude / LSB) ** 2 / 2 / (1 + 1 / 12))
    assert sndr_db(codes, 2039) == pytest.approx(expected, abs=0.3)


def test_wrong_record_fails():
    codes = quantise(tone(0.5))
    with pytest.raises(FigureError, match="power of two"):
        sndr_db(codes[:4000], 2039)
    with pytest.raises(FigureError, match="coherent"):
        sndr_db(codes, 2048)


# AGREEMENT

def test_agreement_in_both_orders():
    assert agreement([25, 332, 627], [25, 333, 625]) == 2
    assert agreement([627, 332, 25], [625, 333, 25]) == 2
    assert agreement([25, 332], [26, 332]) == 1


def test_agreement_of_unequal_lists_fails():
    with pytest.raises(FigureError):
        agreement([25, 332], [25])
    with pytest.raises(FigureError):
        agreement([], [])


# RUN FILES

def test_read_codes(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("-0.5705 25 0 0\n0.3523 813 0 1\n")
    assert read_codes(path) == [(-0.5705, 25, 0, 0), (0.3523, 813, 0, 1)]


@pytest.mark.parametrize("text", ["", "-0.5 25 0\n", "-0.5 1024 0 0\n", "nan 25 0 0\n", "x 25 0 0\n"])
def test_garbled_run_file_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(FigureError):
        read_codes(path)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot read"):
        read_codes(tmp_path / "none.txt")
