satlo tuning bench
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/awake.spice

.param code=0 vtune=0.1
VPD pds 0 0

* kick the tank off its balance point
IKICK xdut.tankp xdut.tankn pulse(0 200u 0.1n 50p 50p 100p)

.control
set num_threads=1
* sweep codes 0 and 7 in 0.2 V steps, the others at both ends
let c = 0
while c < 8
  let t = 0.1
  while t < 1.55
    if (c eq 0) or (c eq 7) or (t lt 0.15) or (t gt 1.45)
      alterparam code = $&c
      alterparam vtune = $&t
      reset
      save xdut.tankp xdut.tankn
      tran 2p 50n 0 5p

      * two windows of 20 cycles after the settle time
      let vd = v(xdut.tankp) - v(xdut.tankn)
      meas tran ta when vd=0 rise=1 td=30n
      meas tran tb when vd=0 rise=21 td=30n
      meas tran tc when vd=0 rise=41 td=30n
      let f_first = 20 / (tb - ta)
      let f_second = 20 / (tc - tb)
      echo "tuning_point $&c $&t $&f_first $&f_second"
      destroy all
    end
    let t = t + 0.2
  end
  let c = c + 1
end
.endc
.end
