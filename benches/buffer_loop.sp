satlo buffer loop gain

* supply and tank source
vdd vdd 0 {vdd}
vtank tsrc 0 1.1
vpd pd 0 0

* biased inverter, loop broken between FB and IN
xloop tank in x fb pd vdd 0 satlo_buffer_input
rtank tank tsrc 115
lbreak fb in 1e6
cinject in inj 1
vinject inj 0 dc 0 ac 1

* FB sees a second input stage, as IN does in the closed loop
xreplica tank2 fb x2 fb2 pd vdd 0 satlo_buffer_input
rtank2 tank2 tsrc 115
lreplica fb2 fb 1e6

* next stages on both X nodes
xma ya x VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb ya x fa 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmc fa VDD 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmd yb ya VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xme yb ya 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xma2 ya2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb2 ya2 x2 fa2 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmc2 fa2 VDD 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmd2 yb2 ya2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xme2 yb2 ya2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Instantiate the whole buffer, asleep, because the deck is handed the cell file, and with it
* satlo_buffer_input, only when satlo_buffer itself is used.
vsleep sleep 0 {vdd}
xwhole tsrc tsrc outp outn sleep vdd 0 satlo_buffer
cloadp outp 0 20f
cloadn outn 0 20f

.control
set num_threads=1
save in fb x
op
let vin_dc = v(in)
let vx_dc = v(x)
print vin_dc vx_dc

* loop gain
ac dec 100 1e5 1e11
let loop = -v(fb) / v(in)
let gain = db(loop)
let phase = cph(loop) * 180 / pi
let npts = length(gain)
let dc_gain_db = gain[0]
print dc_gain_db

* find the first 0 dB crossing
let k = 1
let found = 0
while k < npts
  if found = 0
    if gain[k] <= 0
      if gain[k-1] > 0
        let frac = gain[k-1] / (gain[k-1] - gain[k])
        let fa = frequency[k-1]
        let fb = frequency[k]
        let ugf = real(fa) * (real(fb) / real(fa)) ^ frac
        let ph_ugf = phase[k-1] + frac * (phase[k] - phase[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end

if found = 1
  let ugf_mhz = ugf / 1e6
  let pm_deg = 180 + ph_ugf
  print ugf_mhz pm_deg
else
  echo "loop gain never crosses 0 dB, no phase margin"
end
.endc
.end
