lpf_values: loop filter values as built (R1, C1, C2, R3, C3), small-signal with preset low
* Two filters at the preset-off operating point, every node at vmid: the first driven on in with vctrl
* held (R3 and C1+C2 at 1 kHz, R1*C1 from v(n1)/v(in) at 500 kHz, C2 at 1 GHz), the second driven on
* vctrl with in held (C3 at 1 GHz). The same reading as benches/lpf_preset.sp without its transient.
.param vmidv=0.62
VDDA vdda 0 {vdd}
VMID vmid 0 {vmidv}
VPV pv 0 0

VAV av 0 dc {vmidv} ac 1
VCT ct 0 dc {vmidv}
XVAL vdda 0 av ct pv vmid lpf

VAI ai 0 dc {vmidv}
VAC ac3 0 dc {vmidv} ac 1
XVC3 vdda 0 ai ac3 pv vmid lpf

.control
ac lin 1 1e3 1e3
let r3 = 1/real(i(VCT))
let ct = imag(-i(VAV))/(2*pi*1e3)
ac lin 1 5e5 5e5
let hr = 1/v(xval.n1)
let r3 = ac1.r3
let ct = ac1.ct
let tau1 = imag(hr)/(2*pi*5e5)
ac lin 1 1e9 1e9
let w = 2*pi*1e9
let r3 = ac2.r3
let ct = ac2.ct
let tau1 = ac2.tau1
let yh = -i(VAV) - 1/r3
let c2 = imag(yh)/w
let c1 = ct - c2
let r1 = tau1/c1
* C2 again with R1-C1's own admittance taken out at 1 GHz
let c2 = (imag(yh) - imag(1/(r1 + 1/j(w*c1))))/w
let c1 = ct - c2
let r1 = tau1/c1
let c3 = imag(-i(VAC))/w
let r1v = real(r1)
let c1v = real(c1)
let c2v = real(c2)
let r3v = real(r3)
let c3v = real(c3)
echo "lpf_r1_ohm = $&r1v"
echo "lpf_c1_f = $&c1v"
echo "lpf_c2_f = $&c2v"
echo "lpf_r3_ohm = $&r3v"
echo "lpf_c3_f = $&c3v"
.endc
.end
