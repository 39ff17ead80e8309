# powcal_ctrl: control logic

## 1 Description

powcal_ctrl is the PLL's control logic, written in SystemVerilog (`rtl/powcal_ctrl.sv`) and clocked by
the 100 MHz reference. It brings the bias up, searches a band code for each of the five operating
points, acquires and holds lock, hops between stored points and parks the loop when calibration cannot
succeed. Divider edges are counted in the fb clock domain and read into the reference domain as a
Gray-coded count (section 8).

Yosys (`read_slang rtl/powcal_ctrl.sv; synth -top powcal_ctrl`) maps the module to 1665 generic cells,
185 of them flip-flops with asynchronous reset. It contains no latch and no initial block.

## 2 Ports

The ports are listed below. Every output except `rdata` comes from a flip-flop on `ref_clk`, one cycle
after the state that sets it. The register interface is kept small: one write strobe, a two-bit address,
four bits of write data and a 32-bit read port.

| port | direction | width | function |
|---|---|---|---|
| `ref_clk` | in | 1 | reference clock, 100 MHz (`ref` in the block diagram; `ref` is a SystemVerilog keyword) |
| `rst_n` | in | 1 | reset, active low, asserted asynchronously and released through two `ref_clk` flip-flops |
| `fb` | in | 1 | divider output; clocks the fb edge counter (up to about 292 MHz during a search) |
| `inwin` | in | 1 | detector's in-window flag, valid before the next reference edge, sampled on it |
| `wr` | in | 1 | write strobe, sampled on the reference edge |
| `addr` | in | 2 | register address |
| `wdata` | in | 4 | write data |
| `rdata` | out | 32 | read data of the register at `addr`, combinational |
| `b` | out | 4 | ring band code (0 is the fastest band) |
| `n` | out | 3 | counter code, ratio − 4 |
| `i` | out | 4 | pump code, N/4 plus the trim |
| `cpen` | out | 1 | pump enable |
| `preset` | out | 1 | holds every filter node at vmid |
| `en` | out | 1 | bias enable |
| `ready` | out | 1 | all five codes stored, locked on the selected point |
| `locked` | out | 1 | lock declared (state LOCKED) |
| `cal_fail` | out | 1 | calibration failed; the loop is parked |
| `err` | out | 1 | an illegal register write was refused (sticky) |

## 3 Registers

The four registers are listed below. A write takes effect on the reference edge that samples `wr`.
Refused writes leave every register unchanged and set `err`, which a write to STATUS clears.

| address | name | bits | reset | write | read |
|---|---|---|---|---|---|
| 0 | POINT | [3:0] | 0 | selects the operating point; 5 to 15 are refused | selected point |
| 1 | TRIM | [2] enable, [1:0] trim | 0 | enable with 01 (+1) or 11 (−1) sets the trim; enable clear removes it; enable with 00 (trim 0) or 10 (−2), or bit 3 set, is refused | as written |
| 2 | BAND | [3:0] | — | band override for the selected point, taken in ACQUIRE, LOCKED and PARK; refused in BIAS and SEARCH | working band code |
| 3 | STATUS | [31:0] | 0 | clears `err` | see below |

STATUS holds the following fields.

| bits | field |
|---|---|
| [0] | ready |
| [1] | locked |
| [2] | cal_fail |
| [3] | err |
| [6:4] | state (table of section 4) |
| [11:7] | valid bit of each point's code, point 0 in bit 7 |
| [31:12] | stored codes, point p in bits 12 + 4p to 15 + 4p |

A band override stores the written code for the selected point, sets its valid bit and acquires with it
as a hop does (section 6).

## 4 States

The sequencer's states and the outputs that each drives are given below. The pump code `i` is
4 + point (N/4) in every state, with the trim added outside SEARCH.

| state | value | b | n | cpen | preset | en | leaves |
|---|---|---|---|---|---|---|---|
| RESET | 0 | working | 0 | 0 | 1 | 0 | on the first cycle after reset release |
| BIAS | 1 | working | 0 | 0 | 1 | 1 | after 16 cycles, to SEARCH of the selected point |
| SEARCH | 2 | trial code | 0 (÷4) | 0 | 1 | 1 | when the code is stored (section 5) |
| ACQUIRE | 3 | working | point | 1 | 1 for 8 cycles after a hop or a step, then 0 | 1 | to LOCKED after 16 cycles in window; on failure as in section 6 |
| LOCKED | 4 | working | point | 1 | 0 | 1 | on loss of lock, a hop, or to store the other points at start-up |
| PARK | 5 | working | point | 0 | 1 | 1 | only on a POINT or BAND write |

