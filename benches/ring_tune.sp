* ring_tune: ring oscillator frequency and vctrl capacitance against vctrl, one band per run
* Parameter (given by the runner): code (0..15, band). Max step 5 ps (1/50 of the fastest period, ~4 GHz). The deck runs at the corner's vdd and vdig.
* vctrl: held at vmid 0.75 V for 10 ns (start-up), stepped to 0.2 V (5 ns to settle), then ramped 0.2 -> 1.3 V over
* 80 ns (quasi-static: 14 mV a ns; the ring's varactor nodes follow vctrl through rhigh with a lag of
* about 2 ns, which shifts a curve by about 25 mV, 0.4 % of frequency), through 1 kohm as the filter's R3. The 0 V source vim reads the current into
* the ring's vctrl pin, so C(v) = mean current / ramp slope.
* Load: outp/outn drive the real first div2 and output buffer through their wires, as in powcal_core;
* the ring holds a replica of that load on its inner stages.
.param b3v={vdig*floor(code/8)}
.param b2v={vdig*(floor(code/4)-2*floor(code/8))}
.param b1v={vdig*(floor(code/2)-2*floor(code/4))}
.param b0v={vdig*(code-2*floor(code/2))}

Vdda vdda 0 {vdd}
* band code bits: {vdig}-level sources behind 100 ohm, as a logic output
Vb3 b3s 0 {b3v}
Vb2 b2s 0 {b2v}
Vb1 b1s 0 {b1v}
Vb0 b0s 0 {b0v}
Rb3 b3s b3 100
Rb2 b2s b2 100
Rb1 b1s b1 100
Rb0 b0s b0 100
* tail bias: 50 uA into the diode the bias block uses
Ibias 0 vb 50u
XMD vb vb 0 0 sg13_lv_nmos w=2u l=1u
* vctrl drive: PWL behind 1 kohm, and a 0 V sense source in series with the pin
Vctl vcs 0 pwl 0 0.75 10n 0.75 12n 0.2 17n 0.2 97n 1.3
Rctl vcs vcr 1k
Vim vcr vctrl 0
* ring under test
Xring vdda 0 vctrl b3 b2 b1 b0 vb outp outn ring
* load: next blocks' input stand-in
* the tap's real load, as in powcal_core: 60 um of wire (30 ohm, 12 fF) to the first div2, and the
* same to the output buffer, which drives the tile clock's 50 fF a side; both on their own supply so
* that the ring's current is read alone. The div2's outputs see the second stage's input (54 fF).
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
.ic v(outp)=1.5 v(outn)=1.2
.option method=trap
.control
tran 1p 97n 0 5p
set wr_singlescale
set wr_vecnames
wrdata ring_tune.txt v(outp) v(outn) v(vctrl) i(vim)
meas tran idd_vmid avg i(vdda) from=6n to=10n
meas tran vhi max v(outp) from=6n to=10n
meas tran vlo min v(outp) from=6n to=10n
let ring_ma = -idd_vmid*1000
let swing_mv = (vhi-vlo)*1000
let vcm_v = (vhi+vlo)/2
echo "ring_supply_ma = $&ring_ma"
echo "swing_se_mv = $&swing_mv"
echo "out_cm_v = $&vcm_v"
.endc
.end
