* ring: three-stage npn13G2 CML ring oscillator with 16 switched-varactor bands (IHP SG13G2)
*
* Ports: vdda vssa vctrl b3 b2 b1 b0 vb outp outn
*   vctrl  0.3-1.2 V, higher vctrl -> higher frequency; it reaches the varactor channels through rhigh
*          (no DC load; ~1.3-1.45 pF to AC ground through the coupling MIMs)
*   b3..b0 1.2 V band code, 0 = fastest band; they drive NMOS gates only (switches of the code DAC)
*   vb     gate of the 50 uA diode sg13_lv_nmos w=2u l=1u (tails and decoder currents mirror it)
*   outp/outn  tap of stage 2: CML, 0.3 V IR drop (common mode vdda - 0.15 V); the RC-limited swing is
*          ~0.17 V single-ended (0.34 V differential) at 1.3-4 GHz
*
* Frequency: a stage's delay is set by its load R and its node capacitance. Each band unit k (1..15)
* adds to ONE stage (stage (k-1) mod 3, so every three units load the stages evenly):
*   - a fixed capacitance, MIM - NMOS switch - MIM between that stage's outp and outn (the switch sits
*     at 0 V DC; off, the MIMs float and add only the switch junctions);
*   - a varactor between that stage's outp and outn: sg13_lv_nmos (rfmode=1), gate node g_k coupled by a
*     MIM to one side, channel node c_k (source = drain) coupled by a MIM to the other (the gate side
*     alternates p/n from unit to unit). c_k sits at vctrl through rhigh; g_k is biased through rhigh
*     from the unit's enable m_k: on, m_k = its stage rail (0.98-1.44 V) and the channel inverts less
*     as vctrl rises (C falls, f rises); off, m_k = 0 V and the channel never inverts (Cmin, no tuning).
*   Sizes are graded so that the band steps are equal in Hz and Kvco (Hz/V) stays about the same in
*   every band: the varactor slope grows as (band capacitance)^2.
* Band plan: ~3.85 GHz (band 0) down to ~1.35 GHz (band 15) at vmid in ~166 MHz steps, a 3:1 span: rppd
*   and MIM both move 10 % the same way at a corner, so the ring's speed moves by 0.82 (slow) and 1.23
*   (fast), and 1.6-3.2 GHz stays inside 0.3-1.2 V at every corner only with this span. Bands 14-15
*   (used at the fast corner) keep band 13's varactor step: holding 500 MHz/V down to 1.3 GHz needs
*   varactors whose off-state Cmin would load band 0.
* Kvco flatness: the three stages' varactors sit on three gate rails (rail0 < rail1 < rail2), which
* places their C-V steps at three vctrl values around vmid; the sum is flatter than one step.
* Band decoder (static, current mode, no 1.2 V supply needed): b[3:0] switch a binary NMOS current DAC
* (I_code = code x 2h); 15 comparators set I_code against (2k-1) x h, each ending in an inverter
* supplied from its stage's rail, whose output m_k (0 V or rail) enables unit k.

.subckt ring vdda vssa vctrl b3 b2 b1 b0 vb outp outn

