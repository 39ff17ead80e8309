*-----------------------------------------------------------------------------------------------
* cp.spice  current-steering charge pump with replica loop
*-----------------------------------------------------------------------------------------------
* The legs and the source stay on and only the steering switches move: the dummy buffer A2 holds vd
* at v(out), so ps and ns do not jump when a switch moves. The replica loop A1 sets vbp so that a
* quarter-size copy of the whole path balances at v(out), and Iup then equals Idn at every code.
* The source switches sit in their own n-well, tied to ps: with the well at vdda their drain junction
* leaked into out at 125 C and the body effect added to their drop at the top of the window.
.subckt cp vdda vssa vddd up upb dn dnb en i3 i2 i1 i0 iref out
* ---------- reference and enable ----------
XNref iref iref vssa vssa sg13_lv_nmos w=8u l=2u ng=8 m=1     ; 48 uA reference diode (~0.5 V typ); the legs' unit; l=2u for ro
XIenp enb en vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; enb at 1.2 V (static)
XIenn enb en vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   ; enb pull-down
XNen vbn en iref vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1      ; en high: reference gate onto the bus vbn (static, no current)
XNenb vbn enb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; en low: bus grounded, every leg and amplifier off
XLe1 enhb en vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1   ; en level shifter to vdda: pull-down by en
XLe2 enh enb vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1   ; pull-down by enb
XLe3 enhb enh vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; cross-coupled load (weak against the NMOS)
XLe4 enh enhb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; cross-coupled load
XPoff vbp enh vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1    ; en low: vbp to vdda, source off
* ---------- code gate lines ----------
XIb0p i0b i0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; bit 0 complement (static)
XIb0n i0b i0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   ; bit 0 complement pull-down
XNp0 g0 i0 vbn vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; bit 0 high: gate line to the reference
XNg0 g0 i0b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; bit 0 low: gate line grounded
XIb1p i1b i1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; as bit 0
XIb1n i1b i1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   ; as bit 0
XNp1 g1 i1 vbn vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; as bit 0
XNg1 g1 i1b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; as bit 0
XIb2p i2b i2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; as bit 0
XIb2n i2b i2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   ; as bit 0
XNp2 g2 i2 vbn vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; as bit 0
XNg2 g2 i2b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; as bit 0
XIb3p i3b i3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; as bit 0
XIb3n i3b i3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   ; as bit 0
XNp3 g3 i3 vbn vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; as bit 0
XNg3 g3 i3b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; as bit 0
XNq0 r0 i0 vbnr vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; replica's own gate line, bit 0: the main legs' gate kick
XNh0 r0 i0b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ;   (drain swings on long pulses) does not reach the replica
XNq1 r1 i1 vbnr vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; replica line, bit 1
XNh1 r1 i1b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; replica line grounded, bit 1
XNq2 r2 i2 vbnr vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; replica line, bit 2
XNh2 r2 i2b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; replica line grounded, bit 2
XNq3 r3 i3 vbnr vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1        ; replica line, bit 3
XNh3 r3 i3b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; replica line grounded, bit 3
XCvbn vbn vssa cap_cmim w=26u l=26u                           ; ~1 pF on the reference bus: holds it against gate kicks
XRvr vbn vbnr vssa rppd w=0.5u l=96u                          ; ~50 kohm: the replica's lines are fed through an RC (no DC current)
XCvr vbnr vssa cap_cmim w=18u l=18u                           ; ~0.5 pF: 25 ns filter, kicks from the main legs stay out of the replica loop
* ---------- main path ----------
XNm0 ns g0 vssa vssa sg13_lv_nmos w=8u l=2u ng=8 m=1          ; sink leg bit 0: 1 unit = 48 uA, as the diode
XNm1 ns g1 vssa vssa sg13_lv_nmos w=8u l=2u ng=8 m=2          ; bit 1: 2 units
XNm2 ns g2 vssa vssa sg13_lv_nmos w=8u l=2u ng=8 m=4          ; bit 2: 4 units
XNm3 ns g3 vssa vssa sg13_lv_nmos w=8u l=2u ng=8 m=8          ; bit 3: 8 units
XNdn out gdn ns vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1       ; sink switch: ~45 mV at 384 uA; at out = 1.1 V a cascode
XNdd vd gdd ns vssa sg13_lv_nmos w=8u l=0.13u ng=2 m=1        ; dummy sink switch, as XNdn
XPm ps vbp vdda vdda sg13_lv_pmos w=256u l=0.5u ng=64 m=1     ; source: Vdsat ~0.19 V at 384 uA (slow), saturated to out = 0.9 V at 1.425 V
XPup out gup ps ps sg13_lv_pmos w=8u l=0.13u ng=2 m=1         ; source switch, well on ps; small drain: its junction leaks into out at 125 C
XPud vd gud ps ps sg13_lv_pmos w=8u l=0.13u ng=2 m=1          ; dummy source switch, as XPup
* ---------- replica: a quarter of the main path, always on ----------
XNr0 nr r0 vssa vssa sg13_lv_nmos w=2u l=2u ng=2 m=1          ; quarter of XNm0 (two of its eight fingers)
XNr1 nr r1 vssa vssa sg13_lv_nmos w=2u l=2u ng=2 m=2          ; quarter of XNm1
XNr2 nr r2 vssa vssa sg13_lv_nmos w=2u l=2u ng=2 m=4          ; quarter of XNm2
XNr3 nr r3 vssa vssa sg13_lv_nmos w=2u l=2u ng=2 m=8          ; quarter of XNm3
XNrs vrep vdda nr vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1     ; quarter of XNdn, on
XPr pr vbp vdda vdda sg13_lv_pmos w=64u l=0.5u ng=16 m=1      ; quarter of XPm
XPrs vrep vssa pr pr sg13_lv_pmos w=2u l=0.13u ng=1 m=1       ; quarter of XPup (half a finger pair), well on pr, on
XCc vbpz vrep cap_cmim w=14u l=14u                            ; ~0.3 pF Miller: A1 dominant, XPr's gm/C(vrep) beyond
XRz vbp vbpz vssa rppd w=0.5u l=10u                           ; ~5 kohm nulling resistor: the Miller zero moves to the left half plane (codes 1-3)
* ---------- amplifier bias ----------
XNb vpc vbn vssa vssa sg13_lv_nmos w=2u l=2u ng=2 m=1         ; 12 uA (quarter unit) for the PMOS bias
XRb vpf vpc vssa rppd w=0.5u l=24u                            ; ~12.5 kohm x 12 uA: cascode gate 0.15 V below vpf
XPb vpf vpf vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1         ; bias diode of the folded sources
XPt vbt vpf vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1         ; 12 uA into the tails' diode
XNtd vbt vbt vssa vssa sg13_lv_nmos w=8u l=1u ng=2 m=1        ; tails' diode at low density: tails saturate at ~0.1 V
* ---------- A1: replica amplifier, in+ vrep, in- out, output vbp ----------
XA1t a1s vbt vssa vssa sg13_lv_nmos w=8u l=1u ng=2 m=1        ; tail 12 uA
XA1p a1f1 vrep a1s vssa sg13_lv_nmos w=10u l=1u ng=2 m=1      ; input +: weak inversion, Vgs ~0.25 V: works down to 0.35 V
XA1n a1f2 out a1s vssa sg13_lv_nmos w=10u l=1u ng=2 m=1       ; input -
XA1s1 a1f1 vpf vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1      ; folded source 12 uA: holds a1f1 ~0.2 V below vdda, inputs up to 1.15 V
XA1s2 a1f2 vpf vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1      ; folded source
XA1c1 a1x vpc a1f1 vdda sg13_lv_pmos w=4u l=0.5u ng=1 m=1     ; cascode: 6 uA at balance
XA1c2 vbp vpc a1f2 vdda sg13_lv_pmos w=4u l=0.5u ng=1 m=1     ; cascode to the output
XA1m1 a1x a1x vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1       ; output mirror diode
XA1m2 vbp a1x vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1       ; output mirror
* ---------- A2: dummy buffer, class AB (vd must take the whole pump current during one-sided pulses) ----------
* folded cascode (in+ = vd, in- = out) into a Monticelli class-AB stage: the floating pair XA2fp/XA2fn
* sets the output devices' standing current from the stacks XA2b*, each output can swing ~1 mA.
XA2t a2s vbt vssa vssa sg13_lv_nmos w=8u l=1u ng=2 m=1        ; tail 12 uA
XA2p a2f1 vd a2s vssa sg13_lv_nmos w=10u l=1u ng=2 m=1        ; input + (vd: the output stage inverts)
XA2n a2f2 out a2s vssa sg13_lv_nmos w=10u l=1u ng=2 m=1       ; input - (out)
XA2s1 a2f1 vpf vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1      ; folded source 12 uA
XA2s2 a2f2 vpf vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1      ; folded source
XA2c1 a2x vpc a2f1 vdda sg13_lv_pmos w=4u l=0.5u ng=1 m=1     ; cascode
XA2c2 a2gp vpc a2f2 vdda sg13_lv_pmos w=4u l=0.5u ng=1 m=1    ; cascode into the class-AB branch
XA2m1 a2x a2x vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1       ; mirror diode
XA2m2 a2gn a2x vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1      ; mirror output, bottom of the class-AB branch
XA2fp a2gn vbap a2gp vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1   ; floating PMOS (~3 uA): holds a2gp one stack below vdda
XA2fn a2gp vban a2gn vssa sg13_lv_nmos w=1u l=0.5u ng=1 m=1   ; floating NMOS (~3 uA): holds a2gn one stack above vssa
XA2op vd a2gp vdda vdda sg13_lv_pmos w=16u l=0.3u ng=4 m=1    ; output source: ~25 uA standing, > 0.5 mA at full drive
XA2on vd a2gn vssa vssa sg13_lv_nmos w=6u l=0.3u ng=2 m=1     ; output sink: ~25 uA standing, > 0.5 mA at full drive
XA2bp1 a2q a2q vdda vdda sg13_lv_pmos w=8u l=0.3u ng=2 m=1    ; stack P: half of XA2op at 12 uA
XA2bp2 vbap vbap a2q vdda sg13_lv_pmos w=8u l=0.5u ng=2 m=1   ; stack P: 4 x XA2fp at 12 uA
XA2bpi vbap vbn vssa vssa sg13_lv_nmos w=2u l=2u ng=2 m=1     ; 12 uA through stack P (quarter unit)
XA2bni vban vpf vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1     ; 12 uA through stack N
XA2bn2 vban vban a2r vssa sg13_lv_nmos w=4u l=0.5u ng=1 m=1   ; stack N: 4 x XA2fn at 12 uA
XA2bn1 a2r a2r vssa vssa sg13_lv_nmos w=3u l=0.3u ng=1 m=1    ; stack N: half of XA2on at 12 uA
XA2cp a2gp vd cap_cmim w=10u l=10u                            ; ~0.15 pF Miller, source side
XA2cn a2gn vd cap_cmim w=10u l=10u                            ; ~0.15 pF Miller, sink side
XCd vd vssa cap_cmim w=26u l=26u                              ; ~1 pF on vd: a 100 ps one-sided pulse moves it < 40 mV
* ---------- up/dn level shifters (vddd logic -> vdda) and switch drivers ----------
XLu1 ubh up nu1 vssa sg13_lv_nmos w=3u l=0.13u ng=1 m=1      ; up high pulls ubh low (the fast edge)
XLu2 uh upb vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 m=1      ; upb high pulls uh low
XLu3 ubh uh vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1    ; cross-coupled load
XLu4 uh ubh vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1    ; cross-coupled load
XLd1 dbh dn nd1 vssa sg13_lv_nmos w=3u l=0.13u ng=1 m=1      ; as XLu1 (dn)
XLd2 dh dnb vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 m=1      ; as XLu2
XLd3 dbh dh vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1    ; as XLu3
XLd4 dh dbh vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1    ; as XLu4
XLu5 nu1 en vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 m=1      ; en low: up cannot set the shifter (wide: adds little delay)
XLu6 uh enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; en low: uh low, ubh high: source switch off whatever up does
XLd5 nd1 en vssa vssa sg13_lv_nmos w=6u l=0.13u ng=2 m=1      ; as XLu5 (dn), same stack as the up side
XLd6 dh enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ; as XLu6: sink switch off while en is low
* each of the four switch gates: shifter node -> small inverter -> middle stage -> driver. The middle
* stage is an always-on pass gate on the up side and an inverter on the dn side (the dn side needs
* one more inversion); the shifter nodes and the drivers see the same loads on both sides.
XUa1p ua1 ubh vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1     ; up: ubh falls -> ua1 rises
XUa1n ua1 ubh vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   ;   small inverter: light load on the shifter node
XUaTn ua2 vdda ua1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   ;   pass gate, sized for the delay of the dn side's middle inverter
XUaTp ua2 vssa ua1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1     ;   pass gate PMOS half
XUa3p gup ua2 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 m=1     ;   driver of the 8u PMOS switch; wide PMOS: a fast off edge at low codes
XUa3n gup ua2 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1     ;   driver pull-down
XUb1p ub1 uh vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1      ; up dummy: uh -> gud (low while up is low), as the up path
XUb1n ub1 uh vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    ;   as XUa1n
XUbTn ub2 vdda ub1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     ;   as XUaTn
XUbTp ub2 vssa ub1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1     ;   as XUaTp
XUb3p gud ub2 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 m=1     ;   as XUa3p
XUb3n gud ub2 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1     ;   as XUa3n
XDa1p da1 dbh vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1     ; dn: dbh falls -> da1 rises
XDa1n da1 dbh vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   ;   small inverter, as XUa1
XDa2p da2 da1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1     ;   middle inverter in place of the pass gate
XDa2n da2 da1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ;   middle inverter pull-down (da2 falls: the on edge)
XDa3p gdn da2 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 m=1     ;   driver of the 8u NMOS switch: gdn rises, switch on; wide PMOS
XDa3n gdn da2 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1     ;   driver pull-down
XDb1p db1 dh vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1      ; dn dummy: dh -> gdd (high while dn is low), as the dn path
XDb1n db1 dh vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    ;   as XDa1n
XDb2p db2 db1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1     ;   as XDa2p
XDb2n db2 db1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   ;   as XDa2n
XDb3p gdd db2 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 m=1     ;   as XDa3p
XDb3n gdd db2 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1     ;   as XDa3n
.ends cp
