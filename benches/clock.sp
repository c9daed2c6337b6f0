satlo clock bench
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/awake.spice

.param code=7 vtune=1.5
VPD pds 0 0

* kick the tank off its balance point
IKICK xdut.tankp xdut.tankn pulse(0 200u 0.1n 50p 50p 100p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let setting_code = vector(2)
let setting_vtune = vector(2)
let setting_code[0] = 7
let setting_vtune[0] = 1.5
let setting_code[1] = 0
let setting_vtune[1] = 0.1
let worst_swing = 1e9
let worst_out = 1e9
let worst_power = 0
let worst_vdev = 0
let worst_tail = 1e9
let worst_nmos = 1e9

let k = 0
while k < 2
  let c = setting_code[k]
  let t = setting_vtune[k]
  alterparam code = $&c
  alterparam vtune = $&t
  reset
  save xdut.tankp xdut.tankn outp outn xdut.xcore.tail vddm i(vddm) i(viref)
  save xdut.xcore.gaten1 xdut.xcore.gaten2 xdut.vtail vtune xdut.xcore.varp xdut.xcore.varn
  save xdut.xcore.gate0 xdut.xcore.gate1 xdut.xcore.gate2
  save xdut.xcore.xu0.left xdut.xcore.xu0.right xdut.xcore.xu1a.left xdut.xcore.xu1a.right
  save xdut.xcore.xu2a.left xdut.xcore.xu2a.right
  tran 2p 42n 0 5p

  * read 20 cycles after the settle time
  let vd = v(xdut.tankp) - v(xdut.tankn)
  meas tran ta when vd=0 rise=1 td=30n
  meas tran tb when vd=0 rise=21 td=30n
  let freq_ghz = 20 / (tb - ta) / 1e9
  meas tran vd_hi max vd from=ta to=tb
  meas tran vd_lo min vd from=ta to=tb
  let swing_vpp = vd_hi - vd_lo

  * output swing over the supply
  let vddv = v(vddm)[0]
  meas tran op_hi max v(outp) from=ta to=tb
  meas tran op_lo min v(outp) from=ta to=tb
  meas tran on_hi max v(outn) from=ta to=tb
  meas tran on_lo min v(outn) from=ta to=tb
  let out_frac = min((op_hi - op_lo), (on_hi - on_lo)) / vddv

  * supply and reference current
  meas tran i_vdd avg i(vddm) from=ta to=tb
  meas tran i_ref avg i(viref) from=ta to=tb
  let power_mw = vddv * (i_ref - i_vdd) * 1e3

  * tail and NMOS headroom, the latter at the zero crossing
  meas tran vds_tail avg v(xdut.xcore.tail) from=ta to=tb
  meas tran cm_zero find v(xdut.tankp) at=ta
  meas tran tail_zero find v(xdut.xcore.tail) at=ta
  let vds_nmos = cm_zero - tail_zero

  * largest terminal voltage of the core devices
  let p = v(xdut.tankp)
  let n = v(xdut.tankn)
  let tl = v(xdut.xcore.tail)
  let vs = v(vddm)
  let stress = vecmax(abs(vs - p))
  let stress = max(stress, vecmax(abs(vs - n)))
  let stress = max(stress, vecmax(abs(p - n)))
  let stress = max(stress, vecmax(abs(p - tl)))
  let stress = max(stress, vecmax(abs(n - tl)))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.gaten1) - tl)))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.gaten2) - tl)))
  let stress = max(stress, vecmax(abs(p - v(xdut.xcore.gaten1))))
  let stress = max(stress, vecmax(abs(n - v(xdut.xcore.gaten2))))
  let stress = max(stress, vecmax(abs(tl - v(xdut.vtail))))
  let stress = max(stress, vecmax(abs(v(xdut.vtail))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.varp) - v(vtune))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.varn) - v(vtune))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.xu0.left) - v(xdut.xcore.gate0))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.xu0.right) - v(xdut.xcore.gate0))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.xu0.left) - v(xdut.xcore.xu0.right))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.xu1a.left) - v(xdut.xcore.gate1))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.xu1a.right) - v(xdut.xcore.gate1))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.xu1a.left) - v(xdut.xcore.xu1a.right))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.xu2a.left) - v(xdut.xcore.gate2))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.xu2a.right) - v(xdut.xcore.gate2))))
  let stress = max(stress, vecmax(abs(v(xdut.xcore.xu2a.left) - v(xdut.xcore.xu2a.right))))

  * write the outputs for their delay and duty cycle
  wrdata clock_code{$&c}.dat vd v(outp) v(outn) v(vddm)

  echo "setting code $&c vtune $&t"
  print freq_ghz swing_vpp out_frac power_mw vds_tail vds_nmos stress
  echo "freq_ghz = $&freq_ghz"

  if swing_vpp < worst_swing
    let worst_swing = swing_vpp
  end
  if out_frac < worst_out
    let worst_out = out_frac
  end
  if power_mw > worst_power
    let worst_power = power_mw
  end
  if stress > worst_vdev
    let worst_vdev = stress
  end
  if vds_nmos < worst_nmos
    let worst_nmos = vds_nmos
  end
  if vds_tail < worst_tail
    let worst_tail = vds_tail
  end
  let k = k + 1
end

echo "swing_vpp = $&worst_swing"
echo "out_swing_frac = $&worst_out"
echo "power_mw = $&worst_power"
echo "vds_tail_v = $&worst_tail"
echo "vdev_max_v = $&worst_vdev"
echo "vds_nmos_zero_v = $&worst_nmos"
.endc
.end
