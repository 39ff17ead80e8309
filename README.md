# Powcal

Powcal is a per-tile clock PLL for a many-tile accelerator on IHP SG13G2. It makes 1.6, 2.0, 2.4, 2.8
or 3.2 GHz from a 100 MHz reference (integer ratios 16 to 32), hops between these five operating
points, and calibrates its own band. It is a charge-pump loop: a tri-state phase-frequency detector,
a current-steering charge pump, a passive third-order filter, a three-stage npn13G2 CML ring with
sixteen switched-varactor bands, two CML divide-by-2 stages, a CML-to-CMOS converter, a TSPC counter
dividing by 4 to 8, a bandgap-referenced bias cell and a CML output buffer. Every analog block is a
hand-written transistor subcircuit on the kit's devices (`spice/`). The control logic is
SystemVerilog (`rtl/`), checked by a cocotb bench around the z-domain model (`model/`), which is
fitted block by block at each corner. One ring stage and one band unit are drawn (`layout/ring.py`); the
whole ring's layout is still to come (see *Not built yet*).

```
 ref 100M ──►┌─────┐ up,dn ┌──────┐ icp  ┌───────┐ vctrl ┌────────────┐ outp/n ┌────────┐──► tile clock
   (1.2 V)   │ pfd ├──────►│  cp  ├─────►│  lpf  ├──────►│ ring 3-st. ├───┬───►│ outbuf │   50 fF a side
        fb ─►└──┬──┘ (LS)  └──▲───┘      └──▲────┘       │ 4-bit band │   │    └────────┘
             inwin            │ i[3:0]       │ preset     └─────▲──────┘   ▼
 ┌────────────────────────┐   │ cpen         │            b[3:0]       ┌───────┐  ┌───────┐  ┌──────────┐  ┌──────────┐
 │ powcal_ctrl (SV, ref)  ├───┴──────────────┴───────────────┘         │ div2  ├─►│ div2  ├─►│ cml2cmos ├─►│ tspc_div ├─► fb
 │                        │◄─── fb, inwin                              └───────┘  └───────┘  └──────────┘  │ ÷4..8    │
 │                        ├──── n[2:0] = ratio − 4 ─────────────────────────────────────────────────────────►└──────────┘
 └────────────────────────┘     bias (bandgap): tail biases, the pump's reference current and vmid; en
```

## Results

