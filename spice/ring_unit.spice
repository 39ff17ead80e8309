*-----------------------------------------------------------------------------------------------
* ring_unit.spice  one band unit of the ring, as drawn
*-----------------------------------------------------------------------------------------------
* The unit is band unit 7 of spice/ring.spice with its varactor split in five equal pieces, one on
* each gate rail. Every MIM has its top plate on the stage side, so that the bottom plate's
* capacitance to the substrate falls on the unit's inner nodes.
.subckt ring_unit outp outn enable channel rail0 rail1 rail2 rail3 rail4 vssa

* fixed step
XCFP  outp  xp                cap_cmim     w=6.16u l=6.16u             ; 57 fF, band 7's fixed step
XMS   xp    enable xn  vssa   sg13_lv_nmos w=4.75u l=0.13u             ; Ron x C well below a period
XRS   xp    vssa   vssa       rhigh        w=0.5u  l=20u               ; holds the switch at 0 V DC
XCFN  outn  xn                cap_cmim     w=6.16u l=6.16u

* varactor piece on rail0
XCG0  outp  g0                cap_cmim     w=2.2u  l=2.2u              ; a fifth of band 7's 4.93u coupler
XCC0  outn  c0                cap_cmim     w=2.2u  l=2.2u
XMV0  c0    g0     c0    vssa sg13_lv_nmos w=0.37u l=0.5u  rfmode=1    ; a fifth of band 7's 1.87u varactor
XRG0  g0    rail0  vssa       rhigh        w=0.5u  l=11u               ; gate bias, well above the node reactance
XRC0  c0    channel vssa      rhigh        w=0.5u  l=11u               ; channel bias, no DC current

* varactor piece on rail1
XCG1  outp  g1                cap_cmim     w=2.2u  l=2.2u
XCC1  outn  c1                cap_cmim     w=2.2u  l=2.2u
XMV1  c1    g1     c1    vssa sg13_lv_nmos w=0.37u l=0.5u  rfmode=1
XRG1  g1    rail1  vssa       rhigh        w=0.5u  l=11u
XRC1  c1    channel vssa      rhigh        w=0.5u  l=11u

* varactor piece on rail2
XCG2  outp  g2                cap_cmim     w=2.2u  l=2.2u
XCC2  outn  c2                cap_cmim     w=2.2u  l=2.2u
XMV2  c2    g2     c2    vssa sg13_lv_nmos w=0.37u l=0.5u  rfmode=1
XRG2  g2    rail2  vssa       rhigh        w=0.5u  l=11u
XRC2  c2    channel vssa      rhigh        w=0.5u  l=11u

* varactor piece on rail3
XCG3  outp  g3                cap_cmim     w=2.2u  l=2.2u
XCC3  outn  c3                cap_cmim     w=2.2u  l=2.2u
XMV3  c3    g3     c3    vssa sg13_lv_nmos w=0.37u l=0.5u  rfmode=1
XRG3  g3    rail3  vssa       rhigh        w=0.5u  l=11u
XRC3  c3    channel vssa      rhigh        w=0.5u  l=11u

* varactor piece on rail4
XCG4  outp  g4                cap_cmim     w=2.2u  l=2.2u
XCC4  outn  c4                cap_cmim     w=2.2u  l=2.2u
XMV4  c4    g4     c4    vssa sg13_lv_nmos w=0.37u l=0.5u  rfmode=1
XRG4  g4    rail4  vssa       rhigh        w=0.5u  l=11u
XRC4  c4    channel vssa      rhigh        w=0.5u  l=11u

.ends ring_unit
