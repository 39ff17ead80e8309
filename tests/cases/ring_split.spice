* ring_split.spice: a test netlist (not a design) of a ring whose pieces are halved into p and n
* pieces, whose tails take vb through an RC with a bypass, and whose rails' reference is filtered
.subckt ring vdda vssa vctrl b3 b2 b1 b0 vb cpen outp outn
XRLp0   vdda p0 vssa      rppd w=2u l=5.42u
XRLn0   vdda n0 vssa      rppd w=2u l=5.42u
XQp0    n0 n2w e0 vssa    npn13G2 Nx=1
XQn0    p0 p2w e0 vssa    npn13G2 Nx=1
XMT0    e0 vbf vssa vssa  sg13_lv_nmos w=16.4u l=1u ng=2
XRLp1   vdda p1 vssa      rppd w=2u l=5.42u
XRLn1   vdda n1 vssa      rppd w=2u l=5.42u
XQp1    n1 p0w e1 vssa    npn13G2 Nx=1
XQn1    p1 n0w e1 vssa    npn13G2 Nx=1
XMT1    e1 vbf vssa vssa  sg13_lv_nmos w=16.4u l=1u ng=2
XRLp2   vdda p2 vssa      rppd w=2u l=5.42u
XRLn2   vdda n2 vssa      rppd w=2u l=5.42u
XQp2    n2 p1w e2 vssa    npn13G2 Nx=1
XQn2    p2 n1w e2 vssa    npn13G2 Nx=1
XMT2    e2 vbf vssa vssa  sg13_lv_nmos w=16.4u l=1u ng=2
rw_p0   p0 p0w 20
rw_n0   n0 n0w 20
rw_p1   p1 p1w 20
rw_n1   n1 n1w 20
rw_p2   p2 p2w 20
rw_n2   n2 n2w 20
* vb filter and bypass
XRF     vb vbf vssa       rhigh w=0.5u l=40u
XCF     vbf vssa          cap_cmim w=20u l=20u
XSF     vb byp vbf vssa   sg13_lv_nmos w=2u l=0.13u
* ladder with a filtered reference
XRREF   rref vssa vssa    rppd w=0.5u l=69.5u
XRRF    rref rreff vssa   rhigh w=0.5u l=40u
XCRF    rreff vssa        cap_cmim w=20u l=20u
XPP     rail4 rreff vdda vdda sg13_lv_pmos w=2u l=2u
XRL4    rail4 rail3 vssa  rppd w=0.5u l=28.8u
XRL3    rail3 rail2 vssa  rppd w=0.5u l=28.8u
XRL2    rail2 rail1 vssa  rppd w=0.5u l=28.8u
XRL1    rail1 rail0 vssa  rppd w=0.5u l=28.8u
XMRP    rail0 rail0 s0 vssa sg13_lv_nmos w=4u l=0.5u
XRIN    vctrl vc vssa     rppd w=1u l=2.0u
* a halved piece on rail0, p and n
XMp0    p0 gp0            cap_cmim w=6.4u l=6.4u
XVp0    vc gp0 vc vssa    sg13_lv_nmos w=2.12u l=0.5u rfmode=1
XGP0    gp0 rail0 vssa    rhigh w=0.5u l=10u
XMn0    n0 gn0            cap_cmim w=6.4u l=6.4u
XVn0    vc gn0 vc vssa    sg13_lv_nmos w=2.12u l=0.5u rfmode=1
XGN0    gn0 rail0 vssa    rhigh w=0.5u l=10u
* a halved piece on rail3, p and n
XMp3    p1 gp3            cap_cmim w=6.4u l=6.4u
XVp3    vc gp3 vc vssa    sg13_lv_nmos w=2.12u l=0.5u rfmode=1
XGP3    gp3 rail3 vssa    rhigh w=0.5u l=10u
XMn3    n1 gn3            cap_cmim w=6.4u l=6.4u
XVn3    vc gn3 vc vssa    sg13_lv_nmos w=2.12u l=0.5u rfmode=1
XGN3    gn3 rail3 vssa    rhigh w=0.5u l=10u
.ends ring
