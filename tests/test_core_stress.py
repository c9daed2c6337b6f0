import os
import re
import subprocess

import pytest

import core_stress as cs

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def stress_run(tmp_path, devices, supply_volts):
    """Run the include on fixed node waveforms and return its margin and worst pair."""
    deck = "\n".join([
        "stress include check",
        f"VDDM vddm 0 {supply_volts}",
        "VA na 0 sin(0.5 1.0 1g)",
        "VB nb 0 -0.3",
        "VC nc 0 1.0",
        "VD nd 0 sin(0 0.6 1g)",
        "VE nh 0 sin(0 0.9 1g)",
        ".control",
        "tran 1p 2n",
        ".endc",
        cs.include_text(devices),
        ".end", ""])
    (tmp_path / "stress.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    margin = re.search(r"^vdev_margin_mv = (\S+)", done.stdout, re.M)
    worst = re.search(r"^vdev worst (\S+) at", done.stdout, re.M)
    assert done.returncode == 0 and margin and worst, done.stdout + done.stderr
    return float(margin[1]), worst[1]


def test_flattens_the_core_only():
    print("two MOS under satlo_core, one in a unit; a sibling block is left out")
    devices = dict(cs.core_devices(case("wake_stress_harness.spice"), [case("wake_stress_cells.spice")]))
    assert sorted(devices) == ["xdut.xcore.xm1", "xdut.xcore.xu0.xsw"]
    assert devices["xdut.xcore.xm1"] == {"d": "xdut.a", "g": "in", "s": "xdut.xcore.mid", "b": "0"}
    assert devices["xdut.xcore.xu0.xsw"] == {"d": "xdut.a", "g": "xdut.xcore.mid", "s": "xdut.xcore.xu0.inner", "b": "0"}


def test_missing_core_fails():
    cells = case("wake_stress_cells.spice").replace("satlo_core", "satlo_kernel")
    with pytest.raises(cs.StressError, match="no .subckt satlo_core"):
        cs.core_devices(case("wake_stress_harness.spice"), [cells])


def test_wrong_node_count_fails():
    cells = case("wake_stress_cells.spice").replace("XU0 P mid VSS unit", "XU0 P mid unit")
    with pytest.raises(cs.StressError, match="2 nodes for the 3 ports of unit"):
        cs.core_devices(case("wake_stress_harness.spice"), [cells])


def test_unknown_subcircuit_fails():
    cells = case("wake_stress_cells.spice").replace("XU0 P mid VSS unit", "XU0 P mid VSS unit_elsewhere")
    with pytest.raises(cs.StressError, match="no .subckt unit_elsewhere"):
        cs.core_devices(case("wake_stress_harness.spice"), [cells])


def test_harness_without_macro_fails():
    with pytest.raises(cs.StressError, match="0 instances of satlo"):
        cs.core_devices("VDDM vddm 0 1.8\n", [case("wake_stress_cells.spice")])


def test_worst_pair_in_both_orders(tmp_path):
    print("xa: |V_GD| peaks at 1.8 V; xb: |V_GD| at 1.6 V; xc: |V_GD| at 1.9 V")
    xa = ("xa", {"d": "na", "g": "nb", "s": "0", "b": "0"})
    xb = ("xb", {"d": "nc", "g": "nd", "s": "0", "b": "0"})
    xc = ("xc", {"d": "nc", "g": "nh", "s": "0", "b": "0"})
    for devices in ([xa, xb], [xb, xa]):
        margin, worst = stress_run(tmp_path, devices, 1.8)
        assert margin == pytest.approx(150.0, abs=1.0)
        assert worst == "xa:gate-drain"
    for devices in ([xa, xc], [xc, xa]):
        margin, worst = stress_run(tmp_path, devices, 1.8)
        assert margin == pytest.approx(50.0, abs=1.0)
        assert worst == "xc:gate-drain"


def test_supply_above_bound_sets_it(tmp_path):
    devices = [("xa", {"d": "na", "g": "nb", "s": "0", "b": "0"})]
    margin, _ = stress_run(tmp_path, devices, 2.1)
    assert margin == pytest.approx(300.0, abs=1.0)
    margin, _ = stress_run(tmp_path, devices, 1.6)
    assert margin == pytest.approx(150.0, abs=1.0)


def test_committed_include_is_current():
    with open(cs.OUTPUT) as handle:
        committed = handle.read()
    assert committed == cs.generate(), "benches/core_stress.spice is stale: run python3 benches/core_stress.py"
