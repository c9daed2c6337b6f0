"""Power-up time and the swing at every READY rise, from the supply-ramp bench."""

import argparse
import os
import sys

import wake_measure as wm

SETTLE_AFTER = 140e-9
RAMP_END_SHARE = 0.999
LEAST_START_SHARE = 0.05
LEAST_AFTER_RAMP = 250e-9
LEAST_HOLD = 50e-9
LOGIC_FLOOR = 0.4
PD_LOW_SHARE = 0.1


def ramp_end(time, supply):
    """First time at which the supply is within 0.1% of its final value."""
    final = supply[-1]
    if final <= 0:
        raise wm.MeasureError("the supply is not up at the end")
    if supply[0] > LEAST_START_SHARE * final:
        raise wm.MeasureError(f"the supply starts at {supply[0]:.3f} V, not from 0 V")
    for now, level in zip(time, supply):
        if level >= RAMP_END_SHARE * final:
            return now
    raise wm.MeasureError("the supply never reaches its final value")


def ready_rises(time, ready, supply):
    """Times at which READY rises through half the supply, while the supply can drive a gate.

    Below LOGIC_FLOOR no gate on this supply switches, so READY is first judged
    when the supply passes it, and counts as a rise there if it is already high.
    """
    rises = []
    was_high = None
    for now, level, rail in zip(time, ready, supply):
        if rail < LOGIC_FLOOR:
            continue
        high = level > rail / 2
        if high and not was_high:
            rises.append(now)
        was_high = high
    return rises


def measure(time, diff, ready, supply, pd, settled):
    if settled <= 0:
        raise wm.MeasureError("the settled swing is not positive")
    if max(pd) > PD_LOW_SHARE * supply[-1]:
        raise wm.MeasureError("PD is not held low through the ramp")
    t_end = ramp_end(time, supply)
    if time[-1] - t_end < LEAST_AFTER_RAMP:
        raise wm.MeasureError(f"the run ends {(time[-1] - t_end) * 1e9:.1f} ns after the ramp, "
                              f"which needs {LEAST_AFTER_RAMP * 1e9:.0f} ns")
    swing = wm.windowed_swing(time, diff)

    # earliest time after which READY is high and the swing within 10% of settled
    t_ok = None
    for now, level, rail, value in zip(reversed(time), reversed(ready), reversed(supply), reversed(swing)):
        if level <= rail / 2 or abs(value - settled) > 0.1 * settled:
            break
        t_ok = now
    if t_ok is None or time[-1] - t_ok < LEAST_HOLD:
        raise wm.MeasureError("READY high with the swing within 10% of settled is not established "
                              f"{LEAST_HOLD * 1e9:.0f} ns before the run ends")

    rises = ready_rises(time, ready, supply)
    if not rises:
        raise wm.MeasureError("READY never rises")
    swing_at_ready = min(wm.value_at(time, swing, moment) for moment in rises)
    return {
        "t_powerup_ns": max(t_ok - t_end, 0.0) * 1e9,
        "swing_at_ready_vpp": swing_at_ready,
        "ramp_end_ns": t_end * 1e9,
        "ready_rises": len(rises),
        "swing_end_pct": 100.0 * (swing[-1] / settled - 1.0),
    }


def measure_folder(folder):
    wake_path = os.path.join(folder, "wake.dat")
    ramp_path = os.path.join(folder, "ramp.dat")
    print(f"supply_ramp_measure: settled swing from {wake_path}")
    settled = wm.measure_file(wake_path, SETTLE_AFTER)["settled_swing_vpp"]
    print(f"supply_ramp_measure: power-up from {ramp_path}")
    columns = wm.read_table(ramp_path)
    result = measure(columns["time"], columns["vd"], columns["v(ready)"], columns["v(vddm)"],
                     columns["v(pd)"], settled)
    result["settled_swing_vpp"] = settled
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv[1:])
    try:
        result = measure_folder(args.folder)
    except (OSError, wm.MeasureError) as error:
        print(f"supply_ramp_measure: failed: {error}", file=sys.stderr)
        return 1
    print(f"ramp_end_ns = {result['ramp_end_ns']:.2f}")
    print(f"settled_swing_vpp = {result['settled_swing_vpp']:.4f}")
    print(f"ramp_ready_rises = {result['ready_rises']}")
    print(f"swing_end_pct = {result['swing_end_pct']:.2f}")
    print(f"t_powerup_ns = {result['t_powerup_ns']:.2f}")
    print(f"swing_at_ready_vpp = {result['swing_at_ready_vpp']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
