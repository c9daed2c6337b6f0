satlo wake bench
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice

* lowest band, where start-up margin is least
.param code=7 vtune=1.5 pdhigh=1
VPD pds 0 pwl(0 {vdd*pdhigh} 10n {vdd*pdhigh} 10.1n 0)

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
echo "tank input noise density $&in_density A/rtHz"

* a 10 ps random step holds sigma^2 * 2 * 10 ps of one-sided density
let sigma = in_density / sqrt(2 * 10e-12)
echo "noise sigma $&sigma A"
alterparam pdhigh = 1
reset
alter vsigma dc = $&sigma
save xdut.tankp xdut.tankn ready vddm
tran 5p 300n 0 5p
let vd = v(xdut.tankp) - v(xdut.tankn)
wrdata wake.dat vd v(ready) v(vddm)
.endc
.end
