* awake start for benches with PD held low

* hold the released reset through the operating point
* PD_INT and its timer ramps also balance at a mid-rail DC point, which the
* .nodeset guess alone does not always avoid (tt at -40 C, the extracted core
* at every temperature), so the operating point is solved with PD_INT low and
* the ramps at VDD, their awake levels, and released at t = 0.
.ic v(xdut.pd_int)=0 v(xdut.xbias.ramp1)={vdd} v(xdut.xbias.ramp2)={vdd}
