"""Tests of the frequency-modulation part of the phase-noise model."""

import math
import shutil

import numpy
import pytest

from model import fm, noise, phase_noise, spice, terms, waveform

SLOPES = {"gates": -47e6, "vtail": -590e6, "varactors": -14e6, "bank_off": 0.1e6}
TAIL_SLOPE = -15e9
BASE = {"mean_gates": 1.05, "mean_vtail": 0.85, "mean_varactors": 0.0, "mean_bank_off": 0.95}


def staircase_table(code, slopes, tail_slope, frequency=2.5e9, step=2e-12):
    """A synthetic staircase run whose frequency follows the given per-node slopes."""
    sequence = fm.states(code, [0.1])
    times = fm.timeline(sequence)
    groups = fm.groups(code)
    time = numpy.arange(0, times[-1][2] + 1e-9, step)
    instant = numpy.full(len(time), frequency)
    columns = {name: numpy.full(len(time), value) for name, value in BASE.items()}
    columns["v(vtune)"] = numpy.full(len(time), 0.1)
    for state, (start, _, end) in zip(sequence, times):
        group = state["group"]
        if group is None:
            continue
        inside = (time >= start) & (time < end)
        size = fm.STEPS[group][1] * state["sign"]
        if group == "tail":
            instant[inside] += -tail_slope * size
            continue

        # a current step moves its nodes by a resistance the bench does not know
        moved = size if group in ("gates", "vtail") else size * 4e3
        columns["mean_" + group][inside] += moved
        instant[inside] += slopes[group] * len(groups[group]) * moved
    phase = numpy.concatenate(([0.0], numpy.cumsum(instant[1:] * numpy.diff(time))))
    table = {"time": list(time), "vd": list(numpy.sin(2 * math.pi * phase))}
    table.update({name: list(values) for name, values in columns.items()})
    return table, sequence, times


def test_staircase_slopes_are_recovered_per_node():
    table, sequence, times = staircase_table(0, SLOPES, TAIL_SLOPE)
    [level] = fm.slopes(table, 0, sequence, times)
    print("recovered", level["slopes"])
    for group, slope in SLOPES.items():
        assert level["slopes"][group] == pytest.approx(slope, rel=0.01)
    assert level["slopes"]["tail"] == pytest.approx(TAIL_SLOPE, rel=0.01)
    assert level["frequency"] == pytest.approx(2.5e9, rel=1e-6)


def test_staircase_slope_catches_a_factor_of_two_and_a_sign():
    doubled = dict(SLOPES, gates=2 * SLOPES["gates"])
    table, sequence, times = staircase_table(0, doubled, -TAIL_SLOPE)
    [level] = fm.slopes(table, 0, sequence, times)
    assert level["slopes"]["gates"] == pytest.approx(2 * SLOPES["gates"], rel=0.01)
    assert level["slopes"]["tail"] == pytest.approx(-TAIL_SLOPE, rel=0.01)


def test_staircase_with_a_window_cut_short_fails():
    table, sequence, times = staircase_table(0, SLOPES, TAIL_SLOPE)
    last = times[-1]
    times = times[:-1] + [(last[0], last[1], last[1] + 0.5e-9)]
    with pytest.raises(waveform.ModelError):
        fm.slopes(table, 0, sequence, times)


def test_groups_follow_the_band_code():
    assert "bank_on" not in fm.groups(0) and len(fm.groups(0)["bank_off"]) == 14
    assert "bank_off" not in fm.groups(7) and len(fm.groups(7)["bank_on"]) == 14
    assert len(fm.groups(4)["bank_on"]) == 8 and len(fm.groups(4)["bank_off"]) == 6
    assert fm.groups(1)["bank_on"] == ["xcore.xu0.left", "xcore.xu0.right"]


