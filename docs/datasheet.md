# Powcal datasheet (first cut, schematic and model)

Powcal makes a tile clock of 1.6, 2.0, 2.4, 2.8 or 3.2 GHz from a 100 MHz reference. It is a
charge-pump loop around a three-stage npn13G2 CML ring with sixteen switched-varactor bands, on IHP
SG13G2. Each figure on this page is either from the schematic (the transistor netlists of `spice/`
with estimated wire loads, simulated by ngspice 45 on the kit's models) or from the z-domain model
(`model/`) fitted block by block at the corner. No layout is drawn yet. Noise is not simulated, so no
figure here is a random jitter. The figures of the bench `loop` are from the CI run of commit
6bee08a, those of `blocks` and `deadzone` from the CI run of commit 6239328, and those of `logic` from
`make logic` on commit dca94fe (section 13),
unless a section names another run. The run of 6bee08a gave the same figures for every row of
`blocks`; its other figures were not compared one by one. The corners are
listed below, and every figure names its corner and the run that made it.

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
| cpen | in | pump enable |
| preset | in | holds every filter node at vmid |
| outp, outn | out | tile clock, CML, 50 fF a side outside |
| fb | out | divider output to the detector (1.2 V), brought out for the logic |
| inwin | out | detector's in-window flag (1.2 V), to the logic |
| vctrl | out | ring control voltage, for observation only |

## 4 Operating points and corners

The five operating points are given below with the band that the ring bench finds nearest each point
and its lock voltage, from `blocks` in the CI run of commit 6239328 (benches/ring_tune.sp on all 16
bands, schematic). The pump code is the logic's default, before trim.

| point | f (GHz) | ratio | counter code n | pump code i | band, vlock typ | band, vlock slow | band, vlock fast |
|---|---|---|---|---|---|---|---|
| 0 | 1.6 | 16 | 0 | 4 | 14, 0.897 V | 12, 0.867 V | 15, 0.691 V |
| 1 | 2.0 | 20 | 1 | 5 | 11, 0.738 V | 9, 0.854 V | 13, 0.668 V |
| 2 | 2.4 | 24 | 2 | 6 | 9, 0.881 V | 6, 0.831 V | 11, 0.639 V |
| 3 | 2.8 | 28 | 3 | 7 | 6, 0.692 V | 3, 0.818 V | 9, 0.695 V |
| 4 | 3.2 | 32 | 4 | 8 | 4, 0.827 V | 0, 0.828 V | 7, 0.652 V |

The control window of the range rows is 0.3-1.2 V of vctrl. The search keeps the lock voltage inside
0.4-1.1 V.

## 5 Loop characteristics

### 5.1 The transistor loop at 3.2 GHz

The figures of this section are from the bench `loop` (benches/pll.py loop) at each corner in the CI
run of commit 6bee08a. Each corner's run finds the 3.2 GHz band on the ring bench (band 4 at typ, 0 at
slow and 7 at fast) and trims the starting vctrl on its own deck with the pump off, until the ring runs
within 200 ppm of 3.2 GHz. The closed-loop runs then start with the pump on at the operating point,
the counter in its start state and the detector as after its last reset. Three kinds of run are made
at every corner:

- The whole transistor loop: powcal_core with its codes as static inputs (pump code 8, counter ratio 8)
  and the output buffer into 50 fF a side.
- The settling run: the ring and dividers on behavioural views fitted at the corner, and the detector,
  pump, filter and bias on transistors.
- The ten-cycle runs: the whole core for ten reference cycles, with the reference 30 ps early in one
  run and 30 ps late in the other.

The whole loop and the settling run place the reference edge 1.06 ns ahead of the divider's locked
edge, which is where the first divider edge would lie were the divider already running. They run for
800 ns at typ, 1000 ns at slow and 700 ns at fast: each corner's settling within 50 ps (470, 710 and
430 ns in earlier runs) and the 20 cycles that the rows read. The ten-cycle runs place the reference
30 ps from the same edge.

The rows are given below from these runs. Phase error is the reference edge minus the divider edge at
the detector's inputs, at vdig/2.

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| lock: phase error, largest of the last 20 cycles | ≤ 50 ps | 31.41 ps | 42.51 ps | 31.96 ps | whole loop |
| power from both supplies in lock (row at typ) | ≤ 16 mW | 10.25 mW | 8.35 mW | 12.44 mW | whole loop |
| lock_settle: phase error, largest of the last 20 cycles | ≤ 50 ps | 27.24 ps | 26.19 ps | 29.23 ps | settling run |
| lock_count: ring periods in a divider period, against 32 | 0 | 0 | 0 | 0 | ten-cycle runs |
| lock_sign: cycles of wrong sign | 0 | 0 | 1 | 0 | ten-cycle runs |
| model_agreement: model against the whole loop after the same step | ≤ 20 % | 7.6 % | 15.7 % | 8.0 % | model and whole loop |

The whole transistor loop at each corner is given below from the same runs.

| figure | typ | slow | fast |
|---|---|---|---|
| band, starting vctrl (trimmed on the loop deck) | 4, 0.7882 V | 0, 0.9256 V | 7, 0.5560 V |
| ring at the starting vctrl, pump off | 3.19997 GHz (−9 ppm) | 3.19999 GHz (−2 ppm) | 3.20001 GHz (+5 ppm) |
| reference edge from the divider's locked edge (ps) | −1060.0 | −1060.0 | −1060.0 |
| phase error, first three cycles (ps) | −1036.6, −934.6, −765.9 | −1030.9, −980.6, −880.9 | −1044.9, −917.8, −696.0 |
| largest overshoot | +178.6 ps, 14th cycle | +146.8 ps, 22nd cycle | +207.5 ps, 14th cycle |
| settled within 50 ps, from the first reference edge | 470 ns | 710 ns | 430 ns |
| phase error, largest of the last 20 cycles | 31.41 ps | 42.51 ps | 31.96 ps |
| phase error, last cycle | +17.2 ps | +30.3 ps | +11.2 ps |
| frequency error, last 20 cycles | −76.16 ppm | −64.97 ppm | −113.3 ppm |
| vctrl, mean of the last 200 ns | 0.7801 V | 0.9210 V | 0.5429 V |
| power from both supplies, last 200 ns | 10.25 mW | 8.35 mW | 12.44 mW |
| model's start, the band in lock on the ring bench's curve | 0.8254 V | 0.8269 V | 0.6475 V |
| model against the whole loop, largest difference cycle by cycle as a share of the step | 7.6 % | 15.7 % | 8.0 % |

At slow the error comes back from its overshoot with a time constant of about 0.5 µs (63.9 ps at
600 ns, 30.3 ps at 990 ns); the filter's zero sits near 0.43 MHz there (R1 and C1 as fitted at slow).

