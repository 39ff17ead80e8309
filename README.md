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
where the figure comes from and the run that made it. Every figure is from one CI run (`make test` on
a clean clone of commit a650277 on this machine's 8 cores), whose benches are those of
`signoff sim signoff/powcal.toml BENCH --corner CORNER`. "schematic" means the transistor netlists of
`spice/` with estimated wire loads; the whole ring is not drawn yet, so no row is from an extracted
layout. "model" means the z-domain model (`model/`) fitted by `blocks` at the same corner (for
`model_agreement`, the corner's stored fits from `make fits`, whose sources the loop bench checks).

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| range_low: lowest band's fmin | ≤ 1.6 GHz | 1.313 / 1.115 / 1.562 GHz | typ / slow / fast | schematic | `blocks` (benches/ring_tune.sp, 16 bands) |
| range_high: highest band's fmax | ≥ 3.2 GHz | 4.209 / 3.438 / 5.141 GHz | typ / slow / fast | schematic | `blocks` |
| band_overlap: adjacent bands | ≥ 10 % | 60.4 / 52.5 / 66.2 % (worst pair) | typ / slow / fast | schematic | `blocks` |
| bandwidth | 2.5–8 MHz | 3.535-5.499 / 3.283-4.400 / 4.196-7.001 MHz (every point in both bracketing bands) | typ / slow / fast | model | `blocks` |
| phase_margin | ≥ 55° | 60.76 / 63.06 / 57.45° (worst) | typ / slow / fast | model | `blocks` |
| hop_settle | ≤ 2 µs | 0.81 / 0.98 / 0.69 µs (slowest of the 20 hops) | typ / slow / fast | powcal_ctrl in Icarus around the model | `blocks` |
| search_lock | ≤ 4 µs | 2.885 / 3.115 / 2.795 µs (worst of the five points) | typ / slow / fast | powcal_ctrl in Icarus around the model | `blocks` |
| jitter (10 kHz–10 MHz, 3.2 GHz) | ≤ 8 ps rms | pending: the model's noise estimate is not built | slow | model (estimate) | — |
| jitter_stretch | ≤ 6 ps rms | pending, as jitter (stretch: gates nothing) | slow | model (estimate) | — |
| ref_spur at 3.2 GHz | ≤ −35 dBc | pending: the spur bench is not built | slow | schematic | — |
| lock_typ: phase error, last 20 cycles | ≤ 50 ps | 10.08 ps (600 ns run, within 50 ps from 160 ns) | typ | schematic (whole transistor loop) | `loop` |
| lock: the same at every corner | ≤ 50 ps | 10.08 / 34.26 / 6.848 ps (600 / 700 / 550 ns runs, within 50 ps from 160 / 390 / 160 ns) | typ / slow / fast | schematic (whole transistor loop) | `loop` |
| lock_settle: settling run, last 20 cycles | ≤ 50 ps | 23.51 / 27.22 / 16.48 ps | typ / slow / fast | ring and dividers behavioural (fitted at the corner), the rest schematic | `loop` |
| lock_count: ten cycles started in lock | 0 | 0 / 0 / 0 | typ / slow / fast | schematic | `loop` |
| lock_sign: cycles pumping the wrong way | 0 | 0 / 0 / 0 | typ / slow / fast | schematic | `loop` |
| power at 3.2 GHz in lock | ≤ 16 mW | 9.781 mW (7.911 at slow, 11.92 at fast) | typ | schematic (whole transistor loop) | `loop` |
| model_agreement | ≤ 20 % | 8.13 / 11.91 / 9.33 % (phase step of 1.06 ns) | typ / slow / fast | model vs schematic | `loop` |
| logic_bench | 0 | 0 | — | RTL with the model (typ fits) | `logic` |
| logic_reset | 0 | 0 | — | RTL (Icarus) | `logic` |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, 0 | 1.256 ns (slow, fb), 0.069 ns (fast, ref_clk), 0 | slow and fast, 5 % derate | routed logic (stock OpenROAD flow) | `flow` |

The whole loop starts with the pump on at the operating point, the counter in its start state and the
detector as after its last reset, from the corner's 3.2 GHz band and a vctrl trimmed to within 5-164 ppm
of 3.2 GHz on the whole core, with the reference edge 1.06 ns ahead of the divider's locked edge. It
took 1,801 / 1,581 / 2,145 s of CPU (1,520 / 1,411 / 1,768 s in the run of 185ce97, with the same
figures); the model runs the same step in 0.04-0.07 s. The ring's own
figures (Kvco's spread 1.92 / 2.11 / 3.70 to 1, input 1.16 / 0.96 / 1.48 pF, lag 1.1 / 1.2 / 1.1 ns,
pushing −134 / −122 / −202 MHz/V at typ / slow / fast) are in section 6 of the datasheet; its curves
are the sweep's, moved back by each band's measured lag. The same CI
run drove the real pump from the real detector at each corner (`make deadzone`): no dead zone. Four
planted slips, in the filter, the ring, the detector and the logic (`tests/faults/`), were each caught
by the sign-off's fault check.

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
- `make lock` runs the loop bench at typ: the settling run, the ten-cycle runs (each after a 12-cycle
  closed-loop pre-run) and the whole transistor loop locking at 3.2 GHz (about 40 minutes; the whole
  loop alone is 26 minutes of one thread). The sign-off runs the same bench at slow and fast too.
- `make layout` draws one ring stage and one band unit (`layout/ring.py`) into `build/gds/` and their
  pictures into `docs/`; `signoff run signoff/ring.toml` checks and extracts them.
- `make edges` runs the detector's lock offset against the reference's edge rate (50-400 ps) at each
  corner (`benches/pfd_edges.py`); it exits non-zero where an offset passes ±10 ps.
- `make fits` runs `blocks` at each corner and stores each run's fits as `model/corner_fits/CORNER.json`
  (about 30 minutes). The loop bench's model and the filter bench read them and refuse them where a
  source that they come from (the netlists, the block decks, the fitting code, the corner's header) has
  changed since: after such a change, `make fits` and commit the three files.
- `python3 -m model.size FITS...` sizes the filter and the pump current a count on the corners' fits
  (each `blocks` run writes its `fits.json`); `--check R1 C1 C2 R3 IUNIT` gives one setting's figures.
- `make test` is the test command: `make layout`, the measurement tests (`pytest`), then `signoff run`
  on every configuration in `signoff/` beside the dead-zone bench, then it prints `signoff/pending`.

Every ngspice run of every bench takes one slot of one a core (lock files in `build/slots`;
`POWCAL_SLOTS` sets another count), so that runs side by side never outnumber the cores; the last three
slots are kept for the whole loop's critical runs.

CI (`.ci/run`) installs what the project uses and runs `make test`. On this machine's 8 cores a whole
CI run takes 51.4 minutes of wall time and 327 minutes of CPU (3,083 s of wall time and 19,625 s of
user and system time for the clean-clone run of commit a650277, under an empty HOME: 45.9 minutes of
the sign-off's benches, then 3.7 minutes of planted faults, then the ring's checks). Its hard limit
is 120 minutes; the aim of 55 minutes is met and the aim of 300 minutes of CPU is not (`ci_time` in
`signoff/pending`; the run of 185ce97 took 45.6 minutes and 277 of CPU, while its dead-zone bench waited
for a slot and timed out). The loop bench's
closed-loop runs print a line per 100 ns simulated (read from the raw file that ngspice fills as it
goes) and each run's CPU time; the ring sweep prints a line per band.

Other targets: `make benches` (every block bench, figures in `build/benches/figures.md`), `make behav`
(the behavioural loop and its block-by-block swaps), `make plots` (the PNGs in `docs/`).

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

The noise estimate (jitter rows), the reference spur bench, the whole ring's layout (`layout/` holds
one stage and one band unit) and the planted layout slip, which needs it, and the corner crossings.
Each is a row of `signoff/pending`.

## Logic

`rtl/powcal_ctrl.sv` is the control logic (`docs/logic.md`). `make logic` runs its cocotb bench around
the cycle-stepped model (`model/loop.py`, typ fits in `tests/cases/fits_typ.json`) and its Icarus
reset test: all 20 cases pass and no output is unknown after reset (`signoff sim
signoff/powcal.toml logic --corner typ`, model). Icarus and cocotb are needed.
