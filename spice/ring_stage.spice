*-----------------------------------------------------------------------------------------------
* ring_stage.spice  one CML stage of the ring, as drawn
*-----------------------------------------------------------------------------------------------
.subckt ring_stage vdda vssa vb inp inn outp outn

* pair
XQP   outn  inp  tail  vssa  npn13G2      Nx=1                        ; 0.72 mA switched, near its peak-fT current
XQN   outp  inn  tail  vssa  npn13G2      Nx=1

* loads
XRLP  vdda  outp vssa        rppd         w=2u    l=2.95u             ; 417 ohm x 0.72 mA: 0.3 V a side
XRLN  vdda  outn vssa        rppd         w=2u    l=2.95u

* tail
XMT   tail  vb   vssa  vssa  sg13_lv_nmos w=28.8u l=1u    ng=6        ; 14.4 x the 50 uA diode, l as the diode

.ends ring_stage
