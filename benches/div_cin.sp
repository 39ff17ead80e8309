div_cin: small-signal input capacitance of div2 (what the ring's outputs see), both settings
* Needs: --netlist spice/div2.spice. Prints cin1_ff_* (first stage, mt=8 mk=3) and cin2_ff_*
* (second stage, mt=5 mk=2), one side, at 1.6, 2.4 and 3.2 GHz: C = Im(Y)/(2 pi f) with the
* input driven differentially around a 1.35 V common mode. Each divider is loaded by the next
* stage's input (a second div2) as in the chain.

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ib vddb vbd {50u*260/rsh_rppd}
XMbd vbd vbd 0 0 sg13_lv_nmos w=2u l=1u

* first stage: differential drive, current read on the inp side
Vp1 ip1 0 dc 1.35 ac 0.5
Vn1 in1 0 dc 1.35 ac 0.5 180
X1 vdd 0 vbd ip1 in1 a1p a1n div2 mt=8 mk=3
X1l vdd 0 vbd a1p a1n b1p b1n div2 mt=5 mk=2

* second stage alone, loaded by a first stage's worth of div2 (stand-in for cml2cmos is lighter)
Vp2 ip2 0 dc 1.35 ac 0.5
Vn2 in2 0 dc 1.35 ac 0.5 180
X2 vdd 0 vbd ip2 in2 a2p a2n div2 mt=5 mk=2

.control
ac lin 3 1.6e9 3.2e9
let c1 = imag(-i(vp1) / v(ip1)) / (2 * pi * frequency)
let c2 = imag(-i(vp2) / v(ip2)) / (2 * pi * frequency)
let c1f = c1 * 1e15
let c2f = c2 * 1e15
let cin1_1g6 = c1f[0]
echo "cin1_ff_1g6 = $&cin1_1g6"
let cin1_2g4 = c1f[1]
echo "cin1_ff_2g4 = $&cin1_2g4"
let cin1_3g2 = c1f[2]
echo "cin1_ff_3g2 = $&cin1_3g2"
let cin2_1g6 = c2f[0]
echo "cin2_ff_1g6 = $&cin2_1g6"
let cin2_2g4 = c2f[1]
echo "cin2_ff_2g4 = $&cin2_2g4"
let cin2_3g2 = c2f[2]
echo "cin2_ff_3g2 = $&cin2_3g2"
.endc
.end
