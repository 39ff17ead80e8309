# powcal_ctrl: the logic's description (not built yet)

The control logic is SystemVerilog under `rtl/`, clocked by the 100 MHz reference. It is not written
yet: it stands in `signoff/pending` (key `logic`), and so do its bench's cases. This page is the rule
that the RTL and its self-checking bench will be written to; each rule names the review finding
(`docs/review.md`) that it answers.

## States

RESET → BIAS (16 cycles) → SEARCH → ACQUIRE → LOCKED, and PARK.

- **SEARCH of one point.** Sets the point's pump code, presets vctrl to vmid (pump off), holds the
  counter at ÷4 (n = 000, fb = ring/16) and compares the fb count over 32 reference cycles with 2N (one
  count = 50 MHz at every point). Four binary steps, MSB first, then a fifth on the other bracketing
  code; keeps the nearer. Each step waits 8 cycles and counts 32: 200 cycles, 2.0 µs. (DR-1)
- **ACQUIRE.** Loads n and the code, releases the preset, enables the pump; LOCKED after inwin for 16
  consecutive cycles. A timeout of 150 cycles, or an end code (0 or 15) whose lock fails, steps the code
  once toward the count's side and retries. (DR-6, DR-7)
- **ACQUIRE failing after a hop.** When the retry after a hop fails too, the stored code is taken as
  stale (the ring has drifted with temperature since it was stored): the point is searched afresh, and
  the new code stored. Only when that fresh search's acquisition (with its one step) fails too is
  cal_fail set and the logic parked. (second review, case 1)
- **PARK.** cal_fail: pump off, vctrl at vmid, locked low. Nothing reruns by itself. A point-select
  write in PARK starts a new search of the selected point (not a hop with the stored code). (DR-7;
  second review, case 1)
- **LOCKED.** Loss of lock (inwin low 4 cycles running, or a 32-cycle count off by 2 or more) is armed
  only here, and reruns the search for that point. An identical search (same point, same start, same
  result expected) is never rerun in a loop. (DR-1, DR-6)

## Start-up and hops

- **Start-up.** The selected point is searched and locked first (0.16 + 2.0 + about 1.3 µs, the 4 µs
  row), then the other four are searched and stored while ready stays low, then a hop back to the
  selected point; ready = all five stored and locked. (DR-4)
- **A valid flag for each point's code.** Each stored code has a valid bit, cleared at reset and set
  when its search stores a code. (second review, case 2)
- **Hop.** A point-select write waits until a running search has stored its code. Then, if the new
  point's code is valid: load n, i and the stored code, preset 8 cycles, ACQUIRE (about 0.08 + 1.3 µs,
  the 2 µs row). If it is not valid: search the new point instead of hopping, lock it, and afterwards
  resume start-up for the points still missing. (DR-6; second review, case 2)

## Registers

Point select (a write above 4 is ignored and sets err), pump trim (±1 code on N/4, never 0), band
override (taken only outside a search), status (ready, locked, cal_fail, err, the codes and their valid
bits). fb is counted in its own clock domain and read through a synchroniser with a held, qualified
value. (DR-5)

## Bench cases to be written with the RTL

Each is a case of the self-checking bench around the model (`signoff/pending` lists them until then):

| case | what the bench does | passes when |
|---|---|---|
| livelock (DR-1) | a point whose bands fall short by one step | one step, then cal_fail and PARK; no search rerun |
| unreachable point (DR-7) | no band reaches the point | PARK with cal_fail, pump off, vctrl at vmid |
| end band (DR-7) | the point reachable only on code 15 near 1.0 V | locks, no cal_fail |
| hop during search (DR-6) | point-select write during the start-up search | the write waits; the hop follows the store |
| stale code after a hop (case 1) | codes stored cold; ring slowed 10 %; hop to point 4 | fresh search of point 4, locks, no cal_fail |
| write in PARK (case 1) | a point-select write while parked | a new search of that point runs |
| unset code (case 2) | write point 4 at 1 µs after reset, during point 0's search | point 4 is searched, not hopped to with code 0; start-up resumes; ready rises |
| unset code after a park (case 2) | first point parks, user selects another | the other point is searched |
| illegal writes (DR-5) | point 5-7, trim 0 | ignored, err set |
