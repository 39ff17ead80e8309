* div2: CML master-slave divide-by-2 for Powcal (IHP SG13G2)
*
* Ports: vdda vssa vb inp inn outp outn
*   vb         gate of the bias cell's NMOS mirror (diode sg13_lv_nmos w=2u l=1u at 50 uA)
*   inp/inn    clock input, CML (the ring's outputs, or a previous div2's outputs)
*   outp/outn  fin/2, CML (the slave latch's collectors)
* Parameters (current in units of 50 uA, from vb):
*   mt  tail of each latch;  mk  keeper current under each latch's regeneration pair
*   first stage  (default) mt=8 mk=3: 2 x 0.55 mA + 0.05 mA clock bias = 1.15 mA (budget 1.2 mA)
*   second stage           mt=5 mk=2: 2 x 0.35 mA + 0.05 mA clock bias = 0.75 mA (budget 0.8 mA)
*   (one subcircuit, instantiated twice with these parameters)
*   The loads scale as 1/(mt+mk) (rppd w=1u: R = 70 ohm + 257 ohm/um x l), so the held swing is
*   (mt+mk) x 50 uA x R = 0.3 V at any setting, and tracks the bias (current ~ 1/R of rppd).
*
* Topology: each latch is an npn13G2 data pair and an npn13G2 regeneration pair over an NMOS clock
* pair and one NMOS tail: two levels, npn over NMOS, which fit 1.425 V. The clock input is
* AC-coupled by MIM capacitors onto rppd resistors that sit at vbc, the gate voltage of a replica
* of one clock switch over a replica of the tail's drop (Vgs + 0.37 V, about 0.85 V), so the clock
* switches sit near saturation at the crossing and the tails keep 0.30-0.35 V whatever the input's
* common mode.
* A keeper current (mk) under each regeneration pair makes a latch hold until its clock is clearly
* past the crossing: master and slave are then never transparent together, which would let a slow
* (1.2 GHz sine) clock race through both latches at the fast corner.
*
* Common modes (schematic, benches/div_chain.sp; datasheet_div.md):
*   inp/inn accept any common mode from 0 V to vdda (AC-coupled; tested 1.28-1.43 V), hot and
*     cold; they divide from 0.2 V peak-to-peak a side at every corner (tested at 1.2 and 5 GHz).
*   outp/outn: high = vdda, low = vdda - 0.25..0.3 V; common mode (time average), both stages:
*     hot  (slow, 125 C, vdda 1.425 V): 1.29 V
*     typ  (27 C, 1.5 V):               1.36 V
*     cold (fast, -40 C, 1.575 V):      1.43 V
*   Input capacitance (benches/div_cin.sp): 52-56 fF a side.
.subckt div2 vdda vssa vb inp inn outp outn mt=8 mk=3
.param lr={(6000/(mt+mk) - 70)/257*1u}

* --- clock input: AC coupling onto the clock gates, biased at vbc ---
XCp inp ckp cap_cmim w=14u l=14u                ; ~290 fF: 6x the clock gate (~45 fF), keeps 87 % of the swing
XCn inn ckn cap_cmim w=14u l=14u                ; as XCp
XRbp ckp vbc vssa rppd w=0.5u l=20u             ; 10 kohm: corner ~0.05 GHz << 0.6 GHz lowest clock
XRbn ckn vbc vssa rppd w=0.5u l=20u             ; as XRbp
XRt vdda vbc vssa rppd w=0.5u l=27u             ; 14 kohm: (vdda - 0.85 V)/14k ~ 47 uA through the replica
XMr vbc vbc xr vssa sg13_lv_nmos w=4.8u l=0.13u ng=2  ; replica clock switch: 1/5 of XMc1, ~47 uA vs its 200 uA at balance
XRr xr vssa vssa rppd w=0.5u l=14.5u            ; 7.5 kohm: ~0.37 V, sets the tails' drain (their knee is ~0.35 V at slow)

* --- master latch: transparent while ckp is high ---
XRm1 vdda qmn vssa rppd w=1u l={lr}             ; load: 0.3 V / ((mt+mk) x 50 uA), 545 ohm at 8+3
XRm2 vdda qmp vssa rppd w=1u l={lr}             ; as XRm1
XQ1 qmn outn em1 vssa npn13G2 Nx=1              ; data pair: <= 0.4 mA, below Nx=1's 1 mA peak-fT current
XQ2 qmp outp em1 vssa npn13G2 Nx=1              ; data pair (D = slave's inverted output: divide by 2)
XQ3 qmn qmp em2 vssa npn13G2 Nx=1               ; regeneration pair, same size as the data pair
XQ4 qmp qmn em2 vssa npn13G2 Nx=1               ; regeneration pair
XMc1 em1 ckp tm vssa sg13_lv_nmos w=24u l=0.13u ng=12  ; clock switch: wide for a small Vov, so 0.26 V of clock steers it
XMc2 em2 ckn tm vssa sg13_lv_nmos w=24u l=0.13u ng=12  ; as XMc1
XMt1 tm vb vssa vssa sg13_lv_nmos w=2u l=1u m={mt}     ; tail: mt x 50 uA
XMk1 em2 vb vssa vssa sg13_lv_nmos w=2u l=1u m={mk}    ; keeper: mk x 50 uA, 30-40 % of the tail

* --- slave latch: transparent while ckn is high ---
XRs1 vdda outn vssa rppd w=1u l={lr}            ; as XRm1
XRs2 vdda outp vssa rppd w=1u l={lr}            ; as XRm1
XQ5 outn qmp em3 vssa npn13G2 Nx=1              ; data pair, as XQ1
XQ6 outp qmn em3 vssa npn13G2 Nx=1              ; data pair
XQ7 outn outp em4 vssa npn13G2 Nx=1             ; regeneration pair
XQ8 outp outn em4 vssa npn13G2 Nx=1             ; regeneration pair
XMc3 em3 ckn ts vssa sg13_lv_nmos w=24u l=0.13u ng=12  ; as XMc1
XMc4 em4 ckp ts vssa sg13_lv_nmos w=24u l=0.13u ng=12  ; as XMc1
XMt2 ts vb vssa vssa sg13_lv_nmos w=2u l=1u m={mt}     ; as XMt1
XMk2 em4 vb vssa vssa sg13_lv_nmos w=2u l=1u m={mk}    ; as XMk1
.ends div2
