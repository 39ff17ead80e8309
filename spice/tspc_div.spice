* tspc_div: programmable TSPC counter, divides clk by n+4 (n = n2 n1 n0 = 0..4; 101..111 divide by 8).
*
* Five true-single-phase-clock flip-flops form a shift register Q1..Q5 (Q(i+1) <= Q(i)); the first
* stage takes D1 = NAND of the taps that the code enables:
*     /4: Q2   /5: Q2 Q3   /6: Q2 Q3 Q4   /7: Q3 Q4   /8: Q3 Q4 Q5
* A NAND of taps i..j gives a twisted ring of period i+j. For each of these five tap sets every one of
* the 32 power-up states falls into the one main cycle within a few clocks, and Q1 has a single rising
* edge per cycle, so the counter needs no reset and cannot lock in a wrong cycle.
* out is Q1 through three inverters: its rising edge is one flip-flop delay after a clk rising edge,
* the same for every code. The taps' gate is an OAI: dis_i high forces tap i true (tap unused).
* The code decoder is static and sits outside the timing path.
* 1.2 V domain: vddd/vssd. Devices: sg13_lv_nmos / sg13_lv_pmos only: 97 (5 x 11 in the flip-flops,
* 20 in the decoder, 16 in the tap gate, 6 at the output).

* Positive-edge TSPC flip-flop (Yuan-Svensson, 9 devices) with a static output inverter.
* qb = not D sampled at the clk rising edge (dynamic while clk is low); q = D (static, drives the loads).
.subckt tspc_div_dff vddd vssd d clk qb q
* stage 1: p-latch, x = not d while clk is low
XP1 n1 d vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1   ; 2x nmos: two pmos in series must charge x in ~40 ps
XP2 x clk n1 vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1    ; series partner of XP1, small clk load
XN1 x d vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; single nmos, near minimum
* stage 2: precharged at clk low, evaluates y = not x at clk high
XP3 y clk vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; precharge has the whole clk-low half (>= 380 ps)
XN2 y x n2 vssd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       ; 2-stack discharge of y must beat x's change after the edge
XN3 n2 clk vssd vssd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; same as XN2 (stack)
* stage 3: n-latch, qb = not y while clk is high, holds while clk is low
XP4 qb y vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1    ; pulls qb up against two inverter gates
XN4 qb clk n3 vssd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    ; 2-stack pull-down, as strong as XP4
XN5 n3 y vssd vssd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1    ; same as XN4 (stack)
* output inverter: buffers the dynamic qb from the next stage and the tap gate
XP6 q qb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1    ; drives one stage-1 input plus one tap gate input
XN6 q qb vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; P/N ~1.7 for equal edges
.ends tspc_div_dff

.subckt tspc_div vddd vssd clk n2 n1 n0 out
* --- code decoder (static, settles once per code change) ---
* en2 = not (n2 or n1.n0): tap Q2 used for codes 0,1,2
XDPa en2 n2 pa vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1     ; AOI21 pull-up: n2 in series with (n1 | n0); static, minimum-ish
XDPb pa n1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; AOI21 pull-up, parallel pair
XDPc pa n0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; AOI21 pull-up, parallel pair
XDNa en2 n2 vssd vssd sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ; AOI21 pull-down, minimum
XDNb en2 n1 na vssd sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1    ; AOI21 n1.n0 branch, minimum
XDNc na n0 vssd vssd sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; AOI21 n1.n0 branch, minimum
XDPd dis2 en2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; inverter, minimum
XDNd dis2 en2 vssd vssd sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; inverter, minimum
* dis3 = not (n2 or n1 or n0): tap Q3 unused only for code 0
XDPe pb n2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; NOR3, minimum: static
XDPf pc n1 pb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1      ; NOR3
XDPg dis3 n0 pc vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; NOR3
XDNe dis3 n2 vssd vssd sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3
XDNf dis3 n1 vssd vssd sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3
XDNg dis3 n0 vssd vssd sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3
* dis4 = not (n2 or n1): tap Q4 used for codes 2,3,4..7
XDPh pd n2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; NOR2, minimum: static
XDPi dis4 n1 pd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; NOR2
XDNh dis4 n2 vssd vssd sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2
XDNi dis4 n1 vssd vssd sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2
* dis5 = not n2: tap Q5 used for codes 4..7
XDPj dis5 n2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; inverter, minimum
XDNj dis5 n2 vssd vssd sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; inverter, minimum

* --- tap gate: d1 = not ((q2+dis2)(q3+dis3)(q4+dis4)(q5+dis5)) (OAI 4x2) ---
* pull-down: four series groups; the taps (late) sit nearest the output
XGN2 d1 q2 g1 vssd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1      ; 4-stack: 2x a single nmos to keep the fall ~50 ps
XGN2d d1 dis2 g1 vssd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1   ; parallel force for an unused tap
XGN3 g1 q3 g2 vssd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1      ; 4-stack, as XGN2
XGN3d g1 dis3 g2 vssd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1   ; as XGN2d
XGN4 g2 q4 g3 vssd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1      ; 4-stack, as XGN2
XGN4d g2 dis4 g3 vssd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1   ; as XGN2d
XGN5 g3 q5 vssd vssd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1    ; 4-stack, as XGN2
XGN5d g3 dis5 vssd vssd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; as XGN2d
* pull-up: four parallel branches, each tap in series with its force
XGP2 h2 q2 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1    ; 2-stack branch, one stage-1 input load
XGP2d d1 dis2 h2 vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; series force
XGP3 h3 q3 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1    ; as XGP2
XGP3d d1 dis3 h3 vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; as XGP2d
XGP4 h4 q4 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1    ; as XGP2
XGP4d d1 dis4 h4 vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; as XGP2d
XGP5 h5 q5 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1    ; as XGP2
XGP5d d1 dis5 h5 vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; as XGP2d

* --- shift register ---
XF1 vddd vssd d1 clk qb1 q1 tspc_div_dff
XF2 vddd vssd q1 clk qb2 q2 tspc_div_dff
XF3 vddd vssd q2 clk qb3 q3 tspc_div_dff
XF4 vddd vssd q3 clk qb4 q4 tspc_div_dff
XF5 vddd vssd q4 clk qb5 q5 tspc_div_dff

* --- output: Q1 through three inverters (1x, 2x, 5x), so the port load does not slow the shift path and
*     the detector's fb input sees an edge as sharp as its ref input's (one 1x inverter gave a 100 ps
*     20-80 % edge through the 80 um wire, which the detector's threshold turned into a phase offset)
XOP ob1 qb1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1     ; 1x: the only load on the dynamic qb1
XON ob1 qb1 vssd vssd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1   ; P/N ~1.7
XOP2 ob2 ob1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1    ; 2x: fan-out of about 2.5
XON2 ob2 ob1 vssd vssd sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  ; P/N ~1.7
XOP3 out ob2 vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2 m=1    ; 5x: ~30 ps edges into the detector's fb input, its 80 um wire and the logic
XON3 out ob2 vssd vssd sg13_lv_nmos w=3u l=0.13u ng=2 m=1    ; P/N ~1.7
.ends tspc_div