* ---- CML core: stage s drives (p_s, n_s); stage 0 takes stage 2 crossed (the ring's inversion)
* stage 0
XRLp0 vdda p0 vssa rppd w=2u l=2.95u   ; load 417 ohm: swing = I_tail x R ~ 0.3 V
XRLn0 vdda n0 vssa rppd w=2u l=2.95u   ; same load on the other side
XQp0 n0 outn e0 vssa npn13G2 Nx=1        ; Nx=1: 0.75 mA is near its peak-fT current, least base/collector capacitance
XQn0 p0 outp e0 vssa npn13G2 Nx=1        ; pair device, same as above
XMT0 e0 vb vssa vssa sg13_lv_nmos w=28.8u l=1u ng=6   ; tail 720 uA = 50 uA x w/2u; l=1u as the bias diode
* stage 1
XRLp1 vdda p1 vssa rppd w=2u l=2.95u   ; load 417 ohm: swing = I_tail x R ~ 0.3 V
XRLn1 vdda n1 vssa rppd w=2u l=2.95u   ; same load on the other side
XQp1 n1 p0 e1 vssa npn13G2 Nx=1        ; Nx=1: 0.75 mA is near its peak-fT current, least base/collector capacitance
XQn1 p1 n0 e1 vssa npn13G2 Nx=1        ; pair device, same as above
XMT1 e1 vb vssa vssa sg13_lv_nmos w=28.8u l=1u ng=6   ; tail 720 uA = 50 uA x w/2u; l=1u as the bias diode
* stage 2
XRLp2 vdda outp vssa rppd w=2u l=2.95u   ; load 417 ohm: swing = I_tail x R ~ 0.3 V
XRLn2 vdda outn vssa rppd w=2u l=2.95u   ; same load on the other side
XQp2 outn p1 e2 vssa npn13G2 Nx=1        ; Nx=1: 0.75 mA is near its peak-fT current, least base/collector capacitance
XQn2 outp n1 e2 vssa npn13G2 Nx=1        ; pair device, same as above
XMT2 e2 vb vssa vssa sg13_lv_nmos w=28.8u l=1u ng=6   ; tail 720 uA = 50 uA x w/2u; l=1u as the bias diode

* ---- replica of the tap's load on the inner stages, keeps stages equal: the tap drives the first div2
*      (54 fF a side, benches/div_cin.sp), the output buffer (15 fF) and 2 x 12 fF of wire in powcal_core
XCDp0 p0 vssa cap_cmim w=7.7u l=7.7u   ; ~89 fF, as the tap's load (div2 + outbuf inputs and their wires)
XCDn0 n0 vssa cap_cmim w=7.7u l=7.7u   ; ~89 fF, as the tap's load (div2 + outbuf inputs and their wires)
XCDp1 p1 vssa cap_cmim w=7.7u l=7.7u   ; ~89 fF, as the tap's load (div2 + outbuf inputs and their wires)
XCDn1 n1 vssa cap_cmim w=7.7u l=7.7u   ; ~89 fF, as the tap's load (div2 + outbuf inputs and their wires)

* ---- base load of every stage (band 0): fixed MIM per node, and one always-on differential varactor
XCBp0 p0 vssa cap_cmim w=3.97u l=3.97u   ; 24 fF fixed: sets band 0 (~3.85 GHz at vmid) with the tap replica
XCBn0 n0 vssa cap_cmim w=3.97u l=3.97u   ; 24 fF fixed: sets band 0 (~3.85 GHz at vmid) with the tap replica
XCMBg0 p0 gb0 cap_cmim w=5.34u l=5.34u   ; couples the varactor gate to p0
XCMBc0 n0 cb0 cap_cmim w=5.34u l=5.34u   ; couples the varactor channel to n0
XVB0 cb0 gb0 cb0 vssa sg13_lv_nmos w=2.19u l=0.5u rfmode=1   ; base varactor between the two sides: band 0's Kvco
XRBg0 gb0 rail0 vssa rhigh w=0.5u l=11u   ; gate bias from rail0; >> node reactance
XRBc0 cb0 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
XCBp1 p1 vssa cap_cmim w=3.97u l=3.97u   ; 24 fF fixed: sets band 0 (~3.85 GHz at vmid) with the tap replica
XCBn1 n1 vssa cap_cmim w=3.97u l=3.97u   ; 24 fF fixed: sets band 0 (~3.85 GHz at vmid) with the tap replica
XCMBg1 p1 gb1 cap_cmim w=5.34u l=5.34u   ; couples the varactor gate to p1
XCMBc1 n1 cb1 cap_cmim w=5.34u l=5.34u   ; couples the varactor channel to n1
XVB1 cb1 gb1 cb1 vssa sg13_lv_nmos w=2.19u l=0.5u rfmode=1   ; base varactor between the two sides: band 0's Kvco
XRBg1 gb1 rail1 vssa rhigh w=0.5u l=11u   ; gate bias from rail1; >> node reactance
XRBc1 cb1 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
XCBp2 outp vssa cap_cmim w=3.97u l=3.97u   ; 24 fF fixed: sets band 0 (~3.85 GHz at vmid) with the tap replica
XCBn2 outn vssa cap_cmim w=3.97u l=3.97u   ; 24 fF fixed: sets band 0 (~3.85 GHz at vmid) with the tap replica
XCMBg2 outp gb2 cap_cmim w=5.34u l=5.34u   ; couples the varactor gate to outp
XCMBc2 outn cb2 cap_cmim w=5.34u l=5.34u   ; couples the varactor channel to outn
XVB2 cb2 gb2 cb2 vssa sg13_lv_nmos w=2.19u l=0.5u rfmode=1   ; base varactor between the two sides: band 0's Kvco
XRBg2 gb2 rail2 vssa rhigh w=0.5u l=11u   ; gate bias from rail2; >> node reactance
XRBc2 cb2 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)

