div_ring: the divider chain driven by the ring itself (DR-10), at a band and a control voltage
* Needs the cells ring, div2, cml2cmos, tspc_div and outbuf, and code=<0..15> and vc=<volts>.
* The ring runs at band `code` with vctrl held at vc through 1 kohm; its tap drives the first div2 and
* the output buffer (into 50 fF a side) as in powcal_core; the chain ends in the counter at /4 (n=000).
* Prints: fring_hz (from the ring's tap), fclk_hz (cml2cmos out), ratio (fring/fclk, 4 is correct),
* fb_ratio (fring/counter out, 16 is correct), and the chain's supply currents. div_ring.txt holds the
* tap, both div2 outputs, the clock and fb, from which benches/pll.py takes the chain's delay.
.param b3v={vdig*floor(code/8)}
.param b2v={vdig*(floor(code/4)-2*floor(code/8))}
.param b1v={vdig*(floor(code/2)-2*floor(code/4))}
.param b0v={vdig*(code-2*floor(code/2))}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdig}
Vb3 b3s 0 {b3v}
Vb2 b2s 0 {b2v}
Vb1 b1s 0 {b1v}
Vb0 b0s 0 {b0v}
Rb3 b3s b3 100
Rb2 b2s b2 100
Rb1 b1s b1 100
Rb0 b0s b0 100
* the bias cell's mirror diode, its current proportional to 1/R of rppd as the bias cell makes it
Ib vdda vbd {50u*260/rsh_rppd}
XMbd vbd vbd 0 0 sg13_lv_nmos w=2u l=1u
Vctl vcs 0 {vc}
Rctl vcs vctrl 1k
* the pump on, as in lock: the ring's bias filter in
Vcpen cpen 0 {vdig}
Xring vdda 0 vctrl b3 b2 b1 b0 vbd cpen rp rn ring
X1 vdda 0 vbd rp rn d1p d1n div2 mt=8 mk=3
X2 vdda 0 vbd d1p d1n d2p d2n div2 mt=5 mk=2
X3 vdda 0 vddd 0 d2p d2n ck cml2cmos
X4 vddd 0 ck 0 0 0 fb tspc_div
Xbuf vdda 0 vbd rp rn op on outbuf
Cop op 0 50f
Con on 0 50f
* the ring's rail regulator starts near its own operating point: from Newton's default start the
* operating point fails at slow
.nodeset v(xring.rref)=0.36 v(xring.s0)=0.36 v(xring.rgate)=0.9 v(xring.rtail)=0.8 v(xring.rpd)=0.9
.nodeset v(xring.rmir)=0.5 v(xring.rail0)=0.72 v(xring.rail1)=0.87 v(xring.rail2)=1.02
.nodeset v(xring.rail3)=1.17 v(xring.rail4)=1.32
* the bias filter's bypass gate (byp = not cpen): left to Newton, the operating point fails at
* slow (div_chain, 'Timestep too small' in gmin and source stepping)
.nodeset v(xring.byp)=0
.ic v(rp)=1.5 v(rn)=1.2 v(xring.p2)=1.5 v(xring.n2)=1.2
.csparam vdig={vdig}
* rshunt: 1 Tohm from every node to ground lets the operating point converge (1 pA a volt)
.option method=trap rshunt=1e12
.control
* the measures end by 70 ns at 3.2 GHz (the counter's sixth edge after 40 ns, at slow)
tran 5p 80n 0 5p
let mid = vdig / 2
let rd = v(rp) - v(rn)
let d1d = v(d1p) - v(d1n)
let d2d = v(d2p) - v(d2n)
wrdata div_ring.txt rd d1d d2d v(ck) v(fb)
meas tran ra when rd=0 rise=20 td=40n
meas tran rb when rd=0 rise=80 td=40n
let fring_hz = 60 / (rb - ra)
meas tran ca when v(ck)=$&mid rise=1 td=40n
meas tran cb when v(ck)=$&mid rise=16 td=40n
let fclk_hz = 15 / (cb - ca)
meas tran fa when v(fb)=$&mid rise=1 td=40n
meas tran fbb when v(fb)=$&mid rise=6 td=40n
let ffb_hz = 5 / (fbb - fa)
let ratio = fring_hz / fclk_hz
let fb_ratio = fring_hz / ffb_hz
echo "fring_hz = $&fring_hz"
echo "fclk_hz = $&fclk_hz"
echo "ratio = $&ratio"
echo "fb_ratio = $&fb_ratio"
.endc
.end
