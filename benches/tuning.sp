satlo tuning bench
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/awake.spice

.param code=0 vtune=0.1
VPD pds 0 0

* kick the tank off its balance point
IKICK xdut.tankp xdut.tankn pulse(0 200u 0.1n 50p 50p 100p)

* VTUNE staircase at the pin
* The staircase drives the pin itself, because the harness's 10 kOhm into 10 pF
* would take about 100 ns to settle each step. A single level is read from
* 30 ns after start-up. A staircase holds its first level 100 ns and reads it
* from 88 ns, because at slow the frequency still rises by about 40 ppm per ns
* at 35 ns while the bias settles, which later levels would read as a rise.
* Each later level is read 12 ns after its step, once the varactor gates have
* followed it through their resistors.
.param t_first=40n t_hold=24n t_settle=12n t_edge=0.5n
.param l0=0.1 l1=0.1 l2=0.1 l3=0.1 l4=0.1 l5=0.1 l6=0.1 l7=0.1
.csparam t_first={t_first}
.csparam t_hold={t_hold}
.csparam t_settle={t_settle}
VSTAIR vtune 0 pwl(0 {l0} {t_first} {l0} {t_first+t_edge} {l1}
+ {t_first+1*t_hold} {l1} {t_first+1*t_hold+t_edge} {l2} {t_first+2*t_hold} {l2} {t_first+2*t_hold+t_edge} {l3}
+ {t_first+3*t_hold} {l3} {t_first+3*t_hold+t_edge} {l4} {t_first+4*t_hold} {l4} {t_first+4*t_hold+t_edge} {l5}
+ {t_first+5*t_hold} {l5} {t_first+5*t_hold+t_edge} {l6} {t_first+6*t_hold} {l6} {t_first+6*t_hold+t_edge} {l7})

.control
set num_threads=1

* loop state, made before the first run so that every run can reach it
let c = 0
let r = 0
let k = 0
let runs = 1
let levels = 1
let lk = 0.1
let t = 0.1
let t_window = 30e-9
let t_end = 0
let t_stop = 42e-9
let lead = 42e-9
let t_read = 30e-9

* sweep codes 0 and 7 in 0.2 V steps in one run each, the others at both ends
* A single level is a staircase whose steps all stand at that level.
while c < 8
  if (c eq 0) or (c eq 7)
    let levels = 8
    let runs = 1
  else
    let levels = 1
    let runs = 2
  end
  let r = 0
  while r < runs
    let k = 0
    while k < 8
      let lk = 0.1 + 1.4 * r
      if levels eq 8
        let lk = 0.1 + 0.2 * k
      end
      alterparam l{$&k} = $&lk
      let k = k + 1
    end
    let lead = 42e-9
    let t_read = 30e-9
    if levels eq 8
      let lead = 100e-9
      let t_read = 88e-9
    end
    alterparam t_first = $&lead
    alterparam code = $&c
    reset
    save xdut.tankp xdut.tankn
    let t_stop = lead + (levels - 1) * t_hold
    tran 2p $&t_stop 0 5p

    * two windows of 10 cycles at each level
    * A failed measure keeps its old value, so each time is cleared first.
    let vd = v(xdut.tankp) - v(xdut.tankn)
    let k = 0
    while k < levels
      let t = 0.1 + 1.4 * r
      let t_window = t_read
      let t_end = lead
      if levels eq 8
        let t = 0.1 + 0.2 * k
        if k gt 0
          let t_window = lead + (k - 1) * t_hold + t_settle
          let t_end = lead + k * t_hold
        end
      end
      let ta = 0
      let tb = 0
      let tc = 0
      meas tran ta when vd=0 rise=1 td=$&t_window
      meas tran tb when vd=0 rise=11 td=$&t_window
      meas tran tc when vd=0 rise=21 td=$&t_window
      if (ta eq 0) or (tb eq 0) or (tc eq 0) or (tc gt t_end)
        echo "tuning_missed $&c $&t"
      else
        let f_first = 10 / (tb - ta)
        let f_second = 10 / (tc - tb)
        echo "tuning_point $&c $&t $&f_first $&f_second"
      end
      let k = k + 1
    end
    destroy all
    let r = r + 1
  end
  let c = c + 1
end
.endc
.end
