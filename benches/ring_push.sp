* ring_push: ring frequency at a fixed vctrl with vdda offset by dv, on the bias cell
*-----------------------------------------------------------------------------------------------
* ring_push.sp  supply pushing of one band at its lock voltage
*-----------------------------------------------------------------------------------------------
* The runner gives `code`, `vc` (the band's lock voltage) and `dv`. The bias cell, the ring and
* the tap's loads share the offset supply as in powcal_core.

.param b3v={vdig*floor(code/8)}
.param b2v={vdig*(floor(code/4)-2*floor(code/8))}
.param b1v={vdig*(floor(code/2)-2*floor(code/4))}
.param b0v={vdig*(code-2*floor(code/2))}

* supplies
Vdda  vdda 0 {vdd+dv}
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
xbias vdda 0 en vb_ring vb_div vb_buf iref_cp vmid bias
cw_vbring_150u vb_ring 0 30f
cw_vbdiv_150u  vb_div  0 30f
cw_vbbuf_150u  vb_buf  0 30f
cw_iref_100u   iref_cp 0 20f
cw_vmid_100u   vmid    0 20f
rw_iref_100u   iref_cp iref_cp_cp 50
XMref iref_cp_cp iref_cp_cp 0 0 sg13_lv_nmos w=8u l=2u ng=8

* control voltage through the filter's R3
Vctl  vcs 0 {vc}
Rctl  vcs vctrl 1k

* ring under test
* the pump on, as in lock: the ring's bias filter in
Vcpen cpen 0 {vdig}
Xring vdda 0 vctrl b3 b2 b1 b0 vb_ring cpen outp outn ring

* tap load: first div2 and output buffer, each behind 60 um of wire
Rwdp  outp ldp 30
Rwdn  outn ldn 30
Cwdp  ldp 0 12f
Cwdn  ldn 0 12f
Rwbp  outp lbp 30
Rwbn  outn lbn 30
Cwbp  lbp 0 12f
Cwbn  lbn 0 12f
Xdiv  vdda 0 vb_div ldp ldn d1p d1n div2
Cd1p  d1p 0 54f
Cd1n  d1n 0 54f
Xbuf  vdda 0 vb_buf lbp lbn bop bon outbuf
Cbop  bop 0 50f
Cbon  bon 0 50f

* npn13G2 thermal nodes start cold: the operating point fails from VBIC's default start
.nodeset v(xring.xqp0.t)=0 v(xring.xqn0.t)=0 v(xring.xqp1.t)=0 v(xring.xqn1.t)=0
.nodeset v(xring.xqp2.t)=0 v(xring.xqn2.t)=0 v(xring.xqbp.t)=0 v(xring.xqbn.t)=0
.nodeset v(xbias.xq1.t)=0 v(xbias.xq2.t)=0 v(xbias.xqsd.t)=0
.nodeset v(xdiv.xq1.t)=0 v(xdiv.xq2.t)=0 v(xdiv.xq3.t)=0 v(xdiv.xq4.t)=0
.nodeset v(xdiv.xq5.t)=0 v(xdiv.xq6.t)=0 v(xdiv.xq7.t)=0 v(xdiv.xq8.t)=0
.nodeset v(xbuf.xq1.t)=0 v(xbuf.xq2.t)=0 v(xbuf.xq3.t)=0 v(xbuf.xq4.t)=0

* start near the bias cell's own operating point, because the ring's decoder and rail reference
* otherwise pull Newton's first steps into the bandgap's zero-current state
.nodeset v(xbias.vpg)=0.87 v(xbias.a)=0.70 v(xbias.b)=0.70 v(xbias.c)=0.64 v(xbias.d1)=0.90
.nodeset v(vb_ring)=0.64 v(vb_div)=0.64 v(vb_buf)=0.64

.ic v(outp)={vdd} v(outn)={vdd-0.3} v(xring.p2)={vdd} v(xring.n2)={vdd-0.3}
.option method=trap

.control
tran 1p 12n 0 5p
meas tran t_first when v(outp)=v(outn) rise=8
meas tran t_last when v(outp)=v(outn) rise=28
let push_f_ghz = 20/(t_last - t_first)/1e9
echo "push_f_ghz = $&push_f_ghz"
.endc
.end
