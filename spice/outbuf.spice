* outbuf: CML output buffer, ring outputs (CM ~1.35 V, ~300 mV a side) into the tile clock tree
* (50 fF a side). One npn13G2 pair, rppd loads, NMOS tail mirrored from vb.
* Tail 1.4 mA, loads ~175 ohm: 20-80 % edge = 1.39 R*C with C ~ 65 fF (50 fF + pair + resistor).
.subckt outbuf vdda vssa vb inp inn outp outn
* input pair: Nx=2 (0.35 mA/emitter balanced, 0.7 mA/emitter switched): Nx=1 goes past the fT peak
* when hot (slow rise 39.6 ps against 36.4 ps); Nx=3 gains nothing and adds input capacitance.
* The ring's swing (600 mV differential) switches it fully. Input ~16 fF a side (bench, 3.2 GHz).
XQ1 outn inp tail vssa npn13G2 Nx=2
XQ2 outp inn tail vssa npn13G2 Nx=2
* loads: ~175 ohm (l=1.1u at 260 ohm/sq plus the heads) x ~1.55 mA = 277-302 mV a side over corners;
* w=2u (0.8 mA/um switched) halves the resistor's own capacitance against w=4u
XRL1 vdda outn vssa rppd w=2u l=1.1u
XRL2 vdda outp vssa rppd w=2u l=1.1u
* tail: 1.4 mA = 28 x the 50 uA diode reference (w=2u l=1u) -> w = 56u, l = 1u, in 8 fingers;
* 1.4 mA leaves room under 1.8 mA for the mirror's Vds error (tail at ~0.5 V, diode at ~0.8 V)
XMT tail vb vssa vssa sg13_lv_nmos w=56u l=1u ng=8
.ends outbuf
