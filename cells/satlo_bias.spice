* satlo bias and wake control

.subckt satlo_bias IREF PD READY_INT VTAIL VGN VBANK VBANK_LO BIAS_OK PD_INT SETTLE IB_DET IB_CMP VDD VSS
* invert PD
* Every PMOS here is 0.25 um or longer, because a 0.15 um pfet_01v8 leaks about
* 40 nA per um at ff, 85 C with VDD across it.
xmpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pass IREF to the reference
xmrefn IREF pdb g0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrefp IREF PD g0 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmref g0 g0 rs VSS sky130_fd_pr__nfet_01v8 w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ one tail unit; every mirror on g0 is 1 um long, as the tail is
xmrefon rs pdb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmg0off g0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter the reference
* About 370 kOhm into 40 pF puts the corner near 11 kHz. The resistor's noise above
* the corner falls as 1/(sqrt(R) C), and the wake branch drives VTAIL directly,
* so the larger cap adds only its charge time to the wake.
xrfilt g0 VTAIL VSS sky130_fd_pr__res_high_po w=0.35 l=400
xmcfilt VSS VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1200 l=4 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.38
xmtailoff VTAIL PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror the reference for the other blocks
xmsense pg g0 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp0 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp0off pg pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidet IB_DET pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmicmp IB_CMP pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replicate the NMOS pair for VGN
* The follower drops one V_GS at about 1/80 of the tail density below VTAIL, so the replica
* source sits at the tail overdrive plus a few kT/q and VGN follows what the tail needs.
* The replica diode is seven 0.15 um devices in series, 60 times the gate area of a
* single one at the pair's density, to cut its flicker. A single long device would
* track the 0.15 um pair over the corners three times worse. The width sets VGN
* within 3 mV of a single 2/0.15 diode at slow, and 10 mV above it at fast.
xmvgnp vgnr pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmpair vgnr vgnr pair2 VSS sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xmpair2 pair2 vgnr pair3 VSS sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xmpair3 pair3 vgnr pair4 VSS sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xmpair4 pair4 vgnr pair5 VSS sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xmpair5 pair5 vgnr pair6 VSS sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xmpair6 pair6 vgnr pair7 VSS sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xmpair7 pair7 vgnr ps VSS sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xmpairon ps pdb srep VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfollow VDD VTAIL srep VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xmsink srep g0 VSS VSS sky130_fd_pr__nfet_01v8 w=9.8 l=1 nf=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xmrepoff srep PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter VGN
* About 340 kOhm into the 10 pF cap and the core's gate loads puts the corner near
* 40 kHz, and VGN carries 4 to 6 nV/rtHz at 1 MHz, from the resistor and the flicker
* of xmsense and xmsink in about equal parts. The boost below
* drives VGN directly through the wake, because the cap would need microseconds to
* settle through the resistor. The cap also takes up the charge that the NMOS gates
* return when the swing changes while awake. VGN then moves by about 45 mV at slow
* when the swing grows from zero, and recovers over about 4 us.
xrvgnf vgnr VGN VSS sky130_fd_pr__res_high_po w=0.35 l=365
xmcvgnf VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=4 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* park VGN a threshold below VDD in sleep
* The NMOS gates then start at or above their awake level and only fall at wake.
* Gates rising from VSS at wake would couple about 0.2 V through the 1 pF caps
* onto a tank already at VDD, and the pair would see 2.08 V drain to source at fast.
xmvgnpark VDD PD VGN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ carries only leakage in sleep

* boost VGN through the wake
* The boost is a fivefold copy of the replica on its own source node, on the VGN pin.
* It holds VGN from the fall of PD until about 45 ns after READY_INT, while the NMOS
* gates take up the tank's common-mode step and the settling swing, and hands over
* within about 10 mV of the filtered replica. Its follower sits on g0 rather than
* VTAIL, so switching it never reaches the filter node.
xmbsense bsd g0 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmbsen bpg boost bsd VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbsoff bsd boostb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbpd bpg bpg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmbpoff bpg boost VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cuts the source within 0.3 ns, before the sink
xmbsrc VGN bpg VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmbpair VGN VGN bps VSS sky130_fd_pr__nfet_01v8 w=11.5 l=0.15 nf=5 ad=2.001 as=2.001 pd=15.54 ps=15.54   $ -6, 0 and +11 mV from the replica at slow, tt and fast
xmbpon bps boostsink srepb VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmbfollow VDD g0 srepb VSS sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xmbsink srepb g0 bsk VSS sky130_fd_pr__nfet_01v8 w=49 l=1 nf=7 ad=8.12 as=8.12 pd=58.32 ps=58.32
xmbskon bsk boostsink VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmbrepoff srepb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy IREF for the wake branch
* Every enable switch sits in a source at the current density of its partner, so the
* drops cancel. No switch can pass a mid-rail node at ss, 1.62 V and -40 C, so both
* halves of the branch are cut at the rails.
xmwsense pwg g0 ws VSS sky130_fd_pr__nfet_01v8 w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmwsen ws wake VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmpwd pwg pwg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmpwoff pwg wakedn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive VTAIL with ten times IREF until READY_INT
* Both halves turn off from the one driver wakedn. A skew of 1 ns between them
* leaves about 60 mV on VTAIL, which only the filter resistor can take back.
xmpwo VTAIL pwg VDD VDD sky130_fd_pr__pfet_01v8 w=210 l=0.5 nf=42 ad=30.45 as=31.9 pd=222.18 ps=232.76
xmwd VTAIL VTAIL wds VSS sky130_fd_pr__nfet_01v8 w=140 l=1 nf=10 ad=20.3 as=24.36 pd=142.9 ps=171.48
xmwdon wds wakedn VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* bias the band switches
* The divider is cut above VBANK_LO in sleep, so VBANK rests at VDD and precharges
* every bank unit there; the tank's common-mode fall at wake then carries the
* units most of the way down to VBANK. VBANK_LO rests at VSS. In sleep an off
* switch holds the full supply from channel to gate, the bound at fast.
xrbank1 VDD VBANK VSS sky130_fd_pr__res_high_po w=1 l=15   $ 150 uA, 2.7 kOhm at VBANK to refill the units after a code change
xrbank2 VBANK bankfoot VSS sky130_fd_pr__res_high_po w=1 l=17
xmbankon bankfoot pdb VBANK_LO VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* take up the cut's gate kick at wake, which would lift VBANK above VDD
xcbankfoot bankfoot VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrbank3 VBANK_LO VSS VSS sky130_fd_pr__res_high_po w=2 l=3.2
* store the charge that a code change draws, about 3 pC when seven units turn off
xmcbank VSS VBANK VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=4 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