* ---- varactor gate rails: one rhigh divider, ~5 uA, each tap decoupled (no DC load: CMOS inverters only)
XRR3 vdda rail2 vssa rhigh w=0.5u l=4.3u   ; rail2 = 1.44 V
XRR2 rail2 rail1 vssa rhigh w=0.5u l=16.8u   ; rail1 = 1.21 V
XRR1 rail1 rail0 vssa rhigh w=0.5u l=16.8u   ; rail0 = 0.98 V
XRR0 rail0 vssa vssa rhigh w=0.5u l=72u   ; bottom of the divider
XCR0 rail0 vssa cap_cmim w=12u l=12u   ; 0.2 pF: holds rail0 while units switch
XCR1 rail1 vssa cap_cmim w=12u l=12u   ; 0.2 pF: holds rail1 while units switch
XCR2 rail2 vssa cap_cmim w=12u l=12u   ; 0.2 pF: holds rail2 while units switch

* ---- band decoder: current DAC and 15 current comparators (unit current h ~ 0.26 uA)
XNR pref vb vssa vssa sg13_lv_nmos w=0.3u l=40u   ; unit current h from vb (long: small and matched)
XPR pref pref vdda vdda sg13_lv_pmos w=0.5u l=8u   ; reference diode, unit PMOS
XDS0 pcode b0 d0 vssa sg13_lv_nmos w=0.5u l=0.13u   ; DAC switch, 1.2 V gate from the code bit
XDI0 d0 vb vssa vssa sg13_lv_nmos w=0.3u l=40u m=2   ; bit 0: 2 h
XDS1 pcode b1 d1 vssa sg13_lv_nmos w=0.5u l=0.13u   ; DAC switch, 1.2 V gate from the code bit
XDI1 d1 vb vssa vssa sg13_lv_nmos w=0.3u l=40u m=4   ; bit 1: 4 h
XDS2 pcode b2 d2 vssa sg13_lv_nmos w=0.5u l=0.13u   ; DAC switch, 1.2 V gate from the code bit
XDI2 d2 vb vssa vssa sg13_lv_nmos w=0.3u l=40u m=8   ; bit 2: 8 h
XDS3 pcode b3 d3 vssa sg13_lv_nmos w=0.5u l=0.13u   ; DAC switch, 1.2 V gate from the code bit
XDI3 d3 vb vssa vssa sg13_lv_nmos w=0.3u l=40u m=16   ; bit 3: 16 h
XPD pcode pcode vdda vdda sg13_lv_pmos w=8u l=8u   ; carries I_code (up to 30 h): wide for headroom, long for a flat mirror ratio
XPM ncode pcode vdda vdda sg13_lv_pmos w=8u l=8u   ; copies I_code to the NMOS side
XND ncode ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; diode for the comparators' code sinks
XCP1 o1 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=1   ; threshold (k-0.5) x 2h, k=1
XCN1 o1 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o1 low when code >= 1
XIP1 m1 o1 rail0 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail0
XIN1 m1 o1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m1 to 0 when the unit is off
XCP2 o2 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=3   ; threshold (k-0.5) x 2h, k=2
XCN2 o2 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o2 low when code >= 2
XIP2 m2 o2 rail1 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail1
XIN2 m2 o2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m2 to 0 when the unit is off
XCP3 o3 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=5   ; threshold (k-0.5) x 2h, k=3
XCN3 o3 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o3 low when code >= 3
XIP3 m3 o3 rail2 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail2
XIN3 m3 o3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m3 to 0 when the unit is off
XCP4 o4 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=7   ; threshold (k-0.5) x 2h, k=4
XCN4 o4 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o4 low when code >= 4
XIP4 m4 o4 rail0 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail0
XIN4 m4 o4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m4 to 0 when the unit is off
XCP5 o5 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=9   ; threshold (k-0.5) x 2h, k=5
XCN5 o5 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o5 low when code >= 5
XIP5 m5 o5 rail1 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail1
XIN5 m5 o5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m5 to 0 when the unit is off
XCP6 o6 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=11   ; threshold (k-0.5) x 2h, k=6
XCN6 o6 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o6 low when code >= 6
XIP6 m6 o6 rail2 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail2
XIN6 m6 o6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m6 to 0 when the unit is off
XCP7 o7 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=13   ; threshold (k-0.5) x 2h, k=7
XCN7 o7 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o7 low when code >= 7
XIP7 m7 o7 rail0 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail0
XIN7 m7 o7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m7 to 0 when the unit is off
XCP8 o8 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=15   ; threshold (k-0.5) x 2h, k=8
XCN8 o8 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o8 low when code >= 8
XIP8 m8 o8 rail1 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail1
XIN8 m8 o8 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m8 to 0 when the unit is off
XCP9 o9 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=17   ; threshold (k-0.5) x 2h, k=9
XCN9 o9 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o9 low when code >= 9
XIP9 m9 o9 rail2 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail2
XIN9 m9 o9 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m9 to 0 when the unit is off
XCP10 o10 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=19   ; threshold (k-0.5) x 2h, k=10
XCN10 o10 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o10 low when code >= 10
XIP10 m10 o10 rail0 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail0
XIN10 m10 o10 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m10 to 0 when the unit is off
XCP11 o11 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=21   ; threshold (k-0.5) x 2h, k=11
XCN11 o11 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o11 low when code >= 11
XIP11 m11 o11 rail1 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail1
XIN11 m11 o11 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m11 to 0 when the unit is off
XCP12 o12 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=23   ; threshold (k-0.5) x 2h, k=12
XCN12 o12 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o12 low when code >= 12
XIP12 m12 o12 rail2 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail2
XIN12 m12 o12 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m12 to 0 when the unit is off
XCP13 o13 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=25   ; threshold (k-0.5) x 2h, k=13
XCN13 o13 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o13 low when code >= 13
XIP13 m13 o13 rail0 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail0
XIN13 m13 o13 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m13 to 0 when the unit is off
XCP14 o14 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=27   ; threshold (k-0.5) x 2h, k=14
XCN14 o14 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o14 low when code >= 14
XIP14 m14 o14 rail1 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail1
XIN14 m14 o14 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m14 to 0 when the unit is off
XCP15 o15 pref vdda vdda sg13_lv_pmos w=0.5u l=8u m=29   ; threshold (k-0.5) x 2h, k=15
XCN15 o15 ncode vssa vssa sg13_lv_nmos w=4u l=8u   ; sinks I_code: o15 low when code >= 15
XIP15 m15 o15 rail2 vdda sg13_lv_pmos w=0.5u l=0.13u   ; enable inverter from rail2
XIN15 m15 o15 vssa vssa sg13_lv_nmos w=0.3u l=0.13u   ; pulls m15 to 0 when the unit is off

