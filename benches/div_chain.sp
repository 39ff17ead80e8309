div_chain: the ring's tap -> div2 (mt=8 mk=3) -> div2 (mt=5 mk=2) -> cml2cmos -> counter at /4
* Needs the cells ring, div2, cml2cmos, tspc_div and outbuf, and code=<0..15> and vc=<volts>: the band
* and vctrl that give the frequency under test at the corner, and fnom=<Hz>, that frequency, which sets
* the run's length and time step only (fin_hz is what the ring gave).
* The ring's tap drives the first div2 and the output buffer (50 fF a side) through 60 um of wire each,
* as in powcal_core; the chain ends in the counter's clock input, the counter dividing by 4.
* Prints: fin_hz (the ring), fout_hz, ratio (fin/fout, 4 is correct), ratio1 (first stage, 2 is
* correct), duty (high time over the measured output periods; duty_first: the first period alone),
* each stage's delay (t_div1_s, t_div2_s: output crossing after the input's falling crossing;
* t_c2c_s), out's 20-80 % edges and levels, the supply current of each block
* (i_*_a, negative = drawn), cml2cmos's power, and the CML levels of each div2 output.
.param b3v={vdig*floor(code/8)}
.param b2v={vdig*(floor(code/4)-2*floor(code/8))}
.param b1v={vdig*(floor(code/2)-2*floor(code/4))}
.param b0v={vdig*(code-2*floor(code/2))}

* Supplies: one source a block, to read each block's current.
Vdda vdda 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vddb vddb 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdg3 vdg3 0 {vdig}
Vdg4 vdg4 0 {vdig}

* band code and vctrl
Vb3 b3s 0 {b3v}
Vb2 b2s 0 {b2v}
Vb1 b1s 0 {b1v}
Vb0 b0s 0 {b0v}
Rb3 b3s b3 100
Rb2 b2s b2 100
Rb1 b1s b1 100
Rb0 b0s b0 100
Vctl vcs 0 {vc}
Rctl vcs vctrl 1k

* Bias: the bias cell's mirror diodes (w=2u l=1u), 50 uA x 260/Rsh as the bias cell makes them.
Ibr vdda vbr {50u*260/rsh_rppd}
XMbr vbr vbr 0 0 sg13_lv_nmos w=2u l=1u
Ib vddb vbd {50u*260/rsh_rppd}
XMbd vbd vbd 0 0 sg13_lv_nmos w=2u l=1u
Ibb vddb vbb {50u*260/rsh_rppd}
XMbb vbb vbb 0 0 sg13_lv_nmos w=2u l=1u

* The ring and its tap's wires.
* the pump on, as in lock: the ring's bias filter in
Vcpen cpen 0 {vdig}
Xring vdda 0 vctrl b3 b2 b1 b0 vbr cpen rp rn ring
Rwdp rp rinp 30
Rwdn rn rinn 30
Cwdp rinp 0 12f
Cwdn rinn 0 12f
Rwbp rp lbp 30
Rwbn rn lbn 30
Cwbp lbp 0 12f
Cwbn lbn 0 12f
Xbuf vddb 0 vbb lbp lbn bop bon outbuf
Cbop bop 0 50f
Cbon bon 0 50f

* The chain.
X1 vdd1 0 vbd rinp rinn d1p d1n div2 mt=8 mk=3
X2 vdd2 0 vbd d1p d1n d2p d2n div2 mt=5 mk=2
X3 vdd3 0 vdg3 0 d2p d2n ck cml2cmos
X4 vdg4 0 ck 0 0 0 fb tspc_div

