* lpf: passive third-order loop filter with its preset driver
*   in    pump output: R1-C1 series and C2 to vssa, R3 to vctrl
*   vctrl C3 node (the ring's control input adds 0.2-0.7 pF to C3)
*   preset 1.2 V logic, high = drive in, the R1-C1 node n1 and vctrl to vmid
*   vmid  0.62 V reference, high impedance (bias cell): it sees only MOS gates whose charge is constant
* The preset driver is a two-stage class-AB amplifier: matched always-on source followers on n1 and
* vmid, a PMOS-pair first stage whose output current goes into N, and a common-source push-pull
* output (MP, MN) with a floating class-AB control (MFP, MFN, Monticelli type). It senses n1, the
* C1 node, and pushes current into it through the n1 switch; in and vctrl follow through their
* own switches. Apart from the two followers (~10 uA) it is dark while preset is low.
.subckt lpf vdda vssa in vctrl preset vmid

*** filter (kit rppd and MIM; MIM bottom plate to vssa)
* R1 4.0 kohm: 260 ohm/sq x 15.3 sq + heads; w=1u keeps the area small, noise is the resistor's own
XR1 in n1 vssa rppd w=1u l=15.29u
* C1 45 pF: six 70.7 um square plates (7.5 pF each at 1.5 fF/um2)
XC1 n1 vssa cap_cmim w=70.7u l=70.7u m=6
* C2 1.26 pF: 29.0 um square
XC2 in vssa cap_cmim w=29.0u l=29.0u
* R3 0.51 kohm: 1.7 sq + heads; the ring's input (0.4-1.3 pF) is most of C3
XR3 in vctrl vssa rppd w=1u l=1.72u
* C3 0.1 pF: 8.1 um square
XC3 vctrl vssa cap_cmim w=8.1u l=8.1u

*** preset control in the 1.5 V domain (single-ended level shifter: the block has no 1.2 V supply)
* pull-down from the 1.2 V input: 1u beats the weak load by ~50x at 1.14 V
XMLSN lsb preset vssa vssa sg13_lv_nmos w=1u l=0.13u
* weak always-on load: ~2 uA, flows only while preset is high
XMLSP lsb vssa vdda vdda sg13_lv_pmos w=0.3u l=5u
* pon = preset at 1.5 V (NMOS switch gates, ~0.3 pF): 4u/2u gives ~100 ps edges
XMI1P pon lsb vdda vdda sg13_lv_pmos w=4u l=0.13u
XMI1N pon lsb vssa vssa sg13_lv_nmos w=2u l=0.13u
* poff = not preset at 1.5 V (PMOS switch gates, bias start, clamps)
XMI2P poff pon vdda vdda sg13_lv_pmos w=4u l=0.13u
XMI2N poff pon vssa vssa sg13_lv_nmos w=2u l=0.13u

*** bias: ~4.5 uA (typ) from a long PMOS with its gate at 0 V in preset
XMREF nb poff vdda vdda sg13_lv_pmos w=0.3u l=4u
* NMOS master diode; L=2u for matching and low Vds sensitivity
XMB0 nb nb vssa vssa sg13_lv_nmos w=2u l=2u
* clamp: nb to vssa while off, so every mirror is dark at once
XMBC nb poff vssa vssa sg13_lv_nmos w=0.3u l=0.13u
* PMOS master: ~4.5 uA from the NMOS master into a PMOS diode
XMPS pm nb vssa vssa sg13_lv_nmos w=2u l=2u
XMPM pm pm vdda vdda sg13_lv_pmos w=4u l=2u
* start-up kicks: the preset edges lift nb and pull pm down to about their operating points, so the
* ~0.3 pF of mirror gates on each does not take ~10 ns to charge from 4.5 uA
XCKN nb pon cap_cmim w=6u l=6u
XCKP pm poff cap_cmim w=11u l=11u

*** input followers, always on (~5 uA each, biased by vmid itself): they give vmid one gate whose
* charge never changes, so turning the driver on does not kick the high-impedance vmid. The n1 and vmid
* followers are matched (same size, same current, same Vds at balance): no systematic offset.
XMF1 vdda n1 f1 vssa sg13_lv_nmos w=2u l=0.5u
XMF2 vdda vmid f2 vssa sg13_lv_nmos w=2u l=0.5u
* their sinks: long NMOS with the gate on vmid, ~5 uA at vmid (typ); 100 fF on each follower
* output takes the pair's turn-on charge, so the follower's gate-source voltage hardly moves
* (l=10u, 1.5 uA, kicked vmid by 1.4 mV against 0.6 mV)
XMFS1 f1 vmid vssa vssa sg13_lv_nmos w=0.3u l=4u
XCF1 f1 vssa cap_cmim w=8.2u l=8.2u
XMFS2 f2 vmid vssa vssa sg13_lv_nmos w=0.3u l=4u
XCF2 f2 vssa cap_cmim w=8.2u l=8.2u

*** first stage: PMOS pair on the followers (inputs ~0.35 V), NMOS mirror, output into N
* tail ~36 uA from the PMOS master (16u/1u against 4u/2u)
XMTP tp pm vdda vdda sg13_lv_pmos w=16u l=1u ng=2
* pair: ~18 uA each
XMA1 c1 f1 tp vdda sg13_lv_pmos w=8u l=0.5u ng=2
XMA2 N f2 tp vdda sg13_lv_pmos w=8u l=0.5u ng=2
* mirror: diode on the n1 side; 2.4u/1u puts its level near N's quiescent level at typ (equal drain
* voltages on the pair and mirror, so little DIBL offset); over corners c1 - N moves +-40 mV, which
* is the driver's remaining offset (about +-1.2 mV)
XMB3 c1 c1 vssa vssa sg13_lv_nmos w=2.4u l=1u
XMB4 N c1 vssa vssa sg13_lv_nmos w=2.4u l=1u

