* satlo wake run

* largest solver step and the noise source's step
.param wake_step=20p noise_step=100p
.csparam wake_step={wake_step}
.csparam noise_step={noise_step}
.csparam wake_stop={wake_stop}
.csparam ramp_stop={ramp_stop}

* seeded tank noise, scaled by VSIGMA from the .noise run below
* The random steps start 0.37 of a step late, clear of the PD corners. At
* exactly half a step ngspice stalls on the PD corner at 10 ns.
VRAND nrand 0 dc 0 trrandom(2 {noise_step} {0.37*noise_step} 1 0)
VSIGMA nsigma 0 dc 0
BNOISE xdut.tankp xdut.tankn i = v(nsigma) * v(nrand)
IAC xdut.tankp xdut.tankn dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* size the noise current from the awake operating point
* The core stress include's .save cards leave the noise run nothing to keep
* unless it saves all.
alterparam pdhigh = 0
reset
save all
noise v(xdut.tankp, xdut.tankn) iac lin 11 2.2g 2.7g
setplot noise1
let in_density = mean(inoise_spectrum)
echo "tank input noise density $&in_density A/rtHz"

* hold that density at the band centre
* A random step of length T holds 2 sigma^2 T sinc^2(pi f T) of one-sided
* density, so sigma is raised by the sinc to keep the tank's share as the step grows.
let hold_phase = pi * 2.45e9 * noise_step
let sigma = in_density / sqrt(2 * noise_step) * hold_phase / sin(hold_phase)
echo "noise sigma $&sigma A, steps of $&noise_step s"
set noise_sigma = "$&sigma"

* wake from sleep
alterparam pdhigh = 1
reset
alter vsigma dc = $noise_sigma
save xdut.tankp xdut.tankn ready vddm pd
tran $&wake_step $&wake_stop 0 $&wake_step
let vd = v(xdut.tankp) - v(xdut.tankn)
wrdata wake.dat vd v(ready) v(vddm) v(pd)

* power up from 0 V with PD low, in a deck that sets ramp_stop
if $&ramp_stop > 0
  alterparam pdhigh = 0
  alterparam vdd_from = 0
  reset
  alter vsigma dc = $noise_sigma
  tran $&wake_step $&ramp_stop 0 $&wake_step
  let vd = v(xdut.tankp) - v(xdut.tankn)
  wrdata ramp.dat vd v(ready) v(vddm) v(pd)
end
.endc
