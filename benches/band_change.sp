satlo band change bench
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/awake.spice

* mid tuning, where a band search parks VTUNE
.param code=7 vtune=0.8 code_next=0 t_code=350n
VPD pds 0 0

* kick the tank off its balance point
IKICK xdut.tankp xdut.tankn pulse(0 200u 0.1n 50p 50p 100p)

.control
set num_threads=1
set wr_singlescale

* settle from a preset start, then change the code at 350 ns
* The 50 ns before the change also give the static frequency of the first
* code, against which the run of the other direction is judged.
foreach pair 70 07
  let from = floor($pair / 10)
  let to = $pair - 10 * from
  alterparam code = $&from
  alterparam code_next = $&to
  reset
  save xdut.tankp xdut.tankn
  tran 2p 650n 0 5p
  let vd = v(xdut.tankp) - v(xdut.tankn)
  wrdata band_{$&from}to{$&to}.dat vd
  echo "band_change: code $&from to $&to written"
  destroy all
end
.endc
.end