*** class-AB control: I1 into P, I2 out of N, floating pair MFP/MFN between them
* I1 = I2 = 4.5 uA (about 2 uA in each floating device at rest); MI1 is 9 % narrower than the
* PMOS master because the master is fed by MPS at ~0.9 V drain (10 % more than MB0 at 0.4 V)
XMI1 P pm vdda vdda sg13_lv_pmos w=3.65u l=2u
XMI2 N nb vssa vssa sg13_lv_nmos w=2u l=2u
XMFP N vbp P vdda sg13_lv_pmos w=1u l=0.5u
XMFN P vbn N vssa sg13_lv_nmos w=1u l=0.5u
* replica stacks set the quiescent current by translinear loops:
*   Vsg(MP) + Vsg(MFP) = Vsg(MRP1) + Vsg(MRP2): MP carries ~12u/1.65u x the replica's ~2 uA (~25 uA typ)
XMRP1 rp1 rp1 vdda vdda sg13_lv_pmos w=1.65u l=0.13u
XMRP2 vbp vbp rp1 vdda sg13_lv_pmos w=1u l=0.5u
XMRPS vbp nb vssa vssa sg13_lv_nmos w=1u l=2u
*   Vgs(MN) + Vgs(MFN) = Vgs(MRN1) + Vgs(MRN2): MN carries ~5u/1u x the replica's ~2 uA, the same ~25 uA
XMRN1 rn1 rn1 vssa vssa sg13_lv_nmos w=1u l=0.13u
XMRN2 vbn vbn rn1 vssa sg13_lv_nmos w=1u l=0.5u
XMRNS vbn pm vdda vdda sg13_lv_pmos w=2u l=2u
* shunts: hold P and N near their quiescent levels (no DC current at rest) and set the gate nodes'
* impedance to ~90 kohm, so their pole sits well above the loop's crossover (C1 is dominant).
* They end on their own replica diodes (rps, rns), not on rp1/rn1: a large swing at P or N must not
* move vbp/vbn, or the floating pair loses its drive
XRSP P rps vssa rhigh w=0.5u l=30u
XRSN N rns vssa rhigh w=0.5u l=30u
XMRS1 rps rps vdda vdda sg13_lv_pmos w=1.65u l=0.13u
XMRSS rps nb vssa vssa sg13_lv_nmos w=1u l=2u
XMRS2 rns rns vssa vssa sg13_lv_nmos w=1u l=0.13u
XMRSP rns pm vdda vdda sg13_lv_pmos w=2u l=2u

*** output: push-pull, ~3 mA peak each way at typ (1.8 mA at slow: short of the 2 mA aim)
XMP drv P vdda vdda sg13_lv_pmos w=12u l=0.13u ng=4
XMN drv N vssa vssa sg13_lv_nmos w=5u l=0.13u ng=2
* off clamps: P to vdda, N to vssa while preset is low
XMCP P pon vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMCN N poff vssa vssa sg13_lv_nmos w=0.5u l=0.13u

*** preset switches (transmission gates), drv to each capacitor node
* n1: ~200 ohm; it sits inside the loop (the driver is a current source into C1), so its
* resistance only costs headroom (3 mA x 200 ohm)
XSW1N n1 pon drv vssa sg13_lv_nmos w=10u l=0.13u ng=2
XSW1P n1 poff drv vdda sg13_lv_pmos w=20u l=0.13u ng=4
* in (C2 1.2 pF) and vctrl (C3 + ring, < 1 pF): ~2 kohm gives ~2 ns
XSW2N in pon drv vssa sg13_lv_nmos w=1u l=0.13u
XSW2P in poff drv vdda sg13_lv_pmos w=2u l=0.13u
XSW3N vctrl pon drv vssa sg13_lv_nmos w=1u l=0.13u
XSW3P vctrl poff drv vdda sg13_lv_pmos w=2u l=0.13u
.ends lpf
