* bias_op: the bias cell alone at the corner, whose operating point starts the whole core's
* Nets are named as in powcal_core, so benches/pll.py turns each printed node into a nodeset of xcore.
Vdda vdda 0 {vdd}
Ven en 0 {vdig}
xbias vdda 0 en vb_ring vb_div vb_buf iref_cp vmid bias

* the pump's reference diode as its load
XMref iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u ng=8

* rshunt: 1 Tohm from every node to ground (1 pA a volt), as in the loop decks
.options rshunt=1e12

.control
op
print all
.endc
.end
