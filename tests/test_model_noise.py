import math
import os

import pytest

from model import noise
from model.spice import SimulationError
from model.waveform import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases")
# Written by ngspice-45 with the slow corner's header, R1 2k from 1.8 V, an nfet
# (w=5 l=0.15) and a res_high_po (w=0.35 l=20) on one node, noise v(out) vin dec 1 1meg 10meg 1.
TABLE = os.path.join(CASES, "model_noise_table.dat")
NFET = "m.xm1.msky130_fd_pr__nfet_01v8"
DEVICES = {NFET, "r.xr2.rbody", "r.xr2.rhead", "r1"}


@pytest.fixture
def table():
    return noise.read(TABLE)


def test_frequency_scale_read_once(table):
    # wrdata all writes the scale and the frequency vector, two equal columns
    assert list(noise.scale(table)) == [1e6, 10e6]


def test_density_exact_at_a_listed_point(table):
    assert noise.density(table, "onoise_spectrum", 1e6) == 1.15988942e-07
    assert noise.density(table, "ONOISE_R1", 10e6) == 4.23344344e-09


def test_density_log_log_between_points(table):
    print("halfway in log frequency: the geometric mean of both ends")
    middle = math.sqrt(1e6 * 10e6)
    expected = math.sqrt(1.15988942e-07 * 4.50299591e-08)
    assert noise.density(table, "onoise_spectrum", middle) == pytest.approx(expected, rel=1e-12)
    # a zero neighbour falls back to a line in log frequency
    assert noise.density(table, f"onoise.{NFET}.igb", middle) == 0.0


def test_density_outside_range_fails(table):
    with pytest.raises(ModelError, match="outside"):
        noise.density(table, "onoise_spectrum", 0.9e6)
    with pytest.raises(ModelError, match="outside"):
        noise.density(table, "onoise_spectrum", 11e6)
    with pytest.raises(ModelError, match="no vector"):
        noise.density(table, "onoise_r9", 1e6)


def test_sources_are_device_totals(table):
    print("four devices, whose squares add up to onoise_spectrum squared")
    for frequency in (1e6, 3e6, 10e6):
        found = noise.sources(table, frequency)
        assert set(found) == DEVICES
        if frequency in (1e6, 10e6):
            total = noise.density(table, "onoise_spectrum", frequency) ** 2
            assert sum(found.values()) == pytest.approx(total, rel=1e-6)
    assert noise.sources(table, 1e6)["r1"] == pytest.approx(4.23344381e-09 ** 2)


def test_generators_of_each_device(table):
    mos = noise.generators(table, NFET, 1e6)
    assert {"1overf", "id", "rd", "rs", "rg"} <= set(mos)
    assert mos["1overf"] == pytest.approx(1.15569509e-07 ** 2)
    assert sum(mos.values()) == pytest.approx(noise.sources(table, 1e6)[NFET], rel=1e-6)
    resistor = noise.generators(table, "r1", 1e6)
    assert resistor == pytest.approx({"1overf": 0.0, "thermal": 4.23344381e-09 ** 2})
    assert set(noise.generators(table, "r.xr2.rbody", 1e6)) == {"1overf", "thermal"}
    with pytest.raises(ModelError, match="no device"):
        noise.generators(table, "r2", 1e6)


def test_share_adds_up(table):
    found = noise.sources(table, 1e6)
    groups = noise.share(found, {"pair": "nfet", "poly": ["xr2.rbody", "xr2.rhead"]})
    assert list(groups) == ["pair", "poly", "other"]
    assert groups["pair"] == found[NFET]
    assert groups["poly"] == pytest.approx(found["r.xr2.rbody"] + found["r.xr2.rhead"])
    assert groups["other"] == found["r1"]
    assert sum(groups.values()) == pytest.approx(sum(found.values()), rel=1e-12)


def test_share_takes_first_matching_group(table):
    found = noise.sources(table, 1e6)
    groups = noise.share(found, {"poly": "xr2", "rest": ""})
    assert groups["poly"] == pytest.approx(found["r.xr2.rbody"] + found["r.xr2.rhead"])
    assert groups["rest"] == pytest.approx(found[NFET] + found["r1"])
    assert groups["other"] == 0.0
    with pytest.raises(ModelError, match="other"):
        noise.share(found, {"other": "r1"})


def test_missing_device_vector_fails(tmp_path):
    print("table without the columns of R1, 0.9% of the output noise at 10 MHz")
    rows = [line.split() for line in open(TABLE).read().splitlines()]
    kept = [index for index, name in enumerate(rows[0]) if not name.startswith("onoise_r1")]
    path = tmp_path / "noise.dat"
    path.write_text("\n".join(" ".join(row[index] for index in kept) for row in rows) + "\n")
    with pytest.raises(ModelError, match="add up"):
        noise.sources(noise.read(path), 1e6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        noise.read(tmp_path / "noise.dat")


def test_garbled_row_fails():
    with pytest.raises(SimulationError, match="could not convert"):
        noise.read(os.path.join(CASES, "model_noise_garbled.dat"))


def test_short_row_fails():
    with pytest.raises(SimulationError, match="expected 27 fields, got 26"):
        noise.read(os.path.join(CASES, "model_noise_short_row.dat"))


def test_nan_fails():
    with pytest.raises(SimulationError, match="not finite"):
        noise.read(os.path.join(CASES, "model_noise_nan.dat"))
