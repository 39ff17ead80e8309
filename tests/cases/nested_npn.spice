* nested_npn: a CML pair two levels down, a bare npn13G2 and a plain resistor cell
.subckt pair vcc vee inp inn outp outn tail
XQ1 outn inp tail vee npn13G2 Nx=2
XQ2 outp inn tail vee npn13G2
+ Nx=2
XRL1 vcc outn vee rppd w=1u l=2u ; load
.ends pair

.subckt stage vcc vee inp inn outp outn
Xcore vcc vee inp inn outp outn tail pair
XMT tail vb vee vee sg13_lv_nmos w = 2u l = 1u
.ends stage

.subckt plain a b
XR a b 0 rppd w=1u l=2u
.ends plain
