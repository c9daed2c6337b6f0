satlo buffer drive

.param amp=0.2 freq=2.24e9 pdlevel=0

* supply
vdd vdd 0 {vdd}

* tank drive
vsp sp 0 dc 1.1 ac 1 sin(1.1 {amp} {freq} 0 0 0)
vsn sn 0 dc 1.1 sin(1.1 {amp} {freq} 0 0 180)
rsp sp tankp 115
rsn sn tankn 115

* power-down
vpd pdin 0 {pdlevel*vdd}
rpd pdin pd 1k

xdut tankp tankn outp outn pd vdd 0 satlo_buffer

* divider inputs
cloadp outp 0 20f
cloadn outn 0 20f

.control
set num_threads=1
save outp outn vdd i(vdd) tankp i(vsp)
let swing_min = 10
let duty_min = 1
let duty_max = 0
let idd_max = 0

* input capacitance at the operating point
echo "input capacitance at 2.45 GHz"
ac lin 1 2.45e9 2.45e9
let cin_ff = -imag(i(vsp) / v(tankp)) / (2 * pi * 2.45e9) * 1e15
print cin_ff

* sweep amplitude and frequency
foreach a 0.2 0.45
  foreach f 2.24e9 2.66e9
    echo "drive $a V amplitude per side at $f Hz"
    alterparam amp = $a
    alterparam freq = $f
    reset
    tran 1p 14n 0 1p
    let vh = v(vdd)[0]/2
    let vdd_val = v(vdd)[0]
    meas tran outmax max v(outp) from=8n to=14n
    meas tran outmin min v(outp) from=8n to=14n
    meas tran outnmax max v(outn) from=8n to=14n
    meas tran outnmin min v(outn) from=8n to=14n
    meas tran rise1 when v(outp)=$&vh rise=1 td=9n
    meas tran fall1 when v(outp)=$&vh fall=1 td=$&rise1
    meas tran rise2 when v(outp)=$&vh rise=2 td=9n
    meas tran isup avg i(vdd) from=8n to=14n
    let swing_frac = min(outmax - outmin, outnmax - outnmin) / vdd_val
    let duty = (fall1 - rise1) / (rise2 - rise1)
    let idd_ma = -isup * 1e3
    print swing_frac duty idd_ma
    let swing_min = min(swing_min, swing_frac)
    let duty_min = min(duty_min, duty)
    let duty_max = max(duty_max, duty)
    let idd_max = max(idd_max, idd_ma)
  end
end
echo "worst over the sweep"
print swing_min duty_min duty_max idd_max

* sleep with the largest drive
echo "sleep"
alterparam pdlevel = 1
reset
alterparam amp = 0
 reset
tran 10p 20n 0 10p
meas tran sleep_outp max v(outp) from=15n to=20n
meas tran sleep_outn max v(outn) from=15n to=20n
meas tran isleep avg i(vdd) from=15n to=20n
let sleep_idd_ua = -isleep * 1e6
print sleep_idd_ua
.endc
.end
