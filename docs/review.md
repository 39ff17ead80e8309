# Powcal design review table

Each finding of the plan's design review (DR-1 to DR-10), the test or run that shows its failing case
no longer fails, and its status. Runs are named by their command; figures are from the schematic at the
corner named. "Open" means the part that the test needs is not built yet; it stands in
`signoff/pending`.

| finding | test or run | status |
|---|---|---|
| DR-1 band search could pick a band short of its target and livelock | the model's search over target placements at every corner (`blocks`: `dr1_placement_*` lines and `dr1_outside`); the logic bench's livelock case | met in the model: at typ, slow and fast, 21 placements a point across a band step (105 a corner) each lock inside 0.4–1.1 V (`dr1_outside = 0`). At slow 3.2 GHz lies above band 0's vmid frequency and is placed across the step of bands 0 and 1. The livelock case passes with the typical fits. |
| DR-2 the ring's vctrl capacitance broke the phase margin | `make blocks` prints Cin per band (`ring_band_NN` lines, from benches/ring_tune.sp's ramp current); `make benches` runs benches/lpf_preset.sp, which prints the filter's values as built | partly: the filter is built as planned (typ: R1 4.31 kΩ, C1 70.1 pF, C2 1.20 pF, R3 1.05 kΩ, C3 0.10 pF; schematic, lpf_preset.sp). The ring's vctrl capacitance is 1.25–1.47 pF at typ (ring_tune.sp, all bands), above the planned 0.2–0.7 pF (`signoff/pending`: ring_vctrl_cap). The margin with it is the model's row, not built yet: open (`signoff/pending`: model). |
| DR-3 Kvco flat at typical is not flat at the corners | the `blocks` bench prints Kvco at the five points (`kvco_NN` lines) at each corner | typical: 583 / 488 / 580 / 513 / 519 MHz/V at 1.6 / 2.0 / 2.4 / 2.8 / 3.2 GHz, 0.98–1.17 × 500 (schematic, ring_tune.sp, all 16 bands); slow: 448 / 465 / 457 / 446 / 423 MHz/V, 0.85–0.93 ×; fast: 416 / 579 / 718 / 662 / 794 MHz/V, 0.83–1.59 × (schematic, `blocks` at each corner). Open: at the fast corner Kvco leaves 0.7–1.3 × at 2.4, 2.8 and 3.2 GHz (the ring's varactor steps sharpen cold); listed in `signoff/pending` (ring_kvco_fast). The bandwidth rows themselves need the model. |
| DR-4 five-point start-up cannot meet 4 µs | the model and logic from reset to lock (`blocks`: `search_lock_point_N` lines) | met: search and lock at the selected point in 2.80–3.44 / 2.77–3.51 / 2.85–3.21 µs at typ / slow / fast, ready with all five codes at 12.2–13.1 µs (powcal_ctrl in Icarus around the model fitted at the corner) |
| DR-5 counter ratio not writable; registers took breaking values | benches/tspc_codes.sp at all eight codes (`make benches`); the logic bench's illegal writes | counter: fixed, n = ratio − 4, codes 0–4 give /4–/8 and 5–7 give /8 at 800 MHz, typ, and at 1.3 GHz at slow and fast (schematic, tspc_codes.sp). Registers: open (logic not built). |
| DR-6 hops, searches and loss of lock had no hand-over | the logic bench's hop-during-search and worst-hop cases; the model's hop row | open: model and logic not built |
| DR-7 cal_fail was judged at vmid | the logic bench's unreachable and end-band cases | open: logic not built |
| DR-8 the preset had no driver in the budget | benches/lpf_preset.sp at the slow corner | open: the class-AB driver is built and settles all nodes to 1 mV in 55.7 ns (from 0.3 V) and 45.1 ns (from 1.2 V) at typ, but at slow and fast a static offset of −1.2 / +1.2 mV leaves it outside 1 mV; the slow peak is 1.77 mA against 2 mA, and it stands at 76–166 µA against about 20 µA (schematic, lpf_preset.sp). Listed in `signoff/pending` (lpf_preset_settle). |
| DR-9 the pump had no headroom at the top of the window | benches/cp_sweep.sp over 0.4–1.1 V at all three corners | fixed: over 0.4–1.1 V, code 8, Iup/Idn within 0.59 / 1.89 / 1.02 % (typ / slow / fast) against 3 %, each within 7.6 % of its value at 0.75 V against 10 %; idle leakage 0.78 nA at 125 °C (schematic, cp_sweep.sp). |
| DR-10 the ring's common mode put div2's clock devices in triode | benches/div_ring.sp: the divider chain (div2, div2, cml2cmos, counter at /4) driven by the ring at band 0 with vctrl 1.2 V and band 15 with vctrl 0.3 V, at the fast (−40 °C) and slow (125 °C) corners | cold met: at fast the ring (as sized before its re-sizing for the range rows) runs 5.22 GHz (band 0, 1.2 V) and 1.90 GHz (band 15, 0.3 V) and the chain gives ring/4 at cml2cmos and ring/16 at the counter in both (schematic, div_ring.sp). Hot open: div_ring.sp's operating point fails at slow (and at typ) in ngspice, which returns NaN from the kit's npn13G2 self-heating network; a copy of the netlist with self-heating switched off (selft=0, not a project bench) divides correctly at slow: 3.39 GHz (band 0, 1.2 V) and 1.26 GHz (band 15, 0.3 V) give ratios 4.000 and 16.000. At typ the chain divides correctly inside the whole transistor loop (`make lock`). Listed in `signoff/pending` (div_ring_op). |

## Second review of the plan (cases found by reading)

Two cases against the logic's hand-over rules. Both held for the plan as written; the logic is not
built yet, so each is a rule in `docs/logic.md` and a case on `signoff/pending` until the RTL and its
bench exist.

| case | what held | rule now in the description | status |
|---|---|---|---|
| 1. a stale stored code after a hop ends in PARK, and nothing can replace it | with codes stored cold and the ring 10 % slower hot, a hop loads a code whose reach falls short; ACQUIRE's single step is not enough, the logic parks, loss of lock is not armed outside LOCKED, and a second write is again a hop with the same code | a failed acquisition after a hop searches the point afresh and stores the result; cal_fail only if that fails too; a point-select write in PARK starts a new search | not built yet (`signoff/pending`: logic_case_stale_code) |
| 2. a point selected before its code is stored is hopped to with an unset code | a write of point 4 during point 0's start-up search waits for the store, then loads point 4's code, which was never stored (reset value 0): ACQUIRE fails, one step, PARK with cal_fail, and the remaining points are never searched | a valid flag per point; selecting a point without a valid code searches it instead of hopping; start-up then resumes for the missing points | not built yet (`signoff/pending`: logic_case_unset_code) |
