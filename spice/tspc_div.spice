*-----------------------------------------------------------------------------------------------
* tspc_div.spice  TSPC programmable counter, clk over 4 to 8
*-----------------------------------------------------------------------------------------------
* Five flip-flops shift Q1..Q5, and Q1 takes the NAND of the taps that n enables (/4: Q2, /5: Q2 Q3,
* /6: Q2 Q3 Q4, /7: Q3 Q4, /8: Q3 Q4 Q5; 101 to 111 divide by 8). A NAND of taps i..j is a twisted
* ring of period i+j, and each of the 32 power-up states falls into its one cycle, which has a single
* rising edge of Q1. The counter therefore runs without a reset.
* restart (active high, synchronous) discharges the first flip-flop's evaluation node, so Q1 and out
* are held low and zeros shift down to Q5. From that state the first clk edge after the release sets
* Q1, and out rises one clk-to-out delay after it for every code.
* Note that restart is asynchronous to clk: a release inside the 50 ps evaluation just after a clk
* edge can leave that edge's Q1 undecided, which moves the first out edge by one clk period.

* Positive-edge TSPC flip-flop (Yuan-Svensson) with a static output inverter: qb = not d at the clk
* rising edge, q = d.
.subckt tspc_div_dff vddd vssd d clk qb q

* stage 1: p-latch, x = not d while clk is low
XP1   n1    d     vddd  vddd  sg13_lv_pmos w=0.5u l=0.13u ng=1   ; 2x the nmos: two pmos in series charge x in 40 ps
XP2   x     clk   n1    vddd  sg13_lv_pmos w=0.5u l=0.13u ng=1   ; series partner of XP1, small clk load
XN1   x     d     vssd  vssd  sg13_lv_nmos w=0.3u l=0.13u ng=1   ; single nmos, near minimum

* stage 2: precharged at clk low, y = not x at clk high
XP3   y     clk   vddd  vddd  sg13_lv_pmos w=0.4u l=0.13u ng=1   ; precharge has the whole clk-low half (380 ps or more)
XN2   y     x     n2    vssd  sg13_lv_nmos w=0.5u l=0.13u ng=1   ; stacked discharge of y beats x's change after the edge
XN3   n2    clk   vssd  vssd  sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XN2

* stage 3: n-latch, qb = not y while clk is high
XP4   qb    y     vddd  vddd  sg13_lv_pmos w=0.6u l=0.13u ng=1   ; pulls qb up against two inverter gates
XN4   qb    clk   n3    vssd  sg13_lv_nmos w=0.5u l=0.13u ng=1   ; stacked pull-down, as strong as XP4
XN5   n3    y     vssd  vssd  sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XN4

* output inverter
XP6   q     qb    vddd  vddd  sg13_lv_pmos w=0.5u l=0.13u ng=1   ; one stage-1 input and one tap gate input
XN6   q     qb    vssd  vssd  sg13_lv_nmos w=0.3u l=0.13u ng=1   ; P/N 1.7 for equal edges

.ends tspc_div_dff

* The same flip-flop with restart: a third discharge path of y, so q is held at 0 from the first clk
* edge with restart high. Sizes as in tspc_div_dff.
.subckt tspc_div_dff_restart vddd vssd d clk restart qb q

* stage 1
XP1   n1    d       vddd  vddd  sg13_lv_pmos w=0.5u l=0.13u ng=1
XP2   x     clk     n1    vddd  sg13_lv_pmos w=0.5u l=0.13u ng=1
XN1   x     d       vssd  vssd  sg13_lv_nmos w=0.3u l=0.13u ng=1

* stage 2 and its restart path
XP3   y     clk     vddd  vddd  sg13_lv_pmos w=0.4u l=0.13u ng=1
XN2   y     x       n2    vssd  sg13_lv_nmos w=0.5u l=0.13u ng=1
XN3   n2    clk     vssd  vssd  sg13_lv_nmos w=0.5u l=0.13u ng=1
XNR   y     restart n2    vssd  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; beside XN2: as fast, through the clocked foot

* stage 3
XP4   qb    y       vddd  vddd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XN4   qb    clk     n3    vssd  sg13_lv_nmos w=0.5u l=0.13u ng=1
XN5   n3    y       vssd  vssd  sg13_lv_nmos w=0.5u l=0.13u ng=1

* output inverter
XP6   q     qb      vddd  vddd  sg13_lv_pmos w=0.5u l=0.13u ng=1
XN6   q     qb      vssd  vssd  sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends tspc_div_dff_restart

.subckt tspc_div_restart vddd vssd clk n2 n1 n0 restart out