The whole loop's start was also solved with and without the thermal nodesets at typ (DR-17): the
transient's first point, `.ic` included, differs by at most 1.58 µV over 3,340 node voltages
(`nodeset_diff_uv`, same run).

The settling run at each corner is given below from the same runs. Its behavioural dividers take the
divider delay that the run measures. At slow that delay is the sum of div_chain.sp's stages and the
counter's, because div_ring's operating point fails there (section 7.6).

| figure | typ | slow | fast |
|---|---|---|---|
| band, starting vctrl (trimmed on the settling deck) | 4, 0.8253 V | 0, 0.8275 V | 7, 0.6508 V |
| divider delay, ring to fb (ps) | 475.9 | 660.3 | 347.5 |
| reference edge from the divider's locked edge (ps) | −1060.0 | −1060.0 | −1060.0 |
| phase error, first three cycles (ps) | −1057.9, −909.7, −710.2 | −1059.3, −964.8, −825.4 | −1055.9, −865.4, −631.8 |
| largest overshoot (ps) | +127.4 | +135.2 | +132.6 |
| settled within 50 ps, from the first reference edge (ns) | 410 | 540 | 370 |
| phase error, largest of the last 20 cycles (ps) | 27.24 | 26.19 | 29.23 |
| frequency error, last 20 cycles (ppm) | −52.63 | −42.94 | −70.69 |
| vctrl, mean of the last 200 ns (V) | 0.8251 | 0.8266 | 0.6501 |

The ten-cycle runs at each corner are given below from the same runs. Every divider period of every run
counted 32 ring periods. The charge is the net pump charge of a reference cycle, positive into the
filter, and a cycle is of wrong sign when its error and its charge have the same sign.

| corner, run | first cycle: error (ps), charge (fC) | largest error (ps) | tenth cycle: error (ps), charge (fC) | wrong-sign cycles |
|---|---|---|---|---|
| typ, early | −6.77, +2.79 | +28.39 (10th cycle) | +28.39, −10.04 | 0 |
| typ, late | +53.19, −18.87 | +53.19 (1st cycle) | +21.85, −7.64 | 0 |
| slow, early | −0.89, +2.63 | −17.84 (5th cycle) | −9.95, +5.72 | 0 |
| slow, late | +59.07, −16.04 | +59.07 (1st cycle) | −7.08, +4.73 | 1 (7th cycle, +2.03 ps, +1.74 fC) |
| fast, early | −15.24, +4.30 | +57.14 (10th cycle) | +57.14, −20.59 | 0 |
| fast, late | +44.72, −16.51 | +55.47 (10th cycle) | +55.47, −20.00 | 0 |

At slow the charge of both runs crosses zero near +7 ps of error, about +2.4 fC a cycle off the
detector into the pump alone; its cause is not found (docs/failures.md). The first errors differ from
the placed ±30 ps by +15 to +29 ps at the three corners.

The CPU time of each run is given below as the bench printed it. The wall times are those of a CI run
with every bench of `signoff/powcal.toml` side by side on 8 cores.

| run | typ | slow | fast |
|---|---|---|---|
| whole loop | 800 ns: 1,626 s CPU (1,629 s wall), 128,984 steps, 12.6 ms a step | 1000 ns: 1,714 s (1,717 s wall), 161,205 steps, 10.6 ms a step | 700 ns: 1,860 s (1,863 s wall), 112,889 steps, 16.5 ms a step |
| settling run | 800 ns: 472 s (1,867 s wall), 3.66 ms a step | 1000 ns: 575 s (1,912 s wall), 3.57 ms a step | 700 ns: 410 s (1,639 s wall), 3.63 ms a step |
| ten-cycle run, early | 302 s (1,295 s wall), 18,715 steps, 16.2 ms a step | 259 s (1,150 s wall), 18,884 steps, 13.7 ms a step | 369 s (1,463 s wall), 18,651 steps, 19.8 ms a step |
| ten-cycle run, late | 303 s (1,289 s wall), 18,729 steps, 16.2 ms a step | 261 s (1,150 s wall), 18,894 steps, 13.8 ms a step | 369 s (1,457 s wall), 18,661 steps, 19.8 ms a step |

### 5.2 Bandwidth and phase margin (model)

The sampled loop's open-loop crossover (bw), phase margin (pm) and closed-loop −3 dB bandwidth are
given at each point in both bands that bracket it. Each table is from `blocks` at the corner in the CI
run of commit 6239328, model fitted at the corner. The limits are 2.5-8 MHz and ≥ 55°. A figure that
misses is marked "miss" and the corner's worst is in bold.

At typ the loop delay is 736 ps.

| point | band | vlock (V) | Kvco (MHz/V) | Cin (fF) | Icp (µA) | bw (MHz) | pm (°) | closed-loop (MHz) |
|---|---|---|---|---|---|---|---|---|
| 1.6 GHz | 13 | 0.544 | 256.8 | 1402 | 194.0 | 1.939 miss | 62.93 | 2.949 |
| 1.6 GHz | 14 | 0.894 | 589.3 | 1378 | 197.5 | 4.221 | **57.03** | 7.523 |
| 2.0 GHz | 11 | 0.736 | 569.8 | 1398 | 245.6 | 4.085 | 59.21 | 7.059 |
| 2.0 GHz | 12 | 1.034 | 635.0 | 1328 | 249.5 | 4.577 | 57.52 | 8.081 |
| 2.4 GHz | 8 | 0.550 | 402.1 | 1295 | 291.4 | 2.950 | 64.01 | 4.639 |
| 2.4 GHz | 9 | 0.879 | 570.3 | 1315 | 296.4 | 4.128 | 60.50 | 7.010 |
| 2.8 GHz | 6 | 0.700 | 497.6 | 1259 | 342.3 | 3.620 | 62.59 | 5.932 |
| 2.8 GHz | 7 | 0.999 | 528.5 | 1262 | 347.4 | 3.877 | 61.87 | 6.446 |
| 3.2 GHz | 3 | 0.457 | 229.7 | 1185 | 385.9 | **1.751** miss | 63.98 | 2.563 |
| 3.2 GHz | 4 | 0.825 | 557.9 | 1348 | 392.8 | 4.019 | 60.71 | 6.793 |

At slow the loop delay is 1021 ps. Band 0 alone serves 3.2 GHz, as no faster band exists.

