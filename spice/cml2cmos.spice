* cml2cmos: CML (1.5 V domain) to 1.2 V CMOS clock for Powcal (IHP SG13G2)
*
* Ports: vdda vssa vddd vssd inp inn out
*   inp/inn  CML from the second div2 (up to 1.3 GHz; 0.8 GHz in the loop at 3.2 GHz)
*   out      1.2 V rail-to-rail clock to the TSPC counter's clk
*   vdda/vssa: contract ports; no device here connects to them (the input is AC-coupled, so the
*   whole converter sits in the 1.2 V domain and draws nothing from vdda).
*
* Topology: each input is AC-coupled by a MIM onto a CMOS inverter self-biased at its own trip
* point by a feedback rhigh resistor (no bias circuit, the trip point tracks the corner, so the
* crossing of the symmetric input sits at the trip point: duty near 50 %). Two inverters follow
* on each side; a weak cross-coupled inverter pair ties the two sides so that they switch as
* complements, and the last inverter on the inp side drives out. The inn side drives an equal
* dummy so both div2 outputs see the same load.
*
* Common mode accepted at inp/inn: any from 0 to vdda (AC-coupled; high-pass corner well below
* the 0.3 GHz lowest input), hot and cold alike; swing tested: div2's 0.27-0.3 V a side.
* Power (div_chain.sp, schematic): 0.04 mW (slow, 0.3 GHz in) to 0.18 mW (fast, 1.25 GHz in);
* 0.10 mW typical at 0.8 GHz in. Duty at out: 0.50-0.52 over 0.3-1.25 GHz in at all corners.
.subckt cml2cmos vdda vssa vddd vssd inp inn out

* --- AC coupling and self-biased first inverters ---
XCa inp a cap_cmim w=8u l=8u                     ; 96 fF: >> the inverter's Miller input (~15 fF)
XCb inn b cap_cmim w=8u l=8u                     ; 96 fF: as XCa
XRa ya a vssd rhigh w=0.5u l=50u                 ; ~160 kohm feedback: bias at the trip point, corner << 0.3 GHz
XRb yb b vssd rhigh w=0.5u l=50u                 ; as XRa
XMn1 ya a vssd vssd sg13_lv_nmos w=1u l=0.13u    ; gain stage: ~20 uA standing at the trip point
XMp1 ya a vddd vddd sg13_lv_pmos w=1.5u l=0.13u  ; 1.5x the NMOS: trip point near vddd/2
XMn2 yb b vssd vssd sg13_lv_nmos w=1u l=0.13u    ; as XMn1
XMp2 yb b vddd vddd sg13_lv_pmos w=1.5u l=0.13u  ; as XMp1

* --- second inverters: square the edges ---
XMn3 za ya vssd vssd sg13_lv_nmos w=1u l=0.13u   ; same ratio as the first: same trip point
XMp3 za ya vddd vddd sg13_lv_pmos w=1.5u l=0.13u ; as XMp1
XMn4 zb yb vssd vssd sg13_lv_nmos w=1u l=0.13u   ; as XMn3
XMp4 zb yb vddd vddd sg13_lv_pmos w=1.5u l=0.13u ; as XMp3

* --- weak cross-coupled pair: za and zb switch as complements ---
XMn5 za zb vssd vssd sg13_lv_nmos w=0.3u l=0.26u   ; weak: 1/6 of XMn3's strength
XMp5 za zb vddd vddd sg13_lv_pmos w=0.45u l=0.26u  ; weak, same ratio
XMn6 zb za vssd vssd sg13_lv_nmos w=0.3u l=0.26u   ; as XMn5
XMp6 zb za vddd vddd sg13_lv_pmos w=0.45u l=0.26u  ; as XMp5

* --- output driver and its dummy ---
XMn7 out za vssd vssd sg13_lv_nmos w=1.5u l=0.13u  ; drives ~5-10 fF: 20-80 % edges 23-47 ps over the corners
XMp7 out za vddd vddd sg13_lv_pmos w=2.5u l=0.13u  ; as XMn7, PMOS 1.7x for equal edges
XMn8 zd zb vssd vssd sg13_lv_nmos w=1.5u l=0.13u   ; dummy: equal load on zb
XMp8 zd zb vddd vddd sg13_lv_pmos w=2.5u l=0.13u   ; dummy
.ends cml2cmos
