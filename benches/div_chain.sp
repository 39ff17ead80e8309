div_chain: div2 (mt=8 mk=3) -> div2 (mt=5 mk=2) -> cml2cmos -> TSPC clock-input replica
* Needs: --netlist spice/div2.spice --include spice/cml2cmos.spice, and fin=<Hz> (1.2e9 ... 5e9).
* Run: python3 benches/run_deck.py benches/div_chain.sp fin=3.2e9 --out RUN --header HEADER
*      --netlist spice/div2.spice --include spice/cml2cmos.spice   (NAME=VALUE before the options)
* The source's own values (vcm, vsw, rsrc) are set in its block below: a .param in the deck
* overrides one given on the command line, so change them there.
* Prints: fout_hz, ratio (fin/fout, 4 is correct), ratio1 (first stage, 2 is correct), duty (high
* time over 11 output periods; duty_first: the first period alone),
* each stage's delay (t_div1_s, t_div2_s: output crossing after the input's falling crossing;
* t_c2c_s), out's 20-80 % edges and levels, the supply current of each block
* (i_*_a, negative = drawn), cml2cmos's power, and the CML levels of each div2 output.

* ---------------- source: stands for the ring (swap here for the real ring) ----------------
* Differential sine, CM 1.35 V, 0.3 V peak-to-peak a side, behind 350 ohm (the ring's rppd load).
* The chain reads rinp/rinn; t_div1_s is timed from the source's own crossing, v(sp) - v(sn)
* (redefine vind in .control when this block becomes the ring).
.param vcm=1.35 vsw=0.3 rsrc=350
Vsp sp 0 dc {vcm} sin({vcm} {vsw/2} {fin} 0 0 0)
Vsn sn 0 dc {vcm} sin({vcm} {vsw/2} {fin} 0 0 180)
Rsp sp rinp {rsrc}
Rsn sn rinn {rsrc}
* ---------------------------------------------------------------------------------------------

* Supplies: one source a block, to read each block's current.
Vdd1 vdd1 0 {vdd}
Vddb vddb 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdg3 vdg3 0 {vdig}
Vdg4 vdg4 0 {vdig}

* Bias: the bias cell's mirror diode (w=2u l=1u), its current proportional to 1/R of rppd as the
* bias cell makes it (50 uA at 260 ohm/sq).
Ib vddb vbd {50u*260/rsh_rppd}
XMbd vbd vbd 0 0 sg13_lv_nmos w=2u l=1u

* The chain.
X1 vdd1 0 vbd rinp rinn d1p d1n div2 mt=8 mk=3
X2 vdd2 0 vbd d1p d1n d2p d2n div2 mt=5 mk=2
X3 vdd3 0 vdg3 0 d2p d2n ck cml2cmos

* Load: the TSPC counter's clock input, three minimum gates (stand-in until the counter is in).
XLn1 l1 ck 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLp1 l1 ck vdg4 vdg4 sg13_lv_pmos w=1u l=0.13u
XLn2 l2 ck 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLp2 l2 ck vdg4 vdg4 sg13_lv_pmos w=1u l=0.13u
XLn3 l3 ck 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLp3 l3 ck vdg4 vdg4 sg13_lv_pmos w=1u l=0.13u

.csparam fin={fin}
.csparam vdig={vdig}
.csparam vdd={vdd}
.option method=trap
.control
* cml2cmos's self-bias settles with ~16 ns (rhigh x MIM): measure from 40 ns on
let tstart = 40e-9
let nper = 12
let tstop = tstart + (nper + 3) * 4 / fin
let tmax = min(5e-12, 1 / (50 * fin))
tran $&tmax $&tstop 0 $&tmax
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
* (the source's own crossing, before its 350 ohm: kick-back from the clock gates wiggles rinp - rinn)
let vind = v(sp) - v(sn)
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
wrdata div_chain.dat v(rinp) v(rinn) v(d1p) v(d1n) v(d2p) v(d2n) v(ck)
.endc
.end
