satlo wake bench at the lowest band
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice

* lowest band at the high VTUNE end, where start-up margin is least
.param code=7 vtune=1.5 pdhigh=1 wake_stop=250n
VPD pds 0 pwl(0 {vdd*pdhigh} 10n {vdd*pdhigh} 10.1n 0)

.include $ROOT/benches/wake_run.spice
.include $ROOT/benches/core_stress.spice
.end
