# Powcal datasheet (first cut, schematic)

Every figure on this page is from the schematic (no layout is drawn yet), simulated by ngspice 45 with
the kit's models at the corner named: typ (tt, 27 °C, 1.5 / 1.2 V), slow (ss, 125 °C, 1.425 / 1.14 V,
res, cap and hbt wcs), fast (ff, −40 °C, 1.575 / 1.26 V, bcs). Each table names the bench deck that
made it; `make benches` reruns every block bench (`benches/blockbench.py`, figures in
`build/benches/figures.md`), and the loop's figures come from `make lock`
(`signoff sim signoff/powcal.toml loop --corner typ`). Noise is not simulated yet: no figure here is a
random jitter.

## The whole loop at 3.2 GHz (schematic)

`make lock` (`signoff sim signoff/powcal.toml loop --corner typ`, benches/pll.py): the ring's sweep picks
the band and vctrl for 3.2 GHz; up to three open-loop runs of the whole core (pump off, 32 ns each) trim
the starting vctrl to within 200 ppm of 3.2 GHz, since the ring in the core is loaded by the real dividers
and buffer; then the whole transistor loop (powcal_core: bias, ring, two div2, cml2cmos, counter /8,
detector, pump code 8, filter, output buffer into 50 fF a side; codes as static bench inputs, preset
low) runs 800 ns from that vctrl on every filter node with the reference edge 1 ns after the divider's.

| figure | typ |
|---|---|
| phase error, largest of the last 20 cycles | 75.3 ps (500 ns run: not settled) |
| settled within 50 ps after | 390 ns |
| phase error at the last cycle | 33.9 ps, falling about 5 ps every 30 ns |
| frequency error, last 20 cycles | -227 ppm |
| power, both supplies, last 200 ns | 9.98 mW |
| run | 500 ns from band 4, vctrl trimmed to 16 ppm, reference 1 ns before the divider's; benches/pll.py's loop code at typ, outside the sign-off; the bench itself runs 800 ns |

Phase error = reference edge minus divider edge at the detector's inputs, at vdig/2. Power = mean
power from both supplies over the last 200 ns. No noise is simulated: nothing here is a random jitter.

At slow and fast the loop's operating point fails in ngspice (NaN in the npn13G2 self-heating network);
the `lock` row stands in `signoff/pending` there.

### Behavioural loop and the swaps (`make behav`, benches/behav.py, typ)

The behavioural views are fitted at the corner from the ring's sweep (third-order polynomial per band
about vmid, fmin, fmax, Cin; model/ringfit.py) and the pump's bench (source and sink lines about
0.75 V, output resistances, the output current's 10-90 % rise time, 67 ps; model/cpfit.py). Each step
starts like the transistor loop (band 4, trimmed vctrl, 1 ns phase error) and runs 800 ns:

| step | blocks on transistors | phase error, last 20 cycles | settled within 50 ps after | run |
|---|---|---|---|---|
| 1 | detector, filter, bias (behavioural ring, dividers, pump) | 8.5 ps | 160 ns | `make behav`, final blocks |
| 2 | + pump | 6.4 ps | 80 ns | `make behav`, final blocks |
| 3 | + dividers | 34.9 ps | 90 ns | an earlier `make behav`, before the ring's re-sizing and the counter's output buffer (the final run was stopped for time) |
| 4 | + ring: the whole transistor loop | see above | | `make lock` |

Step 2 is the settling run that stands in if a transistor run ever takes over 30 minutes a corner.
The larger error of step 3 appears with the transistor dividers; its cause is not shown yet.

## ring: three-stage npn13G2 CML ring oscillator with 16 switched-varactor bands

Cell `spice/ring.spice`, ports `vdda vssa vctrl b3 b2 b1 b0 vb outp outn`. All figures below are from the
transistor schematic (no layout), bench `benches/ring_tune.sp` (all 16 codes: the `blocks` bench), at the
corner named beside each table; bias from an ideal 50 uA into the bench's diode (w=2u l=1u).

### Topology
- **Core**: three differential npn13G2 pairs (Nx=1), rppd loads 417 ohm (w=2u l=2.95u), NMOS tails
  0.72 mA each (w=28.8u l=1u, mirrored 14.4:1 from vb). IR drop 0.3 V, so the outputs' common mode is
  vdda - 0.15 V. Stage 2 is the tap (outp/outn); stages 0 and 1 carry an 89-93 fF MIM replica of the tap's load (the first div2, the output buffer and their wires).
- **Band units** (15, graded, unit k on stage (k-1) mod 3):
  fixed step = MIM - NMOS switch (l=0.13u, 0 V DC, rhigh to vssa) - MIM across the stage's two outputs;
  Kvco step = one lv NMOS varactor (rfmode=1, l=0.5u) between the two outputs, each terminal through a
  coupling MIM (13 um2 per um of width); gate biased through rhigh from the unit's enable m_k, channel
  from vctrl through rhigh. On: m_k = the stage's rail; off: m_k = 0 V, the channel never inverts.
- **Base** (band 0): 24 fF MIM per node and one always-on varactor (2.19 um) per stage.
- **Gate rails**: rhigh divider 0.98 / 1.21 / 1.44 V (stage 0 / 1 / 2), ~5 uA, 0.2 pF MIM each. The three
  stages' C-V steps fall near 0.62 / 0.83 / 1.03 V of vctrl, which spreads Kvco over 0.6-1.1 V.
- **Decoder** (static, no 1.2 V supply in the cell; b[3:0] only drive NMOS gates): binary current DAC
  (switch + vb-mirrored sources, 2h/4h/8h/16h, h ~0.27 uA) -> code mirror -> 15 current comparators
  against (2k-1) h -> inverter from the stage's rail -> m_k.
- Kvco is positive (higher vctrl, higher f). vctrl draws no DC current (junction and gate leakage only).

