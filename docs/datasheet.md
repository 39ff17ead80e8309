# Powcal datasheet (first cut, schematic and model)

Powcal makes a tile clock of 1.6, 2.0, 2.4, 2.8 or 3.2 GHz from a 100 MHz reference. It is a
charge-pump loop around a three-stage npn13G2 CML ring with sixteen switched-varactor bands, on IHP
SG13G2. Each figure on this page is either from the schematic (the transistor netlists of `spice/`
with estimated wire loads, simulated by ngspice 45 on the kit's models), from the extracted layout of
one ring stage and one band unit (section 6.6), or from the z-domain model (`model/`) fitted block by
block at the corner. The whole ring is not drawn yet, so no row is from an extracted layout. The
jitter is an estimate from simulated sensitivities and device noise (section 5.5), not a simulated
random jitter. The figures of the benches `blocks`, `loop`, `spur`, `logic` and `flow` and of the
planted faults are from the CI run of 8bec93b (section 13), unless a section names another run. The corners are listed below, and every figure names its corner
and the run that made it.

| corner | process | temperature | vdd / vdig | res, cap, hbt |
|---|---|---|---|---|
| typ | tt | 27 °C | 1.5 / 1.2 V | typ |
| slow | ss | 125 °C | 1.425 / 1.14 V | wcs |
| fast | ff | −40 °C | 1.575 / 1.26 V | bcs |

## 1 Description

A tri-state phase-frequency detector drives a current-steering charge pump into a passive third-order
filter, whose output vctrl tunes the ring. The ring's tap drives the output buffer and a divider chain
(two CML divide-by-2 stages, a CML-to-CMOS converter and a TSPC counter dividing by 4 to 8), whose
output fb closes the loop at the detector. The total ratio is 16 to 32. A bandgap-referenced bias cell
gives the tail biases, the pump's reference current and vmid. The control logic `powcal_ctrl`
(`rtl/powcal_ctrl.sv`, described in `docs/logic.md`) searches a band for each point, acquires lock and
hops between stored points.

## 2 Block diagram

The analog core is `spice/powcal_core.spice`, which joins the leaf cells with estimated wire loads.

```
 ref ─► pfd ─ up/dn ─► cp ─ icp ─► lpf ─ vctrl ─► ring ─┬─► outbuf ─► outp/outn (tile clock)
         ▲  └ inwin ─► powcal_ctrl                      │
         │                                              ▼
         └──────── fb ◄── tspc_div ◄── cml2cmos ◄── div2 ◄── div2
                   (÷4..8, n[2:0])                (÷2)      (÷2)
 bias: vb_ring, vb_div, vb_buf, iref_cp, vmid          powcal_ctrl: b[3:0], n[2:0], i[3:0], cpen, preset, en
```

## 3 Ports

The ports of `powcal_core` are listed below. The logic's ports and registers are in
`docs/logic.md`, sections 2 and 3.

| port | direction | function |
|---|---|---|
| vdda, vssa | supply | 1.5 V analog supply |
| vddd, vssd | supply | 1.2 V supply of the detector, counter and the level shifters' inputs |
| ref | in | 100 MHz reference, 1.2 V logic |
| b3..b0 | in | band code, 1.2 V logic (0 is the fastest band) |
| n2..n0 | in | counter code, counter ratio − 4 |
| i3..i0 | in | pump current code, 48 µA a count at typ |
| en | in | bias enable |
| cpen | in | pump enable; while low it also bypasses the ring's bias filter (section 6.1) |
| preset | in | holds every filter node at vmid |
| outp, outn | out | tile clock, CML, 50 fF a side outside |
| fb | out | divider output to the detector (1.2 V), brought out for the logic |
| inwin | out | detector's in-window flag (1.2 V), to the logic |
| vctrl | out | ring control voltage, for observation only |

## 4 Operating points and corners

The five operating points are given below with the band that the ring bench finds nearest each point
(the bracketing band whose lock voltage lies nearest vmid, 0.62 V) and its lock voltage, from `blocks`
in the CI run of 8bec93b (benches/ring_tune.sp on all 16 bands, schematic; each curve moved back
by the band's measured lag, section 6). The pump code is the logic's default, before trim. At fast no
band locks 1.6 GHz inside the lock range: band 15 reaches it at 0.365 V (section 5.2).

| point | f (GHz) | ratio | counter code n | pump code i | band, vlock typ | band, vlock slow | band, vlock fast |
|---|---|---|---|---|---|---|---|
| 0 | 1.6 | 16 | 0 | 4 | 15, 0.719 V | 12, 0.558 V | none in the lock range |
| 1 | 2.0 | 20 | 1 | 5 | 12, 0.651 V | 9, 0.539 V | 14, 0.556 V |
| 2 | 2.4 | 24 | 2 | 6 | 9, 0.521 V | 7, 0.716 V | 12, 0.610 V |
| 3 | 2.8 | 28 | 3 | 7 | 7, 0.576 V | 4, 0.730 V | 10, 0.632 V |
| 4 | 3.2 | 32 | 4 | 8 | 5, 0.670 V | 0, 0.514 V | 8, 0.625 V |

The control window of the range rows is 0.3-1.2 V of vctrl. The search keeps the lock voltage inside
the lock range 0.37-0.87 V, about vmid 0.62 V.

## 5 Loop characteristics

### 5.1 The transistor loop at 3.2 GHz

The figures of this section are from the bench `loop` (benches/pll.py loop) at each corner in the CI
run of 8bec93b. Each corner's run finds the 3.2 GHz band by its own ring runs (three bands a
round: band 5 at typ, 0 at slow and 8 at fast), fits its model from its own block runs, and trims the starting vctrl on its own deck with the pump
off, until the ring runs within 200 ppm of 3.2 GHz. The closed-loop runs then start with the pump on
at the operating point, the counter in its start state and the detector as after its last reset.
Three kinds of run are made at every corner:

- The whole transistor loop: powcal_core with its codes as static inputs (pump code 8, counter ratio 8)
  and the output buffer into 50 fF a side.
- The settling run: the ring and dividers on behavioural views fitted at the corner, and the detector,
  pump, filter and bias on transistors.
- The ten-cycle runs: the whole core closed for 12 reference cycles from the divider's locked edge,
  then ten more with the reference placed 30 ps early in one run and 30 ps late in the other.

The whole loop and the settling run place the reference edge 1.06 ns ahead of the divider's locked
edge, which is where the first divider edge would lie were the divider already running. They run for
600 ns at typ, 700 ns at slow and 550 ns at fast: the re-sized model settles within 50 ps in 330, 430
and 280 ns from that step (`python3 -m model.size`), and the 20 cycles that the rows read follow.

The rows are given below from these runs. Phase error is the reference edge minus the divider edge at
the detector's inputs, at vdig/2.

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| lock: phase error, largest of the last 20 cycles | ≤ 50 ps | 15.47 ps | 36.8 ps | 10.31 ps | whole loop |
| power from both supplies in lock (row at typ) | ≤ 16 mW | 9.775 mW | 7.914 mW | 11.91 mW | whole loop |
| lock_settle: phase error, largest of the last 20 cycles | ≤ 50 ps | 23.3 ps | 26.95 ps | 16.25 ps | settling run |
| lock_count: ring periods in a divider period, against 32 | 0 | 0 | 0 | 0 | ten-cycle runs |
| lock_sign: cycles of wrong sign | 0 | 0 | **1, not met** | 0 | ten-cycle runs |
| model_agreement: model against the whole loop after the same step | ≤ 20 % | 8.943 % | 13.59 % | 11.24 % | model and whole loop |

The whole transistor loop at each corner is given below from the same runs. The model runs on the
corner's stored fits (section 11) with the divider delay that this run measures.

| figure | typ | slow | fast |
|---|---|---|---|
| band, starting vctrl (trimmed on the loop deck) | 5, 0.6539 V | 0, 0.5123 V | 8, 0.6113 V |
| ring at the starting vctrl, pump off | 3.20001 GHz (+2 ppm) | 3.19993 GHz (-22 ppm) | 3.20002 GHz (+7 ppm) |
| phase error, first three cycles (ps) | -1041.9, -877.4, -669.9 | -1017.6, -933.5, -775.9 | -1053.1, -781.0, -509.7 |
| largest overshoot | +48.7 ps, cycle 14 | +107.0 ps, cycle 18 | +77.2 ps, cycle 11 |
| settled within 50 ps, from the first reference edge | 80 ns | 400 ns | 150 ns |
| phase error, largest of the last 20 cycles | 15.47 ps | 36.8 ps | 10.31 ps |
| phase error, last cycle | +12.6 ps | +23.6 ps | +4.9 ps |
| frequency error, last 20 cycles | -14.74 ppm | -70.84 ppm | -29.3 ppm |
| vctrl, mean of the last 200 ns | 0.6701 V | 0.5175 V | 0.6214 V |
| power from both supplies, last 200 ns | 9.775 mW | 7.914 mW | 11.91 mW |
| ring bench's 3.2 GHz voltage against the trimmed vctrl (DR-29) | 0.6701 / 0.6539 V | 0.5144 / 0.5123 V | 0.6245 / 0.6113 V |
| model against the whole loop, largest difference cycle by cycle as a share of the step | 8.943 % | 13.59 % | 11.24 % |
| model's CPU for the same run | 0.09 s | 0.08 s | 0.10 s |

The whole loop's start was also solved with and without the thermal nodesets at typ (DR-17): the
transient's first point, `.ic` included, differs by at most 11.1 µV over 4,347 node voltages, at a
node inside the detector (`nodeset_diff_uv`, same run).

The settling run at each corner is given below from the same runs. Its behavioural dividers take the
divider delay that the run measures on the ring at its band and lock voltage (benches/div_ring.sp).

| figure | typ | slow | fast |
|---|---|---|---|
| band, starting vctrl (trimmed on the settling deck) | 5, 0.6683 V | 0, 0.5207 V | 8, 0.6312 V |
| divider delay, ring to fb (ps) | 473.6 | 655.3 | 344.6 |
| phase error, first three cycles (ps) | -1053.6, -852.4, -622.3 | -1057.2, -913.7, -729.2 | -1047.5, -762.6, -479.2 |
| largest overshoot | +143.1 ps, cycle 13 | +148.3 ps, cycle 16 | +142.2 ps, cycle 10 |
| settled within 50 ps, from the first reference edge (ns) | 300 | 390 | 240 |
| phase error, largest of the last 20 cycles (ps) | 23.3 | 26.95 | 16.25 |
| frequency error, last 20 cycles (ppm) | -93.55 | -83.87 | -79.57 |
| vctrl, mean of the last 200 ns (V) | 0.6681 | 0.5199 | 0.6307 |

The ten-cycle runs at each corner are given below from the same runs. Every divider period of every run
counted 32 ring periods. The charge is the net pump charge of a reference cycle, positive into the
filter, and a cycle is of wrong sign when its error and its charge have the same sign. The first
cycle lies within 4.8 / 1.3 / 2.5 ps of its placement at typ / slow / fast. The 12-cycle pre-run ends
−118.4 / −61.7 / −89.4 ps off, so both runs drift towards that error while the loop still settles.

| corner, run | first cycle: error (ps), charge (fC) | largest error (ps) | tenth cycle: error (ps), charge (fC) | wrong-sign cycles |
|---|---|---|---|---|
| typ, early | -25.16, +9.01 | -98.42 (cycle 8) | -94.52, +29.49 | 0 |
| typ, late | +34.80, -10.62 | -103.11 (cycle 9) | -102.23, +31.76 | 0 |
| slow, early | -28.71, +10.47 | -44.05 (cycle 7) | -40.30, +13.01 | 0 |
| slow, late | +31.25, -5.51 | -44.57 (cycle 10) | -44.57, +13.99 | 1 |
| fast, early | -27.54, +7.98 | -59.95 (cycle 6) | -49.29, +14.63 | 0 |
| fast, late | +32.32, -13.23 | -64.55 (cycle 7) | -58.91, +17.56 | 0 |

In the late runs the charge crosses zero between the second and the third cycle (interpolated,
0.28-0.33 fC a ps): near +0.2 ps of error at typ, +5.4 ps at slow and −2.0 ps at fast. At slow the
late run's third cycle lands at +4.41 ps with +0.28 fC, between zero and that crossing, and is of wrong
sign. lock_sign is therefore 1 at slow and not met (`powcal:spec:lock_sign`, DR-32). The slow corner's
static offset of about +5.4 ps (about +1.5 fC a cycle at zero error) remains after the detector's input
buffers, and its cause is not found. Earlier runs met the row only because no cycle landed in that span.

The CPU time of each run is given below as the bench printed it. The wall times are those of the CI
run, with every bench of `signoff/powcal.toml` side by side on 8 cores and its ngspice runs sharing one
run slot a core (a wall time holds the wait for a slot).

| run | typ | slow | fast |
|---|---|---|---|
| whole loop | 1972 s CPU, 96773 steps, 20.38 ms a step, 1992 s wall | 2020 s CPU, 112855 steps, 17.90 ms a step, 2034 s wall | 2430 s CPU, 88742 steps, 27.39 ms a step, 2442 s wall |
| settling run | 438 s CPU, 96728 steps, 4.53 ms a step, 781 s wall | 543 s CPU, 112848 steps, 4.81 ms a step, 838 s wall | 403 s CPU, 88669 steps, 4.54 ms a step, 1290 s wall |
| ten-cycle runs' closed pre-run | 444 s CPU, 2905 steps, 152.97 ms a step, 639 s wall | 386 s CPU, 2905 steps, 132.92 ms a step, 1751 s wall | 585 s CPU, 2905 steps, 201.22 ms a step, 1830 s wall |
| ten-cycle run, early | 353 s CPU, 17538 steps, 20.14 ms a step, 1263 s wall | 346 s CPU, 17518 steps, 19.77 ms a step, 453 s wall | 489 s CPU, 17540 steps, 27.90 ms a step, 680 s wall |
| ten-cycle run, late | 350 s CPU, 17550 steps, 19.97 ms a step, 633 s wall | 336 s CPU, 17527 steps, 19.16 ms a step, 1128 s wall | 496 s CPU, 17567 steps, 28.25 ms a step, 627 s wall |

### 5.2 Bandwidth and phase margin (model)

The sampled loop's open-loop crossover (bw), phase margin (pm) and closed-loop −3 dB bandwidth are
given at each point in both bands that bracket it. Each table is from `blocks` at the corner in the CI
run of 8bec93b, model fitted at the corner: each band's cubic is taken about the point's lock
voltage over the window that the loop uses (its residual beside it), and the model carries the ring's
measured lag. The filter is R1 4.0 kΩ, C1 45 pF, C2 1.26 pF, R3 0.51 kΩ and the pump 48 µA a count
(section 10.1), sized with `python3 -m model.size` on the three corners' fits. The limits are 2.5-8 MHz
and ≥ 55°; every case meets them. The corner's lowest bandwidth and margin are in bold. At fast,
1.6 GHz has one bracketing band, and its lock voltage lies below the lock range (0.365 V).

At typ the loop delay is 739 ps.

| point | band | vlock (V) | Kvco (MHz/V) | fit residual (MHz rms) | Cin (fF) | lag (ns) | Icp (µA) | bw (MHz) | pm (°) | closed-loop (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.6 GHz | 14 | 0.491 | 763.3 | 2.30 | 969 | 1.00 | 194.1 | 4.625 | **60.72** | 7.614 |
| 1.6 GHz | 15 | 0.719 | 724.1 | 1.16 | 878 | 1.15 | 197.4 | 4.492 | 61.28 | 7.328 |
| 2.0 GHz | 11 | 0.424 | 827.3 | 1.40 | 749 | 0.60 | 242.0 | 5.027 | 62.03 | 8.194 |
| 2.0 GHz | 12 | 0.651 | 735.9 | 0.68 | 608 | 0.65 | 246.2 | 4.614 | 63.40 | 7.304 |
| 2.4 GHz | 9 | 0.521 | 814.1 | 1.01 | 564 | 0.55 | 292.1 | 5.027 | 63.31 | 8.050 |
| 2.4 GHz | 10 | 0.787 | 554.2 | 1.57 | 473 | 0.55 | 298.0 | **3.593** | 64.60 | 5.384 |
| 2.8 GHz | 7 | 0.576 | 895.3 | 0.82 | 547 | 0.55 | 341.9 | 5.512 | 62.73 | 8.998 |
| 2.8 GHz | 8 | 0.847 | 648.5 | 1.71 | 382 | 0.55 | 348.7 | 4.186 | 65.12 | 6.354 |
| 3.2 GHz | 4 | 0.481 | 880.2 | 2.86 | 519 | 0.45 | 387.5 | 5.394 | 63.23 | 8.718 |
| 3.2 GHz | 5 | 0.670 | 646.3 | 0.38 | 429 | 0.50 | 392.7 | 4.109 | 64.93 | 6.242 |

At slow the loop delay is 1027 ps.

| point | band | vlock (V) | Kvco (MHz/V) | fit residual (MHz rms) | Cin (fF) | lag (ns) | Icp (µA) | bw (MHz) | pm (°) | closed-loop (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.6 GHz | 12 | 0.558 | 639.2 | 0.69 | 602 | 0.75 | 192.5 | 4.163 | 63.49 | 6.622 |
| 1.6 GHz | 13 | 0.736 | 673.5 | 1.96 | 577 | 0.95 | 194.3 | 4.409 | **62.99** | 7.114 |
| 2.0 GHz | 9 | 0.539 | 606.0 | 0.41 | 526 | 0.65 | 240.6 | 3.975 | 64.34 | 6.204 |
| 2.0 GHz | 10 | 0.828 | 487.2 | 3.21 | 384 | 0.65 | 244.7 | 3.311 | 65.61 | 4.945 |
| 2.4 GHz | 6 | 0.518 | 610.9 | 1.43 | 524 | 0.55 | 288.1 | 3.998 | 64.43 | 6.233 |
| 2.4 GHz | 7 | 0.716 | 488.0 | 0.25 | 408 | 0.60 | 291.2 | **3.290** | 65.53 | 4.915 |
| 2.8 GHz | 3 | 0.478 | 670.8 | 4.27 | 450 | 0.50 | 335.6 | 4.371 | 64.44 | 6.878 |
| 2.8 GHz | 4 | 0.730 | 502.7 | 1.97 | 331 | 0.55 | 339.8 | 3.392 | 65.97 | 5.048 |
| 3.2 GHz | 0 | 0.514 | 576.8 | 1.33 | 415 | 0.50 | 384.3 | 3.809 | 65.33 | 5.814 |
| 3.2 GHz | 1 | 0.748 | 512.0 | 2.64 | 339 | 0.45 | 388.3 | 3.450 | 66.00 | 5.141 |

At fast the loop delay is 541 ps.

| point | band | vlock (V) | Kvco (MHz/V) | fit residual (MHz rms) | Cin (fF) | lag (ns) | Icp (µA) | bw (MHz) | pm (°) | closed-loop (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.6 GHz | 15 | 0.365 (outside the lock range) | 736.0 | 3.02 | 1302 | 1.10 | 195.3 | **4.236** | 58.99 | 6.919 |
| 2.0 GHz | 14 | 0.556 | 1175.5 | 6.99 | 1058 | 1.00 | 249.0 | 6.661 | **57.24** | 11.636 |
| 2.0 GHz | 15 | 0.822 | 890.9 | 5.38 | 847 | 1.10 | 255.3 | 5.357 | 60.59 | 8.854 |
| 2.4 GHz | 11 | 0.412 | 1039.5 | 4.96 | 852 | 0.55 | 294.5 | 5.968 | 60.55 | 9.973 |
| 2.4 GHz | 12 | 0.610 | 1010.8 | 2.41 | 742 | 0.65 | 300.0 | 5.949 | 61.18 | 9.874 |
| 2.8 GHz | 9 | 0.418 | 1236.7 | 9.57 | 699 | 0.50 | 343.5 | 7.067 | 60.06 | 12.150 |
| 2.8 GHz | 10 | 0.632 | 1020.4 | 2.61 | 667 | 0.50 | 350.4 | 6.037 | 61.77 | 9.961 |
| 3.2 GHz | 7 | 0.418 | 1097.1 | 2.38 | 626 | 0.55 | 392.0 | 6.345 | 61.60 | 10.572 |
| 3.2 GHz | 8 | 0.625 | 909.7 | 2.26 | 575 | 0.55 | 399.6 | 5.439 | 62.91 | 8.698 |

The filter bench (`signoff sim signoff/powcal.toml filter --corner CORNER`) measures the filter at the
corner and gives the same bandwidth and margin in the loop of the corner's stored fits
(`model/corner_fits`, made by `make fits`); at fast it gave 4.196-7.001 MHz and 57.45° or more with the
stored fits of a650277 (made on 7a0cf64).

### 5.3 Search, lock and hops (model with the logic)

Search and lock at each point is timed from the sequencer's start until the later of the declared
lock and the start of the ring's stay within 100 ppm that lasts until the sequencer moves on. The table
gives that time and the time to ready, from `blocks` at the corner in the CI run of 8bec93b
(powcal_ctrl in Icarus around the model fitted at the corner). The limit is 4 µs; the corner's worst
is in bold.

| point | typ locked / ready (µs) | slow locked / ready (µs) | fast locked / ready (µs) |
|---|---|---|---|
| 0 (1.6 GHz) | **2.915** / 12.885 | 3.075 / 12.945 | **2.785** / 12.995 |
| 1 (2.0 GHz) | 2.495 / 12.425 | **3.105** / 13.095 | **2.785** / 12.835 |
| 2 (2.4 GHz) | 2.905 / 12.915 | 2.935 / 12.725 | 2.695 / 12.585 |
| 3 (2.8 GHz) | 2.805 / 12.685 | 2.785 / 12.665 | 2.455 / 12.355 |
| 4 (3.2 GHz) | 2.465 / 12.435 | 2.935 / 12.695 | 2.495 / 12.345 |

Each hop between two stored points is timed until the ring settles within 100 ppm. The slowest and
fastest of the 20 ordered hops at each corner are listed below, from the same `blocks` runs. The limit
is 2 µs.

| corner | slowest hop | slowest (µs) | fastest (µs) |
|---|---|---|---|
| typ | 1.6 and 2.0 → 2.4 GHz | 1.13 | 0.85 |
| slow | 3.2 → 2.0 GHz | 1.34 | 0.96 |
| fast | 2.4, 2.8 and 3.2 → 2.0 GHz | 1.04 | 0.54 |

For DR-1 the same runs scale the model's ring so that each point's target crosses one band step (21
placements a point, 105 a corner). At typ and fast all placements lock inside the lock range
0.37-0.87 V (`dr1_outside` = 0). At slow one of 105 does not: 2.8 GHz with the ring × 1.0152 locks band 5
at 0.917 V (`dr1_outside` = 1, listed as `dr_open`).

### 5.4 Behavioural loop and the swaps

The behavioural views are fitted at the corner from the ring's sweep (a third-order polynomial per band
about vmid, with fmin, fmax and Cin, `model/ringfit.py`) and from the pump's bench (source and sink
lines about 0.75 V, output resistances and the output current's rise time, `model/cpfit.py`). Each step
started like the whole loop of its time (band 4 of the ring before the re-plan, trimmed vctrl, 1 ns
phase error) and ran 800 ns. The table gives the steps of `make behav` (benches/behav.py, typ,
schematic with behavioural views). Steps 1-3 were made before the detector's drivers were re-sized for
DR-12, before the output buffer's pre-driver and before the ring's re-plan and the filter's re-sizing,
and have not been repeated since.

| step | blocks on transistors | phase error, last 20 cycles | settled within 50 ps after | run |
|---|---|---|---|---|
| 1 | detector, filter, bias (ring, dividers and pump behavioural) | 8.5 ps | 160 ns | `make behav` |
| 2 | + pump | 6.4 ps | 80 ns | `make behav` |
| 3 | + dividers | 34.9 ps | 90 ns | an earlier `make behav`, before the ring's re-sizing and the counter's output buffer |
| 4 | + ring: the whole transistor loop | 10.08 ps | 160 ns | `loop` in the CI run of commit a650277 (section 5.1), on the re-planned ring and re-sized filter |

The larger error of step 3 appears with the transistor dividers. Its cause is not shown yet.

### 5.5 Jitter at 3.2 GHz, slow (model estimate)

The jitter is an estimate from simulated sensitivities and device noise (benches/jitter.py, in
`blocks` at slow in the CI run of 8bec93b), not a simulated random jitter. The ring sits on the bias
cell with the core's loads, its bias filter and its estimated wiring, in band 0 at 0.5144 V, the lock
of the run's fits (Kvco 576.8 MHz/V, Icp 384.3 µA, loop bandwidth 3.809 MHz). Its impulse sensitivity
comes from 20 charge kicks of 1 fC on each stage node in one transient (trap, 200 steps a cycle); four
of them carry half the charge, and give 0.76-1.31 of the full kicks' sensitivity at their phases, apart
from two kicks where the sensitivity is near zero (0.31 on p1, 1.92 on n2). Its devices' noise
comes from `.noise` at 10 bias points over the cycle, each source taken as cyclostationary against the
sensitivity of the node that it drives. The bias lines enter as the ring's gain in Hz/V (from ring runs
at ± a step) times their `.noise` spectrum from the bias cell and the ladder; the pump as its `.noise`
at the lock bias times its on-time. Each source is shaped by the model's loop at slow and integrated
from 10 kHz to 10 MHz; sources are taken as uncorrelated.

The estimate is 6.287 ps. It meets the row's 8 ps and misses the stretch row's 6 ps
(`jitter_stretch_aim`). A stretch row gates nothing, and the sign-off's report calls this one "missed
on the schematic", although the figure is the model's estimate. Each source's share of the variance is
given below.

| source | jitter (ps) | share |
|---|---|---|
| ring npn collectors (shot, rb) | 4.886 | 60.4 % |
| ring loads | 3.006 | 22.9 % |
| ring tails | 1.532 | 5.9 % |
| pump (both switches on, times the on-time) | 1.320 | 4.4 % |
| varactor gate resistors | 1.121 | 3.2 % |
| bias lines (tail gate and rails, together) | 0.972 | 2.4 % |
| ring npn bases (the tap buffer's too) | 0.458 | 0.5 % |
| filter at vctrl (R1, R3) | 0.207 | 0.1 % |
| detector and divider (a stated −150 dBc/Hz floor) | 0.188 | 0.1 % |
| reference (a stated −150 dBc/Hz floor) | 0.188 | 0.1 % |
| channel line resistor (vctrl to vc) | 0.078 | 0.0 % |

Behind the bias filter (section 6.1) the tail gate carries 19.4 nV/√Hz at 1 MHz, against 115.3 nV/√Hz
of the bias cell's mirror flicker without the filter in the CI run of 6af8f4c. It moves the ring by
+2,305 MHz/V and alone in the loop gives 0.905 ps. The ring's npn collectors and loads now give 83 % of
the variance. The rails move the ring by −19.5 to −178 MHz/V and vctrl by +648 MHz/V. Not counted: the
supply's noise (its spectrum is not specified), the band decoder and unit switches, the varactors' own
channel noise, and the dividers' and buffer's loading noise. The varactor gate resistors' charge is
taken to reach the stage node whole, an upper bound. The detector and divider are a stated floor, not
benched. `docs/phase_noise_slow.png` (`make plots`) draws the phase noise by source from this run.

![phase noise by source](phase_noise_slow.png)

### 5.6 Reference spur at 3.2 GHz, slow (schematic)

The spur bench (benches/spur.py, the bench `spur`) holds the detector, pump and filter in lock at
3.2 GHz through the core's wires, with the ring's input as the filter's load, at slow with five mismatch
samples. Its ring runs find the band and the lock voltage and measure Kvco, the input capacitance and
the pin's leakage there. fb's phase is trimmed for zero net charge a cycle; vctrl's linear trend is
removed, and its Fourier term at exactly 100 MHz over whole reference cycles gives
ref_spur = 20·log10(Kvco·V1/(2·f_ref)). The figures below are from the CI run of 8bec93b. The
row's limit is −35 dBc; every sample meets it.

| sample | band, vlock | Kvco (MHz/V) | ring input (pF) | fb trim (ps) | V1 at 100 MHz (µV) | spur at 100 MHz (dBc) | term at 200 MHz (dBc) |
|---|---|---|---|---|---|---|---|
| 1 | 0, 0.5584 V | 438.2 | 0.372 | −3.94 | 177.3 | −68.21 | −74.31 |
| 2 | 1, 0.7431 V | 418.4 | 0.325 | +18.05 | 204.0 | −67.40 | −73.69 |
| 3 | 1, 0.7272 V | 411.3 | 0.326 | −6.49 | 285.7 | −64.62 | −70.86 |
| 4 | 0, 0.5530 V | 453.5 | 0.375 | −4.39 | 266.7 | −64.37 | −70.59 |
| 5 | 1, 0.7380 V | 398.3 | 0.328 | +7.47 | 125.3 | −72.06 | −78.46 |

### 5.7 Open

- The jitter estimate meets the row but misses the stretch row's 6 ps at slow (6.287 ps,
  `jitter_stretch_aim`, section 5.5).
- At slow one of the twenty cycles of the ten-cycle runs is of wrong sign, from a static offset of
  about +5.4 ps (`powcal:spec:lock_sign`, DR-32, section 5.1).
- DR-1: one of 105 placements at slow locks outside the lock range (section 5.3, `dr_open`).
- The whole loop at fast takes 2,430 s of CPU for 550 ns in the CI run of 8bec93b, 41 minutes of one
  thread (docs/failures.md).

## 6 Ring

The ring is a three-stage npn13G2 CML oscillator with 16 bands (`spice/ring.spice`, ports `vdda vssa vctrl
b3 b2 b1 b0 vb cpen outp outn`). The figures of this section are from `blocks` in the CI run of 8bec93b
(benches/ring_tune.sp on all 16 codes, benches/ring_push.sp and benches/ring_reach.sp, schematic with the
estimated wiring) at the corner named. Each tuning curve is the sweep's ramp (0.2-1.28 V at 22 mV/ns)
moved back by the band's measured lag, 8-26 mV, so that it is the curve of a held pin. Every ring bench drives the ring from the bias cell, as the core
does, and loads its tap with the real first div2 and output buffer through their wires.

### 6.1 Topology

- Core: three differential npn13G2 pairs (Nx=1) with rppd loads of 730 ohm (w=2u l=5.42u) and NMOS
  tails of 0.41 mA (8.2 times the bias cell's 50 µA diode).
- Tap: a CML buffer (400 ohm, 0.5 mA) on stage 2 drives the first div2 and the output buffer, so that
  stages 0 and 1 carry only an 8 fF MIM replica of the buffer's input. No base MIM is used. The loads
  are 400 ohm for the first div2's input margin (DR-44): at 3.5 GHz the tap swings 177.7 / 145.7 /
  197.5 mV a side at typ / slow / fast (at slow band 0's top, 3.439 GHz; section 7.6).
- Wiring: every stage node carries 12 fF for its share of the band units' bus and 20 ohm and 8 fF for
  the 40 um pair wire to the next stage, labelled as estimates (section 6.6 compares them with a drawn
  stage and unit).
- Bias filter: the three tails, the tap buffer's tail and the rails' reference current take vb through
  300 kohm of rhigh (w=0.5u l=100u) into a 2.65 pF MIM, a corner near 200 kHz, so that the bias cell's
  mirror flicker does not reach the tails inside the loop's bandwidth (DR-41, DR-42). While cpen is
  low (bias, every search step, every preset) an NMOS switch bypasses the resistor, and a start or a
  code step settles in nanoseconds rather than the filter's 0.8 µs. The band decoder's mirrors take vb
  ahead of the filter (DR-49).
- Gate rails: five rails about 0.15 V apart (0.72-1.33 V at typ) from a ladder whose bottom a PMOS-input
  amplifier holds at a copy of the bias current into rppd, over a diode-connected replica (l=0.5u) of the
  varactors' threshold. The C-V step of a varactor then falls at the same vctrl at every corner.
- Varactors: single-ended pieces, each a MIM of three times the varactor's Cmax onto the gate, the gate
  biased from its rail through rhigh, the channel on one line vc behind 330 ohm from vctrl. Pieces on
  opposite sides hold vc as a virtual ground, so the pin sees the channels and no coupling MIM. Band 0
  has one piece on each rail. Unit k (1-15, on stage (k-1) mod 3) adds a switched fixed MIM and one to
  three pieces on different rails, spread so that every band covers the five rails.
- Decoder: a binary current DAC and 15 current comparators (as before), each driving an inverter
  supplied from every rail its unit uses.
- Kvco is positive. vmid is 0.62 V and the search keeps the lock voltage within 0.37-0.87 V.
- Devices: 34 rfmode=1 varactors among 167 MOS, 8 npn13G2. Before the bias filter the ring and bias
  cell were 2,618 equations against 1,755 for the ring they replaced.

### 6.2 Bands at typ

The 16 bands at typ are listed below (Kvco is the curve's local slope over ±30 mV, Cin the pin's
capacitance, lag the frequency's delay behind a step of the pin).

| band | f(0.3 V) GHz | f(0.62 V) GHz | f(1.2 V) GHz | Kvco 0.37 / 0.62 / 0.87 V (MHz/V) | Cin 0.37 / 0.62 / 0.87 V (fF) | lag (ns) |
|---|---|---|---|---|---|---|
| 0 | 3.693 | 3.923 | 4.210 | 732 / 629 / 698 | 463 / 399 / 326 | 0.45 |
| 1 | 3.540 | 3.784 | 4.051 | 825 / 619 / 652 | 418 / 381 / 333 | 0.40 |
| 2 | 3.382 | 3.638 | 3.888 | 849 / 601 / 592 | 445 / 395 / 318 | 0.45 |
| 3 | 3.224 | 3.470 | 3.725 | 824 / 552 / 639 | 477 / 424 / 335 | 0.45 |
| 4 | 3.057 | 3.308 | 3.558 | 809 / 682 / 555 | 516 / 450 / 342 | 0.45 |
| 5 | 2.911 | 3.163 | 3.432 | 783 / 676 / 611 | 518 / 449 / 376 | 0.50 |
| 6 | 2.712 | 2.964 | 3.216 | 839 / 629 / 586 | 550 / 485 / 367 | 0.50 |
| 7 | 2.561 | 2.833 | 3.093 | 804 / 819 / 540 | 612 / 524 / 378 | 0.55 |
| 8 | 2.398 | 2.643 | 2.915 | 756 / 732 / 625 | 600 / 513 / 367 | 0.55 |
| 9 | 2.217 | 2.470 | 2.730 | 840 / 679 / 644 | 583 / 509 / 397 | 0.55 |
| 10 | 2.047 | 2.292 | 2.584 | 728 / 736 / 628 | 768 / 656 / 410 | 0.55 |
| 11 | 1.915 | 2.161 | 2.452 | 719 / 763 / 585 | 762 / 665 / 435 | 0.60 |
| 12 | 1.743 | 1.973 | 2.294 | 664 / 748 / 769 | 743 / 645 / 410 | 0.65 |
| 13 | 1.614 | 1.834 | 2.232 | 657 / 659 / 1010 | 892 / 666 / 511 | 0.85 |
| 14 | 1.481 | 1.694 | 2.070 | 598 / 685 / 976 | 1073 / 947 / 550 | 1.00 |
| 15 | 1.312 | 1.527 | 1.975 | 648 / 644 / 1083 | 1161 / 850 / 616 | 1.15 |

### 6.3 Range, gain and supply at the corners

The ring's figures at each corner are given below. Kvco's spread is taken over every lock voltage that
the search can leave (both bands that bracket each point, plus one count). Pushing is the 3.2 GHz band's
frequency against vdda at its lock voltage (±75 mV).

| figure | typ | slow | fast | aim |
|---|---|---|---|---|
| fmin, band 15 at 0.3 V (GHz) | 1.312 | 1.114 | 1.561 | ≤ 1.6 (row) |
| fmax, band 0 at 1.2 V (GHz) | 4.210 | 3.440 | 5.141 | ≥ 3.2 (row), 3.45 at slow |
| worst adjacent overlap (%) | 60.5 | 52.5 | 66.3 | ≥ 10 (row) |
| largest band step at vmid (MHz) | 199.2 | 170.9 | 244.6 | 140 at typ |
| Kvco spread | 1.93 | 2.11 | 3.59 | ≤ 2.2 |
| lag (ns) | 1.1 | 1.2 | 1.1 | ≤ 1.2 |
| largest input capacitance (pF) | 1.161 | 0.966 | 1.303 | ≤ 0.6 |
| supply pushing at 3.2 GHz (MHz/V) | −125.7 | −119.6 | −189.8 | ≤ 50 |
| vctrl for 3.2 GHz (V) | 0.670 | 0.514 | 0.625 |  |

At fast, 1.6 GHz locks in band 15 at 0.365 V, below the lock range, and one count below it the lock
voltage reaches 0.274 V, under the lowest rail's step, where Kvco falls to 345 MHz/V. The input
capacitance is read from the pin's current over 50 mV bins of the ramp, and a bin moves by up to 17 %
between two sweeps of the same ring whose ramps end differently (band 15 at fast, 0.35-0.40 V: 1.279 pF
on commit 4491b10, 1.497 pF on a650277, 1.303 pF in the CI run of 8bec93b). The rails still rise about 0.29 V per volt of vdda, through the
reference current's simple mirrors, which sets the pushing.

### 6.4 Kvco across the lock range at slow and fast

Kvco in MHz/V at vctrl 0.37, 0.62 and 0.87 V in every band is listed below, from the same runs.

| band | slow 0.37 / 0.62 / 0.87 V | fast 0.37 / 0.62 / 0.87 V |
|---|---|---|
| 0 | 586 / 504 / 395 | 787 / 886 / 1136 |
| 1 | 656 / 479 / 382 | 873 / 878 / 1017 |
| 2 | 686 / 460 / 335 | 900 / 932 / 960 |
| 3 | 672 / 444 / 327 | 866 / 869 / 1142 |
| 4 | 663 / 520 / 300 | 876 / 908 / 1049 |
| 5 | 649 / 518 / 381 | 842 / 954 / 1007 |
| 6 | 673 / 476 / 356 | 941 / 913 / 962 |
| 7 | 673 / 590 / 342 | 946 / 1094 / 892 |
| 8 | 629 / 560 / 403 | 857 / 922 / 911 |
| 9 | 684 / 524 / 382 | 1058 / 857 / 996 |
| 10 | 596 / 543 / 505 | 742 / 1081 / 717 |
| 11 | 554 / 578 / 457 | 876 / 1090 / 720 |
| 12 | 518 / 606 / 502 | 899 / 979 / 1152 |
| 13 | 550 / 550 / 693 | 704 / 1026 / 1124 |
| 14 | 487 / 519 / 634 | 778 / 962 / 1387 |
| 15 | 473 / 556 / 717 | 789 / 980 / 1175 |

### 6.5 Stage balance, ripple and room (DR-40)

The ring bench reads each stage node's swing (peak to peak, a side) and the Fourier terms of vc and
vctrl at the ring's frequency over the hold at vmid (4-6 ns) in every band. The worst of the 16 bands
at each corner is given below, from the same runs. The imbalance is the difference between p and n of
a stage as a share of their mean.

| figure | typ | slow | fast |
|---|---|---|---|
| smallest swing a side (mV) | 133.8 (p2, band 9) | 117.0 (p2, band 9) | 139.1 (p2, band 15) |
| largest swing a side (mV) | 195.2 (n2, band 11) | 169.3 (n0, band 15) | 211.5 (n2, band 11) |
| largest imbalance of p and n (%) | 29.2 (stage 2, band 9) | 27.2 (stage 2, band 9) | 31.8 (stage 2, band 9) |
| vc at the ring's frequency (mV) | 16.43 (band 14) | 14.40 (band 14) | 17.25 (band 14) |
| vctrl at the ring's frequency (mV) | 10.37 (band 14) | 8.778 (band 14) | 11.26 (band 14) |

In stage 2, which carries the tap buffer, n2 swings above p2 in every band, by 17-32 % over the
corners. Stage 2 is the least balanced stage in bands 0 to 13, and stage 1 is in bands 14 and 15 at
typ and slow and in band 15 at fast (up to 27.6 %). Stage 0 stays within 11 %.

DR-40's room is read on the same sweeps. Band 15 must reach 1.6 GHz at or above the lock range's
bottom (0.37 V) at every corner, and at slow band 0 with 15 fF more on every stage node than the wiring
estimate must reach 3.2 GHz at or below the lock range's top (0.87 V). The bench's lines are given
below.

| case | typ | slow | fast | aim |
|---|---|---|---|---|
| band 15 at 1.6 GHz (`ring_room_band_15`) | 0.719 V | not reached in the sweep (1.581 GHz at 1.2 V) | 0.365 V | ≥ 0.37 V |
| band 0 with 15 fF more a node at 3.2 GHz (`ring_room_band_00`) | not run | not reached in the sweep (2.992 GHz at 0.87 V) | not run | ≤ 0.87 V |

At slow band 15 stays below 1.6 GHz over the whole sweep, which meets its case, and 1.6 GHz lies in
bands 12 and 13 there (section 5.2). Fast misses band 15's case by 5 mV, and slow misses band 0's case, so DR-40 is
still open (`ring_lock_range_fast`, `ring_band0_room`).

### 6.6 Drawn stage and band unit

One stage and one band unit are drawn by `layout/ring.py` with the kit's PCells (`make layout`), and
checked and extracted through `signoff/ring.toml` (zero DRC errors and an LVS match for both, and for two
straight wire pieces; capacitance only). Their wiring, from `signoff extract signoff/ring.toml` on commit
f130f49 (extracted layout), is given below.

| item | figure |
|---|---|
| stage size | 15.7 × 19.9 µm |
| unit size (unit 7, varactor in five pieces) | 68.6 × 20.0 µm |
| stage collector node to ground | 0.72 fF |
| unit's connection to each stage output | 2.3 fF |
| pair wire, Metal4, to ground / side to side | 0.039 / 0.025 fF/µm |
| unit bus, TopMetal1, to ground | 0.085 fF/µm |

For three columns of five units (140 µm of bus a stage) and 40 µm of pair wire this gives about 18 fF a
node, against the 20 fF that the schematic carries as its estimate. The drawn unit is today's unit 7 of
the earlier plan split over five rails, not the re-planned unit, which the whole ring's drawing redraws.

![stage](layout_ring_stage.png) ![unit](layout_ring_unit.png)

### 6.7 Open

- Kvco spreads 3.59:1 at fast (`ring_kvco_spread`, DR-26), and 1.6 GHz locks there at 0.365 V, below
  the lock range (`ring_lock_range_fast`).
- The input reaches 0.97-1.30 pF against 0.6 pF (`ring_vctrl_cap`, DR-28).
- Supply pushing is 120-190 MHz/V against 50 (`ring_push`, DR-39).
- Band 0 at 1.2 V reaches 3.440 GHz at slow on the ring bench, 10 MHz short of the 3.45 GHz aim, and
  with 15 fF more on every stage node it does not reach 3.2 GHz within the sweep (`ring_band0_room`,
  DR-30, DR-40).
- Band steps reach 199 MHz at typ against 140 (`ring_band_step`). The swing is 117-212 mV a side, and
  p and n differ by up to 32 % in stage 2 (`ring_swing`).
- The whole ring is not drawn (`ring_layout`, `ring:spec:ring_reach`).

## 7 Dividers

The chain is div2 (`spice/div2.spice`) twice, then cml2cmos (`spice/cml2cmos.spice`) into the
counter's clock input. Benches are `benches/div_chain.sp` and `benches/div_cin.sp` (small-signal input
capacitance). The figures are from the schematic.

### 7.1 div2

`.subckt div2 vdda vssa vb inp inn outp outn mt=8 mk=3`

div2 is a master-slave pair of CML latches. Each latch has an npn13G2 data pair and an npn13G2
regeneration pair (Nx=1) over an NMOS clock pair (sg13_lv_nmos 24u/0.13u, ng=12) and one NMOS tail
(l=1u, w=2u per 50 µA, m=mt, mirrored from vb), with rppd loads to vdda. The clock input is AC-coupled
(cap_cmim 14×14 µm, about 290 fF) onto 10 kohm of rppd to vbc, the gate of a replica clock switch
(4.8u/0.13u) over 7.5 kohm of rppd, fed by 14 kohm from vdda. vbc is 0.85-0.92 V and the tail node
0.30-0.35 V. A keeper current (mk × 50 µA from vb) under each regeneration pair keeps a latch holding
until its clock is clearly past the crossing, and master and slave are not transparent together. The
loads are R = 0.3 V / ((mt+mk) × 50 µA), and the held swing of 0.3 V tracks the bias (I ~ 1/R of
rppd). Devices: 8 npn13G2, 7 sg13_lv_nmos, 8 rppd and 2 cap_cmim.

The two instances are listed below with their currents from benches/div_chain.sp (the clock bias branch
of about 47 µA included).

| instance | parameters | tails | current typ / slow / fast | budget (typ) |
|---|---|---|---|---|
| first stage (on the ring) | mt=8 mk=3 | 2 × (0.40 + 0.15) mA, loads 545 ohm | 1.09 / 0.95 / 1.24 mA | 1.2 mA |
| second stage | mt=5 mk=2 | 2 × (0.25 + 0.10) mA, loads 857 ohm | 0.72 / 0.63 / 0.82 mA | 0.8 mA |

### 7.2 The chain on the ring at 3.2 GHz

The chain driven by the ring's tap at the band and vctrl of 3.2 GHz (section 4), with the output
buffer on the same tap, is given below from `blocks` at each corner on commit 7a0cf64 (`make fits`,
benches/div_chain.sp in the model's fits, schematic, with its 1 Tohm shunts). Delays are output
crossings after the input's falling crossing.

| figure | typ | slow | fast |
|---|---|---|---|
| ring frequency (GHz) | 3.205 | 3.213 | 3.206 |
| ratio at the counter's clock | 4.000 | 4.000 | 4.000 |
| t_div1 / t_div2 (ps) | 54.0 / 33.6 | 58.6 / 42.1 | 48.6 / 27.0 |
| cml2cmos delay (ps) | 215 | 315 | 143 |
| counter clock 20-80 % rise / fall (ps) | 41.5 / 33.1 | 57.0 / 47.9 | 30.2 / 25.0 |
| duty at the counter's clock | 0.510 | 0.508 | 0.510 |
| div2 #1 / #2 current (mA) | 1.08 / 0.72 | 0.93 / 0.63 | 1.23 / 0.81 |
| div2 #1 / #2 output CM (V) | 1.359 / 1.356 | 1.292 / 1.286 | 1.428 / 1.427 |
| cml2cmos power (µW) | 105 | 88 | 137 |

### 7.3 Division over frequency (sine source)

The ratio at cml2cmos's output (fin/fout over 11 periods from 40 ns on) is given below. The runs are of
benches/div_chain.sp in its earlier form, driven by a differential sine of 0.3 V p-p a side at 1.35 V
common mode behind 350 ohm, before the deck was put on the ring (DR-18). 4.000 is correct, and the
first stage alone read 2.000 in all runs.

| fin (GHz) | 1.2 | 1.6 | 2.4 | 3.2 | 4.0 | 5.0 |
|---|---|---|---|---|---|---|
| typ | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |
| slow | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |
| fast | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |

In copies of the same deck with the source edited (not kept as benches), 0.2 V p-p a side divides at
1.2 and 5 GHz at all three corners, and 0.15 V p-p at slow and fast 1.2 GHz. 0.3 V p-p divides from
0.8 GHz (fast) to 7 GHz (slow). An input common mode of 1.28 V (slow) or 1.43 V (fast) at 1.2 GHz gives
the same results to four digits, and a trapezoid source (edges 0.2/fin) divides at fast 1.2 GHz and
slow 5 GHz.

The levels of the same sine-driven runs are given below (time averages and extremes of outp).

| port | slow | typ | fast |
|---|---|---|---|
| inp/inn accepted CM | 0 V to vdda (AC-coupled), tested 1.28-1.43 V | same | same |
| div2 #1 output CM | 1.289 V | 1.357 V | 1.427 V |
| div2 #1 high / low, 1.2 to 5 GHz in | 1.426 / 1.152 to 1.401 / 1.176 V | 1.503 / 1.213 to 1.485 / 1.233 V | 1.579 / 1.277 to 1.562 / 1.294 V |
| div2 #2 output CM | 1.285 V | 1.356 V | 1.427 V |
| div2 #2 high / low | 1.422 / 1.123-1.142 V | 1.50 / 1.185-1.204 V | 1.577 / 1.249-1.267 V |

The output CM is vdda − 0.14 to 0.15 V with high at vdda, the ring's convention, and a second div2 or
cml2cmos follows directly. The delays in those runs were t_div1 62-67 / 68-75 / 58-62 ps and t_div2
28-36 / 38-46 / 22-29 ps (typ / slow / fast, t_div1 including the 350 ohm source).

### 7.4 Input capacitance and headroom

The input capacitance a side is given below from benches/div_cin.sp (differential drive at 1.35 V CM).
It is flat from 1.6 to 3.2 GHz and is what the ring's tap sees.

| | typ | slow | fast |
|---|---|---|---|
| first stage (mt=8 mk=3) | 54.4 fF | 52.4 fF | 56.1 fF |
| second stage (mt=5 mk=2) | 53.4 fF | 51.5 fF | 55.1 fF |

The first stage's operating point (balanced) is given below from benches/div_chain.sp.

| node | slow | typ | fast |
|---|---|---|---|
| vbc (clock gate bias) | 0.854 V | 0.891 V | 0.917 V |
| tail drain | 0.296 V | 0.316 V | 0.349 V |
| emitter nodes (clock switch drains) | 0.58-0.60 V | 0.55-0.57 V | 0.57-0.58 V |

The tail (w=2u l=1u per 50 µA, fixed by the bias contract) reaches 95 % of its saturated current only
at about 0.4 V of drain at slow (Vgs 0.71 V). At 0.30 V it gives about 88 %, which is why the slow swing
is 0.27 V and not 0.3 V.

### 7.5 cml2cmos

`.subckt cml2cmos vdda vssa vddd vssd inp inn out`

Each input is AC-coupled (cap_cmim 8×8 µm, about 96 fF) onto a CMOS inverter (1u/1.5u, l=0.13u)
self-biased at its trip point by rhigh feedback (0.5u × 50u, about 160 kohm), followed by a second
inverter on each side. A weak cross-coupled inverter pair (0.3u/0.45u, l=0.26u) makes the two sides
switch as complements, and the output inverter (1.5u/2.5u) drives out, with an equal dummy on the other
side. All of it is in the 1.2 V domain. vdda and vssa are contract ports with no device on them.
Devices: 16 MOS, 2 rhigh and 2 cap_cmim. The chain in all is 74 device instances.

The converter's figures from the sine-driven runs of benches/div_chain.sp (fin 1.2-5 GHz, 0.3-1.25 GHz
at cml2cmos) are given below.

| figure | typ | slow | fast |
|---|---|---|---|
| duty at out (11 periods) | 0.503-0.515 | 0.503-0.515 | 0.503-0.515 |
| power (vddd) | 50-143 µW | 39-118 µW | 74-180 µW |
| delay, div2 #2 crossing to out at 0.6 V | 181-215 ps | 265-308 ps | 117-144 ps |
| out 20-80 % rise / fall | 32-34 / 29-31 ps | 42-47 / 40-48 ps | 23-25 / 22-24 ps |

out swings from 0 to vddd, passing the rails by −0.03 and +0.04 V through gate-drain coupling. The
input's self-bias settles in about 16 ns (rhigh × MIM) after power-up or a large change of the input,
and shifts out's edges by up to about 9 ps meanwhile. One chain run (typ, 3.2 GHz in, 22.75 ns at a
5 ps step) takes about 4 s on one thread.

### 7.6 Input margin on the ring's tap (DR-44)

The first div2's least input swing that still divides, against frequency, is given below from its
sensitivity bench (benches/div2_sens/div2_sens.sp in `blocks`, the CI run of 8bec93b), with the
ring's tap swing a side on its 400 ohm loads in the band nearest each frequency from the same run's
sweep. The least swing
is the larger of a falling and a rising ramp of the input's amplitude. The aim is a tap of at least
twice the least swing at 3.5 GHz at every corner. Slow gives 1.96 times it and misses the aim
(`div2_margin`).

| frequency | typ: least / tap (mV), ratio | slow: least / tap (mV), ratio | fast: least / tap (mV), ratio |
|---|---|---|---|
| 1.6 GHz | 81.5 / 197.1, 2.42 | 104.4 / 170.9, 1.64 | 73.0 / 213.5, 2.92 |
| 2.4 GHz | 70.3 / 188.6, 2.68 | 89.6 / 160.2, 1.79 | 67.3 / 202.9, 3.02 |
| 3.2 GHz | 62.8 / 181.0, 2.88 | 83.6 / 149.5, 1.79 | 61.0 / 199.3, 3.27 |
| 3.5 GHz | 66.0 / 177.7, 2.69 | 74.4 / 145.7 (band 0's top, 3.439 GHz), 1.96 | 58.9 / 197.5, 3.35 |

### 7.7 Open

- At slow the tap gives 1.96 times the least swing at 3.5 GHz and 1.64 times it at 1.6 GHz
  (`div2_margin`, DR-44).
- The tails keep 0.30 V at slow, short of saturation plus 100 mV (`div_tail_headroom`).
- With steps above about 6.25 ps ngspice aborts in the kit's npn13G2 with self-heating. The benches cap
  the step at 5 ps.
- The fast-corner currents are 3-4 % above the typical budgets (no pending key).

## 8 Counter and detector

The counter is `spice/tspc_div.spice` and the detector `spice/pfd.spice`. The figures are from the
schematic. The counter's bench is `benches/tspc_codes.sp` (one code and clock, loaded by the real
detector's fb input). The detector's benches are `benches/pfd_gain.sp` (100 MHz with fb offset by dt),
`benches/pfd_window.sp` and `benches/pfd_cp.sp` (the detector into the real pump and filter).

### 8.1 tspc_div

`.subckt tspc_div vddd vssd clk n2 n1 n0 out`

Five positive-edge TSPC flip-flops (Yuan-Svensson, 9 devices each, with a static output inverter) form
a shift register Q1..Q5. The first flip-flop takes D1 = NAND of the taps that the code enables, built
as an OAI gate whose forcing inputs come from a static code decoder. The code's taps are listed below.

| n2 n1 n0 | ratio | taps in the NAND |
|---|---|---|
| 000 | 4 | Q2 |
| 001 | 5 | Q2 Q3 |
| 010 | 6 | Q2 Q3 Q4 |
| 011 | 7 | Q3 Q4 |
| 100, 101, 110, 111 | 8 | Q3 Q4 Q5 |

A NAND of taps i..j gives a twisted ring of period i+j. For these five tap sets an exhaustive check of
all 32 states gives one cycle of the right length with a single rising edge of Q1, so the counter needs
no reset. On transistors, forced start states (pat = 5, 10, 13, 21, 22, 31) give the right ratio from
the second output period on. out is Q1 through three inverters (1x, 2x, 5x) into the detector's fb
input and its 80 µm wire (`docs/failures.md` gives the reason). Its rising edge follows a clk rising
edge by one flip-flop delay for every code. The duty is 2/4, 2/5 or 3/5, 3/6, 3/7 or 4/7 and 4/8. The
clk input is 4.5 µm of PMOS and 5.0 µm of NMOS gate (l=0.13 µm).

The division and power are given below from benches/tspc_codes.sp (clk a 40 ps pulse behind 100 ohm
into two inverters, out into the real detector's fb input). These runs were made with the earlier
single output inverter. The three-inverter stage adds about 25 ps of clk-to-out delay at typ and a few
µW.

| code | ratio, typ 800 MHz | power typ 800 MHz (µW) | power typ / slow / fast 1.3 GHz (µW) | ratio at 1.3 GHz typ / slow / fast |
|---|---|---|---|---|
| 0 | 4 | 31.2 | 50.6 / 44.9 / 57.8 | 4 / 4 / 4 |
| 1 | 5 | 25.5 | 41.3 / 36.6 / 47.1 | 5 / 5 / 5 |
| 2 | 6 | 21.6 | 35.0 / 31.0 / 39.9 | 6 / 6 / 6 |
| 3 | 7 | 23.5 | 38.1 / 33.9 / 43.7 | 7 / 7 / 7 |
| 4-7 | 8 | 20.8 | 33.7 / 29.9 / 38.7 | 8 / 8 / 8 |

The ratio is the out period over the clk period over 10 periods from the 10th out edge, and the ratio
from the 2nd to the 3rd out edge was the same in all runs. Power is the vddd current × vdig over 120
clocks. The budget of 0.3 mW at 800 MHz is met (31 µW, code 0). The clk-to-out delay (50 % to 50 %) was
98.3-99.8 ps at typ, 137.4-139.3 ps at slow and 72.5-73.3 ps at fast, within 2 ps over the codes. The
out 20-80 % rise was 34-38 / 46 / 27 ps (typ / slow / fast). At slow, codes 0, 2 and 4 still divide
at 2.5 GHz in. With clk from a 150 ps-edge pulse behind 200 ohm and no driver inverters (a variant of
the deck run outside the repository), code 3 at 1.3 GHz divides by 7 at slow and fast. Devices: 93
sg13_lv_nmos/pmos in the runs above, plus the two inverters added since.

### 8.2 pfd

`.subckt pfd vddd vssd ref fb up upb dn dnb inwin`

Each half has an arm node a, charged through two series PMOS (gates input and rst) while its input is
low and discharged by rst. b = NAND(input, a) falls on the input's rising edge when armed. b drives a
buffer inverter, which feeds two drivers: up from an inverter, and upb from an inverter and an
always-on transmission gate that matches the up driver's delay. rst = NOR(upb, dnb) = up·dn is taken
from the loaded outputs and drives the arm nodes directly. The reset therefore starts only once the pump's
inputs have switched. A reset that ends while an input is still high leaves its arm node low, and the
output is not set again. inwin comes from two TSPC flip-flops clocked about 450 ps after ref and after
fb through four-inverter delay lines. They store "up high, dn low" and "dn high, up low" (stage 1 is
NAND(up, dnb) and NAND(dn, upb)), and inwin is low while either is set. Each is updated once a cycle.
ref and fb reach the halves through matched input buffers (DR-38): two inverters each, the first with
a weak pull-up so that it switches about 0.16 V below mid-swing. Its lag grows as the input edge
slows and the earlier threshold takes that lag back, so that a slow reference edge and the counter's
fast edge are seen at about the same time. Devices: 90 sg13_lv_nmos/pmos (8 in the input buffers, 34 in
the two halves, 4 in the reset, 16 in the delay lines, 22 in the window flip-flops, 6 at the inwin
output).

The detector alone is given below from the `blocks` runs of commit 10cd86a (signoff sim
signoff/powcal.toml blocks --corner CORNER, benches/pfd_gain.sp at dt = −20, 0 and +20 ps and
benches/pfd_window.sp, schematic). The gain is the mean up − dn on-time per cycle over dt at ±20 ps.
Skew is the largest of the up/upb and dn/dnb 50 % crossing differences.

| figure | typ | slow | fast |
|---|---|---|---|
| reset pulse at dt = 0 (ps) | 260.3 | 366.5 | 189.8 |
| gain d(up−dn)/d(dt), ±20 ps | 1.008 | 1.006 | 1.004 |
| offset at dt = 0 (ps) | 0.004 | 0.006 | 0.005 |
| largest skew (ps) | 2.0 | 3.9 | 2.3 |
| in-window threshold, the narrower side (ps) | 237 | 338 | 163 |
| power, bench loads (µW) | 41.8 | 36.9 | 47.7 |

The model's detector is fitted from the detector driving the pump instead (benches/pfd_cp.sp, section
11); the CI run of commit 19c6f39 does not run benches/pfd_gain.sp. Its in-window thresholds are 238 /
337 / 163 ps at typ / slow / fast (`fit_pfd`, `blocks`), against the 300 ps planned (`pfd_window`).

The lock offset against the reference's edge rate (DR-38) is given below from `make edges`
(benches/pfd_edges.py, detector into the pump code 8 and the filter from 0.62 V, schematic) on commit
19c6f39: the reference edge minus the counter's edge at which the pump's net charge is zero, for a
reference edge of 50 to 400 ps (20-80 %) against the counter's own (about 38 ps). The aim is ±10 ps at
every corner.

| reference edge (ps) | typ (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| 50 | −3.07 | −0.06 | −4.33 |
| 100 | −7.36 | −6.84 | −5.62 |
| 200 | −7.95 | **−10.77** | −1.46 |
| 400 | +3.06 | −4.12 | **+17.06** |

Typ meets the aim; slow misses it at 200 ps by 0.8 ps and fast at 400 ps by 7 ps (`pfd_edge_offset`): a
fixed input threshold cannot follow the first inverter's lag over the corners.

### 8.3 Detector into the pump

The detector drives the real pump (code 8, enabled, reference current from the bias cell) into the
loop filter through the core's wires, and the net charge per reference cycle is taken against dt from
−500 to +500 ps. The curve must rise at every step, and its slope between adjacent points from −50 to
+50 ps must lie within 20 % of Icp, taken from the outer points. The summary is given below from
`make deadzone` in the CI run of 8bec93b (`signoff sim signoff/powcal.toml deadzone --corner
CORNER`, benches/deadzone.py on benches/pfd_cp.sp, schematic of bias, pfd, cp and lpf, filter from
vmid 0.62 V).

| figure | typ | slow | fast |
|---|---|---|---|
| Iup from the slope (µA) | 294.0 | 285.7 | 316.1 |
| Idn from the slope (µA) | 325.6 | 300.4 | 359.1 |
| reset pulse at dt = 0 (ps) | 256.2 | 360.8 | 186.7 |
| offset (fC) | −0.36 | −0.25 | −0.61 |
| offset (ps) | −1.17 | −0.87 | −1.82 |
| largest slope error, −50 to +50 ps | 9.35 % | 7.38 % | 10.55 % |
| monotonic rise | pass | pass | pass |
| verdict | PASS | PASS | PASS |

The slope between adjacent dt points, as a multiple of Icp, is given below from the same runs.

| dt span (ps) | typ | slow | fast |
|---|---|---|---|
| −50 to −20 | 1.075 | 1.065 | 1.059 |
| −20 to −10 | 1.094 | 1.072 | 1.085 |
| −10 to −5 | 1.090 | 1.074 | 1.097 |
| −5 to 0 | 1.083 | 1.070 | 1.069 |
| 0 to +5 | 1.069 | 1.066 | 1.054 |
| +5 to +10 | 1.056 | 1.059 | 1.029 |
| +10 to +20 | 1.020 | 1.043 | 0.973 |
| +20 to +50 | 0.946 | 1.002 | 0.895 |

### 8.4 Open

- The in-window threshold moves from 163 ps (fast) to 338 ps (slow) against 300 ps (`pfd_window`).
- The counter's and detector's dynamic nodes (TSPC qb, arm nodes) hold charge only while clk and ref
  keep toggling (about 100 MHz or more). A stopped clock loses the counter's state, and it restarts
  correctly. No pending key.
- The counter's delay and power have not been rerun with its three-inverter output stage (no pending
  key).

## 9 Pump and bias

The pump is `spice/cp.spice` and the bias cell `spice/bias.spice`. Benches are `benches/cp_sweep.sp`
(give `code=N`) and `benches/bias_start.sp`. The figures are from the schematic.

### 9.1 cp

`.subckt cp vdda vssa vddd up upb dn dnb en i3 i2 i1 i0 iref out`

The pump steers current. The sink has binary legs (1, 2, 4 and 8 units, a unit being the iref diode,
sg13_lv_nmos w=8u l=2u, 8 fingers) on node ns, steered by an NMOS switch to out (dn) or to the dummy
node vd (dnb). The source is one PMOS (w=256u l=0.5u, 64 fingers, Vdsat about 0.19 V at slow; DR-31)
on node ps, steered to out (up) or vd (upb) by switches in their own n-well tied to ps. Legs and
source stay on, and only the steering switches (8 µm, 2 fingers each) move.

- Replica loop (A1): a quarter-size copy of the whole path (source, switches and legs on their own code
  lines) is always on. A1 sets the source gate vbp so that the copy's midpoint equals v(out), and the
  source then delivers what the legs sink at the present output voltage for every code. It has a
  Miller 0.3 pF with a 5 kohm nulling resistor.
- Dummy buffer (A2): a unity-gain follower holds vd at v(out). Its class-AB output (Monticelli floating
  pair) gives more than 0.5 mA either way at about 35 µA standing, because a one-sided pulse sends the
  whole pump current into vd. vd carries 1 pF.
- A1 and A2 are folded cascodes with an NMOS input pair in weak inversion, with a common-mode range of
  0.35-1.15 V at 1.425 V.
- Code: bit k connects its gate lines to the reference bus through 1.2 V NMOS passes or grounds them.
  With en low the bus is grounded (legs and amplifiers off), vbp is at vdda, both output switches are
  held off whatever up and dn do, and out is high impedance.
- Level shifters: up/upb and dn/dnb each drive one cross-coupled shifter to vdda. Each switch gate is
  driven through three stages with equal loads (a pass gate on the up side where the dn side has an
  inverter), and the up and dn delays match.
- Devices: 118 MOS (about 35 static, for code and enable), 6 cap_cmim and 3 rppd.

The figures below are from the pump's runs inside `blocks` at each corner (benches/cp_sweep.sp,
codes 8, 6 and 5, iref 48 µA from the bench, output swept over the lock range 0.37-0.87 V) in the CI
run of commit 19c6f39, schematic. Iup and Idn are averages over the last 5 ns of 20 ns pulses driven
by 1.2 V pulses with 30 ps edges behind 100 ohm. The currents at code 8:

| v(out) V | typ Iup / Idn µA | slow Iup / Idn µA | fast Iup / Idn µA |
|---|---|---|---|
| 0.370 | 369.3 / 370.6 | 361.9 / 369.5 | 374.0 / 372.9 |
| 0.453 | 379.5 / 377.8 | 372.6 / 381.8 | 384.7 / 381.3 |
| 0.537 | 386.2 / 383.8 | 381.2 / 384.7 | 392.2 / 388.6 |
| 0.620 | 391.2 / 389.0 | 385.8 / 386.8 | 398.5 / 395.2 |
| 0.703 | 395.1 / 393.3 | 388.0 / 388.6 | 403.8 / 400.9 |
| 0.787 | 397.5 / 396.5 | 388.8 / 389.4 | 408.0 / 405.6 |
| 0.870 | 398.7 / 398.3 | 389.1 / 389.6 | 410.8 / 409.2 |

The pump against its budget at codes 8, 6 and 5 over 0.37-0.87 V. The margin is Vds − Vdsat of the
source (at the range's top) and of the sink's legs (at its bottom); the aim is 100 mV at slow (DR-31).

| figure | aim | typ c8 | slow c8 | fast c8 | typ c6 | slow c6 | fast c6 | typ c5 | slow c5 | fast c5 |
|---|---|---|---|---|---|---|---|---|---|---|
| max abs(Iup−Idn)/mean (%) | 3 | 0.6 | 2.4 | 0.9 | 0.6 | 1.3 | 0.8 | 0.6 | 0.8 | 0.7 |
| max Iup deviation from 0.62 V (%) | 10 | 5.6 | 6.2 | 6.1 | 5.4 | 5.9 | 6.0 | 5.3 | 5.5 | 5.9 |
| max Idn deviation from 0.62 V (%) | 10 | 4.7 | 4.5 | 5.6 | 4.9 | 4.5 | 5.7 | 5.0 | 4.5 | 5.7 |
| source margin at 0.37 / 0.87 V (mV) | 100 | 537 / 322 | 381 / 176 | 693 / 455 | 597 / 366 | 449 / 230 | 746 / 491 | 630 / 390 | 487 / 258 | 776 / 511 |
| sink margin at 0.37 / 0.87 V (mV) | 100 | 91 / 449 | **−2.5** / 297 | 143 / 556 | 99 / 479 | **10** / 332 | 150 / 579 | 103 / 495 | **16** / 351 | 153 / 592 |

At code 8 the same runs give:

| figure | limit | typ | slow | fast |
|---|---|---|---|---|
| idle leakage (en=1, up=dn=0) at 0.37 / 0.62 / 0.87 V (nA) | 1 at 125 °C | 0.012 / 0.003 / 0.003 | 0.38 / 0.24 / 0.15 | 0.030 / 0.010 / 0.005 |
| disabled leakage (en=0) at 0.37 / 0.87 V (nA) | about 1 | 0.15 / 0.25 | **2.91** / 1.41 | 0.03 / 0.09 |
| power, idle (mW) | 1.3 | 0.92 | 0.86 | 0.99 |
| power, bench pattern, 2/3 of the time one-sided (mW) | | 1.13 | 1.06 | 1.21 |
| delay up on / dn on (ps) | matched | 160.5 / 160.6 | 213.6 / 215.2 | 122.9 / 121.3 |
| delay up off / dn off (ps) | matched | 148.4 / 116.0 | 206.5 / 201.8 | 109.4 / 71.0 |

Power is vdda + vddd of the pump. The 48 µA of iref (0.07 mW) is counted in the bias cell. The bench
holds iref at 48 µA at all corners; with the bias cell's iref the currents and power scale by the same
ratio. Delay is from the input's 50 % to the output current's 50 %. The sink's legs leave saturation
at the lock range's bottom at slow (`cp_headroom`): a cascoded sink needs a bias rail that the bias
cell does not have yet (docs/failures.md, Pump). The disabled pump leaks 2.9 nA at slow (`cp_disabled_leak`).

### 9.2 bias

`.subckt bias vdda vssa en vb_ring vb_div vb_buf iref_cp vmid`

The bias cell is a Banba current-mode bandgap. npn13G2 diodes Q1 (1 emitter) and Q2 (8 emitters under
R0) have R2 from each node to ground, and an NMOS-pair amplifier drives the PMOS gate. I = VT ln8 / R0 +
Vbe / R2 = 10 µA a branch, flat in temperature and proportional to 1/R of rppd. R0, R2 and the vmid
resistor are rppd, which makes each I·R in the PLL a bandgap voltage. At start-up an npn copies Q1's current,
and while it is zero a small NMOS pulls the PMOS gate down. en (1.2 V) enters through a ratioed stage at
vdda. The outputs are PMOS copies (unit w=0.5u l=1u, 2 µA). vb_ring, vb_div and vb_buf each give 50 µA
into their own diode (sg13_lv_nmos w=2u l=1u), iref_cp sources 48 µA and vmid is 8 µA into 93.75 kohm
of rppd. Devices: 27 MOS, 5 npn13G2, 7 resistors and 2 cap_cmim.

The start-up and levels are given below from benches/bias_start.sp (en rises at 10 ns with a 50 ps edge
behind 200 ohm, the tails' gates and the pump's diode as loads). These runs were made before the deck
gained the ring decoder's gate load (DR-18) and have not been repeated since.

| figure | limit | typ | slow | fast |
|---|---|---|---|---|
| settling of vb_ring to 1 % (ns) | 150 | 68 | 94 | 46 |
| settling of iref_cp to 1 % (ns) | 150 | 82 | 117 | 54 |
| settling of vmid to 1 % (ns) | | 85 | 120 | 56 |
| vb_ring (diode w=2u l=1u) (V) | | 0.638 | 0.705 | 0.585 |
| iref_cp (µA), 48 × 260/Rsh | 48 typ | 48.0 | 42.5 | 54.3 |
| vmid (V) | 0.75 | 0.751 | 0.747 | 0.756 |
| total supply current (µA) | 300 | 244 | 215 | 280 |
| power (mW) | | 0.37 | 0.31 | 0.44 |

At typ process and 1.5 V (an operating point in a scratch deck, not a repository bench) the 50 µA copy
reads 50.4 / 49.8 / 49.0 µA and vmid 0.751 / 0.751 / 0.754 V at −40 / 27 / 125 °C.

### 9.3 Open

- The sink keeps −2.5 / 10 / 16 mV beyond saturation at 0.37 V at slow (codes 8 / 6 / 5) against
  100 mV (`cp_headroom`, DR-31); the source keeps 176 mV or more at 0.87 V.
- Disabled (en=0) leakage is 2.9 nA at 0.37 V at slow (`cp_disabled_leak`). Idle leakage (en=1) is
  within 1 nA everywhere.
- The off edges differ: dn turns off 5 ps (slow) to 38 ps (fast) before up at code 8 (table above).
  The PMOS switch turns off when its gate passes ps − |Vtp|, and ps sits lower at low codes. In lock
  the dn pulse is shorter than the up pulse by that much, a static phase offset and a reference-spur
  term for the spur bench (`spur_bench`).
- After a long one-sided pulse vd takes about 10 ns to return to v(out). In lock the one-sided time is
  short and vd moves less than 40 mV per 100 ps.
- The pump's iref diode sits at 0.50 / 0.54 / 0.46 V (typ / slow / fast), below the stated 0.5-0.7 V at
  fast (no pending key).

## 10 Filter and output buffer

The filter is `spice/lpf.spice` and the output buffer `spice/outbuf.spice`. The figures are from the
schematic without wire loads inside the blocks.

### 10.1 lpf

`.subckt lpf vdda vssa in vctrl preset vmid`

The filter's values as built are given below from benches/lpf_values.sp (AC, preset low: R3 and C1+C2
at 1 kHz, R1·C1 from v(n1)/v(in) at 500 kHz, C2 at 1 GHz and C3 from an AC source on vctrl), as
`blocks` fits them at each corner (`fit_lpf`) in the CI run of 8bec93b. The values were chosen
with `python3 -m model.size` on the three corners' fits of the re-planned ring (section 5.2).

| corner | R1 (kohm) | C1 (pF) | C2 (pF) | R3 (kohm) | C3 (fF) |
|---|---|---|---|---|---|
| typ | 3.998 | 45.07 | 1.270 | 0.512 | 102.2 |
| slow | 4.473 | 49.59 | 1.397 | 0.560 | 112.2 |
| fast | 3.576 | 40.57 | 1.143 | 0.468 | 92.2 |

C3 includes the switches' capacitance on vctrl, and the ring's input adds to it. Devices: R1 rppd w=1u
l=15.29u, C1 6 × cap_cmim 70.7 × 70.7 µm, C2 29.0 µm square, R3 rppd w=1u l=1.72u and C3 8.1 µm square:
0.0309 mm² of MIM as drawn. With the resistors (about 0.002 mm² of rppd and rhigh) and the driver
(about 0.003 mm²) the block is about 0.036 mm² before spacing. There are 55 instances in all (44 MOS,
11 passive of which 5 are in the filter and 6 in the driver).

### 10.2 Preset driver

A single-ended level shifter (an NMOS pull-down from `preset` with a weak PMOS load on vdda) and two
inverters give pon and poff at 1.5 V. Matched always-on NMOS source followers on n1 and vmid feed a
PMOS differential pair with an NMOS mirror, whose output current goes into node N. A Monticelli-type
floating class-AB control (MFP/MFN with replica stacks) drives a push-pull output, MP (12u/0.13u) and
MN (5u/0.13u). The driver senses n1 (the 70 pF node) and pushes current into it through the n1
transmission gate (about 200 ohm), which puts the switch's resistance inside the loop. `in` and `vctrl`
follow through gates of about 2 kohm. Start-up kick MIMs sit on the bias nodes, and P and N have rhigh
shunts (about 90 kohm) to their own replica diodes for the gate-node pole.

The preset's settling is given below from benches/lpf_preset.sp on the re-sized filter (commit
19c6f39, `benches/blockbench.py`'s preset and leak runs alone, schematic): the bias cell gives vmid
(0.62 V) and the ring in band 15 oscillates on vctrl; the bias is enabled at 5 ns and preset rises at
165 ns, and every capacitor node holds v0 until then. Settling is the last time `in`, n1 or vctrl (seen
through 1 ns) is more than 1 mV from the run's final vmid, counted from the preset edge, and "not
settled" means still outside at the end of the 100 ns run.

| corner | v0 (V) | settle in / n1 / vctrl (ns) | n1 − vmid at 95-100 ns (mV) | source peak (mA) | sink peak (mA) | standing (µA) | vmid disturbed (mV p-p) | vctrl ripple (mV p-p) |
|---|---|---|---|---|---|---|---|---|
| typ | 0.30 | not settled | +1.53 | 2.86 | 0.75 | 95 | 14.6 | 4.9 |
| typ | 1.2 | no figures: the run's small-signal part after the transient found no operating point in 20 minutes and was stopped | | | | | | |
| slow | 0.30 | 88.9 / 75.6 / 91.2 | +0.57 | 1.73 | 0.42 | 63 | 11.1 | 1.3 |
| slow | 1.15 | not settled | +2.62 | 1.58 | 1.72 | 51 | 8.1 | 26.9 |
| fast | 0.31 | not settled | +2.27 | 4.41 | 1.10 | 139 | 18.8 | 5.1 |
| fast | 1.14 | not settled | +2.27 | 3.59 | 3.33 | 139 | 12.9 | 5.1 |

The limit is 1 mV within 60 ns from 0.3-1.2 V at every corner; no case meets it on this deck. n1 ends
1.5-2.6 mV from vmid (the driver's static offset against a vmid that the kick moves by 8-19 mV) in every
case but one, and the ring's ripple on vctrl is 1.3-27 mV (`lpf_preset_settle`). The earlier form of
the deck (vmid from an ideal 0.75 V source behind 50 kohm, a MIM stand-in for the ring, the filter
before the re-sizing) settled at typ in 41-56 ns.

At typ the deck's small-signal part after the transient (a second filter's values at the bias cell's
operating point) found no operating point: "Timestep too small" at the bias cell's npn in the run from
0.3 V, whose transient figures above stand, and no end within 20 minutes in the run from 1.2 V, which
was stopped. The filter's values are those of benches/lpf_values.sp (section 10.1).

The driver's loop gain is given below from a development check in a run folder, not a project bench
(the n1 follower's gate broken with 1 MH and 1 F, preset high, DC operating point at 0.75 V).

| corner | crossover (MHz) | phase margin (°) | static n1 − vmid (mV) |
|---|---|---|---|
| typ | 11.5 | 72 | +0.26 |
| slow | 5.3 | 77 | −1.21 |
| fast | 20.1 | 68 | +1.18 |

The current into the held filter is given below from benches/lpf_leak.sp (preset low, `in` held at
0.4 V and 1.1 V, DC). Positive current flows into the filter and pushes vctrl up. The supply current
with preset low is that of the two always-on input followers. The slow row is from the run of commit
19c6f39 named above, on the re-sized filter; typ and fast are from an earlier run on the filter before
it (the switches and followers are the same).

| corner | into the filter at 0.4 V (nA) | at 1.1 V (nA) | supply current, preset low (µA) |
|---|---|---|---|
| typ | 0.02 | −0.006 | 6.2 |
| slow | 2.82 | 1.14 | 7.7 |
| fast | 0.04 | −0.01 | 9.4 |

### 10.3 outbuf

`.subckt outbuf vdda vssa vb inp inn outp outn`

A CML pre-driver raises the ring's 130-180 mV a side to about 270 mV, and the output pair then switches
within a few ps with edges set by the RC of its load. The pre-driver is an npn13G2 pair (Nx=1, 0.45 mA)
with rppd loads of about 600 ohm (w=1u l=2.06u) and an NMOS tail of 9 × the 50 µA diode (w=18u l=1u).
A 9.5 fF MIM on each input (2.5 µm square) brings the buffer's input up to the replica load that the
ring's inner stages carry. The output pair is npn13G2 (Nx=2) with rppd loads of about 225 ohm (w=2u
l=1.5u) and an NMOS tail of 22 × the diode (w=44u l=1u). Devices: 4 npn13G2, 4 rppd, 2 sg13_lv_nmos
and 2 cap_cmim.

The buffer driven by the ring is given below from `make benches` (benches/outbuf_drive.sp, schematic)
at the band and vctrl that `make benches` gives each corner. The ring's tap drives the first div2 and
the buffer through 60 µm of wire each, the outputs carry 50 fF a side (kit MIM, 5.7 µm square), and the
buffer has a separate supply and a separate 50 µA × 260/Rsh diode. Swing and 20-80 % edges are the worst of
four periods on either output.

| figure | typ | slow | fast |
|---|---|---|---|
| band, vctrl | 4, 0.81 V | 0, 0.88 V | 7, 0.55 V |
| ring frequency (GHz) | 3.216 | 3.200 | 3.192 |
| ring tap swing a side (mV) / CM (V) | 160 / 1.340 | 136 / 1.268 | 175 / 1.410 |
| output swing a side, outp / outn (mV) | 281.5 / 281.7 | 268.9 / 268.7 | 294.1 / 294.3 |
| output CM (V) | 1.361 | 1.291 | 1.430 |
| rise 20-80 % (ps) | 25.4 | 35.7 | 19.6 |
| fall 20-80 % (ps) | 19.2 | 28.7 | 14.0 |
| current, pre-driver and output (mA) | 1.70 | 1.50 | 1.93 |
| input capacitance a side at the ring's frequency (fF) | 18.8 | 21.4 | 16.5 |

The limits are a swing of at least 250 mV and edges of at most 40 ps, met at all three corners. The
current is above the buffer's 1.8 mA budget at fast.

### 10.4 Open

- The preset driver does not settle to 1 mV in 60 ns at any corner on the deck with the bias cell's
  vmid and the ring (section 10.2, `lpf_preset_settle`, DR-8).
- The preset driver stands at 51-139 µA in preset against about 20 µA, and the two followers draw
  7.7 µA at slow with preset low (`lpf_preset_standing`).
- The held filter leaks 2.8 nA at 125 °C against about 1 nA (`lpf_leak_hot`).
- The output buffer draws 1.93 mA at fast against 1.8 mA (no pending key). Its input swing is the
  ring's (`ring_swing`).

## 11 Model

The z-domain model (`model/`) samples the loop once a reference cycle. `blocks` fits it at each corner
from the blocks' benches (`model/fits.py`): the ring from the 16-band sweep (`model/ringfit.py`),
the pump from benches/cp_sweep.sp at codes 5, 6 and 8 with codes 4 and 7 scaled from them
(`model/cpfit.py`), the detector from benches/pfd_cp.sp and benches/pfd_window.sp, the divider's delay
from benches/div_chain.sp and benches/tspc_codes.sp, and the filter from its bench. The detector's gain
and offset are the slope and intercept of a line through the net charge that the detector makes the
real pump (code 8) deliver into the filter at dt = −20, 0 and +20 ps, each divided by the mean of the
pump's fitted code-8 source and sink currents. Each band's cubic is taken about the point's lock
voltage over the window that the loop uses, and the model carries the ring's measured lag (DR-27). The
fitted values are given below from `blocks` at the corner in the CI run of 8bec93b.

| fit | typ | slow | fast |
|---|---|---|---|
| detector gain | 0.8368 | 0.8017 | 0.8731 |
| detector offset (ps) | −1.20 | −0.76 | −1.92 |
| detector reset (ps) | 256.2 | 360.8 | 186.7 |
| detector window (ps) | 238 | 337 | 163 |
| pump code 4, ip / in (µA) | 198.2 / 197.5 | 194.3 / 194.5 | 203.0 / 201.8 |
| pump code 8, ip / in (µA) | 395.6 / 394.3 | 387.8 / 388.8 | 405.4 / 402.8 |
| pump code 8, sink output resistance (kohm) | 17.96 | 29.34 | 13.74 |
| pump output rise time, codes 4 to 8 (ps) | 71.4-79.5 | 92.0-103.8 | 58.2-64.3 |
| divider delay, ring to fb (ps) | 483.1 | 666.3 | 353.9 |
| filter R1 / C1 / C2 / R3 / C3 | 3.998 kohm / 45.07 pF / 1.270 pF / 0.512 kohm / 102.2 fF | 4.473 kohm / 49.59 pF / 1.397 pF / 0.560 kohm / 112.2 fF | 3.576 kohm / 40.57 pF / 1.143 pF / 0.468 kohm / 92.2 fF |

The loop bench fits its own model in its run (DR-48): the 3.2 GHz band and its neighbours from a few
ring runs, the pump at code 8, the detector and its window, the filter and the divider's delay on the
ring, at the corner. `make fits` stores each corner's `blocks` fits as `model/corner_fits/CORNER.json`
(generated, with the digests of the files that they come from) for the sizing script and the filter
bench alone; no row reads them. The rows that the model gives are those of sections 5.2, 5.3 and the
jitter estimate (5.5). Its agreement with the whole loop after the same phase step is 8.943 / 13.59 /
11.24 % of the step at typ / slow / fast (section 5.1). A unit test holds the model's Kvco within 5 % of the
local slope on a curve with a C-V step, and another compares its open-loop gain, crossover and margin
with fracpll's (PyPI) for the same loop in the continuous-time limit, within 1 % and 0.5°
(`tests/test_ringfit.py`, `tests/test_fracpll.py`).

## 12 Logic

`powcal_ctrl` (`rtl/powcal_ctrl.sv`) is clocked by the reference. Its ports, registers, states, band
search, acquisition, reference watchdog and clock domains are in `docs/logic.md`. Since the third
review each search stores, with its code, the code's count at vmid with the pump off at ÷4; a hop
counts its stored code the same way in its preset and searches at once when the count is two or more
from the stored one (DR-50). The detector gives the logic a synchronised sign of its correction
(`late`, a port of the core), and a retry after a failed acquisition steps toward the side that the
pump drove (DR-53). A point write after the reference returns is kept. The last hop's count and the
stored count are read in register 5, COUNTS ([7:0] the hop's count, [15:8] the stored count, [16] the
stored count is valid).

The cases of its cocotb bench are listed below with their results from `logic` in the CI run of
8bec93b (RTL in Icarus around the cycle-stepped model). The bench uses the stored typ fits of
`tests/cases/fits_typ.json` (generated by `blocks` at typ; `logic_fits`); `blocks` runs the start-up
and hop cases on each corner's own fits (section 5.3).

| case | result | figures |
|---|---|---|
| startup_point0 to 4 | pass | locked 2.945 / 2.555 / 2.825 / 2.735 / 2.565 µs after the sequencer's start |
| hops | pass | slowest of 20 hops 1.590 µs |
| ring_speeds | pass | ring × 0.78-1.25 at every point; at × 0.78 3.2 GHz is out of reach and parks |
| loss_of_lock, illegal_writes | pass | illegal writes checked in LOCKED: pump code 5 untrimmed, 6 with trim +1 |
| unreachable_point, livelock | pass | ring × 0.7: acquired on codes 4 and 3, then parked at 5.285 µs |
| end_band | pass | ring × 0.8105: band 0 gives 3.0908 GHz at vmid; locked on band 0 at 2.925 µs, vctrl 1.000 V |
| hop_during_search | pass | write at 7.235 µs, point 2 stored and hop at 8.225 µs, ready on point 1 at 15.085 µs |
| stale_code | pass | point 4 with the ring 10 % slower: stored count 63, hop count 56, searched 0.400 µs after the write, locked on band 2 2.950 µs after it |
| stale_code_far | pass | 15 % slower: hop count 54, searched 0.400 µs after the write, locked on band 1 3.080 µs after it |
| stale_drift, point 0 (stored count 30) | pass | 2 / 4 % slower: counts 30 / 29, the stored band 14 tried and locked 1.280 / 1.350 µs after the write; 7 / 10 %: counts 28 / 27, searched 0.400 µs after the write, locked on band 13 2.920 / 3.150 µs after it |
| stale_drift, point 4 (stored count 63) | pass | 2 %: count 62, band 4 tried and locked 1.060 µs after the write; 4 / 7 / 10 %: counts 61 / 59 / 56, searched 0.400 µs after the write, locked on band 3 / 3 / 2 2.660 / 3.090 / 2.880 µs after it |
| railed_band | pass | the retry steps to band 3 (the last 32-cycle count 32), locked on band 3 at 4.275 µs |
| parked_point_again | pass | ring × 0.7: point 0 locked with every code stored at 16.715 µs, ready low; point 4 ready 2.420 µs after its write |
| reference_stop | pass | stopped 2 µs in lock at point 4 / 0: pump off 710 / 760 ns after the stop, ring −5.62 / −11.28 % at its end, vctrl at 0.017 / 0.035 V at its lowest; ready 0.810 / 1.190 µs after the return (`logic_ref_drift`) |
| write_after_return | pass | writes 3, 8 and 13 cycles after the reference's return kept: ready 1.180 / 1.050 / 0.700 µs after the write |
| write_in_park, unset_code, unset_code_after_park | pass | locked 2.300 / 3.510 / 2.830 µs after the write |

The bench gives `failures` = 0 over 23 cases and the reset test `reset_unknown` = 0.

The routed logic is listed below, from `flow` in the same CI run. `flow/config.mk` runs the stock
OpenROAD-flow-scripts Makefile (PLATFORM ihp-sg13g2, CORNERS slow fast, synthesis with read_slang);
`flow/sta.tcl` then times `6_final.odb` with its SPEF at each corner with the constraints of
`flow/powcal_ctrl.sdc`: ref_clk at 10 ns, fb at 3.1 ns and asynchronous to it, the Gray count into the
first synchroniser stage bounded by 3.1 ns, a derate of 0.95 early and 1.05 late, 0.1 ns of clock
uncertainty.

| figure | value |
|---|---|
| cells after synthesis | 3,059 (41,696 µm², 35 % of it flip-flops) |
| utilisation | 38 % (44,500 µm² in the flow's final report) |
| setup slack, slow: ref_clk / fb | 1.131 / 1.188 ns |
| setup slack, fast: ref_clk / fb | 2.699 / 2.279 ns |
| hold slack, slow: ref_clk / fb | 0.269 / 0.288 ns |
| hold slack, fast: ref_clk / fb | 0.050 / 0.079 ns |
| router violations, antenna nets and pins | 0, 0, 0 |
| run time | 360 s inside the CI run, beside the other benches (the detailed router 226 s) |

Open: DR-6, DR-7, DR-45, DR-46, DR-50 and DR-53 hold on the stored typ fits only (`dr_open`,
`logic_fits`); with the reference stopped, vctrl falls below 0.3 V before the watchdog turns the pump
off (`logic_ref_drift`, DR-36).

## 13 Runs behind the figures

The runs behind this page are listed below. `blocks`, `loop`, `spur`, `logic`, `flow`, `filter` and
`deadzone` are benches of `signoff/powcal.toml` and run through `signoff sim signoff/powcal.toml BENCH
--corner CORNER`. A CI run is `make test` on a clean clone: `make layout`, the unit tests, `signoff run
-j 16 signoff/powcal.toml` (the benches `blocks` and `loop` at typ, slow and fast, `spur` at slow on
five mismatch samples, `logic` and `flow`, all started at once, then the planted faults), `signoff run
signoff/ring.toml` and `make deadzone` at each corner beside them. The CI run of 8bec93b took
87.8 minutes of wall time and 619 minutes of CPU on this machine's 8 cores (the sign-off's
benches 61.1 minutes, its planted faults 24.7), its ngspice runs sharing one run slot a core and
the dead-zone bench on a slot of its own. Sections 8.2, 9.1 and 10.2 still name runs on commit 19c6f39,
whose decks and blocks have not changed since; `make edges` and the preset and leak benches were not
rerun.

| run | command | kind | corners | sections |
|---|---|---|---|---|
| `blocks` | the CI run of 8bec93b (`make blocks` runs typ alone) | schematic ring sweep and block benches, model fitted at the corner, powcal_ctrl in Icarus, the jitter estimate at slow (model) | typ, slow, fast | 4, 5.2, 5.3, 5.5, 6.2-6.5, 7.6, 8.2 (window), 9.1, 10.1, 11 |
| `loop` | the CI run of 8bec93b (`make lock` runs typ alone) | schematic (whole loop, ten-cycle runs), schematic with behavioural ring and dividers (settling run), model fitted in the same run | typ, slow, fast | 5.1 |
| `spur` | the CI run of 8bec93b | schematic of bias, pfd, cp and lpf with the ring's measured gain and input | slow, five samples | 5.6 |
| `logic`, `flow` | the CI run of 8bec93b | RTL in Icarus around the model (typ fits); routed logic, OpenSTA at slow and fast | none; slow and fast (their own) | 12 |
| faults | the CI run of 8bec93b | faulted copies of the project | as each check runs | 14 |
| `make fits` | `signoff sim signoff/powcal.toml blocks --corner CORNER` on commit 7a0cf64, stored by `python3 -m model.store_fits` | as `blocks` | typ, slow, fast | 7.2, 11 (`model/corner_fits`) |
| `filter` | `signoff sim signoff/powcal.toml filter --corner fast` | schematic filter in the model's loop | fast | 5.2 |
| `make edges` | benches/pfd_edges.py on commit 19c6f39 | schematic of pfd, cp and lpf | typ, slow, fast | 8.2 |
| `blocks` of commit 10cd86a | `signoff sim signoff/powcal.toml blocks --corner CORNER` | schematic, benches/pfd_gain.sp | typ, slow, fast | 8.2 |
| `deadzone` | `make deadzone`, in the CI run of 8bec93b | schematic of bias, pfd, cp and lpf | typ, slow, fast | 8.3 |
| ring layout | `signoff extract signoff/ring.toml` on commit f130f49 | extracted stage and band unit | typ | 6.6 |
| block benches | `make benches` (benches/blockbench.py) | schematic | as each table says | 7, 8.1, 9.2, 10.2, 10.3 |
| behavioural loop | `make behav` | schematic with behavioural views | typ | 5.4 |

Several block figures are from earlier forms of their decks or of the blocks and have not been rerun.
These are the sine-driven runs of div_chain.sp (sections 7.1, 7.3 to 7.5), the counter before its
three-inverter output (8.1), bias_start.sp before the decoder's gate load (9.2), the detector alone
before its input buffers (8.2, the first table), and the behavioural swaps
(5.4).

## 14 Planted faults

Each fault below is a slip that a designer could make, kept as a patch in `tests/faults/` and applied
by `signoff run` to a copy of the project (its `faults` check). A fault is caught when the named check
passes on the project and fails on the copy. All four were caught in the CI run of 8bec93b.

| fault | slip | caught by | with the fault |
|---|---|---|---|
| `lpf_r1_half_width` | the filter's R1 drawn at half its width (w=0.5u for 1u): 8 kohm for 4 | the bandwidth row, `blocks` rerun at every corner (DR-54) | bandwidth 5.565-10.76 MHz over the 29 cases of the three corners, 11 outside 2.5-8 MHz (10.76 MHz at fast) |
| `ring_loads_at_divider_width` | the ring's six stage loads drawn at the dividers' rppd width (w=1u for 2u) | `ring_reach` on the schematic (`signoff/ring.toml`) | band 0 at 1.2 V reaches 2.709 / 2.288 / 3.197 GHz at typ / slow / fast, below 3.2 GHz at every corner |
| `pfd_reset_from_nand` | the detector's reset taken from the NAND nodes, ahead of its loaded outputs | the dead-zone bench at typ | exit 1, "dead zone or gain error" (slope 2.49 × Icp from −50 to −20 ps) |
| `logic_loss_armed_in_acquire` | loss of lock armed in ACQUIRE | the logic bench's hops and loss-of-lock cases | exit 3, "logic bench: checks missed" (47 failed checks) |

The filter's slip costs the CI run its longest stretch after the benches: 24.7 minutes of the CI run of 8bec93b, as the
three `blocks` runs (the jitter estimate at slow among them) share the machine alone.
