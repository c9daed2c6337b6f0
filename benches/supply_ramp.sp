satlo supply ramp bench
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice

* The first run wakes from sleep with the supply up and gives the settled swing.
* The second ramps both supplies from 0 V to the corner's value in 1 us with PD
* held low, the power-up of a radio that ties PD low, and runs 300 ns past the ramp.
* Highest band at the low VTUNE end, the wake bench's setting.
.param code=0 vtune=0.1 pdhigh=1 wake_stop=300n t_ramp=1u ramp_stop=1.3u
VPD pds 0 pwl(0 {vdd*pdhigh} 10n {vdd*pdhigh} 10.1n 0)

.include $ROOT/benches/wake_run.spice
.end