| point | band | vlock (V) | Kvco (MHz/V) | Cin (fF) | Icp (µA) | bw (MHz) | pm (°) | closed-loop (MHz) |
|---|---|---|---|---|---|---|---|---|
| 1.6 GHz | 11 | 0.587 | 329.7 | 1435 | 191.8 | 2.456 miss | 63.27 | 3.930 |
| 1.6 GHz | 12 | 0.865 | 466.9 | 1448 | 193.5 | 3.403 | **59.53** | 5.871 |
| 2.0 GHz | 8 | 0.561 | 331.1 | 1436 | 239.9 | 2.468 miss | 63.95 | 3.892 |
| 2.0 GHz | 9 | 0.849 | 471.1 | 1413 | 242.5 | 3.448 | 60.55 | 5.848 |
| 2.4 GHz | 5 | 0.516 | 297.3 | 1325 | 287.0 | 2.233 miss | 64.97 | 3.423 |
| 2.4 GHz | 6 | 0.827 | 465.2 | 1396 | 290.2 | 3.403 | 61.03 | 5.731 |
| 2.8 GHz | 2 | 0.442 | 215.1 | 1226 | 334.1 | **1.652** miss | 65.14 | 2.426 |
| 2.8 GHz | 3 | 0.816 | 454.2 | 1427 | 338.0 | 3.321 | 60.92 | 5.600 |
| 3.2 GHz | 0 | 0.827 | 430.8 | 1377 | 385.8 | 3.164 | 61.33 | 5.317 |

At fast the loop delay is 539 ps. Band 15 alone serves 1.6 GHz, as no slower band exists.

| point | band | vlock (V) | Kvco (MHz/V) | Cin (fF) | Icp (µA) | bw (MHz) | pm (°) | closed-loop (MHz) |
|---|---|---|---|---|---|---|---|---|
| 1.6 GHz | 15 | 0.669 | 350.9 | 1402 | 199.4 | **2.601** | 61.96 | 4.081 |
| 2.0 GHz | 13 | 0.644 | 503.2 | 1355 | 249.4 | 3.633 | 61.00 | 6.045 |
| 2.0 GHz | 14 | 0.919 | 799.1 | 1301 | 254.3 | 5.622 | **54.83** miss | 10.184 |
| 2.4 GHz | 11 | 0.647 | 664.5 | 1264 | 298.9 | 4.706 | 60.07 | 8.048 |
| 2.4 GHz | 12 | 1.011 | 752.9 | 1300 | 306.5 | 5.369 | 56.97 | 9.538 |
| 2.8 GHz | 9 | 0.694 | 504.8 | 1235 | 349.5 | 3.670 | 63.25 | 5.861 |
| 2.8 GHz | 10 | 0.958 | 701.0 | 1200 | 355.8 | 5.042 | 59.13 | 8.771 |
| 3.2 GHz | 7 | 0.647 | 581.8 | 1202 | 397.5 | 4.174 | 62.71 | 6.800 |
| 3.2 GHz | 8 | 0.899 | 772.3 | 1202 | 404.2 | 5.488 | 59.31 | 9.487 |

The bandwidth misses fall in the slower band of a pair, which locks below vmid where Kvco falls
(section 6.4). The margin's miss at fast is the band with the highest Kvco.

### 5.3 Search, lock and hops (model with the logic)

Search and lock at each point is timed from the sequencer's start until the later of the declared
lock and the start of the ring's stay within 100 ppm that lasts until the sequencer moves on. The table
gives that time and the time to ready, from `blocks` at the corner in the CI run of commit 6239328
(powcal_ctrl in Icarus around the model fitted at the corner). The limit is 4 µs.

| point | typ locked / ready (µs) | slow locked / ready (µs) | fast locked / ready (µs) |
|---|---|---|---|
| 0 (1.6 GHz) | 3.355 / 13.205 | 2.495 / 12.755 | 3.055 / 12.605 |
| 1 (2.0 GHz) | 2.825 / 12.395 | **3.545** / 12.935 | **3.205** / 13.065 |
| 2 (2.4 GHz) | **3.445** / 13.185 | 3.275 / 12.605 | 3.045 / 12.935 |
| 3 (2.8 GHz) | 2.965 / 12.195 | 3.295 / 12.415 | 2.845 / 12.195 |
| 4 (3.2 GHz) | 3.325 / 12.895 | 3.355 / 12.515 | 3.185 / 12.945 |

Each hop between two stored points is timed until the ring settles within 100 ppm. The slowest and
fastest of the 20 ordered hops at each corner are listed below, from the same `blocks` runs. The limit
is 2 µs.

| corner | slowest hop | slowest (µs) | fastest (µs) |
|---|---|---|---|
| typ | 2.4 and 3.2 → 1.6 GHz | 1.21 | 0.26 |
| slow | 3.2 → 1.6 GHz | 1.36 | 0.94 |
| fast | 3.2 → 2.0 GHz | 1.01 | 0.59 |

For DR-1 the same runs scale the model's ring so that each point's target crosses one band step (21
placements a point, 105 a corner). At typ, slow and fast all placements lock inside 0.4-1.1 V
(`dr1_outside` = 0).

### 5.4 Behavioural loop and the swaps

The behavioural views are fitted at the corner from the ring's sweep (a third-order polynomial per band
about vmid, with fmin, fmax and Cin, `model/ringfit.py`) and from the pump's bench (source and sink
lines about 0.75 V, output resistances and the output current's rise time, `model/cpfit.py`). Each step
starts like the whole loop (band 4, trimmed vctrl, 1 ns phase error) and runs 800 ns. The table gives
the steps of `make behav` (benches/behav.py, typ, schematic with behavioural views). These runs were
made before the detector's drivers were re-sized for DR-12 and before the output buffer's pre-driver,
and have not been repeated since.

| step | blocks on transistors | phase error, last 20 cycles | settled within 50 ps after | run |
|---|---|---|---|---|
| 1 | detector, filter, bias (ring, dividers and pump behavioural) | 8.5 ps | 160 ns | `make behav` |
| 2 | + pump | 6.4 ps | 80 ns | `make behav` |
| 3 | + dividers | 34.9 ps | 90 ns | an earlier `make behav`, before the ring's re-sizing and the counter's output buffer |
| 4 | + ring: the whole transistor loop | 31.4 ps | 470 ns | `loop` in the CI run of commit 6bee08a (section 5.1) |

The larger error of step 3 appears with the transistor dividers. Its cause is not shown yet.

### 5.5 Open

- Bandwidth below 2.5 MHz in the slower band of 1.6 and 3.2 GHz at typ (1.94 and 1.75 MHz) and of
  1.6, 2.0, 2.4 and 2.8 GHz at slow (2.46, 2.47, 2.23 and 1.65 MHz) (`powcal:spec:bandwidth`, DR-21).
- Phase margin 54.83° at fast, 2.0 GHz in band 14 (`powcal:spec:phase_margin`, `ring_kvco_fast`).
- Jitter and the reference spur are not built (`powcal:spec:jitter`, `powcal:spec:ref_spur`,
  `spur_bench`).
- The ten-cycle runs give 1 wrong-sign cycle at slow (`powcal:spec:lock_sign`).
- The whole loop at fast takes 1,860 s of CPU for 700 ns, over the 30 minutes of one thread asked for
  (docs/failures.md).