@pytest.mark.parametrize("order", [1, -1])
def test_steepest_finds_the_deeper_of_two_slopes_in_either_order(order):
    vtune = numpy.linspace(0.1, 1.5, 1401)
    shallow = numpy.exp(-((vtune - 0.5) / 0.1) ** 2)
    steep = numpy.exp(-((vtune - 1.1) / 0.1) ** 2)
    slope = -(80e6 * shallow + 250e6 * steep) if order > 0 else -(250e6 * shallow + 80e6 * steep)
    frequency = 2.6e9 + numpy.concatenate(([0.0], numpy.cumsum(slope[1:] * numpy.diff(vtune))))
    centre, found = fm.steepest(vtune, frequency)
    print("steepest", centre, found)
    assert centre == pytest.approx(1.1 if order > 0 else 0.5, abs=0.02)
    assert found == pytest.approx(-250e6, rel=0.05)


def test_levels_stay_in_the_tuning_range():
    assert phase_noise.levels_around(1.1) == [0.9, 1.1, 1.3]
    assert phase_noise.levels_around(1.4) == [1.2, 1.4, 1.5]
    assert phase_noise.levels_around(0.15) == [0.1, 0.15, 0.35]


def test_noise_run_not_awake_fails():
    held = "op_hold 2e-12 3e-10 1e-10\n"
    with pytest.raises(waveform.ModelError):
        phase_noise.check_awake("op_pd_int 0.79 op_settle 1.6\n" + held)
    with pytest.raises(waveform.ModelError):
        phase_noise.check_awake("nothing here\n")
    phase_noise.check_awake("op_pd_int 1e-9 op_settle 2e-9\n" + held)


def test_noise_run_held_against_the_circuit_fails():
    awake = "op_pd_int 0 op_settle 2e-9\n"
    with pytest.raises(waveform.ModelError):
        phase_noise.check_awake(awake + "op_hold 4.1e-4 1e-10 1e-10\n")
    with pytest.raises(waveform.ModelError):
        phase_noise.check_awake(awake + "op_hold 1e-10 1e-10 1.2e-5\n")
    with pytest.raises(waveform.ModelError):
        phase_noise.check_awake(awake)
    with pytest.raises(waveform.ModelError):
        phase_noise.check_awake(awake + "op_hold 1e-10 1e-10\n")
    with pytest.raises(waveform.ModelError):
        phase_noise.check_awake(awake + "op_hold 1e-10 nan 1e-10\n")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_two_nodes_joined_by_a_resistor_give_the_downstream_node_alone(tmp_path):
    """A node that reaches the frequency only through a second one has no slope of its own.

    Upstream node a carries the noise of a resistor, and a second resistor
    passes it to node b, at which the frequency is sensed. With partial slopes
    (zero at a) the sum equals b alone; with a's total slope it counts a twice.
    """
    slope = -95e6
    circuit = ["RSOURCE a 0 100k", "CSOURCE a 0 10p", "RJOIN a b 100", "CJOIN b 0 1p",
               "VNOISEIN noisein 0 dc 0 ac 1", "RNOISEIN noisein 0 1k noisy=0"]
    outputs = {"partial": [("a", 0.0), ("b", slope)], "alone": [("b", slope)],
               "twice": [("a", slope), ("b", slope)]}
    control = [".control", "set wr_vecnames", "set wr_singlescale"]
    plot = 1
    for name, pins in outputs.items():
        lines, node = fm.weighted_sum(name, pins)
        circuit += lines
        control += [f"noise v({node}) VNOISEIN dec 10 10k 10meg 1", f"setplot noise{plot}",
                    f"wrdata {name}.dat all"]
        plot += 2
    deck = "\n".join(["two nodes"] + circuit + control + [spice.end_marker(), ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path)
    found = {name: noise.density(noise.read(tmp_path / f"{name}.dat"), "onoise_spectrum", 1e4)
             for name in outputs}
    print("densities at 10 kHz, MHz/rtHz", found)
    assert found["partial"] == pytest.approx(found["alone"], rel=1e-6)
    assert found["twice"] == pytest.approx(2 * found["alone"], rel=0.02)
    assert terms.dbc(terms.frequency_modulation((found["twice"] * 1e6) ** 2, 1e4)) - \
        terms.dbc(terms.frequency_modulation((found["alone"] * 1e6) ** 2, 1e4)) == pytest.approx(6.02, abs=0.2)
