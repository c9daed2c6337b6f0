satlo tuning sweep bench
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/awake.spice

.param code=0 vtune=0
VPD pds 0 0

* kick the tank off its balance point
IKICK xdut.tankp xdut.tankn pulse(0 200u 0.1n 50p 50p 100p)

* staircase timing
* A step holds 8 ns of settling and then 20 ns for two windows of 20 cycles,
* enough down to 2.05 GHz. The varactor gates follow each step through their
* resistors with a time constant of about 10 ns, which leaves the second window
* 1 to 3% of the step behind. The first step is held 20 ns longer, because the
* frequency still drifts by about 100 ppm 30 ns after start-up.
.param t_lead=42n t_hold=28n t_settle=8n t_edge=0.5n
.param t_stop={t_lead+17*t_hold}
.csparam t_lead={t_lead}
.csparam t_hold={t_hold}
.csparam t_settle={t_settle}
.csparam t_stop={t_stop}
.csparam code={code}

* step VTUNE from 0 to 1.6 V in 0.1 V steps at the pin
* The staircase drives the pin itself, because the harness's 10 kOhm into 10 pF
* would take about 100 ns to settle each step.
VSTAIR vtune 0 pwl(0 0
+ {t_lead+1*t_hold} 0 {t_lead+1*t_hold+t_edge} 0.1 {t_lead+2*t_hold} 0.1 {t_lead+2*t_hold+t_edge} 0.2
+ {t_lead+3*t_hold} 0.2 {t_lead+3*t_hold+t_edge} 0.3 {t_lead+4*t_hold} 0.3 {t_lead+4*t_hold+t_edge} 0.4
+ {t_lead+5*t_hold} 0.4 {t_lead+5*t_hold+t_edge} 0.5 {t_lead+6*t_hold} 0.5 {t_lead+6*t_hold+t_edge} 0.6
+ {t_lead+7*t_hold} 0.6 {t_lead+7*t_hold+t_edge} 0.7 {t_lead+8*t_hold} 0.7 {t_lead+8*t_hold+t_edge} 0.8
+ {t_lead+9*t_hold} 0.8 {t_lead+9*t_hold+t_edge} 0.9 {t_lead+10*t_hold} 0.9 {t_lead+10*t_hold+t_edge} 1.0
+ {t_lead+11*t_hold} 1.0 {t_lead+11*t_hold+t_edge} 1.1 {t_lead+12*t_hold} 1.1 {t_lead+12*t_hold+t_edge} 1.2
+ {t_lead+13*t_hold} 1.2 {t_lead+13*t_hold+t_edge} 1.3 {t_lead+14*t_hold} 1.3 {t_lead+14*t_hold+t_edge} 1.4
+ {t_lead+15*t_hold} 1.4 {t_lead+15*t_hold+t_edge} 1.5 {t_lead+16*t_hold} 1.5 {t_lead+16*t_hold+t_edge} 1.6
+ {t_stop} 1.6)

.control
set num_threads=1
save xdut.tankp xdut.tankn
tran 2p $&t_stop 0 5p
let vd = v(xdut.tankp) - v(xdut.tankn)

* measure each step, and the slope one step behind
let missed = 0
let f_now = 0
let f_last = 0
let f_before = 0
let f_high = 0
let f_low = 0
let slopes = 0
let kvco_steepest = 0
let kvco_flattest = 0
let k = 0
while k < 18
  let f_before = f_last
  let f_last = f_now
  let f_now = 0
  if k lt 17
    let vt = 0.1 * k
    let t_window = t_lead + k * t_hold + t_settle
    let t_end = t_lead + (k + 1) * t_hold

    * two windows of 20 cycles after the settle time
    * A failed measure keeps its old value, so each time is cleared first.
    let ta = 0
    let tb = 0
    let tc = 0
    meas tran ta when vd=0 rise=1 td=$&t_window
    meas tran tb when vd=0 rise=21 td=$&t_window
    meas tran tc when vd=0 rise=41 td=$&t_window
    if (ta eq 0) or (tb eq 0) or (tc eq 0)
      echo "sweep_missed $&code $&vt no_edges"
      let missed = missed + 1
    else
      if tc gt t_end
        echo "sweep_missed $&code $&vt window_overrun"
        let missed = missed + 1
      else
        let f_first = 20 / (tb - ta)
        let f_now = 20 / (tc - tb)
        echo "sweep_point $&code $&vt $&f_first $&f_now"
      end
    end
    if k eq 0
      let f_high = f_now
    end
    if k eq 16
      let f_low = f_now
    end
  end

  * slope at the step before, one-sided at both ends
  let found = 0
  if (k eq 1) and (f_now gt 0) and (f_last gt 0)
    let kvco = (f_now - f_last) / 0.1e6
    let found = 1
  end
  if (k gt 1) and (k lt 17) and (f_now gt 0) and (f_before gt 0)
    let kvco = (f_now - f_before) / 0.2e6
    let found = 1
  end
  if (k eq 17) and (f_last gt 0) and (f_before gt 0)
    let kvco = (f_last - f_before) / 0.1e6
    let found = 1
  end
  if found
    if (slopes eq 0) or (abs(kvco) gt abs(kvco_steepest))
      let kvco_steepest = kvco
    end
    if (slopes eq 0) or (abs(kvco) lt abs(kvco_flattest))
      let kvco_flattest = kvco
    end
    let slopes = slopes + 1
  end
  let k = k + 1
end

* figures of the run
echo "missed_points = $&missed"
if f_high gt 0
  let f_high_ghz = f_high / 1e9
  echo "f_vtune_0_ghz = $&f_high_ghz"
end
if f_low gt 0
  let f_low_ghz = f_low / 1e9
  echo "f_vtune_1v6_ghz = $&f_low_ghz"
end
if slopes gt 0
  echo "kvco_steepest_mhz_per_v = $&kvco_steepest"
  echo "kvco_flattest_mhz_per_v = $&kvco_flattest"
end
.endc
.end