### Typical, all 16 bands (tt, 27 C, 1.5 V; benches/ring_tune.sp on the real div2 and buffer load, ideal 50 uA bias)
| band | f(0.3) | f(0.75) | f(1.2) GHz | Kvco@0.75 MHz/V | C@0.75 fF | Idd mA |
|---|---|---|---|---|---|---|
| 0 | 3.681 | 3.828 | 4.043 | 503 | 1246 | 2.293 |
| 1 | 3.518 | 3.668 | 3.877 | 483 | 1288 | 2.305 |
| 2 | 3.353 | 3.500 | 3.713 | 512 | 1300 | 2.314 |
| 3 | 3.193 | 3.332 | 3.554 | 498 | 1324 | 2.322 |
| 4 | 3.027 | 3.171 | 3.386 | 484 | 1328 | 2.329 |
| 5 | 2.853 | 3.002 | 3.209 | 537 | 1264 | 2.339 |
| 6 | 2.704 | 2.834 | 3.065 | 482 | 1327 | 2.342 |
| 7 | 2.536 | 2.673 | 2.895 | 496 | 1294 | 2.348 |
| 8 | 2.362 | 2.506 | 2.718 | 530 | 1270 | 2.356 |
| 9 | 2.218 | 2.337 | 2.583 | 454 | 1328 | 2.357 |
| 10 | 2.050 | 2.177 | 2.410 | 503 | 1365 | 2.361 |
| 11 | 1.878 | 2.010 | 2.237 | 499 | 1340 | 2.367 |
| 12 | 1.746 | 1.851 | 2.116 | 438 | 1376 | 2.365 |
| 13 | 1.586 | 1.682 | 1.955 | 546 | 1465 | 2.366 |
| 14 | 1.417 | 1.523 | 1.776 | 504 | 1393 | 2.371 |
| 15 | 1.273 | 1.351 | 1.580 | 423 | 1459 | 2.369 |
- Steps at vmid (MHz, 0->1 ... 14->15): 160 168 168 160 169 168 161 167 168 161 166 159 170 158 172 (all <= 175).
- Overlap of adjacent bands (%): 54 54 56 54 51 60 53 51 62 53 52 66 57 53 53 (all > 40).
- Kvco at the five points (lock voltage in the band whose vmid frequency is nearest):
  1.6 GHz band 14 at 0.892 V: 583; 2.0 GHz band 11 at 0.728 V: 488; 2.4 GHz band 9 at 0.873 V: 580;
  2.8 GHz band 6 at 0.680 V: 513; 3.2 GHz band 4 at 0.810 V: 519 MHz/V (0.98-1.17 x 500).
