* cp_bv: behavioural view of the charge pump, calibrated from benches/cp_sweep.sp at the corner.
* Not part of the IP: it stands in for the pump in the behavioural loop only.
*   source: ip + (0.75 - v(out))/rdsp when up is on; sink: in + (v(out) - 0.75)/rdsn when dn is on
*   the switches follow up and dn through a first-order lag of time constant tr/2.2 (10-90 % time tr)
* cpen: the pump's enable (1.2 V logic), as the transistor pump's en
.subckt cp_bv vddd vssd up dn cpen out ip=384u in=384u rdsp=1e7 rdsn=1e7 tr=50p
Rup up upf 1k
Cup upf vssd {tr/2.2/1k}
Rdn dn dnf 1k
Cdn dnf vssd {tr/2.2/1k}
Bsrc vssd out I = min(max(v(cpen)/v(vddd),0),1)*min(max(v(upf)/v(vddd),0),1)*({ip} + (0.75 - v(out))/{rdsp})
Bsnk out vssd I = min(max(v(cpen)/v(vddd),0),1)*min(max(v(dnf)/v(vddd),0),1)*({in} + (v(out) - 0.75)/{rdsn})
.ends cp_bv
