satlo wake bench with PD pulses
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice

* PD falls at 10 ns and pulses high for 20 ns at 60 ns, in the middle of the wake.
* After READY it pulses high for 1 ns at 260 ns, 3 ns at 440 ns and 50 ns at 620 ns;
* each gap leaves 180 ns from the fall of PD, against a slowest wake near 110 ns.
.param code=7 vtune=1.5 pdhigh=1
VPD pds 0 pwl(0 {vdd*pdhigh} 10n {vdd*pdhigh} 10.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0
+ 260n 0 260.1n {vdd} 261n {vdd} 261.1n 0
+ 440n 0 440.1n {vdd} 443n {vdd} 443.1n 0
+ 620n 0 620.1n {vdd} 670n {vdd} 670.1n 0)

* seeded tank noise, scaled by VSIGMA from the .noise run below
* The random steps sit 5 ps off the PD breakpoints, because a step that lands on
* a PWL corner stalls the time step.
VRAND nrand 0 dc 0 trrandom(2 10p 5p 1 0)
VSIGMA nsigma 0 dc 0
BNOISE xdut.tankp xdut.tankn i = v(nsigma) * v(nrand)
IAC xdut.tankp xdut.tankn dc 0 ac 1

.control
set num_threads=1

* size the noise current from the awake operating point
alterparam pdhigh = 0
reset
noise v(xdut.tankp, xdut.tankn) iac lin 11 2.2g 2.7g
setplot noise1
let in_density = mean(inoise_spectrum)

* a 10 ps random step holds sigma^2 * 2 * 10 ps of one-sided density
let sigma = in_density / sqrt(2 * 10e-12)
echo "noise sigma $&sigma A"
alterparam pdhigh = 1
reset
alter vsigma dc = $&sigma
save xdut.tankp xdut.tankn ready vddm
tran 5p 870n 0 5p
let vd = v(xdut.tankp) - v(xdut.tankn)
wrdata wake.dat vd v(ready) v(vddm)
.endc
.end