* code decoder
* Static, settled once per code change and outside the timing path. en2 = not (n2 or n1.n0) uses
* tap Q2 (codes 0 to 2); dis3 = not (n2 or n1 or n0) leaves out Q3 (code 0 only); dis4 = not (n2
* or n1) leaves out Q4; dis5 = not n2 leaves out Q5.
XDPa  en2   n2    pa    vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; AOI21 pull-up, n2 in series with (n1 | n0), near minimum
XDPb  pa    n1    vddd  vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; AOI21 pull-up, parallel pair
XDPc  pa    n0    vddd  vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; AOI21 pull-up, parallel pair
XDNa  en2   n2    vssd  vssd  sg13_lv_nmos w=0.15u l=0.13u ng=1  ; AOI21 pull-down, minimum
XDNb  en2   n1    na    vssd  sg13_lv_nmos w=0.15u l=0.13u ng=1  ; AOI21 n1.n0 branch, minimum
XDNc  na    n0    vssd  vssd  sg13_lv_nmos w=0.15u l=0.13u ng=1  ; AOI21 n1.n0 branch, minimum
XDPd  dis2  en2   vddd  vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; inverter, minimum
XDNd  dis2  en2   vssd  vssd  sg13_lv_nmos w=0.15u l=0.13u ng=1  ; inverter, minimum
XDPe  pb    n2    vddd  vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; NOR3, minimum
XDPf  pc    n1    pb    vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; NOR3
XDPg  dis3  n0    pc    vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; NOR3
XDNe  dis3  n2    vssd  vssd  sg13_lv_nmos w=0.15u l=0.13u ng=1  ; NOR3
XDNf  dis3  n1    vssd  vssd  sg13_lv_nmos w=0.15u l=0.13u ng=1  ; NOR3
XDNg  dis3  n0    vssd  vssd  sg13_lv_nmos w=0.15u l=0.13u ng=1  ; NOR3
XDPh  pd    n2    vddd  vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; NOR2, minimum
XDPi  dis4  n1    pd    vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; NOR2
XDNh  dis4  n2    vssd  vssd  sg13_lv_nmos w=0.15u l=0.13u ng=1  ; NOR2
XDNi  dis4  n1    vssd  vssd  sg13_lv_nmos w=0.15u l=0.13u ng=1  ; NOR2
XDPj  dis5  n2    vddd  vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; inverter, minimum
XDNj  dis5  n2    vssd  vssd  sg13_lv_nmos w=0.15u l=0.13u ng=1  ; inverter, minimum

* tap gate
* OAI 4x2, d1 = not ((q2 + dis2)(q3 + dis3)(q4 + dis4)(q5 + dis5)): a forcing input high takes its
* tap out. The late taps sit nearest the output in the pull-down stack.
XGN2  d1    q2    g1    vssd  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; 4-stack: 2x a single nmos keeps the fall near 50 ps
XGN2d d1    dis2  g1    vssd  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; parallel force of an unused tap
XGN3  g1    q3    g2    vssd  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; as XGN2
XGN3d g1    dis3  g2    vssd  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; as XGN2d
XGN4  g2    q4    g3    vssd  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; as XGN2
XGN4d g2    dis4  g3    vssd  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; as XGN2d
XGN5  g3    q5    vssd  vssd  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; as XGN2
XGN5d g3    dis5  vssd  vssd  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; as XGN2d
XGP2  h2    q2    vddd  vddd  sg13_lv_pmos w=0.4u  l=0.13u ng=1  ; 2-stack branch, one stage-1 input load
XGP2d d1    dis2  h2    vddd  sg13_lv_pmos w=0.4u  l=0.13u ng=1  ; series force
XGP3  h3    q3    vddd  vddd  sg13_lv_pmos w=0.4u  l=0.13u ng=1  ; as XGP2
XGP3d d1    dis3  h3    vddd  sg13_lv_pmos w=0.4u  l=0.13u ng=1  ; as XGP2d
XGP4  h4    q4    vddd  vddd  sg13_lv_pmos w=0.4u  l=0.13u ng=1  ; as XGP2
XGP4d d1    dis4  h4    vddd  sg13_lv_pmos w=0.4u  l=0.13u ng=1  ; as XGP2d
XGP5  h5    q5    vddd  vddd  sg13_lv_pmos w=0.4u  l=0.13u ng=1  ; as XGP2
XGP5d d1    dis5  h5    vddd  sg13_lv_pmos w=0.4u  l=0.13u ng=1  ; as XGP2d

* shift register
XF1   vddd  vssd  d1    clk   restart  qb1  q1  tspc_div_dff_restart
XF2   vddd  vssd  q1    clk   qb2      q2       tspc_div_dff
XF3   vddd  vssd  q2    clk   qb3      q3       tspc_div_dff
XF4   vddd  vssd  q3    clk   qb4      q4       tspc_div_dff
XF5   vddd  vssd  q4    clk   qb5      q5       tspc_div_dff

* output buffer
* Q1 leaves through three inverters (1x, 2x, 5x), so the port load does not slow the shift path and
* fb reaches the detector with an edge as sharp as ref's: one 1x inverter gave a 100 ps 20-80 % edge
* through the 80 um wire, which the detector's threshold turned into a phase offset.
XOP   ob1   qb1   vddd  vddd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; 1x, the only load on the dynamic qb1
XON   ob1   qb1   vssd  vssd  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; P/N 1.7
XOP2  ob2   ob1   vddd  vddd  sg13_lv_pmos w=2u    l=0.13u ng=1  ; 2x, fan-out of about 2.5
XON2  ob2   ob1   vssd  vssd  sg13_lv_nmos w=1.2u  l=0.13u ng=1  ; P/N 1.7
XOP3  out   ob2   vddd  vddd  sg13_lv_pmos w=5u    l=0.13u ng=2  ; 5x, 30 ps edges into the detector, its 80 um wire and the logic
XON3  out   ob2   vssd  vssd  sg13_lv_nmos w=3u    l=0.13u ng=2  ; P/N 1.7

.ends tspc_div_restart

* The counter with restart tied off, as the divider chain's benches place it.
.subckt tspc_div vddd vssd clk n2 n1 n0 out
XCNT  vddd  vssd  clk   n2    n1    n0    vssd  out   tspc_div_restart
.ends tspc_div