## 6 Ring

The ring is a three-stage npn13G2 CML oscillator with 16 bands (`spice/ring.spice`, ports `vdda vssa vctrl
b3 b2 b1 b0 vb outp outn`). The figures of this section are from `blocks` in the CI run of commit CIREF
(benches/ring_tune.sp on all 16 codes, benches/ring_push.sp and benches/ring_reach.sp, schematic with the
estimated wiring) at the corner named. Every ring bench drives the ring from the bias cell, as the core
does, and loads its tap with the real first div2 and output buffer through their wires.

### 6.1 Topology

- Core: three differential npn13G2 pairs (Nx=1) with rppd loads of 730 ohm (w=2u l=5.42u) and NMOS
  tails of 0.41 mA (8.2 times the bias cell's 50 µA diode).
- Tap: a CML buffer (300 ohm, 0.5 mA) on stage 2 drives the first div2 and the output buffer, so that
  stages 0 and 1 carry only an 8 fF MIM replica of the buffer's input. No base MIM is used.
- Wiring: every stage node carries 12 fF for its share of the band units' bus and 20 ohm and 8 fF for
  the 40 um pair wire to the next stage, labelled as estimates (section 6.5 compares them with a drawn
  stage and unit).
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
- Devices: 34 rfmode=1 varactors among 164 MOS, 8 npn13G2. The ring and bias cell are 2,618 equations
  against 1,755 for the ring they replace.

### 6.2 Bands at typ

The 16 bands at typ are listed below (Kvco is the curve's local slope over ±30 mV, Cin the pin's
capacitance, lag the frequency's delay behind a step of the pin).

| band | f(0.3 V) GHz | f(0.62 V) GHz | f(1.2 V) GHz | Kvco 0.37 / 0.62 / 0.87 V (MHz/V) | Cin 0.37 / 0.62 / 0.87 V (fF) | lag (ns) |
|---|---|---|---|---|---|---|
| 0 | 3.689 | 3.915 | 4.208 | 691 / 641 / 732 | 463 / 401 / 323 | 0.45 |
| 1 | 3.536 | 3.777 | 4.050 | 774 / 627 / 662 | 421 / 404 / 309 | 0.40 |
| 2 | 3.377 | 3.630 | 3.886 | 798 / 622 / 614 | 444 / 416 / 338 | 0.40 |
| 3 | 3.220 | 3.463 | 3.724 | 761 / 575 / 670 | 477 / 425 / 334 | 0.45 |
| 4 | 3.053 | 3.300 | 3.557 | 757 / 695 / 590 | 515 / 452 / 314 | 0.45 |
| 5 | 2.907 | 3.155 | 3.431 | 748 / 685 / 649 | 517 / 452 / 382 | 0.50 |
| 6 | 2.707 | 2.956 | 3.215 | 801 / 642 / 604 | 555 / 480 / 368 | 0.50 |
| 7 | 2.557 | 2.822 | 3.093 | 733 / 831 / 567 | 614 / 529 / 379 | 0.55 |
| 8 | 2.394 | 2.634 | 2.915 | 715 / 732 / 636 | 599 / 514 / 370 | 0.55 |
| 9 | 2.213 | 2.461 | 2.730 | 788 / 684 / 653 | 582 / 555 / 352 | 0.55 |
| 10 | 2.043 | 2.283 | 2.584 | 673 / 763 / 614 | 771 / 657 / 405 | 0.55 |
| 11 | 1.910 | 2.152 | 2.453 | 681 / 786 / 583 | 771 / 732 / 414 | 0.60 |
| 12 | 1.738 | 1.962 | 2.295 | 628 / 763 / 789 | 742 / 646 / 415 | 0.65 |
| 13 | 1.607 | 1.821 | 2.232 | 596 / 682 / 1010 | 898 / 666 / 511 | 0.85 |
| 14 | 1.472 | 1.678 | 2.071 | 552 / 736 / 985 | 1069 / 943 / 554 | 1.00 |
| 15 | 1.302 | 1.509 | 1.974 | 595 / 706 / 1098 | 1159 / 1004 / 597 | 1.10 |

### 6.3 Range, gain and supply at the corners

The ring's figures at each corner are given below. Kvco's spread is taken over every lock voltage that
the search can leave (both bands that bracket each point, plus one count). Pushing is the 3.2 GHz band's
frequency against vdda at its lock voltage (±75 mV).

| figure | typ | slow | fast | aim |
|---|---|---|---|---|
| fmin, band 15 at 0.3 V (GHz) | 1.302 | 1.104 | 1.552 | ≤ 1.6 (row) |
| fmax, band 0 at 1.2 V (GHz) | 4.208 | 3.437 | 5.139 | ≥ 3.2 (row), 3.45 at slow |
| worst adjacent overlap (%) | 60.7 | 53.0 | 66.4 | ≥ 10 (row) |
| largest band step at vmid (MHz) | 198.6 | 170.4 | 243.2 | 140 at typ |
| Kvco spread | 1.93 | 2.10 | 3.56 | ≤ 2.2 |
| lag (ns) | 1.1 | 1.2 | 1.1 | ≤ 1.2 |
| largest input capacitance (pF) | 1.159 | 0.963 | 1.281 | ≤ 0.6 |
| supply pushing at 3.2 GHz (MHz/V) | −135.7 | −118.1 | −210.7 | ≤ 50 |
| vctrl for 3.2 GHz (V) | 0.680 | 0.527 | 0.635 | |

At fast, 1.6 GHz locks in band 15, and one count below it the lock voltage reaches 0.294 V, under the
lowest rail's step. Without that case the fast corner spreads 1.6:1. The rails still rise about 0.29 V
per volt of vdda, through the reference current's simple mirrors, which sets the pushing.

### 6.4 Kvco across the lock range at slow and fast

Kvco in MHz/V at vctrl 0.37, 0.62 and 0.87 V in every band is listed below, from the same runs.

| band | slow 0.37 / 0.62 / 0.87 V | fast 0.37 / 0.62 / 0.87 V |
|---|---|---|
| 0 | 565 / 501 / 421 | 731 / 905 / 1095 |
| 1 | 637 / 481 / 392 | 811 / 907 / 976 |
| 2 | 653 / 467 / 351 | 831 / 1003 / 938 |
| 3 | 641 / 448 / 357 | 795 / 919 / 1108 |
| 4 | 619 / 526 / 319 | 836 / 943 / 1030 |
| 5 | 623 / 522 / 390 | 772 / 998 / 986 |
| 6 | 647 / 482 / 366 | 835 / 959 / 927 |
| 7 | 644 / 606 / 355 | 877 / 1122 / 912 |
| 8 | 598 / 566 / 414 | 752 / 965 / 881 |
| 9 | 608 / 530 / 405 | 957 / 881 / 990 |
| 10 | 554 / 567 / 503 | 674 / 1122 / 680 |
| 11 | 516 / 598 / 457 | 799 / 1123 / 707 |
| 12 | 488 / 611 / 517 | 793 / 1015 / 1136 |
| 13 | 508 / 547 / 713 | 608 / 1123 / 982 |
| 14 | 441 / 523 / 672 | 722 / 1077 / 1328 |
| 15 | 456 / 549 / 739 | 674 / 1102 / 1005 |

### 6.5 Drawn stage and band unit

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

### 6.6 Open

- Kvco spreads 3.56:1 at fast (`ring_kvco_spread`, DR-26).
- The input reaches 0.96-1.28 pF against 0.6 pF (`ring_vctrl_cap`, DR-28).
- Supply pushing is 118-211 MHz/V against 50 (`ring_push`, DR-39).
- Band 0 at 1.2 V reaches 3.437 GHz at slow, 13 MHz short of the 3.45 GHz aim (`ring_band0_room`, DR-30).
- Band steps reach 199 MHz at typ against 140 (`ring_band_step`); the swing is 111-193 mV a side (`ring_swing`).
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
buffer on the same tap, is given below from `blocks` in the CI run of commit 6239328
(benches/div_chain.sp in the model's fits, schematic). Delays are output crossings after the input's
falling crossing.

| figure | typ | slow | fast |
|---|---|---|---|
| ring frequency (GHz) | 3.225 | 3.177 | 3.274 |
| ratio at the counter's clock (first stage) | 4.000 (2.000) | 4.000 (2.000) | 4.000 (2.000) |
| t_div1 / t_div2 (ps) | 55.6 / 33.2 | 59.6 / 42.0 | 51.0 / 26.8 |
| cml2cmos delay (ps) | 216 | 315 | 143 |
| counter clock 20-80 % rise / fall (ps) | 41.4 / 33.2 | 56.9 / 47.3 | 30.4 / 25.3 |
| duty at the counter's clock | 0.508 | 0.509 | 0.509 |
| div2 #1 / #2 current (mA) | 1.08 / 0.72 | 0.93 / 0.63 | 1.23 / 0.81 |
| div2 #1 / #2 output CM (V) | 1.359 / 1.356 | 1.292 / 1.286 | 1.428 / 1.428 |
| cml2cmos power (µW) | 106 | 87 | 139 |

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

### 7.6 Open

- The tails keep 0.30 V at slow, short of saturation plus 100 mV (`div_tail_headroom`).
- benches/div_ring.sp's operating point fails at slow, and DR-10 hot is not shown (`div_ring_op`).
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
Devices: 82 sg13_lv_nmos/pmos (34 in the two halves, 4 in the reset, 16 in the delay lines, 22 in the
window flip-flops, 6 at the inwin output).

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

The CI run of commit 6239328 fits the model's detector from the detector driving the pump instead
(benches/pfd_cp.sp, section 11) and does not run benches/pfd_gain.sp. Its in-window thresholds are the
same as those above.

### 8.3 Detector into the pump

The detector drives the real pump (code 8, enabled, reference current from the bias cell) into the
loop filter through the core's wires, and the net charge per reference cycle is taken against dt from
−500 to +500 ps. The curve must rise at every step, and its slope between adjacent points from −50 to
+50 ps must lie within 20 % of Icp, taken from the outer points. The summary is given below from
`make deadzone` in the CI run of commit 6239328 (`signoff sim signoff/powcal.toml deadzone --corner
CORNER`, benches/deadzone.py on benches/pfd_cp.sp, schematic of bias, pfd, cp and lpf).

| figure | typ | slow | fast |
|---|---|---|---|
| Iup from the slope (µA) | 330.4 | 303.9 | 366.0 |
| Idn from the slope (µA) | 345.2 | 311.8 | 384.9 |
| reset pulse at dt = 0 (ps) | 256.1 | 360.7 | 186.6 |
| offset (fC) | −0.90 | −1.03 | −0.98 |
| offset (ps) | −2.67 | −3.35 | −2.60 |
| largest slope error, −50 to +50 ps | 7.1 % | 6.5 % | 8.5 % |
| monotonic rise | pass | pass | pass |
| verdict | PASS | PASS | PASS |

The slope between adjacent dt points, as a multiple of Icp, is given below from the same runs.

| dt span (ps) | typ | slow | fast |
|---|---|---|---|
| −50 to −20 | 1.046 | 1.046 | 1.041 |
| −20 to −10 | 1.067 | 1.057 | 1.069 |
| −10 to −5 | 1.071 | 1.063 | 1.085 |
| −5 to 0 | 1.071 | 1.064 | 1.074 |
| 0 to +5 | 1.069 | 1.065 | 1.073 |
| +5 to +10 | 1.068 | 1.065 | 1.067 |
| +10 to +20 | 1.053 | 1.059 | 1.032 |
| +20 to +50 | 1.006 | 1.040 | 0.976 |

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
node vd (dnb). The source is one PMOS (w=48u l=0.5u) on node ps, steered to out (up) or vd (upb). Legs
and source stay on, and only the steering switches (8 µm, 2 fingers each) move.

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
- Devices: 120 MOS (about 35 static, for code and enable), 7 cap_cmim and 3 rppd.

The currents against the output voltage are given below from benches/cp_sweep.sp (code 8, iref 48 µA
from the bench). Iup and Idn are averages over the last 5 ns of 20 ns pulses driven by 1.2 V pulses with
30 ps edges behind 100 ohm.

| v(out) V | typ Iup / Idn µA | slow Iup / Idn µA | fast Iup / Idn µA |
|---|---|---|---|
| 0.40 | 372.0 / 373.0 | 365.1 / 372.0 | 376.8 / 375.9 |
| 0.50 | 383.1 / 381.3 | 376.1 / 382.9 | 389.0 / 385.5 |
| 0.60 | 390.2 / 387.9 | 384.1 / 386.5 | 397.3 / 393.7 |
| 0.75 | 397.9 / 395.6 | 389.5 / 390.5 | 408.0 / 403.8 |
| 0.90 | 400.1 / 398.9 | 390.7 / 390.8 | 412.9 / 410.3 |
| 1.00 | 399.8 / 399.5 | 390.8 / 390.2 | 412.7 / 412.1 |
| 1.10 | 400.3 / 400.1 | 389.8 / 390.1 | 412.9 / 412.8 |

The output is 3-4 % above 8 × 48 µA at 0.75 V, because the legs see 0.7 V and the reference diode
0.5 V.

The pump against its budget at codes 8 and 4 is given below from benches/cp_sweep.sp.

| figure | limit | typ c8 | slow c8 | fast c8 | typ c4 | slow c4 | fast c4 |
|---|---|---|---|---|---|---|---|
| max abs(Iup−Idn)/mean, 0.4-1.1 V (%) | 3 | 0.59 | 1.88 | 1.02 | 0.51 | 0.34 | 0.72 |
| max Iup deviation from 0.75 V (%) | 10 | 6.5 | 6.3 | 7.6 | 6.4 | 5.6 | 7.4 |
| max Idn deviation from 0.75 V (%) | 10 | 5.7 | 4.7 | 6.9 | 6.1 | 5.2 | 7.0 |
| idle leakage (en=1, up=dn=0) at 0.4 / 0.75 / 1.1 V (nA) | 1 at 125 °C | 0.010 / 0.000 / 0.010 | 0.78 / 0.52 / 0.26 | 0.027 / 0.002 / 0.018 | 0.010 / 0.000 / 0.010 | 0.78 / 0.52 / 0.26 | 0.027 / 0.002 / 0.018 |
| disabled leakage (en=0) at 0.4 / 1.1 V (nA) | | 0.27 / 0.88 | 2.84 / 0.41 | 0.03 / 0.13 | 0.27 / 0.88 | 2.84 / 0.41 | 0.03 / 0.13 |
| power, idle (mW) | 1.3 | 0.94 | 0.87 | 1.02 | 0.57 | 0.53 | 0.62 |
| power, bench pattern, 2/3 of the time one-sided (mW) | | 1.15 | 1.06 | 1.24 | 0.68 | 0.63 | 0.73 |
| delay up on / dn on (ps) | matched | 159 / 157 | 214 / 209 | 121 / 120 | 161 / 161 | 216 / 214 | 123 / 121 |
| delay up off / dn off (ps) | matched | 152 / 147 | 209 / 194 | 113 / 79 | 174 / 95 | 213 / 206 | 136 / 65 |

Power is vdda + vddd of the pump. The 48 µA of iref (0.07 mW) is counted in the bias cell. The bench
holds iref at 48 µA at all corners. With the bias cell's iref (42.5 µA slow, 54.3 µA fast) the
currents and power scale by the same ratio (fast idle about 1.15 mW at code 8). Delay is from the
input's 50 % to the output current's 50 %, at 0.75 V. At typ, code 1 gives a mismatch of 1.8 % and an
Iup deviation of 7.7 %, and code 15 a mismatch of 1.8 %, an Iup deviation of 7.1 % and an idle power of
1.56 mW. With the bias cell feeding iref (a scratch operating point, code 8, out at 0.75 V, up on), Iup
is 394.7 / 343.7 / 453.6 µA at typ / slow / fast, which is 48 µA × 260/Rsh × 8 × 1.03, and Icp·R1 holds
over the corners.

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

- Disabled (en=0) leakage is 2.8 nA at 0.4 V at slow (`cp_disabled_leak`). Idle leakage (en=1) is
  within 1 nA everywhere.
- The off edges differ: dn turns off 5 ps (typ) to 34 ps (fast) before up at code 8, and 79 ps before
  up at typ code 4. The PMOS switch turns off when its gate passes ps − |Vtp|, and ps sits lower at low
  codes. In lock the dn pulse is shorter than the up pulse by that much, a static phase offset and a
  reference-spur term for the spur bench (`spur_bench`).
- After a long one-sided pulse vd takes about 10 ns to return to v(out). In lock the one-sided time is
  short and vd moves less than 40 mV per 100 ps.
- The pump's iref diode sits at 0.50 / 0.54 / 0.46 V (typ / slow / fast), below the stated 0.5-0.7 V at
  fast (no pending key).

## 10 Filter and output buffer

The filter is `spice/lpf.spice` and the output buffer `spice/outbuf.spice`. The figures are from the
schematic without wire loads inside the blocks.

### 10.1 lpf

`.subckt lpf vdda vssa in vctrl preset vmid`

The filter's values as built are given below from benches/lpf_preset.sp (AC part, preset low): R3 and
C1+C2 at 1 kHz, R1·C1 from v(n1)/v(in) at 500 kHz, C2 at 1 GHz and C3 from an AC source on vctrl.
`blocks` fits the same values to three digits at each corner (fit_lpf, model).

| corner | R1 (kohm) | C1 (pF) | C2 (pF) | R3 (kohm) | C3 (fF) | MIM area (mm²) |
|---|---|---|---|---|---|---|
| typ | 4.31 | 70.1 | 1.20 | 1.05 | 102 | 0.0476 |
| slow | 4.82 | 77.1 | 1.32 | 1.16 | 112 | 0.0476 |
| fast | 3.85 | 63.1 | 1.08 | 0.94 | 92 | 0.0476 |

C3 includes the switches' capacitance on vctrl, and the ring's input adds to it. The MIM area is the
measured capacitance over the kit's 1.5 fF/µm². With the resistors (about 0.002 mm² of rppd and rhigh)
and the driver (about 0.003 mm²) the block is about 0.053 mm² before spacing. Devices: R1 rppd w=1u
l=16.5u, C1 10 × cap_cmim 68.3 × 68.3 µm, C2 28.2 µm square, R3 rppd w=1u l=3.8u and C3 8.1 µm
square. There are 55 instances in all (44 MOS, 11 passive of which 5 are in the filter and 6 in the
driver).

### 10.2 Preset driver

A single-ended level shifter (an NMOS pull-down from `preset` with a weak PMOS load on vdda) and two
inverters give pon and poff at 1.5 V. Matched always-on NMOS source followers on n1 and vmid feed a
PMOS differential pair with an NMOS mirror, whose output current goes into node N. A Monticelli-type
floating class-AB control (MFP/MFN with replica stacks) drives a push-pull output, MP (12u/0.13u) and
MN (5u/0.13u). The driver senses n1 (the 70 pF node) and pushes current into it through the n1
transmission gate (about 200 ohm), which puts the switch's resistance inside the loop. `in` and `vctrl`
follow through gates of about 2 kohm. Start-up kick MIMs sit on the bias nodes, and P and N have rhigh
shunts (about 90 kohm) to their own replica diodes for the gate-node pole.

The preset's settling is given below from benches/lpf_preset.sp in its earlier form, with vmid from
0.75 V behind 50 kohm and 3 pF, 30 fF of pump output on `in` and a 0.5 pF MIM stand-in for the ring on
vctrl. The deck has since been given the ring's input and the bias cell's vmid (DR-18). Each capacitor
node starts at v0 and the preset edge is at 5 ns. Settling is the last time a node is more than 1 mV
from 0.75 V, counted from the preset edge, and "not settled" means still outside at the end of the
100 ns run.

| corner | v0 (V) | settle in / n1 / vctrl (ns) | n1 − 0.75 V at 95-100 ns (mV) | source peak (mA) | sink peak (mA) | standing (µA) | vmid disturbed (mV p-p) |
|---|---|---|---|---|---|---|---|
| typ | 0.3 | 47.0 / 55.7 / 46.1 | +0.53 | 2.96 | 0.57 | 113 | 0.63 |
| typ | 1.2 | 45.1 / 41.3 / 45.1 | +0.12 | 0.21 | 2.66 | 114 | 0.22 |
| slow | 0.3 | not settled | −1.37 | 1.77 | 0.14 | 76 | 0.50 |
| slow | 1.2 | not settled | −2.64 | 0.21 | 1.77 | 79 | 0.18 |
| fast | 0.3 | not settled | +1.53 | 4.60 | 1.02 | 166 | 0.76 |
| fast | 1.2 | not settled | +1.12 | 0.14 | 3.56 | 166 | 0.27 |

The limit is 1 mV within 60 ns from 0.3-1.2 V at every corner, met at typ only. With a source like the
bias cell's vmid (94 kohm and 0.2 pF, the same deck edited in its run folder, typ) the preset settled in
48.7 ns from 0.3 V and 44.9 ns from 1.2 V. vmid was kicked by 2.3-5.4 mV and recovered in about 10 ns.
A decoupling capacitor on vmid would make the kick smaller and its recovery far slower, and the block
has none.

The driver's loop gain is given below from a development check in a run folder, not a project bench
(the n1 follower's gate broken with 1 MH and 1 F, preset high, DC operating point at 0.75 V).

| corner | crossover (MHz) | phase margin (°) | static n1 − vmid (mV) |
|---|---|---|---|
| typ | 11.5 | 72 | +0.26 |
| slow | 5.3 | 77 | −1.21 |
| fast | 20.1 | 68 | +1.18 |

The current into the held filter is given below from benches/lpf_leak.sp (preset low, `in` held at
0.4 V and 1.1 V, DC). Positive current flows into the filter and pushes vctrl up. The supply current
with preset low is that of the two always-on input followers.

| corner | into the filter at 0.4 V (nA) | at 1.1 V (nA) | supply current, preset low (µA) |
|---|---|---|---|
| typ | 0.02 | −0.006 | 6.2 |
| slow | 2.82 | 1.14 | 5.3 |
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

- The preset driver settles to 1 mV in 60 ns at typ only, slow and fast keep about 1.2 mV, and the slow
  peak is 1.77 mA against 2 mA (`lpf_preset_settle`, DR-8).
- The preset driver stands at 76-166 µA in preset against about 20 µA, and two followers stay on
  (5-9 µA) with preset low (`lpf_preset_standing`).
- The held filter leaks 2.8 nA at 125 °C against about 1 nA (`lpf_leak_hot`).
- The preset runs above have not been repeated on the deck with the ring's input and the bias cell's
  vmid (no pending key).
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
pump's fitted code-8 source and sink currents. The fitted values are given below from `blocks` at the
corner in the CI run of commit 6239328.

| fit | typ | slow | fast |
|---|---|---|---|
| detector gain | 0.9208 | 0.8486 | 0.9949 |
| detector offset (ps) | −2.36 | −2.67 | −2.63 |
| detector reset (ps) | 256.1 | 360.7 | 186.6 |
| detector window (ps) | 237 | 338 | 163 |
| pump code 4, ip / in (µA) | 196.3 / 195.8 | 192.4 / 193.1 | 201.0 / 200.0 |
| pump code 8, ip / in (µA) | 391.9 / 390.9 | 383.7 / 386.2 | 401.4 / 399.2 |
| pump code 8, sink output resistance (kohm) | 26.4 | 47.2 | 18.8 |
| pump output rise time, codes 4 to 8 (ps) | 66.8-74.0 | 87.0-97.3 | 53.5-59.7 |
| divider delay, ring to fb (ps) | 480.0 | 660.3 | 352.5 |
| filter R1 / C1 / C2 / R3 / C3 | 4.309 kohm / 70.10 pF / 1.201 pF / 1.046 kohm / 102.3 fF | 4.822 kohm / 77.13 pF / 1.321 pF / 1.159 kohm / 112.3 fF | 3.853 kohm / 63.09 pF / 1.082 pF / 0.945 kohm / 92.4 fF |

The rows that the model gives are those of sections 5.2 and 5.3. Its noise sum is not built
(`powcal:spec:jitter`). Its agreement with the whole loop after the same phase step is 7.6 / 15.7 /
8.0 % of the step at typ / slow / fast (section 5.1, the loop bench's own fits at each corner).

## 12 Logic

`powcal_ctrl` (`rtl/powcal_ctrl.sv`) is clocked by the reference. Its ports, registers, states, band
search and hand-over rules are in `docs/logic.md`. The cases of its cocotb bench are listed below with
their results from `make logic` (`signoff sim signoff/powcal.toml logic --corner typ`, RTL in Icarus
around the cycle-stepped model with the typ fits of `tests/cases/fits_typ.json`) on commit dca94fe.

| case | result | figures |
|---|---|---|
| startup_point0 | pass | locked 2.935 µs, within 100 ppm from 3.345 µs, ready 13.145 µs |
| startup_point1 | pass | locked 2.445 µs, within 100 ppm from 2.795 µs, ready 12.385 µs |
| startup_point2 | pass | locked 3.025 µs, within 100 ppm from 3.435 µs, ready 13.125 µs |
| startup_point3 | pass | locked 2.485 µs, within 100 ppm from 2.965 µs, ready 12.165 µs |
| startup_point4 | pass | locked 2.905 µs, within 100 ppm from 3.315 µs, ready 12.845 µs |
| hops | pass | slowest of 20 hops 1.190 µs, fastest 0.230 µs |
| loss_of_lock | pass | search 64 ns after the ring moved |
| illegal_writes | pass | checked in LOCKED, pump code 5 untrimmed and 6 with trim +1 |
| unreachable_point | pass | ring × 0.7, parked 3.685 µs after the sequencer's start, code 0 |
| livelock | pass | acquired on codes 4 and 3, then parked at 5.265 µs |
| end_band | pass | ring × 0.8105, locked on band 0 at 2.955 µs, vctrl 1.000 V |
| hop_during_search | pass | write at 7.225 µs, point 2 stored and hop at 8.215 µs, ready on point 1 at 14.575 µs |
| stale_code | pass | point 0 searched twice as the ring slowed to 0.90, ready again on band 13; point 4 tried bands 4 and 3, searched afresh, locked on band 2 5.730 µs after the write |
| write_in_park | pass | locked 2.430 µs after the write, code 4 |
| unset_code | pass | point 4 locked 3.760 µs after the write, ready at 12.485 µs |
| unset_code_after_park | pass | ring × 0.7, point 0 locked 2.600 µs after the write, code 10 |

The bench gives `failures` = 0 and the reset test `reset_unknown` = 0. The stored codes at typ are 14,
11, 9, 6 and 4 for points 0 to 4.

The routed logic is listed below, from `make flow` (`signoff sim signoff/powcal.toml flow --corner
typ`) on commit 2b654cd. `flow/config.mk` runs the stock OpenROAD-flow-scripts Makefile
(PLATFORM ihp-sg13g2, CORNERS slow fast, synthesis with read_slang); `flow/sta.tcl` then times
`6_final.odb` with its SPEF at each corner with the constraints of `flow/powcal_ctrl.sdc`: ref_clk at
10 ns, fb at 3.1 ns and asynchronous to it, the Gray count into the first synchroniser stage bounded by
3.1 ns, a derate of 0.95 early and 1.05 late, 0.1 ns of clock uncertainty.

| figure | value |
|---|---|
| cells after synthesis | 1,932 (25,924 µm², 35 % of it flip-flops) |
| die, utilisation | 307 × 307 µm, 36 % (26,566 µm² of cells in the flow's final report) |
| setup slack, slow: ref_clk / fb | 2.181 / 1.234 ns (385 / 31 endpoints) |
| setup slack, fast: ref_clk / fb | 2.883 / 2.303 ns |
| hold slack, slow: ref_clk / fb | 0.271 / 0.353 ns |
| hold slack, fast: ref_clk / fb | 0.049 / 0.085 ns |
| router violations, antenna nets and pins | 0, 0, 0 |
| run time | 258 s on 4 cores at nice 10, alone (the detailed router 186 s) |

Tracks on the cells' grid (0.48 µm in x, 0.42 µm in y on Metal1 to Metal5, `flow/make_tracks.tcl`) and
30 % of each layer held back in global routing (`flow/fastroute.tcl`) cut the detailed router to 172-186 s
on 4 cores (two runs), from 344 s on 8 cores with the platform's own tracks (one run).

Open: DR-6 and DR-7 held on the typ fits only (`dr_open`).

## 13 Runs behind the figures

The runs behind this page are listed below. `blocks`, `loop`, `logic` and `deadzone` are benches of
`signoff/powcal.toml` and run through `signoff sim signoff/powcal.toml BENCH --corner CORNER`. A CI run
is `make test` on a clean clone: the unit tests, `signoff run signoff/powcal.toml` (the benches
`blocks` and `loop` at typ, slow and fast, and `logic`, then the planted faults), `signoff run
signoff/ring.toml` and `make deadzone` at each corner. The CI run of commit 6239328 took 41.8 minutes
on this machine's 8 cores, with the whole loop at typ alone. The CI run of commit 6bee08a, with the
whole loop at every corner and four planted faults, took 62.2 minutes. The CI run of commit 7ddf9d2
(the logic's second search after a loss of lock, the loop decks run in batch with progress lines) took
64.9 minutes and gave the same figures at the three corners for the range, band overlap, bandwidth,
phase margin, hop, search, lock, lock_settle, lock_count, lock_sign, power and model_agreement rows
(compared one by one), with `logic` at failures 0; the whole loop's CPU there was 1,588 / 1,696 / 1,855 s at typ / slow / fast.
The CI run of commit 35bbe77, with the flow bench beside the others, took 75.2 minutes, gave the same
figures for those rows, met flow_setup, flow_hold and flow_violations with the figures of section 12,
and the whole loop's CPU rose to 2,013 / 2,173 / 2,286 s.

| run | command | kind | corners | sections |
|---|---|---|---|---|
| `blocks` | the CI run of commit 6239328 (`make blocks` runs typ alone) | schematic ring sweep and block benches, model fitted at the corner, powcal_ctrl in Icarus | typ, slow, fast | 4, 5.2, 5.3, 6.2-6.4, 7.2, 8.2 (window), 11 |
| `blocks` of commit 10cd86a | `signoff sim signoff/powcal.toml blocks --corner CORNER` | schematic, benches/pfd_gain.sp | typ, slow, fast | 8.2 |
| `loop` | the CI run of commit 6bee08a (`make lock` runs typ alone) | schematic (whole loop, ten-cycle runs), schematic with behavioural ring and dividers (settling run), model | typ, slow, fast | 5.1 |
| faults | the CI run of commit 6bee08a; the runs named in section 14 | faulted copies of the project | as each check runs | 14 |
| `deadzone` | `make deadzone`, in the CI run of commit 6239328 | schematic of bias, pfd, cp and lpf | typ, slow, fast | 8.3 |
| `flow` | `make flow` on commit 2b654cd | routed logic, OpenSTA at slow and fast | slow, fast (its own) | 12 |
| `logic` | `make logic` on commit dca94fe | RTL in Icarus around the model (typ fits) | none | 12 |
| block benches | `make benches` (benches/blockbench.py) | schematic | as each table says | 7, 8.1, 9, 10 |
| behavioural loop | `make behav` | schematic with behavioural views | typ | 5.4 |

Several block figures are from earlier forms of their decks and have not been rerun. These are the
sine-driven runs of div_chain.sp (sections 7.1, 7.3 to 7.5), the counter before its three-inverter
output (8.1), bias_start.sp before the decoder's gate load (9.2), lpf_preset.sp before the ring's input
and the bias cell's vmid (10.2) and the behavioural swaps (5.4). The earlier per-dt tables of
benches/pfd_gain.sp were of the detector before its DR-12 drivers and are replaced by sections 8.2
and 8.3. The earlier buffer table, from a sine-driven one-stage buffer, is replaced by section 10.3. The
earlier whole-loop figures (a 500 ns run at typ) are replaced by section 5.1.

## 14 Planted faults

Each fault below is a slip that a designer could make, kept as a patch in `tests/faults/` and applied
by `signoff run` to a copy of the project (its `faults` check). A fault is caught when the named check
passes on the project and fails on the copy. All four were caught in the CI run of commit 6bee08a,
whose fault check printed the figures below.

| fault | slip | caught by | with the fault |
|---|---|---|---|
| `lpf_c1_doubled` | the filter's C1 drawn with twenty plates for ten (140 pF) | `hop_settle` (model, `blocks` at every corner) | slowest hop 2.25 µs at slow against 2; 1.74 to 2.25 µs over the corners |
| `ring_replica_load_doubled` | the ring's replica of the tap's load drawn at 10.9 µm for 7.7 µm (twice the area) | `ring_reach` on the schematic (`signoff/ring.toml`) | 2.575 GHz at slow against 3.2; 2.58 to 3.83 GHz over the corners |
| `pfd_reset_from_nand` | the detector's reset taken from the NAND nodes, ahead of its loaded outputs | the dead-zone bench at typ | exit 1, "dead zone or gain error" |
| `logic_loss_armed_in_acquire` | loss of lock armed in ACQUIRE | the logic bench's hops and loss-of-lock cases | exit 3, "logic bench: checks missed" |