* ---- band units
* unit 1 on stage 0
XUF1p p0 x1 cap_cmim w=4.75u l=4.75u   ; 34 fF fixed step of band 1
XUS1 x1 m1 y1 vssa sg13_lv_nmos w=2.82u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD1 x1 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF1n n0 y1 cap_cmim w=4.75u l=4.75u   ; other side of the differential fixed step
XUMg1 p0 g1 cap_cmim w=2.79u l=2.79u   ; couples the varactor gate to p0
XUMc1 n0 c1 cap_cmim w=2.79u l=2.79u   ; couples the varactor channel to n0
XUV1 c1 g1 c1 vssa sg13_lv_nmos w=0.6u l=0.5u rfmode=1   ; Kvco step of band 1; gate side alternates p/n by unit
XURg1 g1 m1 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m1 (rail or 0 V)
XURc1 c1 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 2 on stage 1
XUF2p p1 x2 cap_cmim w=4.63u l=4.63u   ; 32 fF fixed step of band 2
XUS2 x2 m2 y2 vssa sg13_lv_nmos w=2.68u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD2 x2 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF2n n1 y2 cap_cmim w=4.63u l=4.63u   ; other side of the differential fixed step
XUMg2 n1 g2 cap_cmim w=2.99u l=2.99u   ; couples the varactor gate to n1
XUMc2 p1 c2 cap_cmim w=2.99u l=2.99u   ; couples the varactor channel to p1
XUV2 c2 g2 c2 vssa sg13_lv_nmos w=0.69u l=0.5u rfmode=1   ; Kvco step of band 2; gate side alternates p/n by unit
XURg2 g2 m2 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m2 (rail or 0 V)
XURc2 c2 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 3 on stage 2
XUF3p outp x3 cap_cmim w=4.32u l=4.32u   ; 28 fF fixed step of band 3
XUS3 x3 m3 y3 vssa sg13_lv_nmos w=2.33u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD3 x3 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF3n outn y3 cap_cmim w=4.32u l=4.32u   ; other side of the differential fixed step
XUMg3 outp g3 cap_cmim w=3.10u l=3.10u   ; couples the varactor gate to outp
XUMc3 outn c3 cap_cmim w=3.10u l=3.10u   ; couples the varactor channel to outn
XUV3 c3 g3 c3 vssa sg13_lv_nmos w=0.74u l=0.5u rfmode=1   ; Kvco step of band 3; gate side alternates p/n by unit
XURg3 g3 m3 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m3 (rail or 0 V)
XURc3 c3 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 4 on stage 0
XUF4p p0 x4 cap_cmim w=5.32u l=5.32u   ; 42 fF fixed step of band 4
XUS4 x4 m4 y4 vssa sg13_lv_nmos w=3.53u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD4 x4 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF4n n0 y4 cap_cmim w=5.32u l=5.32u   ; other side of the differential fixed step
XUMg4 n0 g4 cap_cmim w=3.71u l=3.71u   ; couples the varactor gate to n0
XUMc4 p0 c4 cap_cmim w=3.71u l=3.71u   ; couples the varactor channel to p0
XUV4 c4 g4 c4 vssa sg13_lv_nmos w=1.06u l=0.5u rfmode=1   ; Kvco step of band 4; gate side alternates p/n by unit
XURg4 g4 m4 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m4 (rail or 0 V)
XURc4 c4 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 5 on stage 1
XUF5p p1 x5 cap_cmim w=5.56u l=5.56u   ; 46 fF fixed step of band 5
XUS5 x5 m5 y5 vssa sg13_lv_nmos w=3.87u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD5 x5 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF5n n1 y5 cap_cmim w=5.56u l=5.56u   ; other side of the differential fixed step
XUMg5 p1 g5 cap_cmim w=3.78u l=3.78u   ; couples the varactor gate to p1
XUMc5 n1 c5 cap_cmim w=3.78u l=3.78u   ; couples the varactor channel to n1
XUV5 c5 g5 c5 vssa sg13_lv_nmos w=1.1u l=0.5u rfmode=1   ; Kvco step of band 5; gate side alternates p/n by unit
XURg5 g5 m5 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m5 (rail or 0 V)
XURc5 c5 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 6 on stage 2
XUF6p outp x6 cap_cmim w=4.45u l=4.45u   ; 30 fF fixed step of band 6
XUS6 x6 m6 y6 vssa sg13_lv_nmos w=2.48u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD6 x6 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF6n outn y6 cap_cmim w=4.45u l=4.45u   ; other side of the differential fixed step
XUMg6 outn g6 cap_cmim w=4.10u l=4.10u   ; couples the varactor gate to outn
XUMc6 outp c6 cap_cmim w=4.10u l=4.10u   ; couples the varactor channel to outp
XUV6 c6 g6 c6 vssa sg13_lv_nmos w=1.29u l=0.5u rfmode=1   ; Kvco step of band 6; gate side alternates p/n by unit
XURg6 g6 m6 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m6 (rail or 0 V)
XURc6 c6 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 7 on stage 0
XUF7p p0 x7 cap_cmim w=6.16u l=6.16u   ; 57 fF fixed step of band 7
XUS7 x7 m7 y7 vssa sg13_lv_nmos w=4.75u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD7 x7 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF7n n0 y7 cap_cmim w=6.16u l=6.16u   ; other side of the differential fixed step
XUMg7 p0 g7 cap_cmim w=4.93u l=4.93u   ; couples the varactor gate to p0
XUMc7 n0 c7 cap_cmim w=4.93u l=4.93u   ; couples the varactor channel to n0
XUV7 c7 g7 c7 vssa sg13_lv_nmos w=1.87u l=0.5u rfmode=1   ; Kvco step of band 7; gate side alternates p/n by unit
XURg7 g7 m7 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m7 (rail or 0 V)
XURc7 c7 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 8 on stage 1
XUF8p p1 x8 cap_cmim w=6.56u l=6.56u   ; 64 fF fixed step of band 8
XUS8 x8 m8 y8 vssa sg13_lv_nmos w=5.38u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD8 x8 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF8n n1 y8 cap_cmim w=6.56u l=6.56u   ; other side of the differential fixed step
XUMg8 n1 g8 cap_cmim w=5.30u l=5.30u   ; couples the varactor gate to n1
XUMc8 p1 c8 cap_cmim w=5.30u l=5.30u   ; couples the varactor channel to p1
XUV8 c8 g8 c8 vssa sg13_lv_nmos w=2.16u l=0.5u rfmode=1   ; Kvco step of band 8; gate side alternates p/n by unit
XURg8 g8 m8 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m8 (rail or 0 V)
XURc8 c8 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 9 on stage 2
XUF9p outp x9 cap_cmim w=4.75u l=4.75u   ; 34 fF fixed step of band 9
XUS9 x9 m9 y9 vssa sg13_lv_nmos w=2.82u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD9 x9 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF9n outn y9 cap_cmim w=4.75u l=4.75u   ; other side of the differential fixed step
XUMg9 outp g9 cap_cmim w=5.70u l=5.70u   ; couples the varactor gate to outp
XUMc9 outn c9 cap_cmim w=5.70u l=5.70u   ; couples the varactor channel to outn
XUV9 c9 g9 c9 vssa sg13_lv_nmos w=2.5u l=0.5u rfmode=1   ; Kvco step of band 9; gate side alternates p/n by unit
XURg9 g9 m9 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m9 (rail or 0 V)
XURc9 c9 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 10 on stage 0
XUF10p p0 x10 cap_cmim w=7.39u l=7.39u   ; 82 fF fixed step of band 10
XUS10 x10 m10 y10 vssa sg13_lv_nmos w=6.83u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD10 x10 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF10n n0 y10 cap_cmim w=7.39u l=7.39u   ; other side of the differential fixed step
XUMg10 n0 g10 cap_cmim w=7.18u l=7.18u   ; couples the varactor gate to n0
XUMc10 p0 c10 cap_cmim w=7.18u l=7.18u   ; couples the varactor channel to p0
XUV10 c10 g10 c10 vssa sg13_lv_nmos w=3.97u l=0.5u rfmode=1   ; Kvco step of band 10; gate side alternates p/n by unit
XURg10 g10 m10 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m10 (rail or 0 V)
XURc10 c10 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 11 on stage 1
XUF11p p1 x11 cap_cmim w=7.96u l=7.96u   ; 95 fF fixed step of band 11
XUS11 x11 m11 y11 vssa sg13_lv_nmos w=7.92u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD11 x11 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF11n n1 y11 cap_cmim w=7.96u l=7.96u   ; other side of the differential fixed step
XUMg11 p1 g11 cap_cmim w=7.36u l=7.36u   ; couples the varactor gate to p1
XUMc11 n1 c11 cap_cmim w=7.36u l=7.36u   ; couples the varactor channel to n1
XUV11 c11 g11 c11 vssa sg13_lv_nmos w=4.17u l=0.5u rfmode=1   ; Kvco step of band 11; gate side alternates p/n by unit
XURg11 g11 m11 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m11 (rail or 0 V)
XURc11 c11 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 12 on stage 2
XUF12p outp x12 cap_cmim w=4.43u l=4.43u   ; 30 fF fixed step of band 12
XUS12 x12 m12 y12 vssa sg13_lv_nmos w=2.46u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD12 x12 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF12n outn y12 cap_cmim w=4.43u l=4.43u   ; other side of the differential fixed step
XUMg12 outn g12 cap_cmim w=8.79u l=8.79u   ; couples the varactor gate to outn
XUMc12 outp c12 cap_cmim w=8.79u l=8.79u   ; couples the varactor channel to outp
XUV12 c12 g12 c12 vssa sg13_lv_nmos w=5.94u l=0.5u rfmode=1   ; Kvco step of band 12; gate side alternates p/n by unit
XURg12 g12 m12 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m12 (rail or 0 V)
XURc12 c12 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 13 on stage 0
XUF13p p0 x13 cap_cmim w=8.73u l=8.73u   ; 114 fF fixed step of band 13
XUS13 x13 m13 y13 vssa sg13_lv_nmos w=9.53u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD13 x13 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF13n n0 y13 cap_cmim w=8.73u l=8.73u   ; other side of the differential fixed step
XUMg13 p0 g13 cap_cmim w=10.53u l=10.53u   ; couples the varactor gate to p0
XUMc13 n0 c13 cap_cmim w=10.53u l=10.53u   ; couples the varactor channel to n0
XUV13 c13 g13 c13 vssa sg13_lv_nmos w=8.53u l=0.5u rfmode=1   ; Kvco step of band 13; gate side alternates p/n by unit
XURg13 g13 m13 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m13 (rail or 0 V)
XURc13 c13 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 14 on stage 1
XUF14p p1 x14 cap_cmim w=10.80u l=10.80u   ; 175 fF fixed step of band 14
XUS14 x14 m14 y14 vssa sg13_lv_nmos w=14.57u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD14 x14 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF14n n1 y14 cap_cmim w=10.80u l=10.80u   ; other side of the differential fixed step
XUMg14 n1 g14 cap_cmim w=9.20u l=9.20u   ; couples the varactor gate to n1
XUMc14 p1 c14 cap_cmim w=9.20u l=9.20u   ; couples the varactor channel to p1
XUV14 c14 g14 c14 vssa sg13_lv_nmos w=6.51u l=0.5u rfmode=1   ; Kvco step of band 14; gate side alternates p/n by unit
XURg14 g14 m14 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m14 (rail or 0 V)
XURc14 c14 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)
* unit 15 on stage 2
XUF15p outp x15 cap_cmim w=7.22u l=7.22u   ; 78 fF fixed step of band 15
XUS15 x15 m15 y15 vssa sg13_lv_nmos w=6.51u l=0.13u   ; switch: Ron x C << period; w follows the MIM
XUD15 x15 vssa vssa rhigh w=0.5u l=20u   ; holds the switch at 0 V DC (gate leakage would float it off)
XUF15n outn y15 cap_cmim w=7.22u l=7.22u   ; other side of the differential fixed step
XUMg15 outp g15 cap_cmim w=10.14u l=10.14u   ; couples the varactor gate to outp
XUMc15 outn c15 cap_cmim w=10.14u l=10.14u   ; couples the varactor channel to outn
XUV15 c15 g15 c15 vssa sg13_lv_nmos w=7.91u l=0.5u rfmode=1   ; Kvco step of band 15; gate side alternates p/n by unit
XURg15 g15 m15 vssa rhigh w=0.5u l=11u   ; gate bias from the enable m15 (rail or 0 V)
XURc15 c15 vctrl vssa rhigh w=0.5u l=11u   ; channel at vctrl (no DC current)

.ends ring
