satlo wake bench
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice

* highest band at the low VTUNE end, the slower setting to settle at slow
.param code=0 vtune=0.1 pdhigh=1 wake_stop=250n
VPD pds 0 pwl(0 {vdd*pdhigh} 10n {vdd*pdhigh} 10.1n 0)

.include $ROOT/benches/wake_run.spice
.include $ROOT/benches/core_stress.spice
.end
