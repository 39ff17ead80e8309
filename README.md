# Powcal

Powcal is a per-tile clock PLL for a many-tile accelerator on IHP SG13G2. It makes 1.6, 2.0, 2.4, 2.8
or 3.2 GHz from a 100 MHz reference (integer ratios 16 to 32), hops between these five operating
points, and calibrates its own band. It is a charge-pump loop: a tri-state phase-frequency detector,
a current-steering charge pump, a passive third-order filter, a three-stage npn13G2 CML ring with
sixteen switched-varactor bands, two CML divide-by-2 stages, a CML-to-CMOS converter, a TSPC counter
dividing by 4 to 8, a bandgap-referenced bias cell and a CML output buffer. Every analog block is a
hand-written transistor subcircuit on the kit's devices (`spice/`). The control logic is
SystemVerilog (`rtl/`), checked by a cocotb bench around the z-domain model (`model/`); the model's
rows and the ring's layout are still to come (see *Not built yet*).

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
where the figure comes from and the run that made it. "schematic" means the transistor netlists of
`spice/` with estimated wire loads; no layout is drawn yet, so no figure is from an extracted layout.
The `blocks` and `loop` runs are `signoff sim signoff/powcal.toml BENCH --corner CORNER` (the same
benches that `make test` signs off); a row met at one corner and not yet run at the others says so.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| range_low: lowest band's fmin | ≤ 1.6 GHz | 1.273 / 1.063 / 1.558 GHz | typ / slow / fast | schematic | `blocks` (benches/ring_tune.sp, 16 bands) |
| range_high: highest band's fmax | ≥ 3.2 GHz | 4.043 / 3.332 / 4.96 GHz | typ / slow / fast | schematic | `blocks` |
| band_overlap: adjacent bands | ≥ 10 % | 51 / 47.1 / 48.4 % (worst pair) | typ / slow / fast | schematic | `blocks` |
| bandwidth | 2.5–8 MHz | 1.902 / 1.935 / 2.624 MHz (worst point and band): missed at typ and slow, in the faster band of a pair, which locks below vmid where Kvco falls (DR-21) | typ / slow / fast | model, fitted at the corner | `blocks` |
| phase_margin | ≥ 55° | 55.51 / 56.91 / 54.65° (worst): missed at fast, 2.0 GHz in band 14 (Kvco 799 MHz/V) | typ / slow / fast | model, fitted at the corner | `blocks` |
| hop_settle | ≤ 2 µs | 1.19 / 1.31 / 1.01 µs (slowest of the 20 hops) | typ / slow / fast | powcal_ctrl in Icarus around the model fitted at the corner | `blocks` |
| search_lock | ≤ 4 µs | 3.435 / 3.505 / 3.205 µs (worst of the five points; ready at 12.2–13.1 µs) | typ / slow / fast | powcal_ctrl in Icarus around the model fitted at the corner | `blocks` |
| jitter (10 kHz–10 MHz, 3.2 GHz) | ≤ 8 ps rms | pending: the model's noise estimate is not built | slow | model (estimate) | — |
| jitter_stretch | ≤ 6 ps rms | pending, as jitter (stretch: gates nothing) | slow | model (estimate) | — |
| ref_spur at 3.2 GHz | ≤ −35 dBc | pending: the spur bench is not built | slow | schematic | — |
| lock_typ: phase error, last 20 cycles | ≤ 50 ps | the 800 ns sign-off run has not finished on this machine yet; a 500 ns run from the same start gave 75.3 ps (not settled: 33.9 ps at its end and falling) | typ | schematic (whole transistor loop) | `loop` |
| lock: the same at every corner | ≤ 50 ps | typ as above; slow and fast not measured (the loop's operating point fails in ngspice there) | typ / slow / fast | schematic | `loop` |
| power at 3.2 GHz in lock | ≤ 16 mW | 9.98 mW (500 ns run; 9.97 mW in an earlier run) | typ | schematic | `loop` |
| model_agreement | ≤ 20 % | pending: the model is not built | all | model vs schematic | — |
| logic_bench | 0 | 1 (the stale-code case, a listed miss; 15 of 16 cases pass) | — | RTL with the model (typ fits) | `logic` |
| logic_reset | 0 | 0 | — | RTL (Icarus) | `logic` |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, 0 | pending: the logic's flow is not built | — | routed logic | — |

The lock figures are from the whole transistor loop at typ (band 4, vctrl trimmed to 200 ppm of
3.2 GHz on the whole core, the reference edge 1 ns before the divider's; benches/pll.py's loop code,
run on this machine outside the sign-off). A 500 ns run settled within 50 ps only from 390 ns on and
ended at 33.9 ps, still falling about 5 ps every 30 ns; the earlier runs that started with the reference
1 ns after the divider's ended near 45-58 ps. The `loop` bench therefore runs 800 ns; its figure is the
sign-off's run of that bench (`make lock`, and CI), which had not finished when this table was written.

What stands open, and why, is `signoff/pending` (printed by `make test`); the review findings and
their runs are `doc/design_review.rst`; the blocks' own figures are `docs/datasheet.md`.

## Commands

Each command installs the Python packages it needs; figures print as `name = value`.

- `make logic` runs the control logic's cocotb bench around the model and its reset test (about a
  minute): `failures` and `reset_unknown`.