Every row of the specification (`signoff/powcal.limits.toml`), with its limit, the figure, the corner,
where the figure comes from and the run that made it. Every figure is from the CI run of 8bec93b
(`make test` on a clean clone on this machine's 8 cores), whose benches are those of
`signoff sim signoff/powcal.toml BENCH --corner CORNER`. "schematic" means the transistor netlists of
`spice/` with estimated wire loads; the whole ring is not drawn yet, so no row is from an extracted
layout. "model" means the z-domain model (`model/`) fitted at the same corner in the same bench run:
by `blocks` from its ring sweep and block benches, and for `model_agreement` by `loop` from its own
ring, pump, detector, filter and divider runs. The jitter is an estimate from simulated sensitivities
and device noise, not a simulated random jitter.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| range_low: lowest band's fmin | ≤ 1.6 GHz | 1.312 / 1.114 / 1.561 GHz | typ / slow / fast | schematic | `blocks` (benches/ring_tune.sp, 16 bands) |
| range_high: highest band's fmax | ≥ 3.2 GHz | 4.210 / 3.440 / 5.141 GHz | typ / slow / fast | schematic | `blocks` |
| band_overlap: adjacent bands | ≥ 10 % | 60.5 / 52.5 / 66.3 % (worst pair) | typ / slow / fast | schematic | `blocks` |
| bandwidth | 2.5–8 MHz | 3.593-5.512 / 3.290-4.409 / 4.236-7.067 MHz (every point in both bracketing bands) | typ / slow / fast | model | `blocks` |
| phase_margin | ≥ 55° | 60.72 / 62.99 / 57.24° (worst) | typ / slow / fast | model | `blocks` |
| hop_settle | ≤ 2 µs | 1.13 / 1.34 / 1.04 µs (slowest of the 20 hops) | typ / slow / fast | powcal_ctrl in Icarus around the model | `blocks` |
| search_lock | ≤ 4 µs | 2.915 / 3.105 / 2.785 µs (worst of the five points) | typ / slow / fast | powcal_ctrl in Icarus around the model | `blocks` |
| jitter (10 kHz–10 MHz, 3.2 GHz) | ≤ 8 ps rms | 6.287 ps: the ring's npn collectors 4.89 ps, its loads 3.01, its tails 1.53, the bias lines behind their filter 0.97 | slow | model: an estimate from simulated sensitivities and device noise | `blocks` (benches/jitter.py) |
| jitter_stretch | ≤ 6 ps rms | 6.287 ps, not met (stretch: gates nothing; pending `jitter_stretch_aim`) | slow | model (estimate) | `blocks` |
| ref_spur at 3.2 GHz | ≤ −35 dBc | −64.37 dBc (worst of five mismatch samples: −68.21 / −67.40 / −64.62 / −64.37 / −72.06) | slow | schematic (detector, pump and filter; the ring's gain, input and leakage from its own runs) | `spur` (benches/spur.py) |
| lock_typ: phase error, last 20 cycles | ≤ 50 ps | 15.47 ps (600 ns run, within 50 ps from 80 ns) | typ | schematic (whole transistor loop) | `loop` |
| lock: the same at every corner | ≤ 50 ps | 15.47 / 36.80 / 10.31 ps (600 / 700 / 550 ns runs, within 50 ps from 80 / 400 / 150 ns) | typ / slow / fast | schematic (whole transistor loop) | `loop` |
| lock_settle: settling run, last 20 cycles | ≤ 50 ps | 23.30 / 26.95 / 16.25 ps | typ / slow / fast | ring and dividers behavioural (fitted at the corner), the rest schematic | `loop` |
| lock_count: ten cycles started in lock | 0 | 0 / 0 / 0 | typ / slow / fast | schematic | `loop` |
| lock_sign: cycles pumping the wrong way | 0 | 0 / **1, not met** / 0 (pending `powcal:spec:lock_sign`) | typ / slow / fast | schematic | `loop` |
| power at 3.2 GHz in lock | ≤ 16 mW | 9.775 mW (7.914 at slow, 11.91 at fast) | typ | schematic (whole transistor loop) | `loop` |
| model_agreement | ≤ 20 % | 8.943 / 13.59 / 11.24 % (phase step of 1.06 ns) | typ / slow / fast | model fitted in the same run vs schematic | `loop` |
| logic_bench | 0 | 0 | — | RTL with the model (typ fits) | `logic` |
| logic_reset | 0 | 0 | — | RTL (Icarus) | `logic` |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, 0 | 1.131 ns (slow, ref_clk), 0.050 ns (fast, ref_clk), 0 | slow and fast, 5 % derate | routed logic (stock OpenROAD flow) | `flow` |

The whole loop starts with the pump on at the operating point, the counter in its start state and the
detector as after its last reset, from the corner's 3.2 GHz band and a vctrl trimmed to within 2-22 ppm
of 3.2 GHz on the whole core, with the reference edge 1.06 ns ahead of the divider's locked edge. It
took 1,972 / 2,020 / 2,430 s of CPU; the model runs the same step in 0.08-0.10 s. The ring's own
figures (Kvco's spread 1.93 / 2.11 / 3.59 to 1, input 1.16 / 0.97 / 1.30 pF, lag 1.1 / 1.2 / 1.1 ns,
pushing −126 / −120 / −190 MHz/V at typ / slow / fast) are in section 6 of the datasheet; its curves
are the sweep's, moved back by each band's measured lag.

lock_sign is not met at slow. One of the twenty cycles started in lock (the late run's third, +4.41 ps
of error with +0.28 fC) pumps the wrong way, because the pump's charge crosses zero near +5.4 ps of
error at slow (DR-32). The row stands in `signoff/pending` as `powcal:spec:lock_sign`, and the
sign-off's verdict on this commit is SIGNOFF OPEN.

The jitter row is an estimate (datasheet 5.5) and is met. The ring's tails and the rails' reference
current now take their bias through an RC filter (300 kohm of rhigh into 2.65 pF, a corner near
200 kHz), which is bypassed while cpen is low, and the bias lines, which gave half the variance before
it, now give 2.4 % of it. The stretch row's 6 ps is not met (`jitter_stretch_aim`). The sign-off's
report calls it "missed on the schematic", although the figure is the model's estimate.

The same CI run drove the real pump from the real detector at each corner (`make deadzone`): no dead
zone. Four planted slips, in the filter, the ring, the detector and the logic (`tests/faults/`),
were each caught by the sign-off's fault check; the filter's by the bandwidth row itself, `blocks`
rerun at every corner (10.76 MHz at fast, 11 of 29 cases outside 2.5-8 MHz).

What stands open, and why, is `signoff/pending` (printed by `make test`); the review findings and
their runs are `doc/design_review.rst`; the blocks' own figures are `docs/datasheet.md`.

## Commands

Each command installs the Python packages it needs; figures print as `name = value`.

- `make logic` runs the control logic's cocotb bench around the model and its reset test (about a
  minute): `failures` and `reset_unknown`.
- `make flow` takes the logic through the stock OpenROAD flow (`flow/config.mk`, ihp-sg13g2) and times
  the routed result at slow and fast with a 5 % derate (`flow/sta.tcl`): `setup_slack_ns`,
  `hold_slack_ns` (each corner and clock beside them) and `route_violations` (about 5 minutes on 4
  cores).
- `make deadzone` drives the real pump from the real detector at each corner and judges the charge
  against dt for a dead zone (about 2 minutes a corner).
- `make blocks` runs the ring's sweep, the model's block benches, the first divider's sensitivity and
  the model's rows at typ (about 10 minutes on 8 cores); at slow the same bench also makes the jitter
  estimate (`signoff sim signoff/powcal.toml blocks --corner slow`).
- `signoff sim signoff/powcal.toml spur --corner slow` runs the spur bench on one mismatch sample
  (benches/spur.py, about 7 minutes of CPU): `ref_spur_dbc` and the 200 MHz term beside it.
- `make lock` runs the loop bench at typ: its own ring, pump, detector, filter and divider runs for the
  model's fits, the settling run, the ten-cycle runs (each after a 12-cycle closed-loop pre-run) and the
  whole transistor loop locking at 3.2 GHz (about 45 minutes; the whole loop alone is 33 minutes of one
  thread). The sign-off runs the same bench at slow and fast too.
- `make layout` draws one ring stage and one band unit (`layout/ring.py`) into `build/gds/` and their
  pictures into `docs/`; `signoff run signoff/ring.toml` checks and extracts them.
- `make edges` runs the detector's lock offset against the reference's edge rate (50-400 ps) at each
  corner (`benches/pfd_edges.py`); it exits non-zero where an offset passes ±10 ps.
- `make fits` runs `blocks` at each corner and stores each run's fits as `model/corner_fits/CORNER.json`
  (generated files, about 30 minutes) for the sizing script and the filter bench; no row reads them.
  The filter bench refuses them where a source that they come from (the netlists, the block decks, the
  fitting code, the corner's header) has changed since.
- `python3 -m model.size FITS...` sizes the filter and the pump current a count on the corners' fits
  (each `blocks` run writes its `fits.json`); `--check R1 C1 C2 R3 IUNIT` gives one setting's figures.
- `make test` is the test command: `make layout`, the measurement tests (`pytest`), then `signoff run`
  on every configuration in `signoff/` beside the dead-zone bench, then it prints `signoff/pending`.

Every ngspice run of every bench takes one slot of one a core (lock files in `build/slots`;
`POWCAL_SLOTS` sets another count), so that runs side by side never outnumber the cores; a critical
run (the whole loop's path) that waits holds the others back, and the last slot is kept for such runs.
`make signoff` starts every bench process at once
(`signoff run -j 16`), and the slots alone bound the runs.

CI (`.ci/run`) installs what the project uses and runs `make test`. The CI run of 8bec93b, under an
empty HOME on this machine's 8 cores, took 87.8 minutes of wall time and 619 minutes of CPU
(5,269 s of wall time, 37,158 s of user and system time): 61.1 minutes of the sign-off's
benches, then 24.7 minutes of planted faults (the filter's slip reruns `blocks` at three corners),
then the ring's checks. Its hard limit is 120 minutes; the aim of 75 minutes is not met (`ci_time` in
`signoff/pending`), and the CPU alone needs 77 minutes of the 8 cores. The
run slots give a waiting critical run the next free slot and keep one slot for such runs rather than
three (in the CI run of 6af8f4c two stood idle while one whole loop ran, and three through the faults'
reruns). The CI run of 8bec93b is the first whole CI run on that change, and it took 30 minutes less than
the run of 6af8f4c (its tests are `tests/test_slots.py`). The loop bench's closed-loop runs print a line per
100 ns simulated (read from the raw file that ngspice fills as it goes) and each run's CPU time; the
ring sweep prints a line per band.

Other targets: `make benches` (every block bench, figures in `build/benches/figures.md`), `make behav`
(the behavioural loop and its block-by-block swaps), `make plots` (the PNGs in `docs/` from a sign-off
run: tuning curves and lock transient at typ, phase noise by source at slow).

## Tools this project needs

- **`signoff`**, the sign-off command installed on the project's machines. It judges every figure
  against the locked limits (`signoff/powcal.limits.toml`, a copy of the locked file, never edited).
  Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
  failed stands in `signoff/pending`, with its reason.
- ngspice 45 (one thread a run), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy,
  matplotlib and pytest (`requirements.txt`).
- KLayout (`klayout -zz`) with the kit's PCells, for `make layout`.
- fracpll (PyPI), imported by one test alone, which checks the linear model against its loop.
- OpenROAD-flow-scripts at `$FLOW_HOME` (`.ci/run` takes /opt/orfs/flow where it is unset), with
  OpenROAD and Yosys (read_slang built in) on PATH, for `flow`.

## Repository

`spice/` the blocks, one a file, and `powcal_core.spice` joining them with estimated wire loads ·
`benches/` the decks, the bench scripts and the measurement code, with `benches/behav/` the
behavioural views · `signoff/` the configuration, the locked limits and `pending` · `tests/` the
measurement tests (`cases/`, `fixtures/`, `faults/`) · `docs/` datasheet, review table, failure notes,
the logic's description and plots · `Makefile` · `.ci/run`.

## Not built yet

The whole ring's layout (`layout/` holds one stage and one band unit), the planted layout slip, which
needs it, the ring made ready to draw (its first rework was not adopted) and the corner crossings.
Each is a row of `signoff/pending`, beside the rows that are built and not met (lock_sign at slow among them).

## Logic

`rtl/powcal_ctrl.sv` is the control logic (`docs/logic.md`). `make logic` runs its cocotb bench around
the cycle-stepped model (`model/loop.py`, typ fits in `tests/cases/fits_typ.json`) and its Icarus
reset test: all 23 cases pass and no output is unknown after reset (`signoff sim
signoff/powcal.toml logic --corner typ`, model). Icarus and cocotb are needed.
