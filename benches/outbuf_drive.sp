outbuf_drive: output buffer driven by the ring at a band and control voltage, into 50 fF a side
* Needs the cells ring, div2 and outbuf, and code=<0..15> and vc=<volts> (the band and vctrl that give
* the frequency under test at the corner; fring_hz says what they gave).
* The ring's tap drives the first div2 and the buffer through 60 um of wire each, as in powcal_core.
* The buffer has its own supply and its own 1/R bias diode, so outbuf_current_ma is the buffer alone.
* Prints the ring's frequency and tap levels, the buffer's swing, common mode and 20-80 % edges (worst
* of four periods on each side), its current, and outbuf_cin_ff, the input capacitance a side that the
* ring drives (the least-squares C of i = C dv/dt over whole periods).
.param b3v={vdig*floor(code/8)}
.param b2v={vdig*(floor(code/4)-2*floor(code/8))}
.param b1v={vdig*(floor(code/2)-2*floor(code/4))}
.param b0v={vdig*(code-2*floor(code/2))}

* supplies
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddr vddr 0 {vdd}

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

* bias: the bias cell's diodes at 50 uA x 260/Rsh
Ibr vdda vbr {50u*260/rsh_rppd}
XMbr vbr vbr 0 0 sg13_lv_nmos w=2u l=1u
Ibb vddr vbb {50u*260/rsh_rppd}
XMbb vbb vbb 0 0 sg13_lv_nmos w=2u l=1u

* ring and its tap's load
* the pump on, as in lock: the ring's bias filter in
Vcpen cpen 0 {vdig}
Xring vdda 0 vctrl b3 b2 b1 b0 vbr cpen rp rn ring
Rwdp rp ldp 30
Rwdn rn ldn 30
Cwdp ldp 0 12f
Cwdn ldn 0 12f
Xdiv vdda 0 vbr ldp ldn d1p d1n div2 mt=8 mk=3
Cd1p d1p 0 54f
Cd1n d1n 0 54f
Rwbp rp lbp 30
Rwbn rn lbn 30
Cwbp lbp 0 12f
Cwbn lbn 0 12f

* buffer into the tile clock tree (kit MIM, 5.7 um square ~ 49 fF + edge)
Vip lbp bip 0
Vin lbn bin 0
XDUT vddb 0 vbb bip bin outp outn outbuf
XCLP outp 0 cap_cmim w=5.7u l=5.7u
XCLN outn 0 cap_cmim w=5.7u l=5.7u

* the ring's rail regulator starts near its own operating point: from Newton's default start the
* operating point fails at slow
.nodeset v(xring.rref)=0.36 v(xring.s0)=0.36 v(xring.rgate)=0.9 v(xring.rtail)=0.8 v(xring.rpd)=0.9
.nodeset v(xring.rmir)=0.5 v(xring.rail0)=0.72 v(xring.rail1)=0.87 v(xring.rail2)=1.02
.nodeset v(xring.rail3)=1.17 v(xring.rail4)=1.32
* the bias filter's bypass gate (byp = not cpen): left to Newton, the operating point fails at
* slow (div_chain, 'Timestep too small' in gmin and source stepping)
.nodeset v(xring.byp)=0
.ic v(rp)=1.5 v(rn)=1.2 v(xring.p2)=1.5 v(xring.n2)=1.2
.csparam tmax=2e-12
.option method=trap
.control
tran $&tmax 24n 0 $&tmax

* ring: frequency and tap levels from 16 ns on
let rd = v(rp) - v(rn)
meas tran ra when rd=0 rise=1 td=16n
meas tran rb when rd=0 rise=9 td=16n
let period = (rb - ra) / 8
let fring_hz = 1 / period
meas tran tap_hi max v(rp) from=$&ra to=$&rb
meas tran tap_lo min v(rp) from=$&ra to=$&rb
meas tran tap_cm avg v(rp) from=$&ra to=$&rb
let tap_swing_mv = (tap_hi - tap_lo) * 1000

* buffer levels over the same periods
meas tran php max v(outp) from=$&ra to=$&rb
meas tran plo min v(outp) from=$&ra to=$&rb
meas tran nhi max v(outn) from=$&ra to=$&rb
meas tran nlo min v(outn) from=$&ra to=$&rb
meas tran iavg avg i(Vddb) from=$&ra to=$&rb
let swing_p = php - plo
let swing_n = nhi - nlo

* edges: the 80 % crossing is searched from its own 20 % crossing
let rise_ps = 0
let fall_ps = 0
let p20 = plo + 0.2 * swing_p
let p80 = plo + 0.8 * swing_p
let n20 = nlo + 0.2 * swing_n
let n80 = nlo + 0.8 * swing_n
let k = 1
repeat 4
  let edge_a = -1
  meas tran edge_a when v(outp)=$&p20 rise=$&k td=$&ra
  let edge_b = 1
  meas tran edge_b when v(outp)=$&p80 rise=1 td=$&edge_a
  let rise_ps = max(rise_ps, (edge_b - edge_a) * 1e12)
  let edge_a = -1
  meas tran edge_a when v(outp)=$&p80 fall=$&k td=$&ra
  let edge_b = 1
  meas tran edge_b when v(outp)=$&p20 fall=1 td=$&edge_a
  let fall_ps = max(fall_ps, (edge_b - edge_a) * 1e12)
  let edge_a = -1
  meas tran edge_a when v(outn)=$&n20 rise=$&k td=$&ra
  let edge_b = 1
  meas tran edge_b when v(outn)=$&n80 rise=1 td=$&edge_a
  let rise_ps = max(rise_ps, (edge_b - edge_a) * 1e12)
  let edge_a = -1
  meas tran edge_a when v(outn)=$&n80 fall=$&k td=$&ra
  let edge_b = 1
  meas tran edge_b when v(outn)=$&n20 fall=1 td=$&edge_a
  let fall_ps = max(fall_ps, (edge_b - edge_a) * 1e12)
  let k = k + 1
end

* input capacitance a side: least squares of i = C dv/dt
let dvp = deriv(v(bip))
let dvn = deriv(v(bin))
let ivp = i(Vip) * dvp
let ivn = i(Vin) * dvn
let vvp = dvp * dvp
let vvn = dvn * dvn
meas tran sip integ ivp from=$&ra to=$&rb
meas tran svp integ vvp from=$&ra to=$&rb
meas tran snn integ ivn from=$&ra to=$&rb
meas tran svn integ vvn from=$&ra to=$&rb
let cin_ff = max(sip / svp, snn / svn) * 1e15

let swing_p_mv = swing_p * 1000
let swing_n_mv = swing_n * 1000
let out_cm_v = (php + plo + nhi + nlo) / 4
let i_ma = -iavg * 1000
echo "fring_hz = $&fring_hz"
echo "tap_swing_mv = $&tap_swing_mv"
echo "tap_cm_v = $&tap_cm"
echo "outbuf_swing_p_mv = $&swing_p_mv"
echo "outbuf_swing_n_mv = $&swing_n_mv"
echo "outbuf_out_cm_v = $&out_cm_v"
echo "outbuf_rise_ps = $&rise_ps"
echo "outbuf_fall_ps = $&fall_ps"
echo "outbuf_current_ma = $&i_ma"
echo "outbuf_cin_ff = $&cin_ff"
wrdata outbuf_drive_tran.txt v(rp) v(rn) v(outp) v(outn)
.endc
.end