* the ring's rail regulator starts near its own operating point: from Newton's default start the
* operating point fails at slow
.nodeset v(xring.rref)=0.36 v(xring.s0)=0.36 v(xring.rgate)=0.9 v(xring.rtail)=0.8 v(xring.rpd)=0.9
.nodeset v(xring.rmir)=0.5 v(xring.rail0)=0.72 v(xring.rail1)=0.87 v(xring.rail2)=1.02
.nodeset v(xring.rail3)=1.17 v(xring.rail4)=1.32
* the bias filter's bypass gate (byp = not cpen): left to Newton, the operating point fails at
* slow (div_chain, 'Timestep too small' in gmin and source stepping)
.nodeset v(xring.byp)=0
.ic v(rp)={vdd} v(rn)={vdd-0.3} v(xring.p2)={vdd} v(xring.n2)={vdd-0.3}
.csparam fnom={fnom}
.csparam vdig={vdig}
.csparam vdd={vdd}
* rshunt: 1 Tohm from every node to ground (1 pA a volt) lets the operating point converge: without
* it the operating point failed at fast on band 8 at 0.6216 V (and converged at 0.635 V)
.option method=trap rshunt=1e12
.control
* cml2cmos's self-bias settles with ~16 ns (rhigh x MIM): measure from 40 ns on
let tstart = 40e-9
let nper = 8
let tstop = tstart + (nper + 3) * 4 / fnom
let tmax = min(5e-12, 1 / (50 * fnom))
tran $&tmax $&tstop 0 $&tmax
let rd = v(rp) - v(rn)
meas tran ra when rd=0 rise=1 td=$&tstart
meas tran rb when rd=0 rise=25 td=$&tstart
let fin = 24 / (rb - ra)
let mid = vdig / 2
meas tran tr_a when v(ck)=$&mid rise=1 td=$&tstart
meas tran tr_b when v(ck)=$&mid rise=$&nper td=$&tstart
meas tran tf_a when v(ck)=$&mid fall=1 td=$&tr_a
let fout_hz = (nper - 1) / (tr_b - tr_a)
let ratio = fin / fout_hz
let duty1 = (tf_a - tr_a) * fout_hz
let cks = v(ck) gt mid
meas tran ck_hi integ cks from=$&tr_a to=$&tr_b
let duty = ck_hi / (tr_b - tr_a)
let d1d = v(d1p) - v(d1n)
let d2d = v(d2p) - v(d2n)
meas tran t1_a when d1d=0 rise=1 td=$&tstart
meas tran t1_b when d1d=0 rise=$&nper td=$&tstart
let ratio1 = fin * (t1_b - t1_a) / (nper - 1)
* stage delays: a div2's output changes when its slave opens, on inp - inn falling through zero
* (the ring's own crossing, before the wire: kick-back from the clock gates wiggles rinp - rinn)
let vind = v(rp) - v(rn)
let tw1 = t1_a - 1 / fin
meas tran tin_f when vind=0 fall=1 td=$&tw1
let t_div1_s = t1_a - tin_f
meas tran t2_a when d2d=0 rise=1 td=$&tstart
let tw2 = t2_a - 2 / fin
meas tran t1_f when d1d=0 fall=1 td=$&tw2
let t_div2_s = t2_a - t1_f
* cml2cmos delay: out is inverted from inp, so it rises when d2p - d2n falls through zero
meas tran t2_f when d2d=0 fall=2 td=$&tstart
meas tran tck_r when v(ck)=$&mid rise=1 td=$&t2_f
let t_c2c_s = tck_r - t2_f
let v20 = 0.2 * vdig
let v80 = 0.8 * vdig
meas tran t20r when v(ck)=$&v20 rise=1 td=$&tr_a
meas tran t80r when v(ck)=$&v80 rise=1 td=$&t20r
meas tran t80f when v(ck)=$&v80 fall=1 td=$&tr_a
meas tran t20f when v(ck)=$&v20 fall=1 td=$&t80f
let t_rise_s = t80r - t20r
let t_fall_s = t20f - t80f
meas tran ck_max max v(ck) from=$&tr_a to=$&tr_b
meas tran ck_min min v(ck) from=$&tr_a to=$&tr_b
meas tran i_div1 avg i(vdd1) from=$&tr_a to=$&tr_b
meas tran i_div2 avg i(vdd2) from=$&tr_a to=$&tr_b
meas tran i_c2c_a avg i(vdd3) from=$&tr_a to=$&tr_b
meas tran i_c2c_d avg i(vdg3) from=$&tr_a to=$&tr_b
meas tran d1_hi max v(d1p) from=$&tr_a to=$&tr_b
meas tran d1_lo min v(d1p) from=$&tr_a to=$&tr_b
meas tran d1_cm avg v(d1p) from=$&tr_a to=$&tr_b
meas tran d2_hi max v(d2p) from=$&tr_a to=$&tr_b
meas tran d2_lo min v(d2p) from=$&tr_a to=$&tr_b
meas tran d2_cm avg v(d2p) from=$&tr_a to=$&tr_b
let p_c2c_w = -i_c2c_d * vdig - i_c2c_a * vdd
echo "fin_hz = $&fin"
echo "fout_hz = $&fout_hz"
echo "ratio = $&ratio"
echo "ratio1 = $&ratio1"
echo "duty = $&duty"
echo "duty_first = $&duty1"
echo "t_div1_s = $&t_div1_s"
echo "t_div2_s = $&t_div2_s"
echo "t_c2c_s = $&t_c2c_s"
echo "ck_rise_s = $&t_rise_s"
echo "ck_fall_s = $&t_fall_s"
echo "ck_max_v = $&ck_max"
echo "ck_min_v = $&ck_min"
echo "i_div1_a = $&i_div1"
echo "i_div2_a = $&i_div2"
echo "p_c2c_w = $&p_c2c_w"
echo "d1_hi_v = $&d1_hi"
echo "d1_lo_v = $&d1_lo"
echo "d1_cm_v = $&d1_cm"
echo "d2_hi_v = $&d2_hi"
echo "d2_lo_v = $&d2_lo"
echo "d2_cm_v = $&d2_cm"
wrdata div_chain.dat v(rinp) v(rinn) v(d1p) v(d1n) v(d2p) v(d2n) v(ck) v(fb)
.endc
.end
