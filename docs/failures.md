# Design failures

Each design failure met while building Powcal's first cut: what failed, its cause, its fix (or that it
is still open). Figures are from the schematic, at the corner and bench named in each entry.

## Bench runner (benches/run_deck.py)

- **A deck's own `.param NAME=...` overrode the runner's NAME=VALUE.** Met in the ring, pump,
  counter and divider benches: every band ran as code 0, every counter code as /4, a swept common mode
  gave identical results. Cause: the runner writes its `.param` lines after the title, before the
  deck's body, and the later definition wins. Fix: a deck sets no default for a parameter that the
  runner gives; the parameter is required.
- **The loop bench printed nothing during its 30-minute runs.** ngspice prints the transient's time
  as it goes, but the sign-off's start-up file sets `norefvalue`, and `unset norefvalue` in a deck's
  control block does not turn it back on (tried on a small deck). `stop when time > 100n` with
  `resume` in a batch control block cut the run short (a third of its points). Fix: the loop decks
  have no control block; the runner runs them with `ngspice -b -r run.raw`, which ngspice fills point
  by point, and prints a line each time the last whole point passes 100 ns more (`make lock`).
- **Twenty ngspice runs on eight cores cost each about 40 % more CPU than when run alone.** In the CI
  run of 4491b10, 17-21 ngspice runs ran side by side for its first 32 minutes (three `blocks` corners
  at four runs each, three loop corners at three each), beside the flow and the dead-zone bench. A band
  of benches/ring_tune.sp took 89.8 s of CPU there and 63.9 s alone; the ten-cycle pre-run 404 s
  there and 289 s alone (typ, copies of the CI run's decks run with ngspice in a scratch folder). Eight
  copies side by side cost 7 % more each than one, sixteen 21 % more (a 45 ns cut of the pre-run: 103,
  110 and 125 s). Fix: run slots (run_deck.take_slot): every ngspice run takes one of one slot a core,
  held as a lock file in build/slots for the length of the run; the last three slots take only the
  whole loop's critical runs (nice 0). tests/test_slots.py.
- **With run slots, the dead-zone bench passed its 20 minutes at typ in CI** (clean-clone run of
  185ce97): `make test` runs it beside the sign-off, and each of its short runs waited for a shared
  slot behind the blocks' sweeps; alone it takes 3.4 minutes a corner. Fix: `make test` gives it one
  slot of its own (POWCAL_SLOTS=1 in build/slots-deadzone), as it had a core before the slots.
- **The sign-off held the loop's corners behind the block and spur benches** (clean-clone CI run of
  aae6e35, its log lost with the machine). The sign-off starts at most one bench process a core, in
  the order of the locked rows: the three `blocks` corners and the five spur samples took the eight,
  so the loop's corners started 12 (typ) and 28-30 minutes (slow, fast) into the run, and the whole
  loop at fast, the run's longest thread, ended the sign-off's benches about 100 minutes in, with the
  filter's planted fault still to rerun `blocks` at three corners. Fix: `make signoff` passes
  `-j 16` (SIGNOFF_JOBS), so that every bench process starts at once and the run slots alone bound the
  ngspice runs (commit 181548f).
- **With every bench started at once, the ring sweep at slow was slow to end** (clean-clone CI run of
  181548f, stopped at 54 minutes). The blocks bench ran four runs at a time in the shared slots beside
  the five spur samples and the loops' fits, and had swept 11 of its 16 bands at slow after 46 minutes,
  34 minutes short of its 80-minute time-out and the jitter estimate still to run. Fix: the blocks
  bench keeps one run a core waiting on the slots, so that it fills the cores as soon as the others
  end, and its time-out is 110 minutes (commit a1f5d09).
- **Then the spur samples timed out** (clean-clone CI run of a1f5d09, stopped at 59 minutes): their
  niced runs waited for shared slots behind the blocks bench's, and at 40 minutes each sample had only
  found its bands. The samples are short once they run and end before the whole loop at fast, so
  they stay niced, and their time-out is 110 minutes.
- **The CI run then took 117.7 minutes, 2.3 short of the hard limit** (clean-clone run of 6af8f4c,
  719 minutes of CPU). Two of the three reserved slots stood idle for the last 40 minutes of the
  benches, when the whole loop at fast was the one critical run left, and all three through the
  35 minutes of the filter's planted fault, whose three `blocks` runs had five slots between them. The
  critical runs' faster polling did not put them first: with twenty niced runs waiting, one of those
  tries a freed slot sooner, and the loop at fast began its whole-loop run 35 minutes in. Fix: a
  waiting critical run holds a marker locked, and no other run takes a slot while one is held; one
  slot is reserved instead of three (tests/test_slots.py; commit 37d9af7). The clean-clone run of
  8bec93b then took 87.8 minutes (61.1 of benches, 24.7 of planted faults) and 619 minutes of CPU,
  which alone need 77 minutes of the 8 cores, so the 75-minute aim needs less CPU (`ci_time`).

## Whole loop (benches/loop.sp, benches/loop_behav.sp)

- **The ring ran 4.5 % slower in the whole core than on its bench (typ).** Cause: the ring's bench
  loaded its tap with a 30 fF stand-in, while in powcal_core the tap drives the first div2 (54 fF a
  side), the output buffer (15 fF) and 2 x 12 fF of wire; the band picked from the bench needed 1.07 V
  instead of 0.78 V. Fix: the bench loads the tap with the real div2 and buffer through the same wires,
  the ring's inner stages carry a replica of that load (89-93 fF), and the base capacitance was cut
  to keep band 0's speed.
- **The whole loop locked with a 58 ps static phase offset (typ; lock_typ missed: 58.5 ps against
  50).** Cause: the counter drove the detector's fb input and its 80 um wire through one 1u/0.6u
  inverter: a 100 ps (20-80 %) edge against the reference's 30 ps. The detector fires high on that
  edge, so at vdig/2 the divider's edge read 58 ps early (25 ps at 0.9 V, 82 ps at 0.3 V). Fix: the
  counter's output goes through three inverters (1x, 2x, 5x).
- **The transistor loop at typ does not finish within 30 minutes on one thread.** The closed-loop run
  of 800 ns at a 6.25 ps step (128,000 steps) takes about 40 minutes of CPU, on top of the ring's sweep
  and the open-loop trims. Cause: about 460 MOS devices, each a PSP model compiled through OSDI, and
  the kit's VBIC bipolars with self-heating make a step cost about 15-20 ms (matrix load is 75 % of the
  time); and the loop needs 800 ns: the 1 ns start comes within 50 ps in 340-390 ns, but a slow tail (the
  filter's zero, about 200 ns) still moved 1-2 ps every 10 ns at 500 ns; 500 ns runs gave 52 ps (start
  with the reference late) and 75 ps (reference early) over their last 20 cycles. Not
  fixed: the run is not shortened or its step loosened; the cures are fewer devices in the static parts
  (the ring's decoder, the pump's code lines) and a faster tail.
- **The `loop` bench timed out in the sign-off run (typ, 60 minutes).** Cause: the bench's `minutes`
  was 60, while its sweep (16 bands, beside five other benches' sweeps on 8 cores), up to four open-loop
  trims and an 800 ns closed loop need 60-75 minutes. Fix: `minutes = 100`. The start's phase error is
  now taken with the reference 1 ns before the divider's; a 500 ns run from it still ended at 34 ps and
  falling (75 ps over its last 20 cycles), so the bench keeps 800 ns.
- **The npn13G2's self-heating network returns NaN in ngspice's operating point (div_ring.sp at slow
  and typ; "The temperature limiting function received NaN").** Gmin and source stepping, `noopiter`,
  `gmin=1e-10` did not help; a netlist copy with selft=0 converges. Still open: DR-10's hot run stands
  on that copy (signoff/pending: div_ring_op).

- **`.ic` on a subcircuit port failed the deck (`.ic syntax error`).** Cause: `v(xcore.vctrl)` names a
  port of powcal_core, which takes the top-level net's name (`vctrl`); ngspice treats an `.ic` on a
  node that does not exist as a syntax error. Fix: `.ic v(vctrl)`.
- **The loop's operating point did not converge (gmin and source stepping failed, "timestep too
  small" in the bias cell's npn).** Cause: dynamic nodes of the counter and detector and the ring's
  capacitor-coupled nodes have no DC path. Fix: `.options rshunt=1e12` (1 pA a volt on every node).
- **The behavioural loop settled to a 72 ps static phase offset (typ, behavioural ring, dividers
  and pump).** Cause: the behavioural divider's output edge was about 200 ps wide (tanh of a sine,
  sharpness 8), and the detector's input threshold turned its slope into a delay. Fix: sharpness 40
  (about 40 ps edges, like the counter's); the offset went to under 2 ps.

- **The ten-cycle runs pumped the wrong way in 4 of 20 cycles (typ; lock_sign missed: 4 against 0).**
  The first cycles carried +63, +49 and +18 fC whatever the sign of the 30 ps skew, and the error
  drifted 15-20 ps a cycle. Cause: the decks enabled the pump 1.05 ns into the run, after an operating
  point with it off. Its reference bus (1 pF and about 15 pF of leg gates) shares charge with the
  reference diode and recharges from 48 uA over about 100 ns, the replica's lines follow through
  their 25 ns filter, vbp starts at vdda and the dummy node vd at 1.49 V: for some 200 ns the pump
  steers unequal, unsettled currents. The pump with the bias and the filter alone, given equal 260 ps
  up and dn pulses from the same start, pumped +62.7, +51.4, +25.0, -7.6 fC in its first four cycles,
  the ten-cycle runs' own figures. Fix: the pump is on at the operating point in every closed-loop run
  (in the CI run it converged from the thermal nodesets at every corner; the bias cell's seed stays
  the second start).
- **The reference was placed 30 ps off the divider's first edge, not its locked edge (typ).** The
  first divider edge after the start comes 23.5 ps before its place in the running divider, while
  div2 and cml2cmos leave their operating-point state; the second is 3 ps early, the third settled.
  So the early run started 53 ps off and the late one 7 ps. Fix: the open-loop run lasts 44 ns, and
  the reference is placed from the locked edge (measure.locked_edge: the ring edge that starts the
  first count plus the delay of the last, settled divider edges).
- **The whole loop's phase step came out slower than the model's (typ; model_agreement 56 % against
  20).** Two causes. The pump's unsettled start (above) left the transistor loop with almost no
  source current for its first 30 ns (vbp at vdda) and a sink below half its current, so it
  corrected 35-40 ps a cycle where the model corrected 140 and then overshot to +129 ps. And the
  model was started at the loop deck's v0 (0.7885 V), where the ring bench's curve for band 4 gives
  3.179 GHz: a 21 MHz frequency step rode on the phase step, and the model's tail stayed negative.
  Fix: the pump on at the operating point; the model starts at its own lock voltage on the ring
  bench's curve (0.8254 V at typ) and takes the step from the divider's locked edge. The same
  off-lock start was the listed miss between the cycle-stepped and linear loops (17.6 %, now 4.2 %).

- **The pump delivers 350 uA in the loop against the 393 uA of its own bench (typ, code 8).** The
  detector driving the pump into the filter (benches/pfd_cp.sp) gives 0.360 fC a ps of dt within
  20 ps of zero and 0.344 fC a ps at 0.2-1 ns; the whole loop's cycles gave 0.334-0.354 fC a ps.
  Cause: cp_sweep holds the output on a source, while in the loop the output moves on C2 (0.3 V in
  a 1 ns pulse) and the legs' node ns (and ps on the up side) follows it; that node's charge goes
  back to the dummy side when the switch returns, not into the filter. With vbn equal in both
  benches (0.500 V), the sink carried 350 uA through the whole 1 ns pulse. Fix in the model: the
  detector's gain is fitted from the detector into the real pump (0.921 at typ, was 1.008 from the
  on-time bench). Still open in the circuit: the loop gain is 8-12 % under the pump's design current.
