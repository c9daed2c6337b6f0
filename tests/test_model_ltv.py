"""Tests of the impulse and tank-noise part of the phase-noise model."""

import math
import pathlib

import numpy
import pytest

from model import fm, ltv, waveform

CASES = pathlib.Path(__file__).parent / "cases"
NETLIST = (CASES / "model_core_devices.spice").read_text()


def test_pair_and_tail_devices_are_found_in_the_core_alone():
    devices = ltv.pair_devices(NETLIST)
    assert devices["nmos"][0] == "XM1" and devices["pmos"][0] == "XM2"
    partners = ltv.pair_devices(NETLIST, "tankn")
    assert partners["nmos"][0] == "XM35" and partners["pmos"][0] == "XM11"
    copy = fm.tail_device(NETLIST)
    print(copy)
    assert copy.startswith("XTAILCOPY tdrain tgate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5")
    assert "m=60" in copy


def test_a_core_without_its_pair_fails():
    broken = NETLIST.replace("XM1 TANKP gaten1", "XM1 TANKP gaten9")
    with pytest.raises(waveform.ModelError):
        ltv.pair_devices(broken)
    with pytest.raises(waveform.ModelError):
        fm.tail_device(NETLIST.replace("XM5 VSS VTAIL", "XM5 VSS VGN"))


@pytest.mark.parametrize("period", [400e-12, 1 / 2.56921e9, 1 / 2.2e9])
def test_impulses_cover_one_cycle_once(period):
    # 1 / 2.56921 GHz puts SLOT at 20.887 cycles, where slots SLOT apart put
    # every impulse of a run within 0.1 of a cycle
    plan = ltv.impulse_times(16, 4, period)
    assert [len(times) for times in plan] == [4, 4, 4, 4]
    phases = sorted(round((time - ltv.SETTLE) / period, 9) % 1 for times in plan for time in times)
    print("phases in cycles", phases)
    assert phases == pytest.approx([k / 16 for k in range(16)], abs=1e-6)
    assert [len(times) for times in ltv.impulse_times(10, 4, period)] == [3, 3, 2, 2]


def test_other_side_is_half_a_cycle_later():
    values = numpy.sin(numpy.arange(ltv.PHASES) * 2 * math.pi / ltv.PHASES)
    assert ltv.shifted(values) == pytest.approx(-values, abs=1e-12)


def test_on_grid_interpolates_across_the_cycle_end():
    phases = [0.1, 2.0, 4.0, 6.1]
    values = [math.sin(phase) for phase in phases]
    grid, found = ltv.on_grid(phases, values, count=8)
    assert grid[0] == 0 and len(found) == 8
    assert abs(found[0]) < 0.15


def device_log(kinds=("nmos", "pmos"), phases=ltv.PHASES, value="1e-11"):
    lines = []
    for kind in kinds:
        for index in range(phases):
            for frequency in ltv.DEVICE_FREQUENCIES:
                lines.append(f"device {kind} {index} {frequency:g} {value}")
    return "\n".join(lines) + "\n"


def test_device_densities_read_back_as_squares():
    found = ltv.device_densities(device_log())
    assert found["nmos"][1e9] == pytest.approx(numpy.full(ltv.PHASES, 1e-22))


@pytest.mark.parametrize("log", [device_log(kinds=("nmos",)), device_log(phases=ltv.PHASES - 1),
                                 device_log(value="nan"), device_log(value="-1e-11")])
def test_incomplete_or_garbled_device_densities_fail(log):
    with pytest.raises((waveform.ModelError, ValueError)):
        ltv.device_densities(log)