* time the boost and BIAS_OK from IREF
* Both ramps charge from copies of IREF onto MOS caps and trip at about the reference
* V_GS, so the times track the filter charge over the corners. ramp1 starts only once
* READY_INT and BIAS_OK are both high, and ends the boost about 45 ns later.
xmr1on r1s rdyokn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1 ramp1 pg r1s VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc1 VSS ramp1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmr1off ramp1 PD_INT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1 t1n ramp1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1ld t1n pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1on t1n pdib VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1bp t1 t1n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1bn t1 t1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2 ramp2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 VSS ramp2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmr2off ramp2 PD_INT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 t2n ramp2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2ld t2n pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2on t2n pdib VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* square up the trip outputs
xmt2bp t2 t2n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2bn t2 t2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt2cp t2s t2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2cn t2s t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold the reset after PD until both ramps are discharged
* PD_INT = PD + ramphold + PD_INT.busy: PD or a supply ramp sets it, and it
* clears only once both are low and both ramps are discharged, so a PD pulse
* of any width restarts the full BIAS_OK time and the detector and comparator
* resets with it. After a long sleep the ramps are already low and PD_INT
* follows PD within two gate delays.
* The sense devices are wide against a weak 0.42/8 pull-up so that they release
* only near the bottom of the ramp (ramp2 at 2 mV, 14.5 ns after a 1 ns pulse, in
* the bias_wake bench at slow); the pull-up draws only while the ramps are high,
* which is while awake.
xmbs1 busyn ramp1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbs2 busyn ramp2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbsld busyn VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbyp busy busyn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbyn busy busyn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq1 pdib PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq2 pdib PD_INT q_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq3 q_m busy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq7 pdib ramphold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq4 q_h PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq8 q_u ramphold q_h VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq5 pdib PD_INT q_u VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq6 pdib busy q_u VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold PD_INT while the supply ramps
* The cap's current, C dVDD/dt, is mirrored four times against a trip current
* from the reference, so PD_INT is held while VDD rises steeply or while IREF
* is absent. A power-up with PD low then runs the normal wake once the ramp
* ends, on a reference that has stopped moving. In the bias_ramp block bench
* a ramp from 0 V over 1 us is held to its end at every corner (3 us at slow),
* but at fast a 2 us ramp is let go at 1.33 V. The mirror sits at zero current
* with VDD steady, so the detector draws nothing. In sleep the pull node is
* preset high, so a wake from sleep does not wait for the trip current.
xcramp VDD rampsense sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4   $ 1 pF, 1.6 uA at 1.62 V/us
xmrampd rampsense rampsense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrampo ramppull rampsense VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmramptrip ramppull pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one eighth of IB_DET
xmramppre ramppull pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrhp ramphold ramppull VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrhn ramphold ramppull VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PD_INT drives the detector and comparator clamps and the ramp discharge
xmqop PD_INT pdib VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmqon PD_INT pdib VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* enable the wake branch until READY_INT
xmwk1 wk_m PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwk2 wake rdyok wk_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwk3 wake PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmwk4 wake rdyok VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmwkcp wakec wake VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwkcn wakec wake VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwkdp wakedn wakec VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmwkdn wakedn wakec VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* raise BIAS_OK at the second trip, clear it with PD_INT at once
xmok1 ok_m PD_INT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmok2 BIAS_OK t2s ok_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmok3 BIAS_OK PD_INT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmok4 BIAS_OK t2s VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold the core's coupled nodes until BIAS_OK
* SETTLE is high in sleep and through the wake until the tail current is within
* 2% of final, which is when the tank common mode has finished its step. The
* driver is weak and SETTLE carries a MOS cap, because the bit drivers' gate
* pairs couple their edges back onto SETTLE and a stiff driver's own input edge
* lifted it 75 mV over VDD at fast.
xmstp SETTLE BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstn SETTLE BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmstcap VSS SETTLE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* flag READY_INT and BIAS_OK both high
xmrk1 rdyokn READY_INT rk_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrk2 rk_m BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrk3 rdyokn READY_INT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrk4 rdyokn BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrkbp rdyok rdyokn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrkbn rdyok rdyokn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* enable the boost until ramp1 trips
xmbo1 bo_m PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbo2 boost t1 bo_m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbo3 boost PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbo4 boost t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbobp boostb boost VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbobn boostb boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* delay the boost's sink half by two gates
* The source half must let go first. With the sink cut first, the source's 250 uA
* lifted VGN by 23 mV before its gate was pulled up, and only the filter resistor
* can take that back.
xmbsbp boostsinkb boost VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbsbn boostsinkb boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbssp boostsink boostsinkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbssn boostsink boostsinkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends satlo_bias
