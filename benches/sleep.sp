satlo sleep bench
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice

.param code=7 vtune=1.5
VPD pds 0 {vdd}

.control
set num_threads=1
save i(vddm) i(viref)
tran 1n 2u 0 10n
meas tran i_vdd avg i(vddm) from=1.5u to=2u
meas tran i_ref avg i(viref) from=1.5u to=2u
let i_pd_ua = (i_ref - i_vdd) * 1e6
let i_vdd_ua = -i_vdd * 1e6
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
