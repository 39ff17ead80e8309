* ring_reach: the ring's fastest band at vctrl = 1.2 V, loaded as in powcal_core
*-----------------------------------------------------------------------------------------------
* Band 0 with vctrl held at the control window's top through 1 kohm (the filter's R3). The tap drives
* the first div2 and the output buffer through their 60 um wires, as in powcal_core.
*-----------------------------------------------------------------------------------------------

* supplies and codes
Vdda vdda 0 {vdd}
Rb3 b3 0 100
Rb2 b2 0 100
Rb1 b1 0 100
Rb0 b0 0 100

* tail bias: 50 uA into the bias cell's diode
Ibias 0 vb 50u
XMD vb vb 0 0 sg13_lv_nmos w=2u l=1u

* control voltage
Vctl vcs 0 1.2
Rctl vcs vctrl 1k

* ring under test
Xring vdda 0 vctrl b3 b2 b1 b0 vb outp outn ring

* tap load: first div2 and output buffer, each behind 60 um of wire
Vddl vddl 0 {vdd}
Rwdp outp ldp 30
Rwdn outn ldn 30
Cwdp ldp 0 12f
Cwdn ldn 0 12f
Rwbp outp lbp 30
Rwbn outn lbn 30
Cwbp lbp 0 12f
Cwbn lbn 0 12f
Xdiv vddl 0 vb ldp ldn d1p d1n div2
Cd1p d1p 0 54f
Cd1n d1n 0 54f
Xbuf vddl 0 vb lbp lbn bop bon outbuf
Cbop bop 0 50f
Cbon bon 0 50f

* npn13G2 thermal nodes start cold: the operating point fails from VBIC's default start
.nodeset v(xring.xqp0.t)=0 v(xring.xqn0.t)=0 v(xring.xqp1.t)=0 v(xring.xqn1.t)=0
.nodeset v(xring.xqp2.t)=0 v(xring.xqn2.t)=0
.nodeset v(xdiv.xq1.t)=0 v(xdiv.xq2.t)=0 v(xdiv.xq3.t)=0 v(xdiv.xq4.t)=0
.nodeset v(xdiv.xq5.t)=0 v(xdiv.xq6.t)=0 v(xdiv.xq7.t)=0 v(xdiv.xq8.t)=0
.nodeset v(xbuf.xq1.t)=0 v(xbuf.xq2.t)=0

* start the ring off balance
.ic v(outp)={vdd} v(outn)={vdd-0.3}
.option method=trap

.control
tran 1p 16n 0 5p
meas tran t_first when v(outp)=v(outn) rise=20
meas tran t_last when v(outp)=v(outn) rise=40
let fmax_ghz = 20/(t_last - t_first)/1e9
echo "fmax_ghz = $&fmax_ghz"
quit
.endc
.end