## 5 Band search

A search holds the counter at ÷4 (fb is the ring over 16), presets vctrl to vmid with the pump off,
and compares the fb count over 32 reference cycles with 2N. One count is then 50 MHz of ring
frequency at every point. Each step sets a trial code, waits 8 cycles and counts 32, so that five steps
take 200 cycles (2.0 µs).

The first four steps are a binary search, MSB first, that keeps a trial bit when its count is at or
above 2N (the band is fast enough). The fifth step counts the other code that brackets the target: the
next slower code when the fourth trial counted at or above 2N, the next faster one otherwise. The
nearer of the two is stored with its valid bit. Within one count of a tie the slower band is kept,
because it locks above vmid, while below vmid the bands flatten and their Kvco falls (DR-21). A search
always stores a code, even when no band reaches the point; acquisition decides whether it locks.

## 6 Acquisition, lock and loss of lock

ACQUIRE loads n = point, the pump code and the working code, releases the preset and enables the pump.
Lock is declared after 16 consecutive cycles with `inwin` high, and the working code is stored as the
point's code. When 150 cycles pass without lock, the code steps once toward the live count's side
(the last 32-cycle fb count below 32 means a slow ring and a lower code) and the acquisition restarts
with an 8-cycle preset. When that fails too, or no code is left on that side:

- an acquisition that began with a stored code (a hop or a band override) searches the point afresh,
  since the stored code is taken as stale;
- an acquisition that followed the first search after a loss of lock searches the point once more;
- an acquisition that followed any other search sets cal_fail and parks.

Loss of lock is armed in LOCKED only: `inwin` low for 4 cycles running, or a 32-cycle fb count that
lies wholly inside LOCKED and differs from 32 by 2 or more. It reruns the search of that point. A ring
that is still drifting when the loss is seen (it warms) can move out of the band that this search
counted, so a failed acquisition after it earns one more search on the ring as it then runs. If that
search's acquisition fails too, the logic parks: a point is searched at most twice after one loss of
lock, and no search is repeated in a loop. A hop or a band override ends the extra search's claim.

In PARK the pump is off, vctrl is held at vmid and `locked` is low. Nothing reruns by itself. A POINT
write clears cal_fail and searches the selected point afresh, whether or not its code is valid.

## 7 Start-up and hops

After reset release the sequencer runs BIAS for 16 cycles, then searches and acquires the selected
point (POINT may be written during BIAS). Once locked it holds the point for 128 cycles (1.28 µs), then searches
and stores each point whose valid bit is still clear, with `ready` low, and hops back to the selected
point. `ready` rises when all five codes are valid and the selected point is locked.

A POINT write during a search waits until that search has stored its code. Then, if the selected
point's code is valid, the logic hops: it loads n, i and the stored code, presets for 8 cycles and
acquires. If the code is not valid, the point is searched instead, and start-up resumes afterwards for
the points still missing. A write in ACQUIRE or LOCKED is handled at once in the same way.

## 8 Clock domains

fb clocks an 8-bit binary counter and a registered Gray-coded copy of it. The Gray value is taken into
the reference domain by two flip-flops, converted back to binary and registered, and counts are
differences of this value 32 cycles apart. Because one bit changes for each fb edge, a value caught
while it changes reads as the old or the new count, never a mix of the two. The fb domain's reset is asserted with `rst_n` and released through two fb
flip-flops. For timing, fb is a clock of 3.1 ns or less (292 MHz in band 0 at the fast corner, DR-24),
asynchronous to `ref_clk`, and the skew of the Gray bus into the first synchroniser stage must stay
below one fb period.

## 9 Verification

`make logic` runs `signoff sim signoff/powcal.toml logic --corner typ`, which runs `tb/run_logic.py`.
It builds the RTL in Icarus and runs the cocotb cases of `tb/test_powcal_ctrl.py`. Each case closes the
loop around the cycle-stepped model (`model/loop.py` with `tests/cases/fits_typ.json`): every reference
cycle the bench samples the outputs, steps the model one cycle and drives fb with the model's divider
edges and `inwin` 8 ns into the cycle. Each case prints its states, codes and counts, then `PASS name`
or `MISS name: why` for each failed check; the bench prints `failures` (failed checks) and
`reset_unknown`. The reset test (`tb/reset_tb.sv`) holds reset for 8 cycles with fb running, releases
it and counts outputs still X or Z four cycles later, `rdata` at each address included.

