satlo start-up bench
.include $ROOT/cells/satlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/awake.spice

* lowest band, awake
.param code=7 vtune=1.5
VPD pds 0 0

* differential test current across the tank
ITEST xdut.tankp xdut.tankn dc 0 ac 1

* the coil and its wiring allowance alone, for their loss
XLONE coilp coiln 0 satlo_ind
RLONEP coilp lonep 0.25
RLONEN coiln lonen 0.25
VLONE lonep lonen dc 0 ac 1

.control
set num_threads=1
ac lin 401 1.8g 3.2g

* admittance of the whole tank and of the inductor alone
let y_total = -1 / (v(xdut.tankp) - v(xdut.tankn))
let y_ind = -i(vlone)
let y_core = y_total - y_ind
let b_total = imag(y_total)
let g_total = real(y_total)
let g_ind = real(y_ind)
let g_core = real(y_core)
meas ac f_zero when b_total=0 cross=1
meas ac g_ind_f find g_ind at=f_zero
meas ac g_core_f find g_core at=f_zero
let gm_margin = -g_core_f / g_ind_f
let f_zero_ghz = f_zero / 1e9
echo "f_zero_ghz = $&f_zero_ghz"
let g_core_ms = g_core_f * 1e3
let g_ind_ms = g_ind_f * 1e3
echo "g_core_ms = $&g_core_ms"
echo "g_ind_ms = $&g_ind_ms"
echo "gm_margin = $&gm_margin"
.endc
.end