- **The transistor ring's frequency still rises after the start (typ, open loop and whole loop).**
  At a fixed 0.788 V the ring went from 3.1996 GHz (16-24 ns) to 3.2009 GHz (40-44 ns); in the
  ten-cycle runs it kept rising to about 75 ns while vctrl fell, and the whole loop ended locked
  8.4 mV under the trimmed v0. The open-loop trim reads the ring before it has settled, so the runs
  started in lock drift 4-5 ps a cycle by their ninth cycle, and the whole loop's tail stays about
  twice the model's (19 against 7 ps at cycle 75). The behavioural settling run, without the
  transistor ring, ends at its own v0. Cause, seen in a 200 ns open-loop run: the varactor gate rails
  take the ring's start through the coupling MIMs (rail0 0.978 V at the operating point, 0.992 V at
  2 ns) and come back through their rhigh divider and 0.2 pF in about 40 ns (0.979 V at 115 ns), and
  the ring speeds up by 3.7 MHz between 20 and 200 ns as they do; the thermal nodes, vb_ring and vdda
  settle within 60 ns. Fix: the ten-cycle runs start from the state of a closed-loop pre-run of 12
  reference cycles on the loop deck (every node voltage at its end, 2.5 ns before a reference edge,
  as .ic lines), and the reference is placed from that pre-run's next divider edge. At slow the
  first cycles lie +1.18 and +1.15 ps off their placed -30 and +30 ps (`benches/pll.py loop --short`
  at commit 824d38b), where they lay +29.1 and +29.1 ps off before.

- **The up and dn widths read at the pump's switch gates did not follow the phase error (typ, warm
  ten-cycle run).** At -22.75 ps of error the gates read 329.2 and 330.0 ps at vdda/2 while the
  cycle pumped +7.9 fC. Cause: the two gates cross vdda/2 at different points of their switches'
  conduction (the dn gate 26 ps before the up gate for equal detector outputs). Fix: the loop bench
  reads up and dn at the pump's inputs, at vdig/2.

## Ring (spice/ring.spice)

- **Bench ran every band as code 0.** Cause: ring_tune.sp carried its own `.param code=0`, which came
  after the runner's `.param code=N` and overrode it. Fix: the deck has no default for `code`.
- **Upper bands never switched in (code 15 ran at band 0's frequency).** Cause: the decoder's code
  mirror used the small matched unit PMOS (w=0.5u l=10u); at 15 uA its diode needed Vsg ~1.15 V, the
  DAC switches and sources went into triode and I_code saturated below the upper thresholds. Fix: the
  code mirror (XPD/XPM, XND/XCN) uses wide devices (8u/2u, 4u/2u); only the reference PMOS and the vb
  unit NMOS are the small matched units.
- **Fixed band steps missing: band 15 reached band 0's frequency at vctrl = 1.2 V.** Cause: the
  MIM-switch-MIM unit left the switch's source and drain floating; the switch's gate current charged
  them up until the switch turned off. Fix: rhigh ~55 kohm from one switch terminal to vssa.
- **Kvco peaked at vctrl ~1.0 V, not at vmid.** Cause: with the varactor gate biased at vdda (1.5 V) and
  its channel at vctrl, the C-V step sits where 1.5 - vctrl = Vth(vctrl), about 1.0 V, and is only
  ~0.2 V wide. Fix: three gate rails (about 1.06 / 1.21 / 1.37 V, one per stage) from one rhigh divider,
  which put the three stages' steps below, at and above vmid; each unit's enable inverter is supplied
  from its stage's rail.
- **Ring too slow to simulate (22.6 s CPU per 30 ns at 6.25 ps, 129 MOS).** Cause: two varactors per
  unit and per base node; the static decoder alone was ~35 % of the time. Fix: one varactor per unit,
  connected between the two sides of its stage through a MIM on each side (gate on one side, channel
  on the other, orientation alternating by unit): 109 MOS.
- **vctrl capacitance ~1.1 pF (above the filter's 0.2-0.8 pF range).** Cause: with the differential
  varactor, vctrl reaches the channel-side coupling MIMs through the bias resistors. Fix: coupling MIM
  cut from 20 to 13 um2 per um of varactor width (C ~0.75-0.9 pF); still above the planned range.

### The range rows at the corners (three recorded attempts)

The first ring covered 1.48-3.83 GHz at typ, 1.22-3.10 at slow and 1.83-4.76 at fast (schematic,
benches/ring_tune.sp through the `blocks` bench): range_high missed at slow, range_low at fast.
Frame: the ring's speed moves by 0.81 (slow, band 0 at 1.2 V) and 1.23 (fast, band 15 at 0.3 V) against
typ, because rppd and MIM both move 10 % the same way. Chosen route: widen the typical span to ~3:1
(band 0 f(1.2) >= 3.97 GHz, band 15 f(0.3) <= 1.28 GHz) with the same 109-MOS topology, steps ~160 MHz.
Sizing aid: a linear model fitted on the 109-MOS ring's 16 bands (2 % rms): a unit on stage s moves
1/f at vmid by A*cf + G[s]*wv (A = 3.65e-13 s/fF, G = 0.96 / 0.60 / 5.7 e-12 s/um for stages 0/1/2: the
stage-2 varactors sit on the 1.44 V rail and are fully on at vmid), and the window's 1/f span by
B*wv (B = 2.56e-12 s/um). 

#### Attempt 1
- Tried: targets f(vmid) = 3.76 - 0.16 k GHz, mean Kvco over the window 380 MHz/V in every band
  (1/f span = 0.9 V x 380 MHz/V / f^2); base MIM 100.7 -> 89.5 fF a node, base varactor 3.0 -> 2.46 um;
  unit MIMs 30-156 fF (sum 849 fF), unit varactors 0.62-14.4 um (sum 57.7 um against 36 um).
- Gave: band 0 3.400 / 3.531 / 3.737 GHz at 0.3 / 0.75 / 1.2 V: SLOWER than before (3.600 at vmid)
  although its base MIM shrank by 11 fF; steps 131-147 MHz (target 160).
- Why: the off units load band 0. A unit that is off still shows its varactor's Cmin in series with its
  two coupling MIMs (13 um2 each per um of width), and its switch's junctions; with 22 um more varactor
  (unit 15 alone 14.4 um, needed to hold 380 MHz/V down to 1.36 GHz because the slope needed grows as
  1/f^2) that added ~16 fF a node, more than the base MIM saved. Kvco held constant in Hz/V over a 3:1
  span costs band 0 its speed.
- Attempt 1 ran on the bench's old 30 fF load stand-in. Then the bench took the real div2 and
  buffer as the tap's load (see "Whole loop"), the inner-stage replica went from 29 to 89 fF a node
  and the base MIM from 101 to 37 fF a node. The ring with only that change covered 1.507-4.025 GHz
  at typ: its band 15 would reach only ~1.85 GHz at the fast corner (x1.23), so the low end still
  failed there (the second recorded attempt). Later runs use the real load.

#### Attempt 3 (the first of the wide plan that met the range)
- Tried: attempt 1's targets (3.76 - 0.16 k GHz at vmid), but bands 14-15 keep band 13's varactor step
  (varactors 7.3 / 7.9 um, not 14.4) and the base MIM cut to 21.5 fF a node (the replica load grew
  by 60 fF a node, and the off units' Cmin needs ~12 fF more than attempt 1's 89.5 fF allowed for).
- Gave (typ): band 0 3.692 / 3.849 / 4.087 GHz, band 15 1.275 / 1.356 / 1.588 GHz (0.3 / 0.75 / 1.2 V);
  slow band 0 f(1.2) 3.369, fast band 15 f(0.3) 1.562 (range met); overlap 51-66 %; Kvco at the five
  points 514-573 MHz/V. Failed on the steps: 153-183 MHz, two over 175 (8->9 178, 14->15 183 MHz).
- Why: the linear model was fitted on the 140 MHz ring; a unit's share of 1/f is not exactly linear
  in its MIM (stage 2's varactors, fully on at vmid, weigh more) and the first pass was not corrected.
  Fix: one damped (0.7) per-unit correction from the measured 16 bands.

#### Result (spice/ring.spice as committed)
The corrected sizes give, at typ, 3.828 GHz (band 0) to 1.351 GHz (band 15) at vmid in steps of
158-172 MHz, overlap 51-66 %, and at the corners: slow band 0 reaches 3.332 GHz at 1.2 V, fast band 15
goes down to 1.558 GHz at 0.3 V (schematic, benches/ring_tune.sp on the real load). The steps are above
the plan's 140 MHz: the search's window (half a step plus one count over Kvco) grows accordingly; this
is a budget traded, noted in the datasheet. The vctrl capacitance grew to 1.25-1.47 pF.

### The re-plan for flat gain (DR-26 to DR-30, DR-39)

The ring was re-planned on the bias cell with five gate rails, a buffered tap and varactor pieces on
one channel line (spice/ring.spice at commit 3b0cf80). The sizing ran on scratch netlists, which were
not kept; the figures below name the runs that were.

- **Gate rails pushed by the supply.** A first ladder fed from a PMOS mirror of vb moved its top rail
  0.37 V per volt of vdda at typ (about 240 MHz/V at 800 MHz/V of Kvco). Cause: under a 1.3 V top rail
  the mirror keeps 0.07-0.2 V of headroom and sits in triode. Fix: a regulated ladder, where a PMOS-input
  amplifier holds the ladder's bottom at a copy of the bias current into rppd through a PMOS pass.
- **Unit 1 never switched in and the rails sat 0.15 V low.** Cause: the rail amplifier's output and
  mirror nodes were named o1 and d2, which are also comparator 1's output and a DAC node of the
  decoder; the two circuits were joined. Fix: the rail circuit's nodes carry an r prefix.
- **The first sweep of the committed ring did not cover the control window.** Cause: the ramp ran from
  0.25 to 1.25 V and its first nanosecond is left out, so the curves began at 0.303 V. Fix: the ramp
  runs from 0.2 to 1.3 V (22 mV/ns).
- **The ramp's curve carried the ring's lag as a static offset.** A period's frequency answers to the
  pin as it was one lag earlier, so at 22 mV/ns and 0.4-1.2 ns every curve lay 9-26 mV to the right of
  the held ring's, and the lock voltages with it (part of `ring_vlock_trim`), while the model adds the
  lag again. Fix: model/fits.py moves each band's curve back by the ramp's rate times its measured lag
  (tests/test_fits.py, a ring with a known pole). Ramping over only what the fits read (first 0.24-1.25 V) then
  first ended 2 mV short of the window at slow (curve to 1.198 V after the move), and left band 15 at
  fast without the search's window one count below 1.6 GHz (its curve began at 1.553 GHz, 0.272 V);
  the ramp now runs from 0.2 to 1.28 V (61 ns a band, against 62 before). A cap of 6.25 ps on the sweep's step (the whole loop's) stopped band 1 at fast with "Timestep
  too small" in the bias cell's npn13G2 69 ps into the run (`signoff sim ... blocks --corner fast` on
  commit cd48c43); the cap stays 5 ps.
- **The replica fault no longer applies.** With the tap buffered, the inner stages carry an 8 fF
  replica, and doubling it moves band 0 by a few per cent (an estimate, not run). The planted slip is
  now the stage loads drawn at the dividers' rppd width (tests/faults/ring_loads_at_divider_width.patch).

- **Supply pushing is still high: -135.7 MHz/V at typ against 50** (`blocks` at typ on commit f0b1c82,
  band 5 at 0.680 V, vdda stepped by 75 mV either way, schematic). The frequency falls as vdda rises,
  which is the sign of rails that rise with vdda. Cause: the regulated ladder follows vref, and vref is a
  copy of vb's current through two simple mirrors whose drain voltages move with vdda; the amplifier's
  offset moves a few mV with its output. A scratch bench of the ladder alone moved the top rail 0.29 V
  per volt of vdda. Still open: a cascoded reference copy and a two-stage amplifier are the next step.
  One recorded attempt.
- **The ring's input is 1.16 pF at most at typ against 0.6** (`blocks` at typ on commit f0b1c82: band 15
  at 0.37 V; 0.31-0.46 pF in band 0). The channel line carries no coupling MIM, so the input is the
  varactors' own channel capacitance, and the top bands need about 190 um of varactor to hold Kvco near
  700 MHz/V at 1.3-1.6 GHz with steps near 170 MHz. Still open; one recorded attempt.