The `blocks` bench (`benches/pll.py blocks`) runs the start-up and hop cases again at each corner,
around the model with the fits that the same run has just made (`tb/run_logic.py --fits RUN/fits.json
--cases ... --figures FILE --no-reset`). From the figures file it prints `search_lock_us` for each
point, the later of the lock and the start of the ring's stay within 100 ppm that lasts until the
sequencer moves on, with the time to ready beside it, and `hop_settle_us`, the slowest of the 20
hops. A case that crashes or a time that a case cannot give fails the bench.

The model's own sequencer (`model/search.py`) copies this description: the 128-cycle dwell, the
fifth step's choice within one count of a tie, the steps and limits. It decides one cycle after the
cycle it counts and acts in the next, while the RTL's input, synchroniser and output registers add one
to three cycles, so its search counts can differ from the RTL's by one. The `blocks` bench uses it
for DR-1's placements (section 5), not for the rows above.

The cases and their results with the typical fits are listed below (section 10).

| case | what the bench does | passes when | result |
|---|---|---|---|
| startup_point0 to 4 | start-up with each point selected | selected point locked within 4 µs of the sequencer's start, ready rises, all codes valid, no cal_fail | pass at every point |
| hops | all 20 ordered hops between stored points | each settles within 100 ppm in 2 µs, ready on the new point, no search rerun | pass (slowest 1.19 µs) |
| loss_of_lock | ring scaled by 0.85 while locked on point 2 | a search of point 2 runs once, locks again within 100 ppm | pass |
| illegal_writes (DR-5) | POINT 5, 6, 7 and 15, TRIM 0 and −2, BAND during a search | ignored, err set, err cleared by STATUS; a legal trim still moves `i` | pass (checked in PARK) |
| unreachable_point (DR-7) | ring scaled by 0.7, point 4 selected | PARK with cal_fail, pump off, preset on, vctrl at vmid, nothing reruns for 10 µs | pass |
| livelock (DR-1) | after point 4's search stores code c, the ring slows until bands c and c − 1 top out just below 3.2 GHz | codes c and c − 1 tried, then cal_fail and PARK, one search in all | pass |
| end_band (DR-7) | ring scaled so that band 0 reaches 3.2 GHz only at 1.0 V | locks on band 0 within 100 ppm, no cal_fail | pass |
| hop_during_search (DR-6) | POINT 1 written during the start-up search of point 2 | the search stores first, then a hop to point 1 with its stored code; ready on point 1 | pass |
| stale_code (case 1) | codes stored, ring slowed 10 % over 4 µs, hop to point 4 | point 0 ready again after at most two searches, then point 4's stored code is tried, point 4 searched afresh and locks, no cal_fail | pass |
| write_in_park (case 1) | point 4 parked, ring restored, POINT 4 written | a new search of point 4 runs and locks | pass |
| unset_code (case 2) | POINT 4 written 1 µs after reset, during point 0's search | point 4 searched after point 0's store, not hopped to; start-up resumes; ready on point 4 | pass |
| unset_code_after_park (case 2) | point 4 parked at ring scale 0.7, POINT 0 written | point 0 is searched and locks | pass |

## 10 Results

`python3 tb/run_logic.py` (the command of bench `logic`; model with `tests/cases/fits_typ.json`, whose
detector window is 237 ps, RTL in Icarus 13) gives failures 0 and reset_unknown 0. Its figures are
listed below.

| figure | value |
|---|---|
| selected point locked after the sequencer's start, points 0 to 4 | 2.94 / 2.45 / 3.03 / 2.49 / 2.91 µs |
| time to ready, points 0 to 4 | 13.15 / 12.39 / 13.13 / 12.17 / 12.85 µs |
| slowest of the 20 hops to 100 ppm | 1.19 µs (hops to 1.6 GHz) |
| point 4 locked after its write during point 0's start-up (unset code) | 3.76 µs |
| stale code: searches of point 0 while and after the ring slows | 2 (the first during the slow-down stores band 13, whose acquisition runs out at 150 cycles just as the ring stops; the second stores band 13 again and locks) |
| stale code: point 4 locked after its write, stored band 4 stale | 5.73 µs (bands 4 and 3 tried, searched afresh, locked on band 2) |

The planted fault `tests/faults/logic_loss_armed_in_acquire.patch` (loss of lock armed in ACQUIRE)
raises the failures of the whole run from 0 to 65. Its `[[fault]]` entry runs the hops and loss-of-lock
cases alone with `--strict` (`python3 tb/run_logic.py --cases hops,loss_of_lock --strict`), which pass
on the product (failures 0) and give failures 48 with the patch.
