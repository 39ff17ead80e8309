*-----------------------------------------------------------------------------------------------
* outbuf.spice  CML output buffer into the tile clock tree
*-----------------------------------------------------------------------------------------------
* A CML pre-driver gains the ring's 130-180 mV a side, with its sine-like edges, up to about 270 mV,
* so that the output pair switches within a few ps and its edges are set by its own load's RC.
.subckt outbuf vdda vssa vb inp inn outp outn

* pre-driver pair
XQ3   pn    inp  tp    vssa  npn13G2      Nx=1                  ; 0.45 mA switched, below its peak-fT current
XQ4   pp    inn  tp    vssa  npn13G2      Nx=1

* pre-driver loads
XRP1  vdda  pn   vssa        rppd         w=1u  l=2.06u         ; 600 ohm x 0.45-0.5 mA: 270-300 mV
XRP2  vdda  pp   vssa        rppd         w=1u  l=2.06u

* pre-driver tail
XMTP  tp    vb   vssa  vssa  sg13_lv_nmos w=18u l=1u ng=3       ; 9 x the 50 uA diode

* input pads
* The pre-driver's input is about 9 fF a side, while the ring's inner stages carry a replica of its
* tap's load that counts 18 fF here, so a MIM on each input makes up the difference.
XCIP  inp   vssa             cap_cmim     w=2.5u l=2.5u         ; 9.5 fF
XCIN  inn   vssa             cap_cmim     w=2.5u l=2.5u

* output pair
XQ1   outn  pp   tail  vssa  npn13G2      Nx=2                  ; Nx=1 passes its fT peak hot
XQ2   outp  pn   tail  vssa  npn13G2      Nx=2

* output loads
XRL1  vdda  outn vssa        rppd         w=2u  l=1.5u          ; 225 ohm x 1.2 mA: 270 mV a side
XRL2  vdda  outp vssa        rppd         w=2u  l=1.5u

* output tail
XMT   tail  vb   vssa  vssa  sg13_lv_nmos w=44u l=1u ng=8       ; 22 x the 50 uA diode

.ends outbuf
