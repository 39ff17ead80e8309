* ring_tune: ring frequency and vctrl capacitance against vctrl, one band a run, on the bias cell
*-----------------------------------------------------------------------------------------------
* ring_tune.sp  tuning curve of one band on the bias cell
*-----------------------------------------------------------------------------------------------
* The runner gives `code` (0-15) and `wire_margin` (F added to every stage node). vctrl is held at vmid to 6 ns, steps to 0.2 V by 8 ns (the lag
* is read from this step) and ramps from 0.2 to 1.28 V between 12 and 61 ns, through 1 kohm as the
* filter's R3. The 0 V source vim reads the pin's current, so C(v) is its mean over the ramp's slope.
* The ramp covers what the fits read once the curve is moved back by the ring's lag (up to 1.2 ns,
* 26 mV) and its first ns and periods are left out: the window 0.3-1.2 V with a Kvco span of 30 mV
* beyond each end, and the search's window one count below 1.6 GHz in band 15 at fast (0.27 V). The step stays at 5 ps: at the whole loop's 6.25 ps the bias cell's npn13G2
* stops the run at fast with "Timestep too small" 69 ps in (band 1).

.param b3v={vdig*floor(code/8)}
.param b2v={vdig*(floor(code/4)-2*floor(code/8))}
.param b1v={vdig*(floor(code/2)-2*floor(code/4))}
.param b0v={vdig*(code-2*floor(code/2))}

* supplies, the ring alone on vdda
Vdda  vdda 0 {vdd}
Vddb  vddb 0 {vdd}
Vddl  vddl 0 {vdd}
Ven   en   0 {vdig}

* band code behind 100 ohm
Vb3   b3s 0 {b3v}
Vb2   b2s 0 {b2v}
Vb1   b1s 0 {b1v}
Vb0   b0s 0 {b0v}
Rb3   b3s b3 100
Rb2   b2s b2 100
Rb1   b1s b1 100
Rb0   b0s b0 100

* bias cell with its outputs loaded as in the core
xbias vddb 0 en vb_ring vb_div vb_buf iref_cp vmid bias
cw_vbring_150u vb_ring 0 30f
cw_vbdiv_150u  vb_div  0 30f
cw_vbbuf_150u  vb_buf  0 30f
cw_iref_100u   iref_cp 0 20f
cw_vmid_100u   vmid    0 20f
rw_iref_100u   iref_cp iref_cp_cp 50
XMref iref_cp_cp iref_cp_cp 0 0 sg13_lv_nmos w=8u l=2u ng=8

* control voltage
Vctl  vcs 0 pwl 0 0.62 6n 0.62 8n 0.2 12n 0.2 61n 1.28
Rctl  vcs vcr 1k
Vim   vcr vctrl 0

* ring under test
* the pump on, as in lock: the ring's bias filter in
Vcpen cpen 0 {vdig}
Xring vdda 0 vctrl b3 b2 b1 b0 vb_ring cpen outp outn ring

* DR-40's room: wire_margin beyond the ring's wiring estimate on every stage node (0 in the sweep)
Cwm_p0 xring.p0 0 {wire_margin}
Cwm_n0 xring.n0 0 {wire_margin}
Cwm_p1 xring.p1 0 {wire_margin}
Cwm_n1 xring.n1 0 {wire_margin}
Cwm_p2 xring.p2 0 {wire_margin}
Cwm_n2 xring.n2 0 {wire_margin}

* tap load: first div2 and output buffer, each behind 60 um of wire
Rwdp  outp ldp 30
Rwdn  outn ldn 30
Cwdp  ldp 0 12f
Cwdn  ldn 0 12f
Rwbp  outp lbp 30
Rwbn  outn lbn 30
Cwbp  lbp 0 12f
Cwbn  lbn 0 12f
Xdiv  vddl 0 vb_div ldp ldn d1p d1n div2
Cd1p  d1p 0 54f
Cd1n  d1n 0 54f
Xbuf  vddl 0 vb_buf lbp lbn bop bon outbuf
Cbop  bop 0 50f
Cbon  bon 0 50f

* npn13G2 thermal nodes start cold: the operating point fails from VBIC's default start
.nodeset v(xring.xqp0.t)=0 v(xring.xqn0.t)=0 v(xring.xqp1.t)=0 v(xring.xqn1.t)=0
.nodeset v(xring.xqp2.t)=0 v(xring.xqn2.t)=0 v(xring.xqbp.t)=0 v(xring.xqbn.t)=0
.nodeset v(xbias.xq1.t)=0 v(xbias.xq2.t)=0 v(xbias.xqsd.t)=0
.nodeset v(xdiv.xq1.t)=0 v(xdiv.xq2.t)=0 v(xdiv.xq3.t)=0 v(xdiv.xq4.t)=0
.nodeset v(xdiv.xq5.t)=0 v(xdiv.xq6.t)=0 v(xdiv.xq7.t)=0 v(xdiv.xq8.t)=0
.nodeset v(xbuf.xq1.t)=0 v(xbuf.xq2.t)=0 v(xbuf.xq3.t)=0 v(xbuf.xq4.t)=0

* the bias cell's operating point from near its own, because the ring's decoder and rail
* reference otherwise pull Newton's first steps into the bandgap's zero-current state
.nodeset v(xbias.vpg)=0.87 v(xbias.a)=0.70 v(xbias.b)=0.70 v(xbias.c)=0.64 v(xbias.d1)=0.90
.nodeset v(vb_ring)=0.64 v(vb_div)=0.64 v(vb_buf)=0.64

.ic v(outp)={vdd} v(outn)={vdd-0.3} v(xring.p2)={vdd} v(xring.n2)={vdd-0.3}
.option method=trap

.control
tran 1p 61n 0 5p
set wr_singlescale
set wr_vecnames
wrdata ring_tune.txt v(outp) v(outn) v(vctrl) i(vim)
wrdata ring_nodes.txt v(xring.p0) v(xring.n0) v(xring.p1) v(xring.n1) v(xring.p2) v(xring.n2) v(xring.vc) v(vctrl) v(outp) v(outn)
meas tran idd_vmid avg i(vdda) from=4n to=6n
meas tran vhi max v(outp) from=4n to=6n
meas tran vlo min v(outp) from=4n to=6n
meas tran ihi max v(xring.p0) from=4n to=6n
meas tran ilo min v(xring.p0) from=4n to=6n
let ring_ma = -idd_vmid*1000
let swing_mv = (vhi-vlo)*1000
let inner_swing_mv = (ihi-ilo)*1000
let vcm_v = (vhi+vlo)/2
echo "ring_supply_ma = $&ring_ma"
echo "swing_se_mv = $&swing_mv"
echo "inner_swing_se_mv = $&inner_swing_mv"
echo "out_cm_v = $&vcm_v"
.endc
.end
