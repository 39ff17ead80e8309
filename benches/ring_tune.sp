* ring_tune: ring oscillator frequency and vctrl capacitance against vctrl, one band per run
* Parameter (given by the runner): code (0..15, band). Max step 5 ps (1/50 of the fastest period, ~4 GHz). The deck runs at the corner's vdd and vdig.
* vctrl: held at vmid 0.75 V for 10 ns (start-up), stepped to 0.25 V, then ramped 0.25 -> 1.25 V over
* 120 ns (quasi-static), through 1 kohm as the filter's R3. The 0 V source vim reads the current into
* the ring's vctrl pin, so C(v) = mean current / ramp slope.
* Load: outp/outn each drive a cap_cmim of ~30 fF (stand-in for the div2 and outbuf inputs); the ring
* holds the same replica on its inner stages.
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
Vctl vcs 0 pwl 0 0.75 10n 0.75 12n 0.25 15n 0.25 135n 1.25
Rctl vcs vcr 1k
Vim vcr vctrl 0
* ring under test
Xring vdda 0 vctrl b3 b2 b1 b0 vb outp outn ring
* load: next blocks' input stand-in
XCLp outp 0 cap_cmim w=4.4u l=4.4u
XCLn outn 0 cap_cmim w=4.4u l=4.4u
.ic v(outp)=1.5 v(outn)=1.2
.option method=trap
.control
tran 1p 135n 0 5p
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
