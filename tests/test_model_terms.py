import math

import numpy
import pytest

from model import terms
from model.waveform import ModelError

DOUBLING_DB = 20 * math.log10(2)


def test_frequency_modulation_closed_form():
    print("103.5 nV/rtHz on a -95 MHz/V node at 1 MHz")
    density = terms.frequency_density(-95e6, 103.5e-9)
    assert density == pytest.approx((95e6 * 103.5e-9) ** 2)
    level = terms.dbc(terms.frequency_modulation(density, 1e6))
    assert level == pytest.approx(-103.16, abs=0.01)


def test_frequency_modulation_catches_a_factor_of_two():
    base = terms.dbc(terms.frequency_modulation(terms.frequency_density(-95e6, 103.5e-9), 1e6))
    slope = terms.dbc(terms.frequency_modulation(terms.frequency_density(-190e6, 103.5e-9), 1e6))
    voltage = terms.dbc(terms.frequency_modulation(terms.frequency_density(-95e6, 207e-9), 1e6))
    offset = terms.dbc(terms.frequency_modulation(terms.frequency_density(-95e6, 103.5e-9), 2e6))
    assert slope - base == pytest.approx(DOUBLING_DB, abs=1e-9)
    assert voltage - base == pytest.approx(DOUBLING_DB, abs=1e-9)
    assert offset - base == pytest.approx(-DOUBLING_DB, abs=1e-9)


def test_thermal_term():
    print("Gamma_rms 0.5 on 1 pC, 1e-22 A^2/Hz, 1 MHz: 25 / (8 pi^2 1e12)")
    ratio = terms.thermal(0.5 / 1e-12, 1e-22, 1e6)
    assert ratio == pytest.approx(3.16629e-13, rel=1e-5)
    assert terms.dbc(ratio) == pytest.approx(-124.995, abs=0.001)
    doubled = terms.thermal(1.0 / 1e-12, 1e-22, 1e6)
    assert terms.dbc(doubled) - terms.dbc(ratio) == pytest.approx(DOUBLING_DB)


def test_flicker_term_matches_paper_form():
    print("c0/2 0.05 on 1 pC, 1e-22 A^2/Hz white, 10 MHz corner, 100 kHz")
    white, corner, offset, c0 = 1e-22, 10e6, 100e3, 0.1
    ratio = terms.flicker(c0 / 2 / 1e-12, white * corner / offset, offset)
    # c0^2 / q_max^2 S / (8 dw^2) w_1/f / dw
    paper = c0 ** 2 / 1e-24 * white / (8 * (2 * math.pi * offset) ** 2) * corner / offset
    assert ratio == pytest.approx(paper, rel=1e-12)
    assert ratio == pytest.approx(3.16629e-11, rel=1e-5)


def test_dbc_and_total():
    assert terms.dbc(1e-12) == pytest.approx(-120.0)
    assert terms.total([1e-12, 1e-12]) == pytest.approx(2e-12)
    assert terms.total({"tank": 1e-12, "pair": 3e-12}) == pytest.approx(4e-12)
    for bad in (0.0, -1e-12, math.nan, math.inf):
        with pytest.raises(ModelError):
            terms.dbc(bad)
    with pytest.raises(ModelError):
        terms.total([1e-12, math.nan])


def test_figure_of_merit():
    print("-120 dBc/Hz at 1 MHz from 2.4 GHz on 5 mW")
    # 120 + 67.604 - 6.990
    assert terms.figure_of_merit(-120.0, 2.4e9, 1e6, 5.0) == pytest.approx(180.614, abs=0.001)
    doubled_power = terms.figure_of_merit(-120.0, 2.4e9, 1e6, 10.0)
    assert doubled_power == pytest.approx(180.614 - 3.010, abs=0.001)


def test_noise_modulation_of_known_shape():
    alpha = terms.noise_modulation([4.0, 1.0, 0.0, 1.0], 4.0)
    assert alpha == pytest.approx([1.0, 0.5, 0.0, 0.5])
    phases = 2 * math.pi * numpy.arange(8) / 8
    alpha = terms.noise_modulation(2e-22 * numpy.cos(phases) ** 2, 2e-22)
    assert alpha == pytest.approx(numpy.abs(numpy.cos(phases)))
    with pytest.raises(ModelError):
        terms.noise_modulation([1.0, 2.0], 0.0)
    with pytest.raises(ModelError):
        terms.noise_modulation([1.0, -2.0], 1.0)


def test_worst_in_both_orders():
    quiet = {"code": 0, "l_dbc": -118.0}
    loud = {"code": 7, "l_dbc": -112.5}
    assert terms.worst([quiet, loud], "l_dbc") is loud
    assert terms.worst([loud, quiet], "l_dbc") is loud


def test_worst_tie_takes_first():
    first, second = {"code": 1, "l_dbc": -115.0}, {"code": 2, "l_dbc": -115.0}
    assert terms.worst([first, second], "l_dbc") is first


def test_worst_fails_without_a_value():
    with pytest.raises(ModelError, match="no points"):
        terms.worst([], "l_dbc")
    with pytest.raises(ModelError, match="no finite"):
        terms.worst([{"l_dbc": -115.0}, {"code": 3}], "l_dbc")
    with pytest.raises(ModelError, match="no finite"):
        terms.worst([{"l_dbc": math.nan}, {"l_dbc": -115.0}], "l_dbc")
