outbuf_drive: CML output buffer driven like the ring (3.2 GHz, CM 1.35 V, 300 mV a side, 350 ohm) into 50 fF a side
* supplies
VDDA vdda 0 {vdd}
VSSA vssa 0 0
* tail reference: the bias cell's diode (sg13_lv_nmos w=2u l=1u) carrying 50 uA
* (its own supply, so the buffer's current is read alone on VDDA)
VDDR vddr 0 {vdd}
IREF vddr vb 50u
XMREF vb vb vssa vssa sg13_lv_nmos w=2u l=1u
* ring-like drive: CM 1.35 V (high = vdda - 0 .. low = vdda - 0.3 V seen as 1.35 +- 0.15), 3.2 GHz, 350 ohm a side
.param fin=3.2e9
VIP sp 0 dc 1.35 sin(1.35 0.15 {fin} 0 0 0)
VIN sn 0 dc 1.35 sin(1.35 0.15 {fin} 0 0 180)
* small-signal probe in series with inp (0 V in transient, 1 V ac) for the input capacitance
VAC sp2 sp dc 0 ac 1
RSP sp2 inp 350
RSN sn inn 350
* the tile clock tree: 50 fF a side as the kit's MIM (5.7 um square ~ 49 fF + edge)
XCLP outp vssa cap_cmim w=5.7u l=5.7u
XCLN outn vssa cap_cmim w=5.7u l=5.7u
XDUT vdda vssa vb inp inn outp outn outbuf
.option method=trap
.control
tran 1e-12 6.25e-9 0 1e-12
meas tran vhi_p max v(outp) from=3.125e-9 to=6.25e-9
meas tran vlo_p min v(outp) from=3.125e-9 to=6.25e-9
meas tran vhi_n max v(outn) from=3.125e-9 to=6.25e-9
meas tran vlo_n min v(outn) from=3.125e-9 to=6.25e-9
let swing_p = vhi_p - vlo_p
let swing_n = vhi_n - vlo_n
let p20 = vlo_p + 0.2*swing_p
let p80 = vlo_p + 0.8*swing_p
meas tran tr_a when v(outp)=p20 rise=1 td=3.125e-9
meas tran tr_b when v(outp)=p80 rise=1 td=$&tr_a
meas tran tf_a when v(outp)=p80 fall=1 td=3.125e-9
meas tran tf_b when v(outp)=p20 fall=1 td=$&tf_a
meas tran iavg avg i(VDDA) from=3.125e-9 to=6.25e-9
let rise_ps = (tr_b - tr_a)*1e12
let fall_ps = (tf_b - tf_a)*1e12
let swing_p_mv = swing_p*1000
let swing_n_mv = swing_n*1000
let cm_out_v = (vhi_p + vlo_p)/2
let i_ma = -iavg*1000
echo "outbuf_swing_p_mv = $&swing_p_mv"
echo "outbuf_swing_n_mv = $&swing_n_mv"
echo "outbuf_out_cm_v = $&cm_out_v"
echo "outbuf_rise_ps = $&rise_ps"
echo "outbuf_fall_ps = $&fall_ps"
echo "outbuf_current_ma = $&i_ma"
wrdata outbuf_drive_tran.txt v(outp) v(outn) v(inp) v(inn)
* input capacitance at 3.2 GHz, from the admittance seen behind the 350 ohm at the operating point
ac lin 1 3.2e9 3.2e9
let yin = -i(VAC)/(1 - v(inp))
let zin = 1/(-i(VAC)) - 350
let cin_ff = -1e15/(2*pi*3.2e9*imag(zin))
echo "outbuf_cin_ff = $&cin_ff"
.endc
.end