- `make deadzone` drives the real pump from the real detector at each corner and judges the charge
  against dt for a dead zone (about 2 minutes a corner).
- `make blocks` runs the ring's sweep, the model's block benches and the model's rows at typ (about 10
  minutes on 8 cores).
- `make lock` runs the loop bench at typ: the settling run, the ten-cycle runs and the whole transistor
  loop locking at 3.2 GHz (about 30 minutes; the whole loop alone is 25 minutes of one thread).
- `make test` is the test command: the measurement tests (`pytest`), then `signoff run` on every
  configuration in `signoff/` beside the dead-zone bench, then it prints `signoff/pending`.

CI (`.ci/run`) installs what the project uses and runs `make test`. On this machine's 8 cores a whole
CI run takes about 45 minutes; its hard limit is 120. Long runs print their figures when they end:
ngspice in batch mode prints no progress, and the loop bench prints each run's CPU time.

Other targets: `make benches` (every block bench, figures in `build/benches/figures.md`), `make behav`
(the behavioural loop and its block-by-block swaps), `make plots` (the PNGs in `docs/`).

## Tools this project needs

- **`signoff`**, the sign-off command installed on the project's machines. It judges every figure
  against the locked limits (`signoff/powcal.limits.toml`, a copy of the locked file, never edited).
  Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
  failed stands in `signoff/pending`, with its reason.
- ngspice 45 (one thread a run), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy,
  matplotlib and pytest (`requirements.txt`).

## Repository

`spice/` the blocks, one a file, and `powcal_core.spice` joining them with estimated wire loads ·
`benches/` the decks, the bench scripts and the measurement code, with `benches/behav/` the
behavioural views · `signoff/` the configuration, the locked limits and `pending` · `tests/` the
measurement tests (`cases/`, `fixtures/`, `faults/`) · `docs/` datasheet, review table, failure notes,
the logic's description and plots · `Makefile` · `.ci/run`.

## Not built yet

The model's rows (`model/` is written and tested but not yet run by the benches), the logic's
OpenROAD flow (`flow/`), the ring's layout (`layout/`), the spur bench and three of the four planted
faults (the logic's is listed in `signoff/powcal.toml`). Each is a row of `signoff/pending`.

## Logic

`rtl/powcal_ctrl.sv` is the control logic (`docs/logic.md`). `make logic` runs its cocotb bench around
the cycle-stepped model (`model/loop.py`, typ fits in `tests/cases/fits_typ.json`) and its Icarus
reset test: 15 of 16 cases pass, the stale-code case is a listed miss, and no output is unknown after
reset (`signoff sim signoff/powcal.toml logic --corner typ`, model). Icarus and cocotb are needed.