- **Band steps reach 198.6 MHz at typ against the plan's 140** (same run). The span is set by the range
  rows at the corners; the steps are uneven (132-199 MHz) after one correction pass.

- **benches/div_chain.sp's operating point fails at slow on the re-planned ring** (`blocks` at slow on
  commit f0b1c82: "Timestep too small" at xring.xqp0, so the slow fits were not written). The ring
  benches converge there once the bias cell's main nodes carry nodesets near their operating point,
  which div_chain.sp does not have. Still open. The ring's figures at slow were taken from that run's 16
  ring sweeps through the blocks bench's own report_ring and report_push (band 0 reaches 3.437 GHz at
  1.2 V, Kvco 350-736 MHz/V over the search's lock voltages, ratio 2.10, input 0.96 pF at most, lag
  1.2 ns, pushing -118.1 MHz/V).

- **Kvco spreads 3.56:1 at fast against 2.2** (`blocks` at fast on commit f0b1c82: 346-1230 MHz/V over
  the search's lock voltages). Cause: 1.6 GHz falls in band 15 at 0.387 V, and one count below it the
  lock voltage reaches 0.294 V, under the lowest rail's step, where Kvco is 346 MHz/V; without that case
  the spread is 776-1230 MHz/V. Band 15 must run about 50 MHz slower at fast. Still open; one recorded
  attempt. The same run gives pushing of -210.7 MHz/V and an input of 1.28 pF at most.

## Dividers (spice/div2.spice, spice/cml2cmos.spice)

Each entry: what failed, its cause, its fix. Figures are from the schematic, bench
benches/div_chain.sp (unless said), at the corner named.

- **div_chain.sp's operating point failed at fast on band 8 at 0.6216 V** (`signoff sim ... blocks
  --corner fast` on commit 3b5a7d3, "Transient op failed", the ring's npn13G2 at its initial
  timepoint); a copy of the same deck at 0.635 V converged. Fix: 1 Tohm from every node to ground
  (`rshunt`, 1 pA a volt), as div_ring.sp has; the copy at 0.6216 V then converged.

1. **Tail in triode, swing 0.23 V instead of 0.3 V (typ, first cut).**
   Cause: clock gates biased at vdda - 0.71 V with 8 um clock switches left the tail node at
   0.16 V; the l=1u tail (Vdsat ~0.2 V typ, ~0.3 V slow) gave 78 % of its current.
   Fix: clock switches widened to 24 um (Vgs nearer Vth), and the clock bias taken from a
   replica (one clock switch over a 7.5 kohm rppd), so the tail node sits at 0.30-0.35 V.

2. **Divider free-runs at ~1.8 GHz out with a 1.2 GHz sine in (slow corner).**
   Cause: 0.24 V peak-to-peak reached the 8 um clock gates (150 fF MIM against their ~35 fF),
   so the clock pair never steered fully; both latches stayed half transparent and the loop
   oscillated at its own frequency, locking only near it (ILFD behaviour, 2.4-5 GHz).
   Fix: MIM 14x14 um (~290 fF, keeps 87 % of the swing) and clock switches 24 um (Vov about
   0.1 V): full steering from 1.2 GHz up.

3. **Clock gate bias fixed below vdda broke the fast corner (cold, 1.575 V).**
   Cause: vbc = vdda - 0.54 V sat 0.43 V above the emitter node (vdda - Vbe, Vbe 0.95 V cold):
   the clock switches went into triode and steered weakly; the first stage miscounted at
   1.2-1.6 GHz.
   Fix: vbc from the replica stack (Vgs of a clock switch + a tail-like drop), which follows
   Vth and not vdda.

4. **Race through both latches with a slow clock (fast corner, 1.2 GHz sine).**
   Cause: near each clock crossing both latches are partly transparent for ~100 ps; the
   fast corner's latch delay (~25 ps) is shorter, so the master flipped, the slave copied it
   and the master flipped back: no division.
   Fix: a keeper current (mk x 50 uA) under each regeneration pair, so a latch only yields
   when its clock is well past the crossing; mk=3 of 11 units (first stage), 2 of 7 (second).
   With mk=1 the first stage passed at 0.3 V in but glitched its output at 0.2 V in (slow,
   1.2 GHz), and the glitches clocked the second stage wrongly; mk=3 passes 0.15 V in.

5. **Second stage miscounted at the fast corner, 1.2 GHz in, once the loads were set for
   0.3 V with the keeper current included.** Cause: as 4, at the second stage (mk=1 of 7).
   Fix: second stage mt=5 mk=2 (same 0.75 mA).

6. **ngspice "Timestep too small ... npn13g2" at 1.2-1.6 GHz in (typ and fast).**
   Cause: with a maximum step of 1/(50 fin) (12-17 ps) the kit's VBIC with self-heating
   (selft=1) hits "The temperature limiting function received NaN" and aborts; gear fails too
   (a limitation of the kit's VBIC model with self-heating in ngspice, also reported on the kit's
   public tracker).
   Fix: the bench limits the step to min(5 ps, 1/(50 fin)); 6.25 ps (the loop deck's step)
   also runs at fast 1.2 GHz and typ 3.2 GHz. Not fixed in the models: a loop deck with a
   longer step will abort.

7. **Bench parameters given on the command line did not take effect.**
   Cause: the runner puts NAME=VALUE .param lines after the title, and a .param of the same
   name in the deck comes later and wins (a vcm sweep returned identical results).
   Fix: the deck sets no default for fin (it must be given); vcm, vsw, rsrc are set in the
   deck's source block and changed there (copies for the CM and swing checks).

8. **Output period drifted by up to 9 ps over the first ~25 ns (all corners).**
   Cause: cml2cmos's self-biased inverters settle their bias through rhigh x MIM (~16 ns);
   the first measurement window started at 4 ns, so fin/fout read 3.997-4.004.
   Fix: the bench measures from 40 ns. Kept in the circuit (a start-up transient only).

## Counter and detector (spice/tspc_div.spice, spice/pfd.spice)

Each entry: what failed, its cause, its fix. Figures are from the schematic, at the corner named,
from benches/tspc_codes.sp or benches/pfd_gain.sp.

1. **Twisted-ring counter with a plain inverting tap locks in a wrong cycle (logic check, before
   any transistor).** Cause: a Johnson counter (D1 = not Q3 for /6, not Q4 for /8) has a second,
   disjoint cycle of the same length with two or more rising edges of Q1 per cycle (010/101 for
   three flip-flops); a counter with no reset can power up in it. No two-input NAND of taps on four
   flip-flops gives a clean /6 or /8. Fix: five flip-flops and D1 = NAND of consecutive taps
   (/4: Q2, /5: Q2 Q3, /6: Q2 Q3 Q4, /7: Q3 Q4, /8: Q3 Q4 Q5); an exhaustive check of all 32 start
   states shows one cycle of the right length with one rising Q1 edge for every code. Confirmed on
   transistors from several forced start states (pat parameter of tspc_codes.sp).

2. **Code sweep printed /4 for every code (typ).** Cause: the deck set `.param code=0` after the
   runner's `.param code=N` lines, and the later one wins. Fix: the deck sets no default for code,
   fclk, pat (or dt in pfd_gain.sp); they are required NAME=VALUE arguments.

3. **Every bench ran its transient twice (typ).** Cause: with `.tran` in the deck and `run` in the
   .control block, `ngspice -b` runs the control block and then the batch analysis again (the
   second pass prints `failed` for param measures). Fix: `quit` at the end of the .control block.

4. **Reset pulse 327 ps, 265 ps, then 200 ps (typ) instead of 100-200 ps.** Cause: the reset path
   (NOR of bu, bd, then two inverters, one of them long-channel) added ~150 ps, and the arm-node and
   NAND pull-ups were too weak for their loads (bu rose in 72 ps). Fix: the NOR drives the arm nodes
   directly (no inverters), arm pull-down 0.6 um, NAND reset pull-up 1.2 um, arm pull-ups 0.2 um
   (they have the whole 5 ns input-low half): 131-152 ps at typ.

5. **inwin sampled the wrong moment: low at dt = 0, high at dt = 300 ps (typ).** Cause 1: the
   sampling clock was up+dn delayed by ~300 ps through slow inverters; at small dt that pulse is only
   ~150 ps wide and the slow line swallowed it, so the flip-flop never clocked. Cause 2: the XOR fed
   to the flip-flop was NOR(up.dn, not(up+dn)), which glitched high for ~60 ps at the end of every
   reset (up.dn falls before up+dn does). Fix: two flip-flops, clocked by ref and by fb each
   delayed ~450 ps (5 ns wide pulses pass any slow line), each storing "my output still alone"
   (stage 1 = NAND(up, not dn) with bd standing for not dn); inwin = AND of the two "not alone".

6. **upb led up by 10-16 ps (typ).** Cause: the always-on pass gate from b to upb is faster than
   the output inverter, and the window flip-flops added load on up, dn. Fix: pass gates at
   l = 0.25 um (n 0.15 um, p 0.2 um), output inverters 1.2/0.6 um: skew 1.2 ps.

7. **Timestep too small at dt = 5 ps (typ).** Cause: ref and fb pulse breakpoints 5 ps apart with
   a 2 ps maximum step; ngspice cut the step to 2.5e-24 s at a falling edge. Fix: maximum step 5 ps
   (still 2000 points a reference period, trapezoidal).

8. **The lock point moved with the reference's edge rate (typ, DR-38).** The detector into the pump
   (benches/pfd_edges.py, fb from the counter's output stage) gave lock offsets of -6.9, -26.7, -58.7
   and -101.4 ps for reference edges of 50, 100, 200 and 400 ps (20-80 %). Cause: the input NAND
   decides well above mid-swing (a 2-stack NMOS against one PMOS), and any CMOS input stage lags a
   slow edge by roughly the square root of its edge time. Tried, on copies of pfd.spice in the same
   bench at typ (not kept): four inverters with the first at mid-swing (0.5/0.67 um) gave -8.5 to
   -87.1 ps, because the first inverter alone lagged a 50 ps edge by 34 ps and a 400 ps edge by 90 ps;
   a CMOS Schmitt trigger first gave -67 to -81 ps at 400 ps; two inverters whose first one switches
   below mid-swing gave -19.7 ps at 400 ps with the threshold at 0.48 V and -6.6 ps at 0.44 V. Fix:
   ref and fb each pass a 4/0.15 um inverter (0.44 V at typ, 0.40 V at slow, 0.46 V at fast) and a
   0.6/0.8 um inverter, and the threshold takes back the lag. The offsets are now -4.5, -8.8, -9.4
   and +1.6 ps at typ, -2.5, -9.2, -13.2 and -6.5 ps at slow, and -5.1, -6.4, -2.2 and +16.3 ps at
   fast (pfd_edges.py at commit 99e10c3, schematic). Still open at slow (200 ps) and fast (400 ps):
   the stage's lag follows the devices' speed, which a fixed threshold does not, so the 400 ps figure
   spans 23 ps over the corners. The dead-zone bench still passes at every corner (offset -0.90,
   -1.03 and -0.98 fC at typ, slow and fast, benches/deadzone.py at commit 99e10c3).

9. **The detector saw the loop deck's reference 10 ps early at slow (DR-32).** The ten-cycle runs at
   slow crossed zero charge near +7 ps of error, while the detector into the pump gave zero near
   -3 ps. A copy of benches/pfd_cp.sp (not kept) fed the reference as the loop deck does, a 50 ps
   pulse behind 100 ohm (30 ps at 20-80 %), and fb through the counter's output stage (40.6 ps). At
   slow and 0.925 V the charge was -0.90 fC at +10.0 ps of error and +5.62 fC at -10.0 ps, zero at
   +7.3 ps, with up and dn 360.4 and 361.0 ps at +10 ps. With both inputs through the same stage the
   zero lies at -2.1 ps. Cause: the old input NAND turned the 10 ps difference between the two edges
   into about 10 ps of delay (entry 8). Partly fixed by the input buffers of entry 8: the ten-cycle
   runs at slow (`benches/pll.py loop --short` at commit 824d38b) now cross zero charge near +3.4 ps
   (+0.94 fC at +0.72 ps, -0.09 fC at +3.71 ps), and lock_sign is still 1 at slow (the early run's
   tenth cycle). pfd_edges.py with the loop deck's 30 ps reference edge at slow gives +2.4 ps, against
   the counter's edge, which the new 4 um input slows to 52.5 ps. Still open: the remaining offset is
   the detector's view of the ideal 30 ps reference against the 52.5 ps counter edge, less the pump's
   own offset (-0.7 fC at 0.925 V). The ring's pin is not a cause: it draws +15.9 nA on average over
   the last divider period of the settled pre-run, and its current does not pass the pump's output
   wire, where the cycle's charge is read.

## Pump and bias (spice/cp.spice, spice/bias.spice)

Each entry: what failed, its cause, its fix. Figures are from the schematic, benches
benches/cp_sweep.sp (code 8 unless said) and benches/bias_start.sp, at the corner named.

## bias

1. **Core current 19 % high and PTAT (+6 % over -40..125 C), first cut.**
   Cause: the amplifier's tail resistor was 52 kohm instead of ~270 kohm (rppd taken for rhigh),
   so the pair ran at 23 uA and its PMOS load sat far denser than the core PMOS: vpg and the
   load's diode differed by 0.4 V, which the finite gain turned into 10-17 mV of offset between
   nodes a and b, added to VT*ln8. Fix: the load is sized at the core's current density
   (vpg ~ d1 at balance), then R0 and R2 were set for 10 uA a branch and zero TC
   (R2/R0 ~ 6.4): 50.5 / 50.2 / 49.7 uA at -40 / 27 / 125 C.

2. **Zero-Vbe state at -40 C: 17 uA instead of 50 uA in vb_ring (operating point, en high).**
   Cause: the loop also balances with both npn off (a = b = I*R2 below a Vbe); the start-up
   sensed vb_ring, which at 17 uA was already above the sensing NMOS's threshold, so it
   released. Fix: the start-up senses Q1's own current with an npn copy (XQsd, base on a):
   ~0 in the zero-Vbe state, 6.6 uA when running. All three corners then start.

3. **Settling 330-370 ns after en (slow), limit 150 ns.**
   Cause: the core amplifier (4 uA tail) slewed vpg, which carried ~2.4 pF of PMOS gates
   (113 units of w=1u l=2u) plus 0.6 pF; the start-up released early and the rest was slew.
   Fix: unit PMOS w=0.5u l=1u (a quarter of the gate area), tail 12 uA, a faster start-up
   pull-up: settling 68 / 117 / 54 ns (typ / slow / fast) to 1 %.

## cp

4. **Iup 25 % low during a 20 ns up pulse although Iup = Idn within 0.3 % at DC (typ).**
   Cause: the dummy node vd is held by a class-A follower (6 uA of output), so on a one-sided
   pulse the steered current pulled vd to a rail; ns / ps followed, the sink legs went into
   triode and their gate-drain capacitance kicked the shared code gate lines; the replica legs
   on the same lines changed current and the replica amplifier moved vbp for ~15 ns.
   Fix: class-AB dummy buffer (Monticelli stage, > 0.5 mA either way at ~35 uA standing);
   the replica's gate lines get their own passes, fed from the reference bus through 50 kohm /
   0.5 pF; 1 pF on the bus. Mismatch over 0.4-1.1 V: 0.57 % typ, 1.9 % slow.

5. **Idle leakage into out 2.3 nA at 125 C (limit 1 nA).**
   Cause: the drain junction of the 24 um PMOS output switch (8 fingers) to its n-well at
   vdda, reverse biased by ~1 V. Fix: output switches 8 um, 2 fingers (the switch acts as a
   cascode at the low end anyway): 0.78 nA at 0.4 V, slow.

6. **up and dn on-delays 27-65 ps apart.**
   Cause: on the up side an always-on pass gate passed the shifter node straight to the
   24 um PMOS switch gate, so the shifter drove the switch; the dn side's shifter drove only an
   inverter. Fix: every switch gate gets three stages with the same loads (small inverter,
   pass gate or inverter, driver), and the up driver's PMOS widened to 6 um: on-delays now
   within 5 ps everywhere. Left: the off edges, dn off 5-34 ps before up at code 8 and 79 ps at
   typ code 4 (the PMOS switch's turn-off point follows ps, which is lower at low codes).

7. **Replica loop rang at code 1 (Iup +68 % mid-pulse, typ).**
   Cause: with the replica at 12 uA its PMOS gm is low; the Miller loop's right-half-plane zero
   and output pole came near the unity-gain frequency. Fix: 5 kohm rppd in series with the
   Miller capacitor: code 1 mismatch 1.8 %, code 8 unchanged.

8. **Mismatch offset from unequal finger widths.**
   Cause: the replica's NMOS switch was w=3u in 3 fingers against 2 um fingers in the main
   switch. Fix: replica devices are whole fingers (or a stated fraction) of the main ones.

## benches

9. **Idle leakage read 35-185 nA from the transient.**
   Cause: the average over the idle window caught coupling from vd and ps / ns still settling
   after the pulses (~1 uA through the off switches' capacitances), not leakage.
   Fix: leakage from operating points with up = dn = 0 (and with en = 0).

10. **The .control loop with alter and tran lost its vectors.**
   Cause: vectors made before an op / tran live in the previous plot and are no longer found.
   Fix: one transient with out stepped by a PWL source, measures with indexed names.

11. **A default `.param code=8` in the deck overrides code=N from the command line.**
   Cause: the runner writes its .param lines before the deck's; the last definition wins.
   Fix: the deck has no default; code is always given (the tables use code=8).

## cp headroom over the lock window (DR-31)

The margins below are the PSP model's operating-point output vsat (vds − vdss) of the source XPm
during up pulses and of the sink legs during dn pulses, printed by benches/cp_sweep.sp (code 8,
iunit=48u, schematic, slow unless said).

12. **Source out of saturation at the top of the window.**
   Cause: the w=48u source had a Vdsat of 0.35 V at 384 uA, and its switch, with its well on
   vdda, dropped 140-190 mV with body effect: −189 mV at 1.1 V and about 0 at 0.9 V (ccd7adc,
   vlo=0.35 vhi=1.1). Fix: source w=256u (Vdsat about 0.19 V) and the source switches' well on
   ps (ccbd7fd): 154 mV at 0.9 V. Still open at 1.1 V: −10 mV. The model's vdss does not fall
   below about 0.14 V at 125 C (four times kT/q), and only 0.325 V lies between 1.1 V and vdda
   at slow, so the switch would have to drop less than 85 mV. A 384 um source with 32 um
   switches reached 101 mV at 1.1 V on a netlist made outside the repository, with 0.95 nA of
   idle leakage at 0.35 V and Iup 11.9 % off its mid-window value.

13. **Sink legs out of saturation at 0.35 V.**
   Cause: the w=8u l=2u unit has a Vdsat of 0.32 V at slow and the switch drops 45 mV:
   −21 mV at 0.35 V (ccbd7fd). Still open. Attempt 79eb222 (unit w=24u with the reference,
   replica and bias copies, 16 um sink switches) gave 98 mV at slow over 0.35-0.9 V, but at fast
   Iup moved 11.6 % from its mid-window value and the mismatch reached 2.93 %. Wider legs work
   near weak inversion, where the model's current rises 8-11 % as Vds goes from 0.33 to 0.7 V,
   and more at −40 C. The legs need a Vds that does not follow out, for example the sink switch
   held as a cascode by an on-level from a replica rail in place of vdda.

14. **The dn switch turned off 57 ps before the up switch with 16 um sink switches (typ).**
   Cause: the wider switch holds ns closer to out, so it turns off earlier on the falling gate.
   Fix: the sink switches stay at 8 um (ccbd7fd): 149 / 117 ps up / dn off at 0.625 V.

15. **Disabled leakage 2.96 nA at 0.35 V (en low, slow).**
   Cause: with en low the off source leaks ps up to vdda, so XPup (gate at vdda) carries 2.06
   nA of channel current and 0.78 nA of drain junction current into out at 0.4 V (operating
   point). Still open. Pulling ps low would now forward-bias the switch's drain junction, whose
   well is on ps, and holding ps at out needs A2 running while disabled.

## Filter and output buffer (spice/lpf.spice, spice/outbuf.spice)

- outbuf, slow rise 39.6 ps against 40 ps with Nx=1: the pair ran past its fT peak when hot at
  1.4 mA. Fix: Nx=2 (slow rise 36.4 ps; input capacitance 16 fF a side).
- outbuf bench, negative rise time: the 20 % and 80 % crossings were counted separately from the same
  start and the 80 % one came first. Fix: the 80 % crossing is searched from the 20 % one (td).
- outbuf bench, current read 50 uA high: the bench's reference current came from the same supply.
  Fix: the reference has its own source.
- lpf bench, settling never measured: deck parameters are not visible inside .control, and `tran uic`
  started vmid at 0 V (150 ns to recover). Fix: reference values carried by sources; no uic.
- lpf bench, sink peak read from the ground return: the capacitors' bottom plates return on vssa, so
  the supply currents do not show the driver's. Fix: the MP and MN drain currents are read.
- lpf driver, 1 mV settling impossible with the driver sensing its own output: the n1 switch
  resistance sat in series with C1 outside the loop (needed < 50 ohm, an 80 um switch). Fix: the
  driver senses n1 and acts as a current source into C1; the switch costs only headroom (~200 ohm).
- lpf driver, vmid kicked by 7.9 mV (50 kohm / 3 pF source, 150 ns to recover): the 6u x 1u input
  gate on vmid went into triode as its drain was pulled low. Tried: cascodes biased from the replica
  (0.9 V) - they clamped the tail when n1 = 1.2 V and the driver could not sink (n1 stuck 0.3 V high).
  Fix: matched always-on source followers on vmid and n1, 100 fF on each follower output; 0.2-0.8 mV.
- lpf driver, 60 ns slow drift after the slew: shunts on P and N built as R in series with C held the
  slew's charge and pinned the gate nodes. Fix: resistive shunts.
- lpf driver, no sink drive (1.2 V start): the shunts ended on the replica diodes that set the floating
  pair's gate voltages, so a large swing on P moved vbp and starved the pull-up of N. Fix: the shunts
  end on their own replica diodes.
- lpf driver, slow tail after the slew: the start-up kick capacitor overdrove the PMOS master gate
  by ~0.3 V and the mirrors crept back over ~50 ns. Fix: smaller kick capacitor, 2x bias current.
- lpf driver, offsets of 2-10 mV: drain-voltage differences on short-channel pairs and mirrors (DIBL)
  and I1/I2 mirrors at different Vds. Partly fixed by sizing the mirror diode to the output node's
  level and trimming I1 (static offset +0.3 / -1.2 / +1.2 mV typ / slow / fast). Still off at slow
  and fast.
- lpf driver, ringing after the input pair was widened 3x and the shunts doubled: phase margin fell
  to 27-43 deg (loop-gain check with a broken follower gate). Reverted; 68-77 deg now.
- lpf driver, crossover 5.3 MHz at slow against 20 MHz at fast: the PMOS-reference bias falls hot and
  slow while gm/I falls with temperature. A PTAT beta-multiplier bias flattened it (10-18 MHz) only at
  ~1.5x the standing current, and with the other changes of that try the driver rang in large signal;
  reverted. A second try on the kept circuit (PTAT bias at ~230 uA standing) gave 22 / 13 / 29 MHz
  with 58-61 deg, but its static offset spread to -1.5 / +4 / +8 mV (slow / typ / fast): the first
  stage's mirror diode moved 110 mV against the output node over corners (L=1u mirror, ~3 % current
  error per 80 mV). A longer mirror (4u) cost 12 deg of margin and left the spread. Not kept. Still off:
  the first-stage mirror needs its drains held equal (a cascode with headroom at 1.425 V).
- lpf driver, 1.8 mA peak at slow: MP 12u / MN 5u at full gate drive, hot and slow. Wider output
  devices (15u / 7u) reach 2.1 / 2.4 mA but move the static offset by -1.3 mV and make typ ring
  (63 ns from 1.2 V). Not kept; still off.
- lpf, leakage into the held filter 2.8 nA at 125 C (0.4 V): longer output devices (l=0.2u) changed
  it little (2.3 nA), so it is mostly junction leakage of the transmission gates' PMOS diffusions
  (n-well at vdda) into the filter. Still off.
- **lpf_preset.sp's small-signal part fails at typ on the re-sized filter** (benches/blockbench.py's
  preset runs on 19c6f39). After the transient, the deck's AC runs of a second filter take an
  operating point with the bias cell running; at typ it stops at the bias cell's npn ("Timestep too
  small", from 0.3 V) or does not end within 20 minutes (from 1.2 V, stopped). Not mended: the
  filter's values come from benches/lpf_values.sp, and the transient figures of the 0.3 V run stand.

## Model and logic (model/, rtl/, tb/)

- **The logic bench missed 30 checks on the fitted detector window (typ).** Cause: the first typ fits
  were taken while the detector's in-window flip-flops read a signal that led the outputs, and inwin
  stayed low near zero phase error (fitted window 12.5 ps). Fix: the fits were taken again on a
  working detector (window 237 ps); the bench then missed one case (stale code, below).
- **A hop to 1.6 GHz took 2.77 us (model with the logic).** Cause: the fifth search step kept band 13,
  which locks at 0.53 V where its curve is flat. Fix: within one count of a tie the search keeps the
  slower band, which locks above vmid; the worst hop is then 1.15 us (model, typ).
- **The stale-code case parked point 0 (logic bench, typ fits).** The bench slows the ring 10 % over
  4 us while locked on point 0. The loop cannot follow that ramp within the detector's window, so loss
  of lock starts a search at 13.8 us, while the ring is still slowing. The search stores band 13 and
  the loop follows the moving ring on it, but inwin stays low until the ramp stops at 17.2 us. The
  150-cycle limit ran out one cycle later, the step went to band 14 (the count was 32, on frequency),
  which cannot reach 1.6 GHz, and the sequencer parked at 18.9 us. Cause: a search taken on a drifting
  ring was treated as final. Fix: the first acquisition that fails after a loss-of-lock search earns
  one more search, then PARK (at most two searches a loss). Point 0 locks again on band 13 at 21.8 us,
  and the bench's 16 cases pass (`make logic` at typ).
- **The model's ring ran away below 0.3 V.** Cause: the band's cubic turns back outside the fitted
  window. Fix: the frequency is held at the window's end value, with a test.
- **The bandwidth row fails at the bottom of a band (model, typ).** Figures: 1.90 MHz at 3.2 GHz in
  band 3 (0.457 V, Kvco 230 MHz/V) and 2.11 MHz at 1.6 GHz in band 13, against 2.5 MHz; the worst margin is
  55.5 degrees. Cause: Kvco falls to 40-88 MHz/V at 0.4 V in bands 10-15 (DR-21). Open with the ring.
- **No filter or pump setting meets bandwidth and phase margin together on this ring (model).** With
  the fits of the CI run of 6bee08a at typ, slow and fast, the model's 27 point cases span Kvco 215-799
  MHz/V and unity-gain bandwidth 1.65-5.62 MHz (worst margin 54.8 degrees at fast, 2.0 GHz in band 14).
  A grid of 108 settings on the model (pump current x1, 1.25, 1.5; R1 x1, 1.25, 1.5; C1 x0.6, 1, 1.5;
  C2 x0.5, 1; R3 x0.5, 1; a script not kept in the repository) found none with both rows met: the best
  lifted the slowest case to 2.21-2.28 MHz only with the fastest case's margin at 43-47 degrees
  (x1.5 pump current, C2 halved). The spread of Kvco, 3.7 to 1, is wider than the two rows leave room
  for; the filter stays as it is and both rows wait for the ring's Kvco (DR-14, DR-21).
- **The rows overstated Kvco at low lock voltages by 31-43 % (DR-27).** The cubic about vmid, fitted
  over 0.3-1.2 V, gave 229.7 MHz/V for band 3 at 3.2 GHz (0.448 V) where the curve's local slope is
  164.3 MHz/V (typ fits of tests/cases/fits_typ.json). Cause: one cubic cannot follow a varactor's C-V
  step over the whole window. Fix: a band that brackets a point also gets a cubic about the point's lock
  voltage, whose f0 and Kv are the curve's frequency and local slope (+-30 mV) there and whose Kvv and
  Kvvv are fitted from vmid to the lock voltage and 0.15 V beyond (model/ringfit.py). The rows and the
  cycle-stepped ring take it inside that span. On the same fits (`python3 -m model.refit`, commit
  b44045e) band 3 gives 164.3 MHz/V and 1.41 MHz against 1.90, and band 13 at 1.6 GHz 186.7 MHz/V and
  1.58 MHz against 2.11. The residuals are 0.3-4.4 MHz rms. The bandwidth misses of the note above are
  deeper than printed there and stay open with the ring.
- **The cycle-stepped loop's ring followed vctrl without its lag.** The sampled loop carried each
  band's measured lag (2.1-4.2 ns at typ) and the cycle-stepped loop did not. After a 1 ns step at
  3.2 GHz in band 4 the two differed by 4.4 % of the step (typ fits). Fix: the voltage that the ring
  sees follows vctrl through a first-order pole, solved in closed form over each stretch
  (model/loop.py). The two now differ by 1.9 %, and the overshoot after the 1.016 ns start of
  tests/test_compare.py rose from 109 to 117 ps (commit b44045e).

## Ring for the loop (three attempts on a copy, not adopted)

A ring with PMOS varactors on vctrl's side (six rails, wiring loads for DR-22) kept the range at every
corner and cut the vctrl capacitance to 0.52-0.85 pF at vmid (typ), but Kvco at 1.1 V fell to 89-461
MHz/V at typ and 64-132 MHz/V at slow, and the swing fell to 128-145 mV. Attempts: PMOS pairs on three
rails (Kvco 102-724 MHz/V on a fine grid: 0.26 V rail gaps), six rails sized by a model (374-672 MHz/V,
one rail per unit gives about 30 % ripple), all units on two stages (swing 161-195 mV but band 15 moved
to 2.2 GHz). rfmode=1 is needed for the PMOS varactor: without it Kvco at 1.1 V reads 446 against 219
MHz/V. The committed ring is unchanged; ring_vctrl_cap, ring_swing and ring_kvco_fast stay listed.

## Loop at the corners (benches/pll.py loop, benches/div_ring.sp)

- **CI failed (SIGNOFF FAIL) after 95 minutes on a commit whose clean clone here ended SIGNOFF OPEN
  in 40 minutes.** The part of CI's log that could be read names no failing item. Cause, from the
  timing: `blocks` took 12.5 minutes here beside the five other bench runs, against its 30 minutes,
  and CI ran about 2.4 times slower than this machine; the loop bench's 800 ns run sets the critical
  path (39 minutes here). Fix: `blocks` is allowed 80 minutes; every ngspice run off the whole loop's
  path runs at nice 10, so that the whole loop keeps a core (its 1,534 s of CPU took 1,536 s of wall
  time inside a CI run here, against 1,845 s before); the whole CI run took 37 minutes here.
- **div_ring's operating point fails at slow from every start tried.** Tried: the thermal nodesets,
  `.ic` on the ring's outputs at vdd and vdd - 0.3 V, `.nodeset` there instead, more gmin and source
  steps, the bias cell in place of the ideal bias, and a transient from a supply ramp with `uic` and a
  current kick (the ring then grew from 0.5 mV at 45 ns to only 90 mV at 125 ns). The whole core and
  benches/div_chain.sp converge there. Fix for the loop bench: where div_ring's operating point fails,
  the divider delay is the sum of div_chain.sp's three stages and the counter's clock-to-out
  (benches/tspc_codes.sp), printed as such. DR-10 hot stays open (div_ring_op).
- **The ten-cycle runs' first cycles carried the same charge whatever the sign of the offset** (slow
  +48, +35, +35 fC in both runs; wrong-sign cycles 8 / 4 / 3 at slow / typ / fast), and the model and
  the whole loop differed by 56 % of the step at typ. Causes and fixes are the pump's start and the
  reference's placement in section "Whole loop" above.
- **At slow the whole loop had not settled by 800 ns (lock: 63.9 ps against 50).** It overshot to
  +147 ps at 220 ns and came back with a time constant of about 470 ns, within 50 ps from 710 ns; the
  last 20 cycles (600-800 ns) held 63.9 ps. The behavioural settling run at slow, with the same pump
  and filter, reached 42.2 ps by 800 ns: the tail is mostly the loop's own (the filter's zero near
  0.43 MHz at slow), and longer with the transistor ring. Fix: each corner's whole loop runs for its measured
  settling plus the 20 cycles that the row reads and some margin: 800 ns at typ (settled at 470 ns),
  1000 ns at slow (710 ns) and 700 ns at fast (430 ns), from `signoff sim ... loop` at slow and fast of
  commit 77573dd. At 1000 ns the slow loop gives 42.5 ps (the same bench at slow, commit a973652): met,
  with the tail still falling (32.4 ps at 950 ns). The filter is not re-sized yet (DR-14).
- **The whole loop at fast takes 36 minutes of one thread for 800 ns** (2,161 s of CPU, 16.8 ms a step,
  against 11.9 at typ and 10.4 at slow), over the 30 minutes asked for. Cut to 700 ns from its
  settling (above); not cut further.
- **At slow one ten-cycle cycle pumps the wrong way (lock_sign: 1 at slow).** The late run's seventh
  cycle, at +2.0 ps error, pumps +1.7 fC; in both slow runs the charge crosses zero near +7 ps error
  (an offset of about +2.4 fC a cycle, the same in the first and the tenth cycle). Tried, to find the
  cause: (1) the detector into the pump alone (`make deadzone`) gives -1.04 fC at dt = 0 with the
  filter at 0.75 V; (2) a copy of benches/pfd_cp.sp with its filter started at slow's lock voltage,
  0.925 V, gave -0.70 fC; (3) the late ten-cycle run at slow with the detector on its own ideal 1.2 V
  supply (a copy of powcal_core run once with ngspice in a scratch folder; the copy is not kept) gave the same cycles (+2.14 ps, +1.70 fC), so the
  counter's current on vddd is not the cause. (4) The ring's vctrl pin at its operating point at slow
  (band 0, pin held at 0.925 V behind 1 kohm, a copy of benches/ring_tune.sp with `.op`, run once with ngspice in a scratch folder and not kept)
  draws 74 pA out of the filter (typ: -7 pA at 0.79 V, fast: -171 pA at 0.75 V): 0.74 aC a cycle, not
  0.74 fC, and no part of the offset. Cause found: the detector's view of the ideal reference edge
  against the counter's (section "Counter and detector", entry 9); still 1 at slow.
- **At fast the ten-cycle runs left lock from their first cycle (lock_sign: 2 at fast).** Both runs
  began with a first cycle of -316 / -317 fC whatever the reference's offset, and the error grew to
  -430 ps. Cause: the whole core's operating point at fast held the
  detector's dn arm node high while fb, at its start state, was high too, so dn sank the pump's
  current from t = 0 until fb fell 6 ns later (1.5 pC). At typ the node converged at 0.45 V, below the
  NAND's threshold, and dn stayed off. Fix:
  the loop deck starts the detector as after its last reset (`.ic` au high, ad low), like the
  counter's start state. The fast ten-cycle runs then give 0 wrong-sign cycles (first errors -15.2
  and +44.7 ps for -30 and +30 ps placed; `signoff sim ... loop --corner fast` of commit 77573dd).

- **The divider chain's, div_ring's, the buffer's and the whole core's operating points failed at slow
  on the re-planned ring** ("Timestep too small" at xring.xqp0 after the temperature function's NaN,
  div_chain.sp at code 0, 0.527 V). Cause: the ring's rail regulator (a PMOS-input amplifier around a
  pass device) has a zero-current state that Newton's default start falls into; the ring decks
  (ring_tune.sp, ring_reach.sp) already started it near its own. The bias cell in place of
  div_chain.sp's ideal bias failed too, at the bias cell's npn. Fix: div_chain.sp, div_ring.sp,
  outbuf_drive.sp and loop.sp set nodesets on the regulator's nodes and the five rails, and kick the
  ring at stage 2 (`.ic` on xring.p2 and n2) as the ring decks do, since the tap is now the buffer's
  output and no longer part of the loop: div_chain.sp at slow then gives 3.219 GHz and divides by 4.
- **The first clean-clone CI run of the re-sized loop ended SIGNOFF FAIL** (commit 1c9e583, 83 minutes).
  Its only failing item was the pending row powcal:spec:lock_sign: with the detector's matched inputs,
  the ten-cycle runs' pre-run and the re-sized filter, every corner gave 0 wrong-sign cycles, and a
  pending row under which nothing fails is itself a failure. Fix: the row is removed.
- **The whole loop's length from the re-sized model.** The model on the corners' fits (python3 -m
  model.size) settles the 1.06 ns start within 50 ps in 330 / 430 / 280 ns at typ / slow / fast; the
  runs are 600 / 700 / 550 ns. The transistor loops of the CI run of 1c9e583 settled within 50 ps at
  170 / 380 / 160 ns and ended at 10.5 / 33.9 / 6.8 ps over their last 20 cycles.
- **CI over its aim of 55 minutes and 300 of CPU: 83 minutes and 550 of CPU** (clean clone of
  1c9e583). Causes: the filter's planted slip reran `blocks` at every corner (about 80 minutes of CPU)
  to move the bandwidth row, and the loop bench swept all 16 bands again (and six more for its search)
  for fits that `blocks` makes from the same decks. Attempt 1 (commit 9866425): `make fits` stores each
  corner's fits with the digests of their sources (model/store_fits.py), the loop bench's model reads
  them, and the new `filter` bench judges the filter in their loop in seconds, which the planted slip
  runs at fast: 55.6 minutes, 348 of CPU, the same figures. Attempt 2 (commit 19c6f39): the loop
  bench's search reads the stored curves too: 53.6 minutes (met), 337 of CPU (not met). What is left is
  mostly the three transistor loops and their closed-loop runs (154 minutes of CPU). Attempt 3 (commit
  4491b10): the settling run's code-8 pump fit from the stored fits instead of a third pump run:
  49.6 minutes, 312 of CPU (not met), the same figures; listed as ci_time. Attempt 4 (commits 4498012 to
  83db921): run slots (section Bench runner), so that ngspice runs never outnumber the cores, and
  div_ring.sp ends at 80 ns after its last measure: the clean-clone run of 83db921 took 44.8 minutes and
  260 minutes of CPU (15,534 s user, 77 s system), but ended SIGNOFF FAIL (next entry). The run of
  185ce97 took 45.6 minutes and 277 of CPU with the same figures, but its dead-zone bench timed out
  (section Bench runner). The run of a650277, the dead-zone bench on a slot of its own, ended exit 0
  in 51.4 minutes and 327 minutes of CPU (19,523 s user, 102 s system): not met. The same runs took
  up to a fifth more CPU than in the run of 185ce97 (the whole loop at fast 2,145 s against 1,768 s),
  so the CPU time of a run here varies with what runs beside it; listed as ci_time.
- **The DR-17 start check stopped the loop bench at typ** (CI run of 83db921): the whole core's start
  with the thermal nodesets, taken as a 1 ps transient, stopped with "Timestep too small" at 1e-16 s in
  the bias cell's npn13G2 (v0 0.6563 V; at 0.6571 V on 4491b10 it had run), while the whole loop from
  the same start ran 600 ns. The bench exits 1 when any of its runs fails, so every loop row at typ had
  no value. Fix: the check takes two steps at the whole loop's 6.25 ps (benches/pll.py START_POINT); a
  copy of the failed deck with that line ran (scratch folder, not kept).

## Logic (rtl/, tb/, the counter's restart in spice/tspc_div.spice)

Figures are from the model around the RTL with `tests/cases/fits_typ.json`, from the logic bench's cases
(`tb/run_logic.py`) at the commits named.

- **A reachable point parked at 1.234 × typ ring speed (DR-34).** The ring_speeds case, run on the RTL
  of commit 37cd0ce before the restart existed, parked point 0: the search stored band 15 (counts 34
  and 33 against 32), the first acquisition ran out at 3.685 µs and no slower band was left to step
  to. At 1.25 × the hop from point 4 to point 0 on band 15 was not within 100 ppm 3 µs after its
  write. Cause: the acquisition started from wherever the free-running counter stood, so the first
  cycle's phase error could be most of a reference period. Fix: the counter restart as the preset
  ends, and a second acquisition on an end band. On commit ab85ed3 every point in reach locks at
  every ring speed (slowest 3.06 µs) and every hop settles within 1.38 µs.
- **The ring_speeds case reported parked points as not parked (bench).** It read cal_fail from the
  first cycle in PARK, one cycle before the output register sets it. Fix: the case waits two cycles
  after PARK before it reads cal_fail.
- **A 10 % slower ring still costs a stale hop 5.6 µs (closed on 57f0f1f, below).** In the stale_code case the stored band
  4 of point 4 counts 31 over the first 32 cycles, so the rule of DR-35 (off by three or more) does not
  fire. The band tops out about 3 % short of 3.2 GHz, and the hop tries bands 4 and 3 for 150 cycles
  each before the search (locked 5.64 µs after the write, commit ab85ed3). With the ring 15 % slower
  the first count is 29, and the search starts 0.44 µs after the write. A tighter count would catch a
  band that falls short by a few percent, but the first count of a sound hop includes the acquisition's
  pull-in, so the rule stays at three.
- **The watchdog does not stop the ring's drift (open; the model's pump stops at its rails since 2add0cf).** With the reference stopped, fb edges alone
  set the detector's dn output, and the pump's current through R1 takes vctrl below the window's 0.3 V
  within the first one or two cycles (the model has no pump compliance, so it goes on below the rail).
  The watchdog fires after 64 fb edges (710 ns at 3.2 GHz, 760 ns at 1.6 GHz), when the ring already
  runs at its band's floor, 5.6 % and 11.3 % slow. It clears locked and ready and turns the pump off,
  and the loop relocks 0.87 and 1.38 µs after the reference returns (reference_stop).
- **The stale hop and the retry's side (DR-45, DR-50, DR-53).** The first count at the point's own
  ratio was taken with the pump already on, so a band that could not reach read 31-33, and a retry
  followed the count, which reads 32 for a band a fraction of a count short. Fix (57f0f1f): each
  search stores its code's count at vmid at ÷4, a hop counts its code the same way in a 42-cycle
  preset and searches at once at two or more counts apart, and a retry follows the majority of the
  detector's `late`. The logic bench on c5c0db9 locks a 10 % stale hop to point 4 2.95 µs after the
  write (was 5.64 µs), and the railed_band case, whose count reads 32, retries on the faster band.
  Every hop now spends 0.42 µs in its preset: the slowest of the 20 hops went from 1.25 to 1.59 µs.
- **The detector's late read the wrong side at +20 ps (first netlist, not committed).** With up and
  dn each through two minimum inverters into the flip-flop, the dead-zone bench at typ read late low
  up to dt = +20 ps and high from +50 ps. Cause: the master latch closes one inverter after dn rises
  and needs its setup time on top. Fix (6f4aefa): two more inverters in the clock path. It then flips
  between −20 and −10 ps at typ (`signoff sim signoff/powcal.toml deadzone --corner typ`).
- **The fault's patch no longer applied.** The planted fault `logic_loss_armed_in_acquire.patch`
  quoted the lines of the old stale test as its context. Fix: the patch was made again against
  57f0f1f with the same change. Applied to a copy of 0ddf094 it gives failures 47 on
  `python3 tb/run_logic.py --cases hops,loss_of_lock --strict` (0 on the product).

## Logic flow (flow/)

- **Inside CI the flow had not finished routing after 24 minutes (the run was stopped with kill at 25 minutes).** Alone it takes
  4.3 minutes on 4 cores. In CI it ran at nice 10 beside the blocks and loop benches at three corners,
  whose niced ngspice runs kept the load at 27 on 8 cores: placement took 5.5 minutes, and the detailed
  router was in its fourth pass 14 minutes after it began, against the bench's 30 minutes. Fix: the flow
  runs at normal priority (its 4 threads and the three whole loops leave a core), and the bench has 60
  minutes.

## Layout (layout/ring.py)

The ring stage and one band unit are drawn alone and checked with `make layout` and
`signoff run signoff/ring.toml --only drc,lvs,pex`. Figures below are from extracted layout.

- **The loads stood too close to the pair (pSD.b, 2 errors).** The rppd's implant came within 0.21 um
  of the npn13G2's substrate ring, where 0.31 um is the least. Fix: the loads moved up by 0.15 um.
- **The couplers' top-plate straps broke TopMetal1's width rule (TM1.a, 30 errors).** The kit's cmim
  draws a 1.26 um TopMetal1 plate on a 2.2 um MIM, and a strap that ended halfway over it left a
  0.63 um stub. Fix: each strap covers the whole plate. A 1.14 um MIM failed MIM.f (least area) for
  the same reason, so the straight wire pieces carry 2.2 um MIMs.
- **The npn13G2's substrate rings were extracted as floating nets.** The PCell draws the ring without
  contacts. Fix: a row of contacts on each ring's lower side, tied to the tail's sources.
- **The straight wire pieces could not be matched.** The sign-off refuses a schematic without a device
  ("the schematic holds no device"). Fix: each piece holds a MIM 20 um from its wires, with its own ports.
- **The units' wiring will not fit band 0's spare at slow (open).** On commit ac5120a a unit puts
  2.3 fF of wiring on each stage node and its 20 um of bus costs 0.085 fF/um. Five units to a stage,
  with about 40 um of pair wire and 45 um of bus between a stage and its units, add about 18 fF to
  ground and 2 fF side to side on each node. DR-30 gives band 0 7.7 fF to spare at slow on the
  schematic. The unit was first drawn 28 um long with a 2 um bus (3.2 fF a node, commit 9e98aa4).
  Two couplers to a row and a bus at TopMetal1's least width brought it to the figures above.

## Jitter estimate (benches/jitter.py, model/noise.py)

- **The estimate misses the jitter row at slow (open).** The blocks bench at slow on commit 2b1c79f
  gives 8.72 ps against 8 ps (and the stretch row's 6 ps). The bias lines give 6.13 ps, 49.5 % of the
  variance: the tail gate moves the ring +2.32 GHz/V and carries 115 nV/rtHz at 1 MHz (the bias
  cell's mirror flicker), which nothing filters (DR-41). The ring's npn collectors give 4.87 ps and its
  loads 2.99 ps. Fix: DR-41's RC on the tail gate with its bypass and DR-42's filtered ladder
  reference, which the ring's rework carries. The estimate finds the ring's devices by model and
  connection, so it runs on the reworked ring unchanged. In the CI run of 6af8f4c the estimate is
  8.712 ps with the same shares.
- **Second attempt: the tail line's RC and bypass alone (branch quiet, 89c41e6; adopted as e2597d6).**
  The tails, the tap buffer's tail and the rails' reference current take vb through 300 kohm of rhigh
  into 2.65 pF (a corner near 200 kHz); a switch from vb bypasses the resistor while cpen is low, and
  the band decoder's mirrors stay on vb. Nothing else of the ring changes. benches/jitter.py at slow on
  the fits of the CI run of 6af8f4c gave 6.277 ps: the tail gate's noise falls from 115.3 to
  19.4 nV/rtHz at 1 MHz and the bias lines from 6.131 to 0.974 ps; the npn collectors (4.874 ps) and
  loads (3.002 ps) now lead. `blocks` at slow on 9062fc2 (`signoff sim`, its own fits) gives
  6.295 ps: the row's 8 ps is met, the stretch row's 6 ps is not.
- **The filtered ring failed the divider chain's operating point at slow.** On e2597d6 `blocks` at slow
  stopped in benches/div_chain.sp with "Timestep too small" in gmin and source stepping. Cause: the
  bypass gate byp (a ratioed inverter of cpen) left to Newton. Fix: the decks that already start the
  ring's regulator near its operating point set byp too (0 with cpen high; in benches/loop.sp
  (1-cpen)·vdd) (commit c74a266). A 2 ps transient of each ring deck on the CI run's parameters (a
  scratch check, not kept in the repository) then found its operating point at the three corners.

## Spur bench (benches/spur.py, benches/spur_bench/)

- **The ring's start kick failed the transient's operating point on mismatch samples.** With
  ring_tune.sp's kick (p2 at vdda, n2 300 mV below) the operating point failed at slow on seed 2 in
  band 5 ("Timestep too small", NaN in the bias cell's npn13G2), and ring_tune.sp itself fails there
  too. A 150 mV kick on stage 2 then failed on seed 5 in bands 0, 1, 3 and 10, and no kick at all
  failed as well, while a 50 mV kick or a kick on the tap converged. Fix: benches/spur_bench/ring_point.sp
  holds three kicks, and benches/spur.py tries them in turn where the operating point fails (spur at
  slow, five samples, commit c3beb37).
- **A deck added to benches/ makes the stored corner fits stale.** model/store_fits.py takes every
  benches/*.sp as a source of the fits, so the loop and filter benches would refuse them until
  `make fits` runs again. Fix: the spur's decks and the divider's sensitivity deck sit in folders of
  their own (benches/spur_bench/, benches/div2_sens/), and the spur's algebra is in
  benches/spectrum.py rather than benches/measure.py (commit d7200e7).
- **Without the trim, vctrl's ripple at 100 MHz is set by the net charge, not by the pump's pulse
  shape.** With fb at the reference's phase the pump leaves -7.0 to +0.3 fC a cycle, which lands on C2
  and C3 and flows into C1 through R1 over the next 5-10 ns: 290-1,100 uV at 100 MHz against
  55-290 uV once fb is trimmed for the pin's charge (spur at slow, seeds 1-5, commit c3beb37). The
  ramp itself is not the hazard: its term at 100 MHz, 10 uV at 500 MHz/V, gives about -91 dBc.
- **The divider's sensitivity runs stopped at 1.6 and 2.4 GHz at typ and fast.** At 50 steps a cycle
  (12.5 ps at 1.6 GHz) the bias cell's and the second divider's npn13G2 stopped the run with
  "Timestep too small". Fix: benches/div2_sens/div2_sens.sp keeps its step at 5 ps or less, as
  ring_tune.sp does (commit 7ef1748).
- **The tap gives 1.62 times the first divider's least swing at slow, against twice (DR-44, open).**
  At slow no band reaches 3.5 GHz; band 0's top (3.437 GHz) gives 120.3 mV a side, and the divider
  needs 74.4 mV at 3.5 GHz (rising ramp), 83.6 mV at 3.2 GHz and 104.4 mV at 1.6 GHz, where the tap
  gives 1.26 times it. At typ the margin is 2.20. The sine-like tap's slower edges at low
  frequencies raise the least swing there (blocks at slow and typ, commit 7ef1748).
- **Attempt: the tap buffer's loads 300 -> 400 ohm (commit 6ea039a, adopted; the aim is still
  missed).** XRBp/XRBn l 2.06 -> 2.83 um at the same 0.5 mA. `blocks` at slow: 145.7 mV a side at
  band 0's top (3.439 GHz), 1.96 times the least swing (1.64 times at 1.6 GHz); jitter 6.287 ps,
  fmax 3.44 GHz, overlap 52.54 %, bandwidth 3.29-4.41 MHz, margin 62.99 deg, all as before or better.
  A larger load would slow the tap's edges into the divider; the rest wants more tail current.

## Ring rework for the drawing (branch ring, 450dbdd to 307069b, not adopted)

The rework below is one recorded attempt at the ring's aims (balance, quiet bias, room at both ends).
Its netlists stay on the branch and were not merged into spice/: on 450dbdd's ring the whole loop at
typ ended 415.2 ps off after 600 ns (lock missed, model_agreement 38.5 %; `signoff sim
signoff/powcal.toml loop --corner typ`), blocks at fast gave bandwidth up to 8.22 MHz and margin down
to 53.96 deg on the unchanged filter, and blocks at slow gave no figures (band 8 does not reach 2.4 GHz
within one count in the search's Kvco report, 2f7afb0). The loop's miss at typ was not analysed. The
figures that it did meet: pushing -33.1 / -8.7 MHz/V at typ / fast, band 15 at fast reaches 1.6 GHz at
0.395 V, band 0 within 5 % on p and n at typ.

### Balance, quiet bias and room for the drawing (DR-40 to DR-43, DR-49, DR-52)

Each varactor piece is now halved into a p and an n piece on its rail within its stage, the tails sit
behind an RC filter on vb (rhigh 300 kohm, 2.65 pF) and the rails' reference behind a second one, both
bypassed while cpen is low. The sizing ran on scratch copies of spice/ring.spice with the benches of
commit 450dbdd (benches/ring_tune.sp, benches/ring_push.sp, and a DC sweep of vdda on the ring_push
deck), which were not kept; the committed ring is the last of them.

- **The old rail amplifier lost its regulation at fast.** In the DC sweep of vdda (1.425-1.575 V) the
  top rail moved 186 mV/V at typ and 0.62 V/V at fast: the pass XPP (w=2u) sat in triode at the top
  rail's headroom, and the PMOS-input amplifier's output cannot rise above its tail (about 0.9 V), so
  a wider pass took it out of its range. Fix: an NMOS-input amplifier that compares the bottom rail
  with the reference taken above a threshold replica (XMRQ), its PMOS load and a wide pass hanging from
  vdda, and a cascoded NMOS copy of the bias current: the top rail moves 53 / 81 / 34 mV/V at typ /
  slow / fast. A PMOS cascode on the reference mirror (gate on the diode) moved every rail 54 mV down
  and cut the top rail's 53 mV/V only to 41; not adopted.
- **Room at both ends: scaling the units slows band 0 too.** Band 0 at slow with 15 fF beyond the
  estimate (f at 0.87 V) and band 15 at fast (vctrl at 1.6 GHz), with the tails' current and the
  loads' conductance scaled by A and every unit's capacitors and switch by S:
  A 1.00, S 1.00 (the ring before): 3.38 GHz without the 15 fF (about 3.04 with them), 0.353 V;
  A 1.10, S 1.12: 3.129 GHz, 0.345 V;
  A 1.20, S 1.00: 3.541 GHz, 1.6 GHz not reached (1.951 GHz at 0.37 V);
  A 1.10, S 1.25: band 15 at 0.436 V;
  A 1.37, S 1.46: 3.262 GHz (3.2 GHz at 0.699 V), 0.367 V;
  and unit 15's fixed step from 57 to 70 and 91 fF: 0.371 and 0.391 V (committed). The off units load
  band 0 through their varactors' Cmin and their switches, so S slows band 0 about 0.4 as much as it
  slows band 15, and the span grew by 23 % rather than 12 %: the band steps reach 209 MHz at typ, the
  ring's input 1.60 pF and Kvco over the search's lock voltages spreads 3.06 to 1 at typ.
- **Pairing raised the ring bench's CPU time.** A band of benches/ring_tune.sp took 73 s (band 15,
  fast) before and 130 s with the 68 rfmode=1 varactors; the blocks bench at typ ran 17 bands at
  127-158 s each. No lighter varactor view was built.
- **The stages are balanced to 10 % but the upper bands still put the ring frequency on vctrl.** At
  typ (blocks on 450dbdd) band 0 swings 153-170 mV with p and n within 5 %, vc carries 0.74 mV and
  vctrl 0.46 mV at the ring frequency; band 15 has p1/n1 at 161/177 mV and vctrl 3.44 mV. Cause not
  found; the pieces are paired, which leaves the switched units' fixed path and the stages' own
  asymmetry.

- **The blocks bench at slow stopped in the balance's reader** (`signoff sim ... blocks --corner slow`
  on 450dbdd): band 15 at slow runs at 1.33 GHz at vmid and gave two rising edges in the 4-6 ns window,
  too few for its frequency, so no fits were written. Fix: the ring bench reads the balance over 2-6 ns
  (2f7afb0), where the swings have settled within 2 %.
- **The tap's swing held within 2 %.** Band 0 at typ gives 123.1 mV a side at the tap against 125.8 mV
  for the ring before (a scratch copy of it with the new port, benches/ring_tune.sp at 2f7afb0); the
  inner stages swing 167.5 against 164.6 mV.

