# Powcal

Powcal is a per-tile clock PLL for a many-tile accelerator on IHP SG13G2. It makes 1.6, 2.0, 2.4, 2.8
or 3.2 GHz from a 100 MHz reference (integer ratios 16 to 32), hops between these five operating
points, and calibrates its own band. It is a charge-pump loop: a tri-state phase-frequency detector,
a current-steering charge pump, a passive third-order filter, a three-stage npn13G2 CML ring with
sixteen switched-varactor bands, two CML divide-by-2 stages, a CML-to-CMOS converter, a TSPC counter
dividing by 4 to 8, a bandgap-referenced bias cell and a CML output buffer. Every analog block is a
hand-written transistor subcircuit on the kit's devices (`spice/`). The control logic is
SystemVerilog (`rtl/`), checked by a cocotb bench around the z-domain model (`model/`), which is
fitted block by block at each corner. The ring's layout is still to come (see *Not built yet*).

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
where the figure comes from and the run that made it. Every figure is from one CI run (`make test` on
a clean clone of commit 6bee08a on this machine's 8 cores), whose benches are those of
`signoff sim signoff/powcal.toml BENCH --corner CORNER`. "schematic" means the transistor netlists of
`spice/` with estimated wire loads; no layout is drawn yet, so no figure is from an extracted layout.
"model" means the z-domain model (`model/`) fitted by the same bench at the same corner.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| range_low: lowest band's fmin | ≤ 1.6 GHz | 1.271 / 1.059 / 1.557 GHz | typ / slow / fast | schematic | `blocks` (benches/ring_tune.sp, 16 bands) |
| range_high: highest band's fmax | ≥ 3.2 GHz | 4.028 / 3.317 / 4.942 GHz | typ / slow / fast | schematic | `blocks` |
| band_overlap: adjacent bands | ≥ 10 % | 50.9 / 47.0 / 48.7 % (worst pair) | typ / slow / fast | schematic | `blocks` |
| bandwidth | 2.5–8 MHz | 1.751 / 1.652 / 2.601 MHz (worst point and band): missed at typ and slow in the faster band of a pair, which locks below vmid where Kvco falls (DR-21) | typ / slow / fast | model | `blocks` |
| phase_margin | ≥ 55° | 57.03 / 59.53 / 54.83° (worst): missed at fast, 2.0 GHz in band 14 (Kvco 799 MHz/V) | typ / slow / fast | model | `blocks` |
| hop_settle | ≤ 2 µs | 1.21 / 1.36 / 1.01 µs (slowest of the 20 hops) | typ / slow / fast | powcal_ctrl in Icarus around the model | `blocks` |
| search_lock | ≤ 4 µs | 3.445 / 3.545 / 3.205 µs (worst of the five points) | typ / slow / fast | powcal_ctrl in Icarus around the model | `blocks` |
| jitter (10 kHz–10 MHz, 3.2 GHz) | ≤ 8 ps rms | pending: the model's noise estimate is not built | slow | model (estimate) | — |
| jitter_stretch | ≤ 6 ps rms | pending, as jitter (stretch: gates nothing) | slow | model (estimate) | — |
| ref_spur at 3.2 GHz | ≤ −35 dBc | pending: the spur bench is not built | slow | schematic | — |
| lock_typ: phase error, last 20 cycles | ≤ 50 ps | 31.4 ps (800 ns run, within 50 ps from 470 ns) | typ | schematic (whole transistor loop) | `loop` |
| lock: the same at every corner | ≤ 50 ps | 31.4 / 42.5 / 32.0 ps (800 / 1000 / 700 ns runs, within 50 ps from 470 / 710 / 430 ns) | typ / slow / fast | schematic (whole transistor loop) | `loop` |
| lock_settle: settling run, last 20 cycles | ≤ 50 ps | 27.2 / 26.2 / 29.2 ps | typ / slow / fast | ring and dividers behavioural (fitted at the corner), the rest schematic | `loop` |
| lock_count: ten cycles started in lock | 0 | 0 / 0 / 0 | typ / slow / fast | schematic | `loop` |
| lock_sign: cycles pumping the wrong way | 0 | 0 / 1 / 0: missed at slow (one cycle at +2 ps error pumps +1.7 fC) | typ / slow / fast | schematic | `loop` |
| power at 3.2 GHz in lock | ≤ 16 mW | 10.25 mW (8.35 at slow, 12.44 at fast) | typ | schematic (whole transistor loop) | `loop` |
| model_agreement | ≤ 20 % | 7.6 / 15.7 / 8.0 % (phase step of 1.06 ns) | typ / slow / fast | model vs schematic | `loop` |
| logic_bench | 0 | 0 (16 of 16 cases pass) | — | RTL with the model (typ fits) | `logic` |
| logic_reset | 0 | 0 | — | RTL (Icarus) | `logic` |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, 0 | 1.234 ns (slow, fb), 0.049 ns (fast, ref_clk), 0 | slow and fast, 5 % derate | routed logic (stock OpenROAD flow) | `flow` |

The whole loop starts with the pump on at the operating point, the counter in its start state and the
detector as after its last reset, from the corner's 3.2 GHz band (4 / 0 / 7) and a vctrl trimmed to
within 9 ppm of 3.2 GHz on the whole core, with the reference edge 1.06 ns ahead of the divider's
locked edge (first cycle's error −1036.6 / −1030.9 / −1044.9 ps at typ / slow / fast). It took
1,626 / 1,714 / 1,860 s of CPU (12.6 / 10.6 / 16.5 ms a step). The same CI run drove the real pump from
the real detector at each corner (`make deadzone`): no dead zone, the slope within 7.1 / 6.5 / 8.5 % of
Icp from −50 to +50 ps at typ / slow / fast. Four planted slips, in the filter, the ring, the detector
and the logic (`tests/faults/`), were each caught by the sign-off's fault check.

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
- `make blocks` runs the ring's sweep, the model's block benches and the model's rows at typ (about 10
  minutes on 8 cores).
- `make lock` runs the loop bench at typ: the settling run, the ten-cycle runs and the whole transistor
  loop locking at 3.2 GHz (about 30 minutes; the whole loop alone is 27 minutes of one thread). The
  sign-off runs the same bench at slow and fast too (the whole loop 29 and 31 minutes of one thread).
- `make test` is the test command: the measurement tests (`pytest`), then `signoff run` on every
  configuration in `signoff/` beside the dead-zone bench, then it prints `signoff/pending`.

CI (`.ci/run`) installs what the project uses and runs `make test`. On this machine's 8 cores a whole
CI run takes 75 minutes (4,514 s for commit 35bbe77: 56 minutes of benches, the whole loop at fast
being the longest, then 18 minutes of planted faults); its hard limit is 120. The flow bench (7 minutes
inside CI) shares the cores with the whole loops, whose CPU rose by about a quarter beside it (2,013 /
2,173 / 2,286 s at typ / slow / fast, against 1,588 / 1,696 / 1,855 s without it in the CI run of
7ddf9d2). The loop bench's closed-loop runs
print a line per 100 ns simulated (read from the raw file that ngspice fills as it goes) and each run's
CPU time; the ring sweep prints a line per band.

Other targets: `make benches` (every block bench, figures in `build/benches/figures.md`), `make behav`
(the behavioural loop and its block-by-block swaps), `make plots` (the PNGs in `docs/`).

## Tools this project needs

- **`signoff`**, the sign-off command installed on the project's machines. It judges every figure
  against the locked limits (`signoff/powcal.limits.toml`, a copy of the locked file, never edited).
  Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
  failed stands in `signoff/pending`, with its reason.
- ngspice 45 (one thread a run), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy,
  matplotlib and pytest (`requirements.txt`).
- OpenROAD-flow-scripts at `$FLOW_HOME` (`.ci/run` takes /opt/orfs/flow where it is unset), with
  OpenROAD and Yosys (read_slang built in) on PATH, for `flow`.

## Repository

`spice/` the blocks, one a file, and `powcal_core.spice` joining them with estimated wire loads ·
`benches/` the decks, the bench scripts and the measurement code, with `benches/behav/` the
behavioural views · `signoff/` the configuration, the locked limits and `pending` · `tests/` the
measurement tests (`cases/`, `fixtures/`, `faults/`) · `docs/` datasheet, review table, failure notes,
the logic's description and plots · `Makefile` · `.ci/run`.

## Not built yet

The noise estimate (jitter rows), the reference spur bench, the ring's layout (`layout/`) and the
planted layout slip, which needs the layout. Each is a row of
`signoff/pending`.

## Logic

`rtl/powcal_ctrl.sv` is the control logic (`docs/logic.md`). `make logic` runs its cocotb bench around
the cycle-stepped model (`model/loop.py`, typ fits in `tests/cases/fits_typ.json`) and its Icarus
reset test: all 16 cases pass and no output is unknown after
reset (`signoff sim signoff/powcal.toml logic --corner typ`, model). Icarus and cocotb are needed.