- vctrl capacitance at vmid: 1.25-1.47 pF. This is up from 1.04-1.20 pF, because there is 25 % more varactor and coupling MIM.
- Supply: 2.29-2.37 mA typ; 2.45 mA at fast, band 15 (the bench's fixed 50 uA, as before).
- Output: common mode 1.342 V, single-ended swing 151 mV (band 0) to 167 mV (band 15), typ.
- Simulation cost: the ring alone, 100 ns at 6.25 ps max step, vctrl at vmid, ~3.2-3.5 GHz band (a speed deck not kept): 66 s user CPU.

### Range at the corners (codes 0 and 15; benches/ring_tune.sp, ideal 50 uA bias), f at vctrl 0.3 / 0.75 / 1.2 V, GHz
| corner | band 0 | band 15 | Kvco@vmid b0 / b15 MHz/V | Idd b0 / b15 mA |
|---|---|---|---|---|
| typ  | 3.681 / 3.828 / 4.043 | 1.273 / 1.351 / 1.580 | 503 / 423 | 2.293 / 2.369 |
| slow | 3.056 / 3.181 / 3.332 | 1.063 / 1.138 / 1.329 | 417 / 368 | 2.211 / 2.283 |
| fast | 4.492 / 4.664 / 4.960 | 1.558 / 1.632 / 1.903 | 669 / 539 | 2.368 / 2.453 |
Met at all three corners: slow fmax 3.332 >= 3.2 GHz (+4.1 %), fast fmin 1.558 <= 1.6 GHz (-2.6 %).
Speed against typ: slow 0.824 (band 0, 1.2 V), fast 1.224 (band 15, 0.3 V). The spread itself is unchanged.

The band plan spans 3:1 at typ because the ring's speed moves by 0.82 (slow) and 1.22 (fast): rppd and
MIM each move 10 % the same way at a corner. Its steps (158-172 MHz) are above the plan's 140 MHz: a
budget traded for the range rows; the band search's window grows by half the difference (about 15 MHz).
The decoder (DC sweep of all 16 codes) gives the right thermometer at typ, slow and fast (no mismatch).

### Simulation cost
The ring alone, 100 ns at a 6.25 ps maximum step at vmid near 3.2 GHz, one thread: about 60-66 s of CPU
(a speed deck run while sizing, not kept). The static decoder is about a third of that.
Device count: 109 MOS (76 NMOS of which 18 varactors, 33 PMOS), 6 npn13G2, 61 resistors (6 rppd,
55 rhigh), 79 MIM (~3000 um2 of MIM).

### Plots
`docs/tuning_typ.png`: the 16 tuning curves at typical (generated by docs/plots.py from a `make lock` run).

### Open
- vctrl capacitance 1.25-1.47 pF against a planned 0.2-0.7 pF: the filter's C3 and the model's margin
  must take it (smaller channel-side coupling MIMs cut it at the cost of Kvco per um of varactor).
- Single-ended swing ~0.16 V (RC-limited at these speeds), not 0.3 V; common mode 1.34 V as planned.
- The fast-corner margin at the low end is 2.6 % (1.558 GHz); the corners were run with an ideal 50 uA
  bias, not the bias cell's 1/R current, and without mismatch; only bands 0 and 15 at the corners.
- Kvco at vmid falls to 368 MHz/V (slow, band 15) and rises to 669 MHz/V (fast, band 0).
- Decoder margins: the top comparator decides on 29 h against 28 h / 30 h (3.5 %), checked without
  mismatch only.
- Supply at the fast corner, band 15: 2.45 mA (> 2.4 mA) with the bench's fixed 50 uA bias.

## div2 (CML divide-by-2) and cml2cmos (CML to 1.2 V CMOS)

Files: `spice/div2.spice`, `spice/cml2cmos.spice`; benches `benches/div_chain.sp` (the chain
div2 -> div2 -> cml2cmos -> TSPC clock-input stand-in, driven by a ring stand-in) and
`benches/div_cin.sp` (small-signal input capacitance). Every figure below is from the schematic,
run by the named bench at the named corner (typ: tt 27 C 1.5/1.2 V; slow: ss 125 C 1.425/1.14 V,
res/cap/hbt wcs; fast: ff -40 C 1.575/1.26 V, bcs).

### div2

`.subckt div2 vdda vssa vb inp inn outp outn mt=8 mk=3`

Master-slave CML latch pair. Each latch: npn13G2 data pair and npn13G2 regeneration pair (Nx=1)
over an NMOS clock pair (sg13_lv_nmos 24u/0.13u, ng=12) and one NMOS tail (l=1u, w=2u per 50 uA,
m=mt, mirrored from vb); rppd loads to vdda. The clock input is AC-coupled (cap_cmim 14x14 um,
~290 fF) onto 10 kohm rppd to vbc, which is the gate of a replica clock switch (4.8u/0.13u) over a
7.5 kohm rppd, fed by 14 kohm from vdda: vbc = 0.85-0.92 V, tail node 0.30-0.35 V. A keeper
current (mk x 50 uA, NMOS from vb) under each regeneration pair keeps a latch holding until its
clock is clearly past the crossing, so master and slave are never transparent together (without
it a slow sine clock races through both latches at the fast corner). Loads
R = 0.3 V / ((mt+mk) x 50 uA), so the held swing is 0.3 V and tracks the bias (I ~ 1/R of rppd).

| instance | parameters | tails | current (typ / slow / fast) | budget |
|---|---|---|---|---|
| first stage (on the ring) | mt=8 mk=3 (default) | 2 x (0.40 + 0.15) mA, loads 545 ohm | 1.09 / 0.95 / 1.24 mA | 1.2 mA (typ) |
| second stage | mt=5 mk=2 | 2 x (0.25 + 0.10) mA, loads 857 ohm | 0.72 / 0.63 / 0.82 mA | 0.8 mA (typ) |

Same subcircuit, instantiated with parameters. Currents include the ~47 uA clock bias branch
(div_chain.sp, i_div1_a / i_div2_a, any fin). The fast-corner currents exceed the typical budgets
by 3-4 %, as the bias mirror gives 55.6 uA a unit there (1/R of rppd, bcs).

Devices: 8 npn13G2, 7 sg13_lv_nmos, 8 rppd, 2 cap_cmim = 27 instances.

### Division (div_chain.sp, differential sine, 0.3 V p-p a side, CM 1.35 V, 350 ohm source)

fin/fout at cml2cmos out (11 periods from 40 ns on); 4.000 = correct. The first stage alone read
2.000 in every run.

| fin (GHz) | 1.2 | 1.6 | 2.4 | 3.2 | 4.0 | 5.0 |
|---|---|---|---|---|---|---|
| typ | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |
| slow (125 C) | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |
| fast (-40 C) | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |

Margins (same bench, copies with the source's block changed): 0.2 V p-p a side divides at
1.2 and 5 GHz at all three corners; 0.15 V p-p divides at slow and fast 1.2 GHz; 0.3 V divides
from 0.8 GHz (fast) to 7 GHz (slow). Input CM 1.28 V (slow) and 1.43 V (fast) at 1.2 GHz: same
results to four digits (AC-coupled input).
A trapezoid source (edges 0.2/fin, 0.3 V p-p) divides at fast 1.2 GHz and slow 5 GHz as well.

### Common modes and levels (div_chain.sp, time averages and extremes of outp)

| port | hot (slow, 125 C, 1.425 V) | typ (27 C, 1.5 V) | cold (fast, -40 C, 1.575 V) |
|---|---|---|---|
| inp/inn accepted CM | any 0 V..vdda (AC-coupled); tested 1.28-1.43 V | same | same |
| div2 #1 outp/outn CM | 1.289 V | 1.357 V | 1.427 V |
| div2 #1 high / low | 1.426 / 1.152 V (1.2 GHz in) .. 1.401 / 1.176 V (5 GHz in) | 1.503 / 1.213 .. 1.485 / 1.233 V | 1.579 / 1.277 .. 1.562 / 1.294 V |
| div2 #2 outp/outn CM | 1.285 V | 1.356 V | 1.427 V |
| div2 #2 high / low | 1.422 / 1.123-1.142 V | 1.50 / 1.185-1.204 V | 1.577 / 1.249-1.267 V |

Output CM = vdda - 0.14..0.15 V, the ring's own convention (high = vdda, ~0.3 V swing), so a
second div2 or the cml2cmos follows directly.

### Input capacitance (div_cin.sp, one side, differential drive at 1.35 V CM)

| | typ | slow | fast |
|---|---|---|---|
| first stage (mt=8 mk=3) | 54.4 fF | 52.4 fF | 56.1 fF |
| second stage (mt=5 mk=2) | 53.4 fF | 51.5 fF | 55.1 fF |

Flat from 1.6 to 3.2 GHz. This is what the ring's tap sees (MIM in series with the clock gate);
the ring's dummy loads on its other stages should match it.

### Delays (div_chain.sp, for the loop model)

t_div1: first-stage output crossing after the source's falling crossing (includes the 350 ohm);
t_div2: second-stage output after the first stage's falling crossing.

| | typ | slow | fast |
|---|---|---|---|
| t_div1 | 62-67 ps | 68-75 ps | 58-62 ps |
| t_div2 | 28-36 ps | 38-46 ps | 22-29 ps |

### Headroom (operating point, balanced, first stage)

| node | slow | typ | fast |
|---|---|---|---|
| vbc (clock gate bias) | 0.854 V | 0.891 V | 0.917 V |
| tail drain | 0.296 V | 0.316 V | 0.349 V |
| emitter nodes (clock switch drains) | 0.58-0.60 V | 0.55-0.57 V | 0.57-0.58 V |

The tail (w=2u l=1u per 50 uA, fixed by the bias contract) reaches 95 % of its saturated current
only at ~0.4 V drain at slow (Vgs 0.71 V): at 0.30 V it gives ~88 %, which is why the slow swing is
0.27 V, not 0.3 V. The architecture's "100 mV beyond saturation at 1.425 V" is not met for the
tail at slow: the stack vdda - Vbe (~0.6 V) leaves ~0.3 V for tail and switch each. See "open".

### cml2cmos

`.subckt cml2cmos vdda vssa vddd vssd inp inn out`

Each input AC-coupled (cap_cmim 8x8 um, ~96 fF) onto a CMOS inverter (1u/1.5u, l=0.13u)
self-biased at its trip point by rhigh feedback (0.5u x 50u, ~160 kohm); a second inverter each
side; a weak cross-coupled inverter pair (0.3u/0.45u, l=0.26u) makes the two sides switch as
complements; the output inverter (1.5u/2.5u) drives out, an equal one on the other side is a dummy.
All in the 1.2 V domain; vdda/vssa are contract ports with no device on them.
Devices: 16 MOS, 2 rhigh, 2 cap_cmim = 20 instances.

| (div_chain.sp, fin 1.2-5 GHz, i.e. 0.3-1.25 GHz at cml2cmos) | typ | slow | fast |
|---|---|---|---|
| duty at out (11 periods) | 0.503-0.515 | 0.503-0.515 | 0.503-0.515 |
| power (vddd; vdda 0) | 50-143 uW (98 uW at 0.8 GHz in) | 39-118 uW | 74-180 uW |
| delay, div2 #2 crossing to out at 0.6 V | 181-215 ps | 265-308 ps | 117-144 ps |
| out 20-80 % rise / fall | 32-34 / 29-31 ps | 42-47 / 40-48 ps | 23-25 / 22-24 ps |
| out levels | 0 .. vddd (-0.03 .. +0.04 V past the rails from gate-drain coupling) | | |

Accepted input CM: any 0..vdda (AC-coupled); its self-bias settles with ~16 ns (rhigh x MIM) after
power-up or a large change of the input, shifting out's edges by up to ~9 ps meanwhile.

### Chain totals and simulation cost

div2 + div2 + cml2cmos = 74 device instances. One chain run (typ, 3.2 GHz in, 22.75 ns at a 5 ps
step) takes about 4 s on one thread here, i.e. ~1 ms a step; at the loop deck's 6.25 ps step
1.2 us is ~190 k steps, ~3 minutes for this chain's share.

### Open points

- Maximum time step: with steps above ~6.25 ps (1/(50 fin) at fin <= 1.6 GHz) ngspice aborts in
  the kit's npn13G2 VBIC with self-heating ("temperature limiting function received NaN";
  IHP-Open-PDK issues 674, 765). The bench caps the step at 5 ps; 6.25 ps was checked at fast
  1.2 GHz and typ 3.2 GHz.
- Tail headroom at slow (above); a fix needs a tail with lower Vdsat (shorter or wider than the
  bias contract's l=1u, w=2u per 50 uA) or a lower-Vbe stack.
- The first stage loads each ring output with ~54 fF.
- Checked only with the sine stand-in: the run from the real ring (DR-10 test) is still to do;
  the deck's source block (nodes sp/sn, rinp/rinn) is the one place to swap.
- Fast-corner currents 3-4 % above the typical budgets (above).

### Runs behind the figures

`make benches` reruns benches/div_chain.sp at each corner and input frequency (`fin=...`); the checks at
0.2 V swing, 1.28 and 1.43 V common mode and a trapezoid input were copies of the deck with its source
block edited, not kept as benches. benches/div_cin.sp gives the input capacitance.

## tspc_div (programmable counter /4../8) and pfd (phase-frequency detector)

After the runs below, the counter's output stage grew from one inverter to three (1x, 2x, 5x), because
the one inverter's 100 ps edge into the detector's fb input and wire showed as a 58 ps static phase
offset in the whole loop (docs/failures.md). The delay and power figures below predate that change: the
clock-to-out delay grows by two inverter delays (about 25 ps at typ), the power by a few uW.

Files: `spice/tspc_div.spice`, `spice/pfd.spice`; benches `benches/tspc_codes.sp` (counter at one
code and clock, loaded by the real detector's fb input) and `benches/pfd_gain.sp` (detector at
100 MHz with fb offset by dt). Every figure below is from the schematic, run by the named bench at
the named corner (typ: tt 27 C, vdig 1.2 V; slow: ss 125 C, 1.14 V; fast: ff -40 C, 1.26 V).
Runs: `benches/run_deck.py benches/tspc_codes.sp code=N fclk=F pat=P --include spice/pfd.spice ...`
and `benches/run_deck.py benches/pfd_gain.sp dt=T ...` (the parameters are required).

### tspc_div

`.subckt tspc_div vddd vssd clk n2 n1 n0 out`

Five positive-edge TSPC flip-flops (Yuan-Svensson, 9 devices, each with a static output inverter)
form a shift register Q1..Q5. The first flip-flop takes D1 = NAND of the taps that the code
enables, built as an OAI gate whose forcing inputs come from a static code decoder:

| n2 n1 n0 | ratio | taps in the NAND |
|---|---|---|
| 000 | 4 | Q2 |
| 001 | 5 | Q2 Q3 |
| 010 | 6 | Q2 Q3 Q4 |
| 011 | 7 | Q3 Q4 |
| 100, 101, 110, 111 | 8 | Q3 Q4 Q5 |

A NAND of taps i..j gives a twisted ring of period i+j. For these five tap sets an exhaustive check
of all 32 states gives one cycle of the right length with a single rising edge of Q1, so the
counter needs no reset and cannot run in a wrong cycle; on transistors, forced start states
(pat = 5, 10, 13, 21, 22, 31) give the right ratio from the second output period on.
out = Q1 through its own inverter (1.0/0.6 um): its rising edge is one flip-flop delay after a clk
rising edge for every code. Duty: 2/4, 2/5 or 3/5, 3/6, 3/7 or 4/7, 4/8 (high for ceil or floor of half).

Devices: 93 sg13_lv_nmos/pmos (5 x 11 in the flip-flops, 20 in the decoder, 16 in the tap gate,
2 at the output). clk input: gates of 4.5 um pmos + 5.0 um nmos in all, l = 0.13 um.

### Division, power, clk-to-out delay (tspc_codes.sp; clk: 40 ps pulse behind 100 ohm into two
### inverters; out into the real pfd's fb input)

ratio = out period / clk period over 10 periods from the 10th out edge; ratio_start = the 2nd to
3rd out edge. Power = vddd current x vdig over 120 clocks (the clock driver is not counted).

| code | ratio (typ 800 MHz) | power typ 800 MHz (uW) | power typ / slow / fast 1.3 GHz (uW) | ratio at 1.3 GHz typ / slow / fast |
|---|---|---|---|---|
| 0 | 4 | 31.2 | 50.6 / 44.9 / 57.8 | 4 / 4 / 4 |
| 1 | 5 | 25.5 | 41.3 / 36.6 / 47.1 | 5 / 5 / 5 |
| 2 | 6 | 21.6 | 35.0 / 31.0 / 39.9 | 6 / 6 / 6 |
| 3 | 7 | 23.5 | 38.1 / 33.9 / 43.7 | 7 / 7 / 7 |
| 4 | 8 | 20.8 | 33.7 / 29.9 / 38.7 | 8 / 8 / 8 |
| 5 | 8 | 20.8 | 33.7 / 29.9 / 38.7 | 8 / 8 / 8 |
| 6 | 8 | 20.8 | 33.7 / 29.9 / 38.7 | 8 / 8 / 8 |
| 7 | 8 | 20.8 | 33.7 / 29.9 / 38.7 | 8 / 8 / 8 |

ratio_start equalled ratio in every run. Budget: <= 0.3 mW at 800 MHz: 31 uW worst (code 0).
clk-to-out delay (clk 50 % to out 50 %): typ 98.3-99.8 ps, slow 137.4-139.3 ps, fast
72.5-73.3 ps; spread over codes <= 2 ps at each corner. out 20-80 % rise: 34-38 ps typ, 46 ps slow,
27 ps fast. Speed margin: at the slow corner codes 0, 2, 4 still divide correctly at 2.5 GHz in
(tspc_codes.sp, slow, fclk = 2.5e9). Slow clock edges: with clk from a 150 ps-edge pulse behind
200 ohm (no driver inverters; a variant of tspc_codes.sp run outside the repository), code 3 at
1.3 GHz divides by 7 at slow and fast (clk-to-out 140 ps slow, 89 ps fast).

### pfd

`.subckt pfd vddd vssd ref fb up upb dn dnb inwin`

Each half: an arm node a, charged (two series pmos, gates input and rst) while its input is low and
discharged by rst; b = NAND(input, a); up = not b (1.2/0.6 um inverter); upb = b through an
always-on pass gate (l = 0.25 um) whose delay matches the inverter. rst = NOR(bu, bd) = up.dn,
driving the arm nodes directly. A reset that ends while an input is still high leaves its arm node
low, so it does not set the output again; the arm node is dynamic for up to one input-high half
(5 ns). inwin: two TSPC flip-flops clocked by ref and by fb, each delayed ~450 ps through four
inverters (two long-channel), store "up high, dn low" and "dn high, up low" (stage 1 =
NAND(up, bd) and NAND(dn, bu)); inwin = AND of their outputs. Each is updated once per cycle.

Devices: 70 sg13_lv_nmos/pmos (22 in the two halves, 4 in the reset, 16 in the two delay lines,
22 in the window flip-flops, 6 at the inwin output).

### pfd_gain.sp (ref, fb: 40 ps pulses behind 100 ohm into two inverters each; up, upb, dn, dnb,
### inwin each load an inverter pmos 0.6 / nmos 0.3 um)

Widths are of the 6th pulse (50 % to 50 %); mean up-dn = integral of (v(up)-v(dn))/vdig over five
cycles / 5; skew = largest of the four up/upb and dn/dnb 50 % crossing differences; inwin at the
end of the 8th cycle.

| corner | reset pulse at dt = 0 (ps) | late-pulse width at \|dt\| >= 100 ps (ps) | offset at dt = 0 (ps) | gain d(up-dn)/d(dt), \|dt\| <= 20 ps | gain at +-100 ps | skew (ps) | inwin threshold \|dt\| (ps) | power (uW) |
|---|---|---|---|---|---|---|---|---|
| typ | 141.3 | 119-127 | -0.22 | 1.17 | 1.07 | <= 2.0 | 250-300 (fb late), 300-350 (fb early) | 13.6 |
| slow | 196.1 | 165-178 | -0.16 | 1.18 | 1.10 | <= 4.6 | 400-450 / 450-500 | 11.9 |
| fast | 101.9 | 85-91 | -0.25 | 1.17 | 1.06 | <= 4.0 | 150-200 / 200-250 | 15.6 |

Per dt (inwin: 1 = high):

#### typ (pfd_gain.sp, typ, schematic)

| dt (ps) | up width (ps) | dn width (ps) | mean up-dn (ps/cycle) | (up-dn)-dt (ps) | skew (ps) | inwin |
|---|---|---|---|---|---|---|
| -400 | 128.0 | 539.8 | -410.61 | -10.61 | 2.3 | 0 |
| -350 | 128.1 | 488.8 | -359.81 | -9.81 | 1.5 | 0 |
| -300 | 127.7 | 436.9 | -308.64 | -8.64 | 1.4 | 1 |
| -250 | 127.4 | 386.9 | -259.05 | -9.05 | 1.4 | 1 |
| -200 | 127.2 | 335.7 | -208.30 | -8.30 | 1.4 | 1 |
| -100 | 126.5 | 233.5 | -106.80 | -6.80 | 1.3 | 1 |
| -50 | 128.0 | 184.2 | -56.08 | -6.08 | 1.5 | 1 |
| -20 | 132.9 | 156.9 | -23.60 | -3.60 | 1.3 | 1 |
| -10 | 136.5 | 148.7 | -12.04 | -2.04 | 1.3 | 1 |
| -5 | 138.7 | 144.9 | -6.09 | -1.09 | 1.3 | 1 |
| -2 | 140.2 | 142.8 | -2.58 | -0.58 | 1.3 | 1 |
| 0 | 141.2 | 141.4 | -0.22 | -0.22 | 1.3 | 1 |
| 2 | 142.3 | 140.2 | 2.14 | 0.14 | 1.3 | 1 |
| 5 | 144.1 | 138.3 | 5.66 | 0.66 | 1.3 | 1 |
| 10 | 147.3 | 135.5 | 11.63 | 1.63 | 1.3 | 1 |
| 20 | 154.6 | 131.1 | 23.24 | 3.24 | 1.4 | 1 |
| 50 | 181.0 | 124.5 | 56.26 | 6.26 | 1.6 | 1 |
| 100 | 228.7 | 120.9 | 107.38 | 7.38 | 1.5 | 1 |
| 200 | 328.0 | 119.3 | 208.18 | 8.18 | 1.7 | 1 |
| 250 | 378.6 | 119.1 | 258.85 | 8.85 | 1.7 | 1 |
| 300 | 428.4 | 119.1 | 308.51 | 8.51 | 1.7 | 0 |
| 350 | 480.1 | 119.4 | 359.58 | 9.58 | 1.6 | 0 |
| 400 | 530.8 | 119.2 | 410.39 | 10.39 | 2.0 | 0 |

#### slow (pfd_gain.sp, slow, schematic)

| dt (ps) | up width (ps) | dn width (ps) | mean up-dn (ps/cycle) | (up-dn)-dt (ps) | skew (ps) | inwin |
|---|---|---|---|---|---|---|
| -500 | 178.9 | 692.8 | -512.96 | -12.96 | 3.1 | 0 |
| -450 | 178.4 | 641.2 | -462.10 | -12.10 | 4.6 | 1 |
| -400 | 178.0 | 591.1 | -412.57 | -12.57 | 4.3 | 1 |
| -300 | 177.5 | 489.6 | -311.74 | -11.74 | 4.5 | 1 |
| -100 | 176.5 | 285.7 | -109.15 | -9.15 | 4.5 | 1 |
| -20 | 187.0 | 211.0 | -23.64 | -3.64 | 3.6 | 1 |
| -5 | 193.5 | 199.6 | -6.08 | -1.08 | 3.2 | 1 |
| 0 | 196.1 | 196.2 | -0.16 | -0.16 | 3.2 | 1 |
| 5 | 198.9 | 193.0 | 5.77 | 0.77 | 3.3 | 1 |
| 20 | 208.7 | 185.0 | 23.39 | 3.39 | 3.6 | 1 |
| 100 | 280.6 | 169.9 | 110.34 | 10.34 | 4.5 | 1 |
| 300 | 478.1 | 165.6 | 311.85 | 11.85 | 4.5 | 1 |
| 400 | 578.7 | 165.3 | 412.68 | 12.68 | 4.1 | 1 |
| 450 | 628.5 | 165.3 | 462.25 | 12.25 | 4.4 | 0 |
| 500 | 679.9 | 165.7 | 512.99 | 12.99 | 3.1 | 0 |

#### fast (pfd_gain.sp, fast, schematic)

| dt (ps) | up width (ps) | dn width (ps) | mean up-dn (ps/cycle) | (up-dn)-dt (ps) | skew (ps) | inwin |
|---|---|---|---|---|---|---|
| -300 | 90.9 | 400.5 | -308.74 | -8.74 | 4.0 | 0 |
| -250 | 90.9 | 349.8 | -258.13 | -8.13 | 3.4 | 0 |
| -200 | 90.5 | 298.0 | -207.12 | -7.12 | 2.9 | 1 |
| -150 | 90.3 | 247.5 | -156.94 | -6.94 | 2.9 | 1 |
| -100 | 89.9 | 196.0 | -105.87 | -5.87 | 3.0 | 1 |
| -20 | 94.4 | 118.1 | -23.50 | -3.50 | 2.6 | 1 |
| -5 | 99.3 | 105.6 | -6.21 | -1.21 | 2.5 | 1 |
| 0 | 101.7 | 102.0 | -0.25 | -0.25 | 2.6 | 1 |
| 5 | 104.6 | 98.9 | 5.73 | 0.73 | 2.7 | 1 |
| 20 | 115.8 | 92.6 | 23.07 | 3.07 | 3.0 | 1 |
| 100 | 191.6 | 85.4 | 105.80 | 5.80 | 3.7 | 1 |
| 150 | 242.0 | 85.0 | 156.55 | 6.55 | 3.7 | 1 |
| 200 | 292.1 | 84.8 | 206.79 | 6.79 | 3.7 | 0 |
| 250 | 343.6 | 85.1 | 257.66 | 7.66 | 3.5 | 0 |
| 300 | 394.0 | 85.0 | 308.26 | 8.26 | 3.6 | 0 |

No dead zone: the mean on-time difference is monotonic and within 1 ps of 1.17 x dt through
+-5 ps at every corner; both outputs pulse for the reset width at dt = 0.

### What is still off

- The detector's gain is 1.17 within +-20 ps of zero and falls to 1.03 at +-400 ps;
  (up - dn) - dt reaches about +-10 ps. Measured at typ: the rising edges are dt apart within
  0.4-2.6 ps, but at the reset the leading output falls up to 8 ps after the late one (dt = 100 ps).
  The window flip-flops are not the cause (with their inputs grounded the run is the same); the
  cause inside the two halves and the reset NOR is not yet found. Monotonic, no dead zone; the loop
  model should take the measured small-signal gain.
- Reset width at dt = 0 spans 102 ps (fast) to 196 ps (slow), inside 100-200 ps; the late pulse
  at larger |dt| is shorter, down to 85 ps at fast (dt = 100 ps).
- The inwin threshold follows the delay line across corners: 150-250 ps fast, 250-350 ps typ,
  400-500 ps slow (the spec asks 300 ps).
- The counter's and detector's dynamic nodes (TSPC qb, arm nodes) hold charge only while clk/ref
  keep toggling (>= ~100 MHz); a stopped clock loses the counter state (it restarts correctly).

## cp (charge pump) and bias (bandgap bias cell)

Files: `spice/cp.spice`, `spice/bias.spice`; benches `benches/cp_sweep.sp` (give `code=N`) and
`benches/bias_start.sp`. Every figure below is from the schematic, run by the named bench at the
named corner (typ: tt 27 C 1.5/1.2 V; slow: ss 125 C 1.425/1.14 V, res/cap/hbt wcs; fast: ff -40 C
1.575/1.26 V, bcs).

### cp

`.subckt cp vdda vssa vddd up upb dn dnb en i3 i2 i1 i0 iref out`

Current steering. Sink: binary legs (1, 2, 4, 8 units; unit = the iref diode, sg13_lv_nmos
w=8u l=2u, 8 fingers) on node ns, steered by an NMOS switch to out (dn) or to the dummy node vd
(dnb). Source: one PMOS (w=48u l=0.5u) on node ps, steered to out (up) or vd (upb). Legs and source
never switch off; only the steering switches (8 um, 2 fingers each) move.
- Replica loop (A1): a quarter-size copy of the whole path (source, switches, legs on their own
  code lines) is always on; A1 sets the source gate vbp so that the copy's midpoint equals v(out),
  i.e. the source delivers what the legs sink at the present output voltage, for every code.
  Miller 0.3 pF with a 5 kohm nulling resistor.
- Dummy buffer (A2): unity-gain follower holding vd at v(out) (no charge sharing when a switch
  moves); class-AB output (Monticelli floating pair), > 0.5 mA either way, ~35 uA standing, since
  a one-sided pulse sends the whole pump current into vd. 1 pF on vd.
- A1, A2: folded cascodes with an NMOS input pair in weak inversion: common mode 0.35-1.15 V at
  1.425 V.
- Code: bit k connects its gate lines to the reference bus through 1.2 V NMOS passes or grounds
  them. en low: bus grounded (legs, amplifiers off), vbp at vdda, both output switches held off
  whatever up/dn do (shifters gated), out high impedance.
- Level shifters: up/upb and dn/dnb each drive one cross-coupled shifter to vdda; each switch gate
  is driven through three stages with equal loads (pass gate on the up side where the dn side has
  an inverter) so the up and dn delays match.
- Devices: 120 MOS (about 35 of them static: code and enable), 7 cap_cmim, 3 rppd.

### Currents against the output voltage (cp_sweep.sp, code 8, iref = 48 uA from the bench)

| v(out) V | typ Iup / Idn uA | slow Iup / Idn uA | fast Iup / Idn uA |
|---|---|---|---|
| 0.40 | 372.0 / 373.0 | 365.1 / 372.0 | 376.8 / 375.9 |
| 0.50 | 383.1 / 381.3 | 376.1 / 382.9 | 389.0 / 385.5 |
| 0.60 | 390.2 / 387.9 | 384.1 / 386.5 | 397.3 / 393.7 |
| 0.75 | 397.9 / 395.6 | 389.5 / 390.5 | 408.0 / 403.8 |
| 0.90 | 400.1 / 398.9 | 390.7 / 390.8 | 412.9 / 410.3 |
| 1.00 | 399.8 / 399.5 | 390.8 / 390.2 | 412.7 / 412.1 |
| 1.10 | 400.3 / 400.1 | 389.8 / 390.1 | 412.9 / 412.8 |

Iup, Idn: averages over the last 5 ns of 20 ns pulses driven by 1.2 V pulses with 30 ps edges
behind 100 ohm. The output is 3-4 % above 8 x 48 uA at 0.75 V: the legs see 0.7 V, the
reference diode 0.5 V.

### Summary against the budget (cp_sweep.sp)

| figure | limit | typ c8 | slow c8 | fast c8 | typ c4 | slow c4 | fast c4 |
|---|---|---|---|---|---|---|---|
| max abs(Iup-Idn)/mean, 0.4-1.1 V | 3 % | 0.59 | 1.88 | 1.02 | 0.51 | 0.34 | 0.72 |
| max Iup deviation from 0.75 V | 10 % | 6.5 | 6.3 | 7.6 | 6.4 | 5.6 | 7.4 |
| max Idn deviation from 0.75 V | 10 % | 5.7 | 4.7 | 6.9 | 6.1 | 5.2 | 7.0 |
| idle leakage (en=1, up=dn=0) at 0.4 / 0.75 / 1.1 V, nA | 1 nA at 125 C | 0.010 / 0.000 / 0.010 | 0.78 / 0.52 / 0.26 | 0.027 / 0.002 / 0.018 | 0.010 / 0.000 / 0.010 | 0.78 / 0.52 / 0.26 | 0.027 / 0.002 / 0.018 |
| disabled leakage (en=0) at 0.4 / 1.1 V, nA | - | 0.27 / 0.88 | 2.84 / 0.41 | 0.03 / 0.13 | 0.27 / 0.88 | 2.84 / 0.41 | 0.03 / 0.13 |
| power, idle (lock: no one-sided pulse), mW | 1.3 | 0.94 | 0.87 | 1.02 | 0.57 | 0.53 | 0.62 |
| power, bench pattern (2/3 of the time one-sided), mW | - | 1.15 | 1.06 | 1.24 | 0.68 | 0.63 | 0.73 |
| delay up on / dn on, ps | matched | 159 / 157 | 214 / 209 | 121 / 120 | 161 / 161 | 216 / 214 | 123 / 121 |
| delay up off / dn off, ps | matched | 152 / 147 | 209 / 194 | 113 / 79 | 174 / 95 | 213 / 206 | 136 / 65 |

Power is vdda + vddd of the pump; the 48 uA of iref (0.07 mW) is the bias cell's. The bench holds
iref at 48 uA at every corner; with the bias cell's iref (42.5 uA slow, 54.3 uA fast) the pump's
currents and power scale by the same ratio (fast idle ~1.15 mW at code 8). Delay: input 50 % to
50 % of the output current, at 0.75 V.

Other codes (typ): code 1: mismatch 1.8 %, Iup deviation 7.7 %; code 15: mismatch 1.8 %, Iup
deviation 7.1 %, idle power 1.56 mW.

### bias

`.subckt bias vdda vssa en vb_ring vb_div vb_buf iref_cp vmid`

Banba current-mode bandgap: npn13G2 diodes Q1 (1 emitter) and Q2 (8 emitters under R0), R2 from
each node to ground, an NMOS-pair amplifier on the PMOS gate: I = VT ln8 / R0 + Vbe / R2 = 10 uA
a branch, flat in temperature, proportional to 1/R of rppd (R0, R2 and the vmid resistor are
rppd, so every I*R in the PLL is a bandgap voltage). Start-up: an npn copies Q1's current; while
it is zero (the loop's zero-Vbe state) a small NMOS pulls the PMOS gate down. en (1.2 V) through a
ratioed stage at vdda. Outputs are PMOS copies (unit w=0.5u l=1u, 2 uA): vb_ring, vb_div, vb_buf
each 50 uA into its own diode sg13_lv_nmos w=2u l=1u; iref_cp 48 uA sourced; vmid 8 uA into
93.75 kohm of rppd. Devices: 27 MOS, 5 npn13G2, 7 resistors, 2 cap_cmim.

### bias_start.sp (en rises at 10 ns, 50 ps edge behind 200 ohm; tails' gates and the pump's diode as loads)

| figure | limit | typ | slow | fast |
|---|---|---|---|---|
| settling of vb_ring to 1 %, ns | 150 | 68 | 94 | 46 |
| settling of iref_cp to 1 %, ns | 150 | 82 | 117 | 54 |
| settling of vmid to 1 %, ns | - | 85 | 120 | 56 |
| vb_ring (diode w=2u l=1u), V | - | 0.638 | 0.705 | 0.585 |
| iref_cp, uA (48 x 260/Rsh) | 48 typ | 48.0 | 42.5 | 54.3 |
| vmid, V | 0.75 | 0.751 | 0.747 | 0.756 |
| total supply current, uA | 300 | 244 | 215 | 280 |
| power, mW | - | 0.37 | 0.31 | 0.44 |

Temperature at typ process and 1.5 V (operating point in a scratch deck, not a repository bench):
the 50 uA copy reads 50.4 / 49.8 / 49.0 uA and vmid 0.751 / 0.751 / 0.754 V at -40 / 27 / 125 C.

### Open points

- On edges match within 5 ps at every corner and code 1-15. Off edges: within 15 ps at slow, but
  dn turns off 5 ps (typ) to 34 ps (fast) before up at code 8 and 79 ps before up at typ code 4:
  the PMOS switch turns off when its gate passes ps - |Vtp|, and ps sits lower at low codes. In
  lock the dn pulse is then shorter than the up pulse by that much: a static phase offset that
  the loop absorbs, and a reference-spur term that the spur bench must show.
- Disabled (en=0) leakage is 2.8 nA at 0.4 V, slow: the source node floats to vdda and the off
  PMOS switch leaks; idle leakage (en=1) is within 1 nA everywhere.
- After a long one-sided pulse, vd takes ~10 ns to return to v(out); in lock the one-sided time
  is short and vd moves < 40 mV per 100 ps.
- The pump's iref diode sits at 0.50 / 0.54 / 0.46 V (typ / slow / fast), below the stated
  0.5-0.7 V at fast.
- With the bias cell feeding iref (scratch operating point, code 8, out 0.75 V, up on): Iup =
  394.7 / 343.7 / 453.6 uA typ / slow / fast, i.e. 48 uA x 260/Rsh x 8 x 1.03, so Icp*R1 holds.
- Device count: 120 MOS in the pump (35 static). If the whole-loop deck is too slow, the code
  lines (four bits, two line sets) are the first candidates to fold into fixed code-8 legs.

## Loop filter with preset driver (`spice/lpf.spice`) and output buffer (`spice/outbuf.spice`)

All figures are from the schematic (no layout, no wire loads), simulated with ngspice on the kit's
models. Each table names the deck and the corner that made it.

### outbuf: CML output buffer

`.subckt outbuf vdda vssa vb inp inn outp outn`

One npn13G2 pair (Nx=2), rppd loads (w=2u l=1.1u, ~175 ohm), NMOS tail w=56u l=1u (28 x the
50 uA reference diode, 1.4 mA nominal). 5 devices.

Deck `benches/outbuf_drive.sp`: ring-like drive (3.2 GHz sine, CM 1.35 V, 300 mV peak-to-peak a side,
350 ohm a side), 50 fF a side (kit MIM 5.7 um square), tail reference = sg13_lv_nmos w=2u l=1u diode
at 50 uA on its own supply. Swing and 20-80 % edges are single-ended on outp.

| corner | swing a side (mV) | output CM (V) | rise 20-80 % (ps) | fall 20-80 % (ps) | current (mA) | input C a side at 3.2 GHz (fF) |
|---|---|---|---|---|---|---|
| typ  | 291 | 1.355 | 29.8 | 25.2 | 1.57 | 15.0 |
| slow | 302 | 1.274 | 36.4 | 31.1 | 1.53 | 16.2 |
| fast | 277 | 1.438 | 24.6 | 20.8 | 1.61 | 14.4 |

Limits: swing >= 250 mV, edges <= 40 ps, current <= 1.8 mA: met at all three corners.
The tail runs ~12 % above 28 x 50 uA because its Vds (~0.5 V) is below the diode's (~0.8 V).
Input capacitance, ~15-16 fF a side, is the load the ring sees from the buffer.


### lpf: loop filter

`.subckt lpf vdda vssa in vctrl preset vmid`

### Filter values as built

Deck `benches/lpf_preset.sp` (AC part, second and third instances with preset low): R3 and C1+C2 at
1 kHz, R1*C1 from v(n1)/v(in) at 500 kHz, C2 at 1 GHz, C3 from an AC source on vctrl.

| corner | R1 (kohm) | C1 (pF) | C2 (pF) | R3 (kohm) | C3 (fF) | MIM area (mm2) |
|---|---|---|---|---|---|---|
| typ  | 4.31 | 70.1 | 1.20 | 1.05 | 102 | 0.0476 |
| slow (res/cap wcs, 125 C) | 4.82 | 77.1 | 1.32 | 1.16 | 112 | 0.0476 |
| fast (res/cap bcs, -40 C) | 3.85 | 63.1 | 1.08 | 0.94 | 92 | 0.0476 |

C3 includes the switches' capacitance on vctrl; the ring's input (0.2-0.7 pF) adds to it. The MIM
area is the measured capacitance over the kit's 1.5 fF/um2; with the resistors (~0.002 mm2 of rppd
and rhigh) and the driver (~0.003 mm2) the block is about 0.053 mm2 before spacing.

Devices: R1 rppd w=1u l=16.5u; C1 10 x cap_cmim 68.3 x 68.3 um; C2 28.2 um square; R3 rppd w=1u
l=3.8u; C3 8.1 um square. 55 instances in all: 44 MOS, 11 passive (5 filter, 6 in the driver).

### Preset driver

Topology: single-ended level shifter (NMOS pull-down from `preset`, weak PMOS load, fed by vdda) and two
inverters give pon/poff at 1.5 V. Matched always-on NMOS source followers on n1 and vmid (so vmid sees
only gates whose charge does not change at turn-on) feed a PMOS differential pair with an NMOS mirror
whose output current goes into node N; a Monticelli-type floating class-AB control (MFP/MFN with
replica stacks) drives a push-pull output MP (12u/0.13u) / MN (5u/0.13u). The driver senses n1 (the
70 pF node) and pushes current into it through the n1 transmission gate (~200 ohm), so the switch
resistance is inside the loop; `in` and `vctrl` follow through ~2 kohm gates. Start-up kick MIMs on
the bias nodes. P and N have rhigh shunts (~90 kohm) to their own replica diodes for the gate-node pole.

Deck `benches/lpf_preset.sp`: every capacitor node starts at v0 (.ic), vmid from 0.75 V behind 50 kohm
and 3 pF, preset edge at 5 ns (30 ps, 100 ohm), pump output 30 fF on `in`, ring input stand-in 0.5 pF
MIM on vctrl. Settling = last time a node is more than 1 mV from 0.75 V, counted from the preset edge
(95 ns = still outside at the end of the 100 ns run). Driver currents = drain currents of MP and MN.

| corner | v0 (V) | settle in / n1 / vctrl (ns) | n1 - 0.75 V at 95-100 ns (mV) | source peak (mA) | sink peak (mA) | standing (uA) | vmid disturbed (mV p-p) |
|---|---|---|---|---|---|---|---|
| typ  | 0.3 | 47.0 / 55.7 / 46.1 | +0.53 | 2.96 | 0.57 | 113 | 0.63 |
| typ  | 1.2 | 45.1 / 41.3 / 45.1 | +0.12 | 0.21 | 2.66 | 114 | 0.22 |
| slow | 0.3 | not settled | -1.37 | 1.77 | 0.14 | 76 | 0.50 |
| slow | 1.2 | not settled | -2.64 | 0.21 | 1.77 | 79 | 0.18 |
| fast | 0.3 | not settled | +1.53 | 4.60 | 1.02 | 166 | 0.76 |
| fast | 1.2 | not settled | +1.12 | 0.14 | 3.56 | 166 | 0.27 |

Limit: settled to 1 mV in <= 60 ns from 0.3-1.2 V at every corner. **Met at typ only.** Plot:

With a source like the bias cell's vmid (8 uA into 94 kohm of rppd, taken as 94 kohm and 0.2 pF;
the same deck edited in the run folder `vm94_*`, typ): settled in 48.7 ns (v0 = 0.3 V) and 44.9 ns
(v0 = 1.2 V); vmid is kicked by 2.3-5.4 mV but recovers in ~10 ns. A decoupling capacitor on vmid
would make the kick smaller and its recovery far slower, so the block has none.

Tried and not kept (run folder `vD2_*`): MP 15u, MN 7u and I1 retrimmed give >= 2 mA at slow
(2.10 / 2.45 mA) and settle fast from 1.2 V (40 ns), but typ from 1.2 V takes 63 ns and slow still
does not settle (offset -1.6 mV).

Driver loop gain (development check in the run folder, not a project bench: the n1 follower's gate
broken with 1 MH / 1 F, preset high, DC operating point at 0.75 V):

| corner | crossover (MHz) | phase margin (deg) | static n1 - vmid at the operating point (mV) |
|---|---|---|---|
| typ  | 11.5 | 72 | +0.26 |
| slow | 5.3  | 77 | -1.21 |
| fast | 20.1 | 68 | +1.18 |

Deck `benches/lpf_leak.sp` (preset low, filter held at 0.4 V and 1.1 V on `in`, DC):

| corner | current into the held filter at 0.4 V (nA) | at 1.1 V (nA) | supply current, preset low, per filter (uA) |
|---|---|---|---|
| typ  | 0.02 | -0.006 | 6.2 |
| slow (125 C) | 2.82 | 1.14 | 5.3 |
| fast | 0.04 | -0.01 | 9.4 |

(Positive = charge flows into the filter, pushing vctrl up.) The supply current with preset low is
the two always-on input followers.

### Still off
- Settling at slow and fast: the driver's static offset is -1.2 mV (slow) / +1.2 mV (fast) (the
  c1-N drain difference of the first stage's mirror and the I1/I2 mirror errors change over corners),
  and at slow the loop crosses over at only 5.3 MHz (bias from a PMOS reference that loses ~40 % hot
  and slow), so the last millivolts take far longer than 60 ns.
- Peak current at slow is 1.77 mA each way, short of 2 mA.
- Standing current in preset is 76-166 uA, far above the ~20 uA budget: the 1 mV-in-60 ns settling on
  70 pF needs a transconductance of ~10 mS at the end of the slew, which a two-stage amplifier whose
  gate-node pole must stay above crossover reaches only with tens of uA in each stage. The preset is
  off in lock, so the lock power is unchanged; only the search/hop power grows.
- Two input followers stay on with preset low (~6-9 uA), a departure from "dark when off".
- Leakage into the held filter at 125 C is 2.8 nA at 0.4 V (aim <= ~1 nA): off-state subthreshold
  current of the output devices reaching the filter through the switches.
- vmid is still disturbed by 0.2-0.8 mV at turn-on with the bench's 50 kohm / 3 pF source.
