*--------------------------------------------------------------------------------------------------------------
* ring.spice  three-stage CML ring with 16 varactor bands
*--------------------------------------------------------------------------------------------------------------
.subckt ring vdda vssa vctrl b3 b2 b1 b0 vb cpen outp outn

* stage 0 (the ring's inversion: it takes stage 2 crossed)
XRLp0   vdda p0 vssa                rppd          w=2u l=5.42u                 ; 730 ohm: 0.3 V drop at the tail's 0.41 mA
XRLn0   vdda n0 vssa                rppd          w=2u l=5.42u
XQp0    n0 n2w e0 vssa              npn13G2       Nx=1                         ; Nx=1 at 0.4 mA, below its peak-fT current
XQn0    p0 p2w e0 vssa              npn13G2       Nx=1
XMT0    e0 vbf vssa vssa            sg13_lv_nmos  w=16.4u l=1u ng=2            ; 8.2 x the 50 uA diode

* stage 1
XRLp1   vdda p1 vssa                rppd          w=2u l=5.42u
XRLn1   vdda n1 vssa                rppd          w=2u l=5.42u
XQp1    n1 p0w e1 vssa              npn13G2       Nx=1
XQn1    p1 n0w e1 vssa              npn13G2       Nx=1
XMT1    e1 vbf vssa vssa            sg13_lv_nmos  w=16.4u l=1u ng=2

* stage 2
XRLp2   vdda p2 vssa                rppd          w=2u l=5.42u
XRLn2   vdda n2 vssa                rppd          w=2u l=5.42u
XQp2    n2 p1w e2 vssa              npn13G2       Nx=1
XQn2    p2 n1w e2 vssa              npn13G2       Nx=1
XMT2    e2 vbf vssa vssa            sg13_lv_nmos  w=16.4u l=1u ng=2

* tap buffer
XQBp    outn p2w eb vssa            npn13G2       Nx=1
XQBn    outp n2w eb vssa            npn13G2       Nx=1
XRBp    vdda outp vssa              rppd          w=2u l=2.83u                 ; 400 ohm x 0.5 mA: twice div2's least swing at 3.5 GHz at slow (DR-44)
XRBn    vdda outn vssa              rppd          w=2u l=2.83u
XMTB    eb vbf vssa vssa            sg13_lv_nmos  w=20u l=1u ng=4              ; 10 x the 50 uA diode

* replica of the buffer input
* The buffer's pair loads stage 2 with about 8 fF a side; stages 0 and 1 carry the same as MIM.
XCDp0   p0w vssa                    cap_cmim      w=2.31u l=2.31u
XCDn0   n0w vssa                    cap_cmim      w=2.31u l=2.31u
XCDp1   p1w vssa                    cap_cmim      w=2.31u l=2.31u
XCDn1   n1w vssa                    cap_cmim      w=2.31u l=2.31u

* wiring estimates
* Estimated before layout at 0.2 fF/um and 0.5 ohm/um of Metal2-4: each node's share of the
* band units' bus (60 um, five units at 12 um), and the pair wire to the next stage (40 um). The
* drawn and extracted stage and band unit (layout/ring.py) give about 18 fF a node for a column of
* five units on TopMetal1 and 40 um of pair wire, against the 20 fF kept here.
cw_p0_bus_60u    p0 vssa        12f
cw_n0_bus_60u    n0 vssa        12f
cw_p1_bus_60u    p1 vssa        12f
cw_n1_bus_60u    n1 vssa        12f
cw_p2_bus_60u    p2 vssa        12f
cw_n2_bus_60u    n2 vssa        12f
rw_p0_40u        p0 p0w         20
cw_p0_40u        p0w vssa       8f
rw_n0_40u        n0 n0w         20
cw_n0_40u        n0w vssa       8f
rw_p1_40u        p1 p1w         20
cw_p1_40u        p1w vssa       8f
rw_n1_40u        n1 n1w         20
cw_n1_40u        n1w vssa       8f
rw_p2_40u        p2 p2w         20
cw_p2_40u        p2w vssa       8f
rw_n2_40u        n2 n2w         20
cw_n2_40u        n2w vssa       8f

* bias filter
* The tails and the rails' reference current take vb through an RC filter with its corner near
* 200 kHz, which takes out the bias cell's noise inside the loop's bandwidth. With the pump off
* (cpen low: bias, every search step, every preset) a switch bypasses the resistor, so that a start or
* a code step settles in nanoseconds instead of the filter's 0.8 us. The band decoder's mirrors take
* vb ahead of the filter.
XNBY    byp cpen vssa vssa          sg13_lv_nmos  w=1u l=0.13u                 ; byp = not cpen at vdda: ratioed against XPBY, as cpen is 1.2 V logic
XPBY    byp vssa vdda vdda          sg13_lv_pmos  w=0.15u l=8u                 ; weak load, about 1 uA with cpen high
XRVB    vb vbf vssa                 rhigh         w=0.5u l=100u                ; ~300 kohm
XCVB    vbf vssa                    cap_cmim      w=42u l=42u                  ; 2.65 pF
XSVB    vb byp vbf vssa             sg13_lv_nmos  w=2u l=0.13u                 ; bypass: its gate at vdda, 2.65 pF settles in nanoseconds

* gate rails
* A PMOS-input amplifier holds the ladder's bottom (s0) at vref, a copy of the bias current into
* rppd, through the pass XPP; the diode XMRP is a replica of the varactors' threshold, so that
* rail_k = vref + Vgs + k x 0.15 V follows the C-V step at every corner. The pass keeps the top
* rail (1.33 V) regulated down to 80 mV of headroom, where a plain mirror would push it with vdda.
XNRR    rpd vbf vssa vssa           sg13_lv_nmos  w=0.4u l=1u                  ; 10 uA: a fifth of the 50 uA diode
XPRD    rpd rpd vdda vdda           sg13_lv_pmos  w=8u l=2u                    ; long for a flat mirror ratio
XPRF    rref rpd vdda vdda          sg13_lv_pmos  w=8u l=2u
XRREF   rref vssa vssa              rppd          w=0.5u l=69.5u               ; vref ~0.36 V, a ratio of rppd
XPRT    rtail rpd vdda vdda         sg13_lv_pmos  w=8u l=2u                    ; amplifier tail, 10 uA
XPA1    rgate rref rtail vdda       sg13_lv_pmos  w=8u l=2u                    ; inputs near 0.36 V: a PMOS pair
XPA2    rmir s0 rtail vdda          sg13_lv_pmos  w=8u l=2u
XNA2    rmir rmir vssa vssa         sg13_lv_nmos  w=1u l=4u                    ; long: the amplifier's offset stays within 1 mV
XNA1    rgate rmir vssa vssa        sg13_lv_nmos  w=1u l=4u
XCC     rgate vdda                  cap_cmim      w=40u l=40u                  ; 2.4 pF: the loop's dominant pole
XPP     rail4 rgate vdda vdda       sg13_lv_pmos  w=2u l=2u                    ; conducts 10 uA from 80 mV of headroom
XRL4    rail4 rail3 vssa            rppd          w=0.5u l=28.8u               ; 14.7 kohm x 10 uA = 0.15 V a rail
XRL3    rail3 rail2 vssa            rppd          w=0.5u l=28.8u
XRL2    rail2 rail1 vssa            rppd          w=0.5u l=28.8u
XRL1    rail1 rail0 vssa            rppd          w=0.5u l=28.8u
XMRP    rail0 rail0 s0 vssa         sg13_lv_nmos  w=4u l=0.5u                  ; threshold replica, l as the varactors
XRLB    s0 vssa vssa                rppd          w=0.5u l=70.6u               ; 36 kohm: s0 = 0.36 V at 10 uA
XCR0    rail0 vssa                  cap_cmim      w=12u l=12u                  ; 0.2 pF: holds the rail while units switch
XCR1    rail1 vssa                  cap_cmim      w=12u l=12u
XCR2    rail2 vssa                  cap_cmim      w=12u l=12u
XCR3    rail3 vssa                  cap_cmim      w=12u l=12u
XCR4    rail4 vssa                  cap_cmim      w=12u l=12u

* channel line
* Every varactor's channel sits on vc, which the pieces on opposite sides hold as a virtual
* ground, so vctrl sees only the channels and no coupling MIM.
XRIN    vctrl vc vssa               rppd          w=1u l=2.0u                  ; ~330 ohm: lag ~0.5 ns with the channels

* band decoder
* b[3:0] switch a binary current DAC (code x 2 h) into a code mirror; comparator k sets
* o_k low once the code reaches k, and each rail that unit k uses gets an inverter to m_k.
XNR     pref vb vssa vssa           sg13_lv_nmos  w=0.3u l=40u                 ; unit current h from vb (long: small and matched)
XPR     pref pref vdda vdda         sg13_lv_pmos  w=0.5u l=8u                  ; reference diode, unit PMOS
XDS0    pcode b0 d0 vssa            sg13_lv_nmos  w=0.5u l=0.13u               ; DAC switch, 1.2 V gate from the code bit
XDI0    d0 vb vssa vssa             sg13_lv_nmos  w=0.3u l=40u m=2             ; bit 0: 2 h
XDS1    pcode b1 d1 vssa            sg13_lv_nmos  w=0.5u l=0.13u
XDI1    d1 vb vssa vssa             sg13_lv_nmos  w=0.3u l=40u m=4             ; bit 1: 4 h
XDS2    pcode b2 d2 vssa            sg13_lv_nmos  w=0.5u l=0.13u
XDI2    d2 vb vssa vssa             sg13_lv_nmos  w=0.3u l=40u m=8             ; bit 2: 8 h
XDS3    pcode b3 d3 vssa            sg13_lv_nmos  w=0.5u l=0.13u
XDI3    d3 vb vssa vssa             sg13_lv_nmos  w=0.3u l=40u m=16            ; bit 3: 16 h
XPD     pcode pcode vdda vdda       sg13_lv_pmos  w=8u l=8u                    ; carries up to 30 h: wide for headroom, long for a flat ratio
XPM     ncode pcode vdda vdda       sg13_lv_pmos  w=8u l=8u
XND     ncode ncode vssa vssa       sg13_lv_nmos  w=4u l=8u
XCP1    o1 pref vdda vdda           sg13_lv_pmos  w=0.5u l=8u m=1              ; threshold (2k - 1) h against 2 code h
XCN1    o1 ncode vssa vssa          sg13_lv_nmos  w=4u l=8u
XCP2    o2 pref vdda vdda           sg13_lv_pmos  w=0.5u l=8u m=3
XCN2    o2 ncode vssa vssa          sg13_lv_nmos  w=4u l=8u
XCP3    o3 pref vdda vdda           sg13_lv_pmos  w=0.5u l=8u m=5
XCN3    o3 ncode vssa vssa          sg13_lv_nmos  w=4u l=8u
XCP4    o4 pref vdda vdda           sg13_lv_pmos  w=0.5u l=8u m=7
XCN4    o4 ncode vssa vssa          sg13_lv_nmos  w=4u l=8u
XCP5    o5 pref vdda vdda           sg13_lv_pmos  w=0.5u l=8u m=9
XCN5    o5 ncode vssa vssa          sg13_lv_nmos  w=4u l=8u
XCP6    o6 pref vdda vdda           sg13_lv_pmos  w=0.5u l=8u m=11
XCN6    o6 ncode vssa vssa          sg13_lv_nmos  w=4u l=8u
XCP7    o7 pref vdda vdda           sg13_lv_pmos  w=0.5u l=8u m=13
XCN7    o7 ncode vssa vssa          sg13_lv_nmos  w=4u l=8u
XCP8    o8 pref vdda vdda           sg13_lv_pmos  w=0.5u l=8u m=15
XCN8    o8 ncode vssa vssa          sg13_lv_nmos  w=4u l=8u
XCP9    o9 pref vdda vdda           sg13_lv_pmos  w=0.5u l=8u m=17
XCN9    o9 ncode vssa vssa          sg13_lv_nmos  w=4u l=8u
XCP10   o10 pref vdda vdda          sg13_lv_pmos  w=0.5u l=8u m=19
XCN10   o10 ncode vssa vssa         sg13_lv_nmos  w=4u l=8u
XCP11   o11 pref vdda vdda          sg13_lv_pmos  w=0.5u l=8u m=21
XCN11   o11 ncode vssa vssa         sg13_lv_nmos  w=4u l=8u
XCP12   o12 pref vdda vdda          sg13_lv_pmos  w=0.5u l=8u m=23
XCN12   o12 ncode vssa vssa         sg13_lv_nmos  w=4u l=8u
XCP13   o13 pref vdda vdda          sg13_lv_pmos  w=0.5u l=8u m=25
XCN13   o13 ncode vssa vssa         sg13_lv_nmos  w=4u l=8u
XCP14   o14 pref vdda vdda          sg13_lv_pmos  w=0.5u l=8u m=27
XCN14   o14 ncode vssa vssa         sg13_lv_nmos  w=4u l=8u
XCP15   o15 pref vdda vdda          sg13_lv_pmos  w=0.5u l=8u m=29
XCN15   o15 ncode vssa vssa         sg13_lv_nmos  w=4u l=8u

* base pieces
* Band 0's varactor, one piece on each rail. A piece is a MIM of three times its Cmax, the
* varactor (gate on the MIM, channel on vc) and its gate's bias from the rail.
XBM0    p0 bg0                      cap_cmim      w=9.07u l=9.07u
XBV0    vc bg0 vc vssa              sg13_lv_nmos  w=4.24u l=0.5u rfmode=1      ; rfmode=1: the kit's RF model, with NQS charge
XBR0    bg0 rail0 vssa              rhigh         w=0.5u l=10u                 ; ~30 kohm, far above the gate's reactance
XBM1    n1 bg1                      cap_cmim      w=9.07u l=9.07u
XBV1    vc bg1 vc vssa              sg13_lv_nmos  w=4.24u l=0.5u rfmode=1
XBR1    bg1 rail1 vssa              rhigh         w=0.5u l=10u
XBM2    p2 bg2                      cap_cmim      w=9.07u l=9.07u
XBV2    vc bg2 vc vssa              sg13_lv_nmos  w=4.24u l=0.5u rfmode=1
XBR2    bg2 rail2 vssa              rhigh         w=0.5u l=10u
XBM3    n0 bg3                      cap_cmim      w=9.07u l=9.07u
XBV3    vc bg3 vc vssa              sg13_lv_nmos  w=4.24u l=0.5u rfmode=1
XBR3    bg3 rail3 vssa              rhigh         w=0.5u l=10u
XBM4    p1 bg4                      cap_cmim      w=9.07u l=9.07u
XBV4    vc bg4 vc vssa              sg13_lv_nmos  w=4.24u l=0.5u rfmode=1
XBR4    bg4 rail4 vssa              rhigh         w=0.5u l=10u

* unit 1 on stage 0
XIP1r0  m1r0 o1 rail0 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN1r0  m1r0 o1 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XUFp1   p0 x1                       cap_cmim      w=3.54u l=3.54u              ; 19 fF fixed step
XUFn1   n0 y1                       cap_cmim      w=3.54u l=3.54u
XUS1    x1 m1r0 y1 vssa             sg13_lv_nmos  w=8.98u l=0.13u              ; width against the rail's overdrive
XUD1    x1 vssa vssa                rhigh         w=0.5u l=20u                 ; holds the switch at 0 V against gate leakage
XUM1a   p0 g1a                      cap_cmim      w=7.30u l=7.30u
XUV1a   vc g1a vc vssa              sg13_lv_nmos  w=2.75u l=0.5u rfmode=1      ; rail 0
XUR1a   g1a m1r0 vssa               rhigh         w=0.5u l=10u

* unit 2 on stage 1
XIP2r1  m2r1 o2 rail1 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN2r1  m2r1 o2 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XUFp2   p1 x2                       cap_cmim      w=3.79u l=3.79u              ; 22 fF fixed step
XUFn2   n1 y2                       cap_cmim      w=3.79u l=3.79u
XUS2    x2 m2r1 y2 vssa             sg13_lv_nmos  w=7.06u l=0.13u
XUD2    x2 vssa vssa                rhigh         w=0.5u l=20u
XUM2a   n1 g2a                      cap_cmim      w=6.84u l=6.84u
XUV2a   vc g2a vc vssa              sg13_lv_nmos  w=2.41u l=0.5u rfmode=1      ; rail 1
XUR2a   g2a m2r1 vssa               rhigh         w=0.5u l=10u

* unit 3 on stage 2
XIP3r3  m3r3 o3 rail3 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN3r3  m3r3 o3 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XUFp3   p2 x3                       cap_cmim      w=3.43u l=3.43u              ; 18 fF fixed step
XUFn3   n2 y3                       cap_cmim      w=3.43u l=3.43u
XUS3    x3 m3r3 y3 vssa             sg13_lv_nmos  w=3.56u l=0.13u
XUD3    x3 vssa vssa                rhigh         w=0.5u l=20u
XUM3a   p2 g3a                      cap_cmim      w=7.33u l=7.33u
XUV3a   vc g3a vc vssa              sg13_lv_nmos  w=2.77u l=0.5u rfmode=1      ; rail 3
XUR3a   g3a m3r3 vssa               rhigh         w=0.5u l=10u

* unit 4 on stage 0
XIP4r2  m4r2 o4 rail2 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN4r2  m4r2 o4 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XUFp4   p0 x4                       cap_cmim      w=3.73u l=3.73u              ; 21 fF fixed step
XUFn4   n0 y4                       cap_cmim      w=3.73u l=3.73u
XUS4    x4 m4r2 y4 vssa             sg13_lv_nmos  w=5.23u l=0.13u
XUD4    x4 vssa vssa                rhigh         w=0.5u l=20u
XUM4a   n0 g4a                      cap_cmim      w=7.53u l=7.53u
XUV4a   vc g4a vc vssa              sg13_lv_nmos  w=2.92u l=0.5u rfmode=1      ; rail 2
XUR4a   g4a m4r2 vssa               rhigh         w=0.5u l=10u

* unit 5 on stage 1
XIP5r1  m5r1 o5 rail1 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN5r1  m5r1 o5 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XIP5r4  m5r4 o5 rail4 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN5r4  m5r4 o5 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XUFp5   p1 x5                       cap_cmim      w=3.46u l=3.46u              ; 18 fF fixed step
XUFn5   n1 y5                       cap_cmim      w=3.46u l=3.46u
XUS5    x5 m5r4 y5 vssa             sg13_lv_nmos  w=3.05u l=0.13u
XUD5    x5 vssa vssa                rhigh         w=0.5u l=20u
XUM5a   p1 g5a                      cap_cmim      w=8.22u l=8.22u
XUV5a   vc g5a vc vssa              sg13_lv_nmos  w=3.48u l=0.5u rfmode=1      ; rail 4
XUR5a   g5a m5r4 vssa               rhigh         w=0.5u l=10u
XUM5b   n1 g5b                      cap_cmim      w=4.56u l=4.56u
XUV5b   vc g5b vc vssa              sg13_lv_nmos  w=1.07u l=0.5u rfmode=1      ; rail 1
XUR5b   g5b m5r1 vssa               rhigh         w=0.5u l=10u

* unit 6 on stage 2
XIP6r0  m6r0 o6 rail0 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN6r0  m6r0 o6 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XIP6r3  m6r3 o6 rail3 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN6r3  m6r3 o6 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XUFp6   p2 x6                       cap_cmim      w=4.53u l=4.53u              ; 31 fF fixed step
XUFn6   n2 y6                       cap_cmim      w=4.53u l=4.53u
XUS6    x6 m6r3 y6 vssa             sg13_lv_nmos  w=6.22u l=0.13u
XUD6    x6 vssa vssa                rhigh         w=0.5u l=20u
XUM6a   n2 g6a                      cap_cmim      w=4.34u l=4.34u
XUV6a   vc g6a vc vssa              sg13_lv_nmos  w=0.97u l=0.5u rfmode=1      ; rail 0
XUR6a   g6a m6r0 vssa               rhigh         w=0.5u l=10u
XUM6b   p2 g6b                      cap_cmim      w=4.32u l=4.32u
XUV6b   vc g6b vc vssa              sg13_lv_nmos  w=0.96u l=0.5u rfmode=1      ; rail 3
XUR6b   g6b m6r3 vssa               rhigh         w=0.5u l=10u

* unit 7 on stage 0
XIP7r1  m7r1 o7 rail1 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN7r1  m7r1 o7 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XIP7r2  m7r2 o7 rail2 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN7r2  m7r2 o7 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XUFp7   p0 x7                       cap_cmim      w=3.60u l=3.60u              ; 19 fF fixed step
XUFn7   n0 y7                       cap_cmim      w=3.60u l=3.60u
XUS7    x7 m7r2 y7 vssa             sg13_lv_nmos  w=4.85u l=0.13u
XUD7    x7 vssa vssa                rhigh         w=0.5u l=20u
XUM7a   p0 g7a                      cap_cmim      w=8.51u l=8.51u
XUV7a   vc g7a vc vssa              sg13_lv_nmos  w=3.73u l=0.5u rfmode=1      ; rail 2
XUR7a   g7a m7r2 vssa               rhigh         w=0.5u l=10u
XUM7b   n0 g7b                      cap_cmim      w=7.84u l=7.84u
XUV7b   vc g7b vc vssa              sg13_lv_nmos  w=3.17u l=0.5u rfmode=1      ; rail 1
XUR7b   g7b m7r1 vssa               rhigh         w=0.5u l=10u

* unit 8 on stage 1
XIP8r0  m8r0 o8 rail0 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN8r0  m8r0 o8 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XIP8r4  m8r4 o8 rail4 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN8r4  m8r4 o8 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XUFp8   p1 x8                       cap_cmim      w=4.73u l=4.73u              ; 34 fF fixed step
XUFn8   n1 y8                       cap_cmim      w=4.73u l=4.73u
XUS8    x8 m8r4 y8 vssa             sg13_lv_nmos  w=5.68u l=0.13u
XUD8    x8 vssa vssa                rhigh         w=0.5u l=20u
XUM8a   n1 g8a                      cap_cmim      w=6.92u l=6.92u
XUV8a   vc g8a vc vssa              sg13_lv_nmos  w=2.47u l=0.5u rfmode=1      ; rail 4
XUR8a   g8a m8r4 vssa               rhigh         w=0.5u l=10u
XUM8b   p1 g8b                      cap_cmim      w=6.58u l=6.58u
XUV8b   vc g8b vc vssa              sg13_lv_nmos  w=2.23u l=0.5u rfmode=1      ; rail 0
XUR8b   g8b m8r0 vssa               rhigh         w=0.5u l=10u

* unit 9 on stage 2
XIP9r0  m9r0 o9 rail0 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN9r0  m9r0 o9 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XIP9r3  m9r3 o9 rail3 vdda          sg13_lv_pmos  w=0.5u l=0.13u
XIN9r3  m9r3 o9 vssa vssa           sg13_lv_nmos  w=0.3u l=0.13u
XUFp9   p2 x9                       cap_cmim      w=5.01u l=5.01u              ; 38 fF fixed step
XUFn9   n2 y9                       cap_cmim      w=5.01u l=5.01u
XUS9    x9 m9r3 y9 vssa             sg13_lv_nmos  w=7.60u l=0.13u
XUD9    x9 vssa vssa                rhigh         w=0.5u l=20u
XUM9a   p2 g9a                      cap_cmim      w=9.15u l=9.15u
XUV9a   vc g9a vc vssa              sg13_lv_nmos  w=4.32u l=0.5u rfmode=1      ; rail 3
XUR9a   g9a m9r3 vssa               rhigh         w=0.5u l=10u
XUM9b   n2 g9b                      cap_cmim      w=6.37u l=6.37u
XUV9b   vc g9b vc vssa              sg13_lv_nmos  w=2.09u l=0.5u rfmode=1      ; rail 0
XUR9b   g9b m9r0 vssa               rhigh         w=0.5u l=10u

* unit 10 on stage 0
XIP10r1 m10r1 o10 rail1 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN10r1 m10r1 o10 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XIP10r4 m10r4 o10 rail4 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN10r4 m10r4 o10 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XUFp10  p0 x10                      cap_cmim      w=4.42u l=4.42u              ; 29 fF fixed step
XUFn10  n0 y10                      cap_cmim      w=4.42u l=4.42u
XUS10   x10 m10r4 y10 vssa          sg13_lv_nmos  w=4.96u l=0.13u
XUD10   x10 vssa vssa               rhigh         w=0.5u l=20u
XUM10a  n0 g10a                     cap_cmim      w=10.93u l=10.93u
XUV10a  vc g10a vc vssa             sg13_lv_nmos  w=6.16u l=0.5u rfmode=1      ; rail 4
XUR10a  g10a m10r4 vssa             rhigh         w=0.5u l=10u
XUM10b  p0 g10b                     cap_cmim      w=10.30u l=10.30u
XUV10b  vc g10b vc vssa             sg13_lv_nmos  w=5.47u l=0.5u rfmode=1      ; rail 1
XUR10b  g10b m10r1 vssa             rhigh         w=0.5u l=10u

* unit 11 on stage 1
XIP11r0 m11r0 o11 rail0 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN11r0 m11r0 o11 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XIP11r2 m11r2 o11 rail2 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN11r2 m11r2 o11 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XUFp11  p1 x11                      cap_cmim      w=4.94u l=4.94u              ; 37 fF fixed step
XUFn11  n1 y11                      cap_cmim      w=4.94u l=4.94u
XUS11   x11 m11r2 y11 vssa          sg13_lv_nmos  w=9.16u l=0.13u
XUD11   x11 vssa vssa               rhigh         w=0.5u l=20u
XUM11a  p1 g11a                     cap_cmim      w=12.67u l=12.67u
XUV11a  vc g11a vc vssa             sg13_lv_nmos  w=8.27u l=0.5u rfmode=1      ; rail 2
XUR11a  g11a m11r2 vssa             rhigh         w=0.5u l=10u
XUM11b  n1 g11b                     cap_cmim      w=11.54u l=11.54u
XUV11b  vc g11b vc vssa             sg13_lv_nmos  w=6.87u l=0.5u rfmode=1      ; rail 0
XUR11b  g11b m11r0 vssa             rhigh         w=0.5u l=10u

* unit 12 on stage 2
XIP12r1 m12r1 o12 rail1 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN12r1 m12r1 o12 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XIP12r3 m12r3 o12 rail3 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN12r3 m12r3 o12 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XUFp12  p2 x12                      cap_cmim      w=5.60u l=5.60u              ; 47 fF fixed step
XUFn12  n2 y12                      cap_cmim      w=5.60u l=5.60u
XUS12   x12 m12r3 y12 vssa          sg13_lv_nmos  w=9.50u l=0.13u
XUD12   x12 vssa vssa               rhigh         w=0.5u l=20u
XUM12a  n2 g12a                     cap_cmim      w=10.99u l=10.99u
XUV12a  vc g12a vc vssa             sg13_lv_nmos  w=6.23u l=0.5u rfmode=1      ; rail 3
XUR12a  g12a m12r3 vssa             rhigh         w=0.5u l=10u
XUM12b  p2 g12b                     cap_cmim      w=6.47u l=6.47u
XUV12b  vc g12b vc vssa             sg13_lv_nmos  w=2.16u l=0.5u rfmode=1      ; rail 1
XUR12b  g12b m12r1 vssa             rhigh         w=0.5u l=10u

* unit 13 on stage 0
XIP13r1 m13r1 o13 rail1 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN13r1 m13r1 o13 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XIP13r3 m13r3 o13 rail3 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN13r3 m13r3 o13 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XIP13r4 m13r4 o13 rail4 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN13r4 m13r4 o13 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XUFp13  p0 x13                      cap_cmim      w=3.27u l=3.27u              ; 16 fF fixed step
XUFn13  n0 y13                      cap_cmim      w=3.27u l=3.27u
XUS13   x13 m13r4 y13 vssa          sg13_lv_nmos  w=2.71u l=0.13u
XUD13   x13 vssa vssa               rhigh         w=0.5u l=20u
XUM13a  p0 g13a                     cap_cmim      w=13.74u l=13.74u
XUV13a  vc g13a vc vssa             sg13_lv_nmos  w=9.73u l=0.5u rfmode=1      ; rail 4
XUR13a  g13a m13r4 vssa             rhigh         w=0.5u l=10u
XUM13b  n0 g13b                     cap_cmim      w=12.12u l=12.12u
XUV13b  vc g13b vc vssa             sg13_lv_nmos  w=7.57u l=0.5u rfmode=1      ; rail 1
XUR13b  g13b m13r1 vssa             rhigh         w=0.5u l=10u
XUM13c  p0 g13c                     cap_cmim      w=12.12u l=12.12u
XUV13c  vc g13c vc vssa             sg13_lv_nmos  w=7.57u l=0.5u rfmode=1      ; rail 3
XUR13c  g13c m13r3 vssa             rhigh         w=0.5u l=10u

* unit 14 on stage 1
XIP14r0 m14r0 o14 rail0 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN14r0 m14r0 o14 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XIP14r1 m14r1 o14 rail1 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN14r1 m14r1 o14 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XIP14r2 m14r2 o14 rail2 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN14r2 m14r2 o14 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XUFp14  p1 x14                      cap_cmim      w=6.55u l=6.55u              ; 64 fF fixed step
XUFn14  n1 y14                      cap_cmim      w=6.55u l=6.55u
XUS14   x14 m14r2 y14 vssa          sg13_lv_nmos  w=16.08u l=0.13u
XUD14   x14 vssa vssa               rhigh         w=0.5u l=20u
XUM14a  n1 g14a                     cap_cmim      w=15.25u l=15.25u
XUV14a  vc g14a vc vssa             sg13_lv_nmos  w=11.99u l=0.5u rfmode=1     ; rail 0
XUR14a  g14a m14r0 vssa             rhigh         w=0.5u l=10u
XUM14b  p1 g14b                     cap_cmim      w=15.25u l=15.25u
XUV14b  vc g14b vc vssa             sg13_lv_nmos  w=11.99u l=0.5u rfmode=1     ; rail 2
XUR14b  g14b m14r2 vssa             rhigh         w=0.5u l=10u
XUM14c  p1 g14c                     cap_cmim      w=9.91u l=9.91u
XUV14c  vc g14c vc vssa             sg13_lv_nmos  w=5.06u l=0.5u rfmode=1      ; rail 1
XUR14c  g14c m14r1 vssa             rhigh         w=0.5u l=10u

* unit 15 on stage 2
XIP15r1 m15r1 o15 rail1 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN15r1 m15r1 o15 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XIP15r3 m15r3 o15 rail3 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN15r3 m15r3 o15 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XIP15r4 m15r4 o15 rail4 vdda        sg13_lv_pmos  w=0.5u l=0.13u
XIN15r4 m15r4 o15 vssa vssa         sg13_lv_nmos  w=0.3u l=0.13u
XUFp15  p2 x15                      cap_cmim      w=5.05u l=5.05u              ; 38 fF fixed step
XUFn15  n2 y15                      cap_cmim      w=5.05u l=5.05u
XUS15   x15 m15r4 y15 vssa          sg13_lv_nmos  w=6.49u l=0.13u
XUD15   x15 vssa vssa               rhigh         w=0.5u l=20u
XUM15a  p2 g15a                     cap_cmim      w=17.51u l=17.51u
XUV15a  vc g15a vc vssa             sg13_lv_nmos  w=15.80u l=0.5u rfmode=1     ; rail 3
XUR15a  g15a m15r3 vssa             rhigh         w=0.5u l=10u
XUM15b  n2 g15b                     cap_cmim      w=17.51u l=17.51u
XUV15b  vc g15b vc vssa             sg13_lv_nmos  w=15.80u l=0.5u rfmode=1     ; rail 4
XUR15b  g15b m15r4 vssa             rhigh         w=0.5u l=10u
XUM15c  p2 g15c                     cap_cmim      w=14.43u l=14.43u
XUV15c  vc g15c vc vssa             sg13_lv_nmos  w=10.73u l=0.5u rfmode=1     ; rail 1
XUR15c  g15c m15r1 vssa             rhigh         w=0.5u l=10u

.ends ring
