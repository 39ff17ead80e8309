* Powcal whole transistor loop at 3.2 GHz: powcal_core from preset codes and control voltage
*
* Parameters (given by benches/pll.py as .param lines):
*   b3 b2 b1 b0   band code bits (0 or 1), found on the ring's bench at this corner
*   v0            starting control voltage on every filter node (the preset value)
*   cpen          1 = pump on from the operating point (the loop), 0 = pump off (the open-loop run
*                 that times the divider)
*   tref          time of the first reference rising edge
*   tstop         end of the run
*   warm          0 = the start below; 1 = every node from an .ic file of a running loop's state, which
*                 the bench includes (the ten-cycle runs, benches/pll.py warm_start)
* Codes are static bench inputs: counter /8 (n = 100), pump code 8 (384 uA), preset low.
* The supplies come through 0.5 ohm (bond and grid) with 2 nF of on-chip decoupling at the core.
* The reference is a 100 MHz pulse with 50 ps edges behind 100 ohm; the clock output drives the
* tile clock tree, taken as 50 fF a side.
* run.raw holds ref, fb, vctrl, both supply currents, the clock output, inwin, the ring's tap, both
* ends of the pump's 25 ohm wire rw_icp_50u (the pump's output current), the detector's up and dn at
* the pump's inputs and the ring's end of its 50 ohm vctrl wire (the ring pin's current).

Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.5
Cdda vdda 0 2n
Vddd vddd_s 0 {vdig}
Rddd vddd_s vddd 0.5
Cddd vddd 0 2n

* static codes, each through 1 kohm
Vb3 b3s 0 {b3*vdig}
Vb2 b2s 0 {b2*vdig}
Vb1 b1s 0 {b1*vdig}
Vb0 b0s 0 {b0*vdig}
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k
Vn2 n2s 0 {vdig}
Rn2 n2s n2 1k
Rn1 n1 0 1k
Rn0 n0 0 1k
Vi3 i3s 0 {vdig}
Ri3 i3s i3 1k
Ri2 i2 0 1k
Ri1 i1 0 1k
Ri0 i0 0 1k
Ven ens 0 {vdig}
Ren ens en 1k
* The pump is on at the operating point: enabled during the run, its reference bus (about 15 pF of leg
* gates), the replica's 25 ns filter and the dummy node take some 200 ns to settle, and meanwhile it
* pumps up to 60 fC a cycle of its own. Should the thermal nodesets alone not give that operating point,
* the loop bench tries the bias cell's seed next (benches/pll.py, core_seed).
Vcpen cpens 0 {cpen*vdig}
Rcpen cpens cpen 1k
Rpreset preset 0 1k
Rrestart restart 0 1k

* reference: 100 MHz, first rising edge at tref (mid-edge), 50 ps edges, behind 100 ohm
Vref refs 0 pulse(0 {vdig} {tref-25p} 50p 50p {5n-50p} 10n)
Rref refs ref 100

xcore vdda 0 vddd 0 ref b3 b2 b1 b0 n2 n1 n0 i3 i2 i1 i0 en cpen preset restart outp outn fb vctrl inwin late powcal_core

* tile clock tree load
Cloadp outp 0 50f
Cloadn outn 0 50f

.if (warm == 0)
* the ring's rail regulator starts near its own operating point: from Newton's default start the
* operating point fails at slow
.nodeset v(xcore.xring.rref)=0.36 v(xcore.xring.s0)=0.36 v(xcore.xring.rgate)=0.9 v(xcore.xring.rtail)=0.8 v(xcore.xring.rpd)=0.9
.nodeset v(xcore.xring.rmir)=0.5 v(xcore.xring.rail0)=0.72 v(xcore.xring.rail1)=0.87 v(xcore.xring.rail2)=1.02
.nodeset v(xcore.xring.rail3)=1.17 v(xcore.xring.rail4)=1.32
* the bias filter's bypass gate (byp = not cpen): left to Newton, the operating point fails at
* slow (div_chain, 'Timestep too small' in gmin and source stepping)
.nodeset v(xcore.xring.byp)={(1-cpen)*vdd}
.ic v(vctrl)={v0} v(xcore.vctrl_r)={v0} v(xcore.icp_f)={v0} v(xcore.icp)={v0} v(xcore.xlpf.n1)={v0}
* a kick that starts the ring from its balanced operating point
.ic v(xcore.ro_p)={vdd} v(xcore.ro_n)={vdd-0.3} v(xcore.xring.p2)={vdd} v(xcore.xring.n2)={vdd-0.3}
* counter start state Q1..Q5 = 1 0 0 0 1, the state right after Q1 rises at /8, so the first fb edge
* comes eight clk800 cycles late and not within the first ns (DR-11)
.ic v(xcore.xcnt.q1)={vdig} v(xcore.xcnt.qb1)=0 v(xcore.xcnt.q2)=0 v(xcore.xcnt.qb2)={vdig}
.ic v(xcore.xcnt.q3)=0 v(xcore.xcnt.qb3)={vdig} v(xcore.xcnt.q4)=0 v(xcore.xcnt.qb4)={vdig}
.ic v(xcore.xcnt.q5)={vdig} v(xcore.xcnt.qb5)=0
* detector start state, as after its last reset: ref is low, so its arm node au is set; fb is high
* after its edge, so ad is discharged. An operating point may otherwise hold ad high with fb high,
* and dn then sinks the pump's current for the 6 ns until fb falls (1.5 pC at fast, DR-11)
.ic v(xcore.xpfd.au)={vdig} v(xcore.xpfd.ad)=0
.endif

* rshunt: 1 Tohm from every node to ground (1 pA a volt) lets the operating point of the
* dynamic and capacitor-coupled nodes converge
.options method=trap rshunt=1e12

* no .control block: the runner runs the deck in batch with -r run.raw, which ngspice fills as the
* transient goes, so that the bench can report its progress
.save v(ref) v(fb) v(vctrl) i(vdda) i(vddd) v(outp) v(outn) v(inwin) v(xcore.ro_p) v(xcore.ro_n) v(xcore.icp) v(xcore.icp_f)
+ v(xcore.up) v(xcore.dn) v(xcore.vctrl_r)
.tran 6.25p {tstop} 0 6.25p
.end
