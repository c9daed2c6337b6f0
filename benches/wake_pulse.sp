satlo wake bench with PD pulses
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice

* PD falls at 10 ns and pulses high for 20 ns at 60 ns, in the middle of the wake.
* After READY it pulses high for 1 ns at 260 ns, 3 ns at 440 ns and 50 ns at 620 ns;
* each gap leaves 180 ns from the fall of PD, against a slowest wake near 85 ns.
.param code=7 vtune=1.5 pdhigh=1 wake_stop=870n
VPD pds 0 pwl(0 {vdd*pdhigh} 10n {vdd*pdhigh} 10.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0
+ 260n 0 260.1n {vdd} 261n {vdd} 261.1n 0
+ 440n 0 440.1n {vdd} 443n {vdd} 443.1n 0
+ 620n 0 620.1n {vdd} 670n {vdd} 670.1n 0)

.include $ROOT/benches/wake_run.spice
.include $ROOT/benches/core_stress.spice
.end
