# Powcal design review table

Each finding of the plan's design review (DR-1 to DR-10), the test or run that shows its failing case
no longer fails, and its status. Runs are named by their command; figures are from the schematic at the
corner named. "Open" means the part that the test needs is not built yet; it stands in
`signoff/pending`.

| finding | test or run | status |
|---|---|---|
| DR-1 band search could pick a band short of its target and livelock | the model's search over target placements at every corner; the logic bench's livelock case | open: the model and the logic are not built yet (`signoff/pending`: model, logic). The rule is in `docs/logic.md`. The ring's band step at typical is measured by `make blocks` (see below). |
| DR-2 the ring's vctrl capacitance broke the phase margin | `make blocks` prints Cin per band (`ring_band_NN` lines); `make benches` runs `benches/lpf_preset.sp`, which prints the filter's values as built | FILLED BELOW |
| DR-3 Kvco flat at typical is not flat at the corners | `make blocks` prints Kvco at the five points (`kvco_NN` lines) | FILLED BELOW |
| DR-4 five-point start-up cannot meet 4 µs | the model and logic from reset to lock | open: model and logic not built (`docs/logic.md` holds the rule) |
| DR-5 counter ratio not writable; registers took breaking values | `benches/tspc_codes.sp` at all eight codes; the logic bench's illegal writes | FILLED BELOW |
| DR-6 hops, searches and loss of lock had no hand-over | the logic bench's hop-during-search and worst-hop cases; the model's hop row | open: model and logic not built |
| DR-7 cal_fail was judged at vmid | the logic bench's unreachable and end-band cases | open: logic not built |
| DR-8 the preset had no driver in the budget | `benches/lpf_preset.sp` at the slow corner | FILLED BELOW |
| DR-9 the pump had no headroom at the top of the window | `benches/cp_sweep.sp` over 0.4–1.1 V at all three corners | FILLED BELOW |
| DR-10 the ring's common mode put div2's clock devices in triode | `benches/div_ring.sp`: the divider chain driven by the ring, at -40 and 125 °C | FILLED BELOW |

## Second review of the plan (cases found by reading)

Two cases against the logic's hand-over rules. Both held for the plan as written; the logic is not
built yet, so each is a rule in `docs/logic.md` and a case on `signoff/pending` until the RTL and its
bench exist.

| case | what held | rule now in the description | status |
|---|---|---|---|
| 1. a stale stored code after a hop ends in PARK, and nothing can replace it | with codes stored cold and the ring 10 % slower hot, a hop loads a code whose reach falls short; ACQUIRE's single step is not enough, the logic parks, loss of lock is not armed outside LOCKED, and a second write is again a hop with the same code | a failed acquisition after a hop searches the point afresh and stores the result; cal_fail only if that fails too; a point-select write in PARK starts a new search | not built yet (`signoff/pending`: logic_case_stale_code) |
| 2. a point selected before its code is stored is hopped to with an unset code | a write of point 4 during point 0's start-up search waits for the store, then loads point 4's code, which was never stored (reset value 0): ACQUIRE fails, one step, PARK with cal_fail, and the remaining points are never searched | a valid flag per point; selecting a point without a valid code searches it instead of hopping; start-up then resumes for the missing points | not built yet (`signoff/pending`: logic_case_unset_code) |
