.. ------------------------------------------------------------------------------------------------
.. design_review.rst  review findings, their fixes and covering runs
.. ------------------------------------------------------------------------------------------------

==========================
Powcal design review table
==========================

1 Scope
=======

The plan was reviewed before design work (DR-1 to DR-10). The first transistor loop and the plan for the
corners were reviewed again (DR-11 to DR-25), the re-plan of the ring and the loop a third time (DR-26 to
DR-39), the ring's readiness for drawing, the jitter and spur benches and the logic a fourth time
(DR-40 to DR-54), and two cases were found against the logic's hand-over
rules by reading the plan (section 3). Each row gives the failing case, its severity, the fix or the
reason for none, the test or run that covers it and its status on this commit. Figures are from the
schematic at the corner named, by the run named. "Open" rows stand in ``signoff/pending`` under the key
given.

Severity is **high** where the loop would fail a locked row or not lock, **medium** where a row's margin
or a bench's honesty is at stake, and **low** for bookkeeping.

2 Findings
==========

The table below lists every finding with its covering run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - The band search could keep a band that cannot reach its target, then livelock.
     - high
     - Search rule in ``docs/logic.md``: the count decides at the band's top, ties keep the slower band,
       a failed acquisition tries the neighbour once, then parks.
     - ``tb/`` cases ``livelock`` and ``end_band`` (bench ``logic``); the model's search over target
       placements at every corner.
     - Met in the model at typ and fast: of 105 placements a corner across band steps, each locks inside
       the lock range 0.37-0.87 V there; at slow one locks band 5 at 0.917 V (``dr1_outside`` = 0 / 1 /
       0, ``blocks``, CI run of 8bec93b; ``dr_open``). The logic cases pass.
   * - DR-2
     - The ring's vctrl capacitance broke the phase margin.
     - high
     - Filter sized with the ring's measured input; ring input to be cut (DR-14).
     - ``blocks`` prints Cin per band (``ring_tune.sp``); the model's ``pm_deg`` rows.
     - Margin met on the re-planned ring and re-sized filter (``pm_deg`` 60.72 / 62.99 / 57.24° or more at
       typ / slow / fast, CI run of 8bec93b); the input is still 0.97-1.30 pF against 0.6 pF
       (``ring_vctrl_cap``, DR-28).
   * - DR-3
     - Kvco flat at typ is not flat at the corners.
     - high
     - Band units re-sized; Kvco printed at the five points at every corner.
     - ``blocks`` (``kvco_NN`` lines) at slow, typ and fast.
     - Replaced by DR-26 (``ring_kvco_spread``).
   * - DR-4
     - A five-point start-up cannot meet 4 µs search and lock.
     - high
     - The selected point is searched first and timed alone (DR-25).
     - ``tb/`` cases ``startup_point0`` to ``4`` (bench ``logic``); the model's ``search_lock_us``.
     - Met: search and lock within 2.915 / 3.105 / 2.785 µs at typ / slow / fast, the worst of the five
       points (``blocks``: powcal_ctrl in Icarus around the model fitted at the corner, CI run of
       8bec93b).
   * - DR-5
     - The counter's ratio could not be written; registers took breaking values.
     - high
     - Counter code n = ratio - 4; illegal writes ignored with ``err`` set.
     - ``benches/tspc_codes.sp`` (``make benches``); ``tb/`` case ``illegal_writes``.
     - Fixed: codes 0-4 give ÷4 to ÷8 at typ, slow and fast; the logic case passes.
   * - DR-6
     - Hops, searches and loss of lock had no hand-over.
     - high
     - Hand-over rules in ``docs/logic.md`` (a write during a search waits for its store).
     - ``tb/`` cases ``hops``, ``hop_during_search``, ``loss_of_lock``; the model's ``hop_settle_us``.
     - Met: slowest of the 20 hops 1.13 / 1.34 / 1.04 µs at typ / slow / fast (``blocks``, CI run of
       8bec93b); the hand-over cases pass on the typ fits (``logic``).
   * - DR-7
     - cal_fail was judged at vmid.
     - medium
     - cal_fail only after the search and one neighbour fail to lock.
     - ``tb/`` cases ``unreachable_point`` and ``end_band``.
     - Logic cases pass on the typ fits.
   * - DR-8
     - The preset had no driver in the budget.
     - medium
     - Class-AB preset driver.
     - ``benches/lpf_preset.sp`` at every corner.
     - Open: on the deck with the bias cell's vmid and the ring, 1 mV is reached in 60 ns at no corner;
       n1 ends 1.5-2.6 mV off (``lpf_preset_settle``, ``benches/lpf_preset.sp`` on 19c6f39).
   * - DR-9
     - The pump had no headroom at the top of the window.
     - high
     - Cascodes re-biased for 0.4-1.1 V at 1.425 V.
     - ``benches/cp_sweep.sp`` at every corner.
     - Fixed: match within 0.59 / 1.89 / 1.02 % (typ / slow / fast) against 3 %.
   * - DR-10
     - The ring's common mode put div2's clock pair in triode.
     - high
     - div2 clock pair level-shifted.
     - The divider chain driven by the ring at fast (-40 °C) and slow (125 °C).
     - Met at both ends: ``benches/div_chain.sp`` on the ring divides by 4 at 3.2 GHz at slow and
       fast (``blocks``, the model's divider fit), and the whole core's ten-cycle runs there count 32
       ring periods in every divider period (``loop``, lock_count). ``benches/div_ring.sp`` on the ring
       divides by 4 and 16 at every corner (``loop``, CI run of a650277).
   * - DR-11
     - The loop's first divider edge reaches the detector 10.6 ns before the first reference edge.
     - high
     - The counter starts from a state whose first edge follows the reference.
     - The loop bench prints the first three cycles' errors; a test holds the start.
     - Fixed: the counter's start state puts the first divider edge 1.0 ns after the first
       reference edge, the pump is on at the operating point and the detector starts as after its
       last reset (at fast an operating point with its dn arm node high had sunk 1.5 pC before the
       first reference edge); the loop bench prints the first three cycles' errors (first cycle
       -1041.9 / -1017.6 / -1053.1 ps in the whole loop at typ / slow / fast, CI run of 8bec93b) and
       ``tests/test_loop_start.py`` holds the start.
   * - DR-12
     - Detector into the real pump: no net charge from -15 to +45 ps (typ).
     - high
     - Drivers sized for the pump's shifters; reset taken from the loaded outputs.
     - Detector-into-pump charge against dt at every corner, judged for slope and monotony.
     - Fixed on the bench: slope within 9.35 / 7.38 / 10.55 % of Icp from -50 to +50 ps, monotonic,
       offset -1.17 / -0.87 / -1.82 ps at typ / slow / fast (``make deadzone`` in the CI run of
       8bec93b); reset pulse 256 / 361 / 187 ps. In the ten-cycle runs the charge crosses zero near
       +5.4 ps of error at slow, and one cycle there is of wrong sign (DR-32,
       ``powcal:spec:lock_sign``).
   * - DR-13
     - The ring swings 160 mV; the output buffer misses 40 ps (42.8 ps typ, 51.6 ps slow).
     - medium
     - A pre-driver in the output buffer.
     - ``benches/outbuf_drive.sp`` driven by the ring at every corner.
     - Edges fixed: 25 / 19, 36 / 29, 20 / 14 ps rise / fall at typ / slow / fast, driven by the ring
       (``make benches``). The swing itself stays at 160 mV (``ring_swing``).
   * - DR-14
     - Ring input 1.2-1.5 pF and Kvco 794 MHz/V at fast leave about 55° of margin.
     - high
     - Ring input toward 0.5 pF, Kvco within 0.7-1.3 × 500 MHz/V, filter re-sized with the model.
     - The model's ``bw_mhz`` and ``pm_deg`` at every point and corner.
     - Open: a ring on a copy with PMOS varactors gave 0.52-0.85 pF but lost Kvco at 1.1 V (three
       attempts, ``docs/failures.md``); the re-planned ring meets the margin at every corner (57.24° or
       more, CI run of 8bec93b, DR-26 to DR-28) with its input at 0.97-1.30 pF (``ring_vctrl_cap``).
   * - DR-15
     - The loop's zero at 0.53 MHz leaves a 260 ns tail in the lock run and the hop.
     - medium
     - Zero and C1 chosen with the model for hop and margin together.
     - The model's ``hop_settle_us`` and ``pm_deg``; the lock run's length from its settling.
     - Open: hops settle in 0.54-1.34 µs and the whole loop within 50 ps from 80 / 400 / 150 ns at typ /
       slow / fast (CI run of 8bec93b); the zero is unchanged.
   * - DR-16
     - The whole loop costs 15-18 ms of CPU a step (32-39 minutes for 800 ns).
     - medium
     - Fewer devices in static parts; the run's length from its settling; two shorter runs.
     - The loop bench prints CPU per step and in total.
     - Printed: the whole loop takes 20.38 / 17.90 / 27.39 ms of CPU a step at typ / slow / fast,
       1,972 / 2,020 / 2,430 s for runs of 600 / 700 / 550 ns set from each corner's settling; the
       settling run 4.5-4.8 ms a step, the ten-cycle runs 19-28 ms (CI run of 8bec93b). Runs off the
       whole loop's path are niced. At fast the whole loop is over 40 minutes of one thread
       (docs/failures.md); the CI run of 8bec93b took 87.8 minutes on 8 cores here.
   * - DR-17
     - The whole core does not converge at slow and fast (NaN from the npn13G2 thermal node).
     - high
     - Thermal nodesets in every deck with npn13G2; a start that each run makes at its corner.
     - ``div_ring`` and the loop at every corner; DR-10 at -40 and 125 °C.
     - Partly: the runner writes a nodeset of 0 on every thermal node of every deck, and the whole
       core converges from them at every corner (the loop bench's trims, whole loops and ten-cycle
       runs). At typ the whole loop's start, solved with and without them, differs by at most 11.1 µV
       over 4,347 node voltages (``nodeset_diff_uv``, ``loop`` at typ, CI run of 8bec93b). DR-10 is shown
       at both ends by the divider chain on the ring (row DR-10); div_ring's operating point converges
       at every corner (CI run of 8bec93b).
   * - DR-18
     - Benches drive or load their block with stand-ins (bias, preset, dividers, buffer).
     - medium
     - The real neighbour in each bench.
     - The benches as changed.
     - Changed: bias_start with the decoder's gate load, lpf_preset with the ring's input and the
       bias cell's vmid, div_chain and outbuf_drive driven by the ring (``make benches``).
   * - DR-19
     - At slow, 3.2 GHz sits in band 0 with 4 % to spare.
     - high
     - Bands re-centred on the extracted curve.
     - ``ring_reach`` (``signoff/ring.toml``) on the drawn ring at every corner.
     - Schematic meets it: 4.21 / 3.44 / 5.14 GHz (typ / slow / fast, ``benches/ring_reach.sp``, CI run
       of 8bec93b). The ring is not drawn (``ring:spec:ring_reach``).
   * - DR-20
     - Published figures without a run in the repository.
     - low
     - Each figure names its run or goes.
     - Reading the README and the datasheet.
     - Partly: the README's figures and the datasheet's sections name their runs (mostly the CI run of
       8bec93b, the runs of 19c6f39 and the runs named beside them); sections 7.1, 7.3-7.5, 8.1, 9.2,
       10.2-10.3 and 5.4 still quote runs of earlier decks or blocks, listed in the datasheet's section
       13.
   * - DR-21
     - The search can leave 1.6 GHz in band 13 at 0.53 V (Kvco 237 MHz/V): bandwidth 2.2 MHz.
     - high
     - Kvco held over 0.4-1.1 V in every band; ties keep the slower band; rows in both bands.
     - Ring bench Kvco at 0.4 / 0.75 / 1.1 V; the model's rows in both bracketing bands.
     - Met on the re-planned ring: ``bw_mhz`` within 2.5-8 MHz at every corner, point and bracketing
       band (3.593-5.512 / 3.290-4.409 / 4.236-7.067 MHz at typ / slow / fast, CI run of 8bec93b).
   * - DR-22
     - A drawn ring's wiring slows band 0 more than band 15; the range spare is gone at 0.89 of speed.
     - high
     - Estimated wiring loads in the schematic; speed to spare at band 0 at slow.
     - The extracted curve against the schematic's with its estimated loads.
     - Open (``ring_layout``).
   * - DR-23
     - Rows at slow and fast and seven block items had no condition that closes them.
     - low
     - Each stands in ``signoff/pending`` with figure and reason.
     - ``signoff/pending``.
     - Listed.
   * - DR-24
     - The flow would time only the reference clock.
     - medium
     - fb defined at 3.1 ns or less, asynchronous to ref; the Gray count's path into the first
       synchroniser stage bounded by 3.1 ns (``flow/powcal_ctrl.sdc``).
     - The flow bench's slack per domain at each corner (``flow``, ``flow/sta.tcl``).
     - Met (``make flow``): fb timed at 31 endpoints, ref_clk at 385, at slow and fast.
   * - DR-25
     - Start-up leaves the selected point before search and lock is timed.
     - medium
     - The selected point is timed until the sequencer moves on; time to ready beside it.
     - ``tb/`` start-up cases; the model's ``search_lock_us``.
     - Met (see DR-4).
   * - DR-26
     - The ring's gain spreads 3.7:1 over the lock voltages the search can leave.
     - high
     - Five gate rails about 0.15 V apart from a regulated ladder over a threshold replica, each unit's
       varactor split over rails; vmid 0.62 V and the lock range 0.37-0.87 V.
     - ``blocks`` prints ``kvco_ratio`` over every lock voltage the search can leave at every corner.
     - Open at fast: 1.93 / 2.11 / 3.59 to 1 at typ / slow / fast (``ring_kvco_spread``, CI run of 8bec93b);
       the loop rows are met. At fast 1.6 GHz locks below the lock range (``ring_lock_range_fast``).
   * - DR-27
     - The model's cubic overstated Kvco at low lock voltages.
     - medium
     - Each bracketing band's cubic taken about its point's lock voltage, residual printed.
     - ``tests/test_ringfit.py`` (a curve with a C-V step, Kvco within 5 % of the local slope); the
       ``blocks`` rows.
     - Met.
   * - DR-28
     - The ring's input lag and capacitance cost about 12° of margin.
     - high
     - Channels on one line behind 580 ohm, gates on rails; the model carries the measured lag.
     - ``blocks`` prints ``ring_lag_ns`` and ``ring_cin_max_pf``.
     - Lag met (1.1 / 1.2 / 1.1 ns); input open, 1.16 / 0.97 / 1.30 pF (``ring_vctrl_cap``, CI run of
       8bec93b).
   * - DR-29
     - The ring's benches ran on an ideal bias.
     - high
     - ``ring_tune.sp``, ``ring_reach.sp`` and ``ring_push.sp`` on the bias cell.
     - ``blocks`` prints ``vlock_3g2_v``; ``loop`` prints the whole core's trimmed v0 beside it.
     - Open: 0.6701 / 0.5144 / 0.6245 V on the ring bench (curves moved back by their lag) against
       0.6539 / 0.5123 / 0.6113 V trimmed in the whole core, 16.2 / 2.1 / 13.2 mV apart against 10
       (``ring_vlock_trim``, CI run of 8bec93b; 23 / 11 / 22 mV before the lag was taken out).
   * - DR-30
     - The drawn ring would not reach 3.2 GHz at slow.
     - high
     - Buffered tap (8 fF replica), no base MIM, estimated wiring on every node; one stage and one
       band unit drawn and extracted (``layout/ring.py``).
     - ``ring_reach`` at every corner; the extracted stage and unit (``signoff/ring.toml``).
     - Row met (3.440 GHz at slow on the ring sweep, 3.438 GHz on ``benches/ring_reach.sp``, CI run of
       8bec93b); the 3.45 GHz aim missed by 10-12 MHz (``ring_band0_room``).
   * - DR-31
     - The pump's source left saturation at slow.
     - medium
     - Source widened (256 um), its switches' wells on ps.
     - ``blocks`` prints each code's source and sink margin at the lock range's ends.
     - Open at slow: the sink keeps -2.5 / 10.2 / 16.4 mV at 0.37 V (codes 8 / 6 / 5), the source
       176-258 mV at 0.87 V (``cp_headroom``, ``blocks`` at slow, CI run of 8bec93b).
   * - DR-32
     - The offset behind lock_sign at slow was misattributed.
     - high
     - One cause found: the detector's input NAND turned the ideal reference edge against the
       counter's edge into about 10 ps; matched input buffers.
     - ``lock_sign`` at slow (``loop``).
     - Open: ``lock_sign`` is 1 at slow (the late run's third cycle, +4.41 ps of error with +0.28 fC;
       ``loop`` at slow, CI run of 8bec93b) and 0 at typ and fast. At slow the charge crosses zero near
       +5.4 ps of error, against +0.2 ps at typ and -2.0 ps at fast, and a cycle that lands between 0
       and +5.4 ps counts; the cause is not found (``powcal:spec:lock_sign``).
   * - DR-33
     - The ten-cycle runs did not start where they were placed.
     - medium
     - A 12-cycle closed-loop pre-run; its end state starts the runs.
     - ``loop`` prints each run's placement and first error.
     - Met: first cycles within 4.8 / 1.3 / 2.5 ps of their placement at typ / slow / fast (CI run of
       8bec93b).
   * - DR-34
     - The first acquisition at an end band could park a reachable point.
     - high
     - The counter restarts on the reference edge that ends the preset; an end band gets a second
       acquisition before PARK.
     - ``tb/`` case ``ring_speeds`` (0.78-1.25 x typ at every point).
     - Met (``logic``).
   * - DR-35
     - A stale code cost 5.5 µs, and a failed point counted as ready.
     - medium
     - A first count off by three or more searches at once; a failed bit per point.
     - ``tb/`` cases ``stale_code_far`` and ``parked_point_again``.
     - Met for a 15 % drift; a 10 % drift counts 31 and still costs 5.68 µs (``logic_stale_small``, CI run of 19c6f39).
   * - DR-36
     - A stopped reference was invisible.
     - high
     - A watchdog in the fb domain: 64 quiet fb edges gate the pump, locked and ready, and set ref_lost.
     - ``tb/`` case ``reference_stop``.
     - Met for detection and relock; the ring still drifts before the watchdog fires
       (``logic_ref_drift``).
   * - DR-37
     - Open items had wrong or missing reasons.
     - low
     - Each row of ``signoff/pending`` quotes its latest run; the crossings and the pump's headroom listed.
     - Reading ``signoff/pending`` against the benches' logs.
     - Done for this commit.
   * - DR-38
     - The lock point moved with the reference's edge rate.
     - medium
     - ref and fb through matched two-inverter buffers in the detector.
     - ``make edges`` (``benches/pfd_edges.py``) at every corner.
     - Met at typ; -10.8 ps at slow and +17.1 ps at fast (``pfd_edge_offset``, ``make edges`` on 19c6f39).
   * - DR-39
     - A 5 % supply step threw the loop out of the detector's window.
     - high
     - Rails and ladder current from the bandgap through a regulated ladder.
     - ``blocks`` prints ``ring_push_mhz_v`` at every corner.
     - Open: -125.7 / -119.6 / -189.8 MHz/V at typ / slow / fast in the CI run of 8bec93b
       (``ring_push``).
   * - DR-40
     - The slow corner has no room for the drawn ring, and fast has none at 1.6 GHz.
     - high
     - Wider band span: more tail current at lower load resistance, units scaled.
     - ``blocks`` prints the two room cases: ``ring_room_band_15`` at every corner, ``ring_room_band_00``
       (band 0 with 15 fF more on every stage node) at slow.
     - Open: band 15 reaches 1.6 GHz at 0.719 V at typ, not within the sweep at slow and at 0.365 V at
       fast against 0.37 V; at slow band 0 with 15 fF more gives 2.992 GHz at 0.87 V and does not
       reach 3.2 GHz within the sweep (CI run of 8bec93b; ``ring_lock_range_fast``,
       ``ring_band0_room``). The wider span was tried on 450dbdd and not adopted (``ring_rework``).
   * - DR-41
     - The tail bias line is the largest noise source and nothing filters it.
     - high
     - RC on the tail line at the ring, bypassed while the pump is off; larger mirror units.
     - ``blocks`` at slow, ``jitter_ps`` with each source's share.
     - Met by the filter: the tails and the rails' reference current take vb through 300 kohm and
       2.65 pF (a corner near 200 kHz), bypassed while cpen is low. The jitter estimate at slow is
       6.287 ps against 8 ps, with the bias lines at 0.972 ps (2.4 % of the variance; model estimate
       from simulated sensitivities and device noise, ``blocks`` at slow, CI run of 8bec93b). The
       larger mirror units were not adopted (``ring_rework``), and the stretch row's 6 ps is missed
       (``jitter_stretch_aim``).
   * - DR-42
     - The gate rails carry the bias cell's flicker and the supply into the frequency.
     - high
     - Filtered ladder reference with a bypass, regulated rails, cascoded reference copy.
     - ``jitter_ps`` lists each rail; ``ring_push_mhz_v``.
     - Met for the jitter by the same filter on the rails' reference current: the estimate at slow is
       6.287 ps, each rail alone 0.03-0.18 ps in the loop at -19.5 to -178 MHz/V (model estimate,
       ``blocks`` at slow, CI run of 8bec93b). The supply's noise is not counted, and pushing stays
       open (``ring_push``, DR-39); it was met on the unadopted rework at typ and fast only.
   * - DR-43
     - One-sided varactor pieces unbalance the stages, and a peak-to-peak spur reading would count the ring's ripple.
     - medium
     - Pieces paired within each stage; the spur bench takes the Fourier term at 100 MHz.
     - ``tests/test_spur.py``; the ring bench's swings and ripple in every band (``ring_balance_NN``).
     - Spur reading fixed (-64.37 dBc worst of five at slow, CI run of 8bec93b). Unbalance open: p and n
       of stage 2 differ by up to 29.2 / 27.2 / 31.8 % at typ / slow / fast, and vc carries up to
       17.25 mV at the ring's frequency (same run, ``ring_swing``); pairing is on the unadopted rework.
   * - DR-44
     - The first divider has little input margin at slow.
     - medium
     - A larger tap swing or a lighter divider input.
     - ``blocks`` prints ``div2_margin`` (benches/div2_sens.py).
     - Open: with the tap's loads at 400 ohm, 1.96 at slow, 2.69 at typ and 3.35 at fast (CI run of
       8bec93b, ``div2_margin``).
   * - DR-45
     - A stale code is tried with the pump on, and a retry can step the wrong way.
     - medium
     - First count in the preset at vmid with the pump off; retry from the pump's sign.
     - ``logic`` cases ``stale_drift`` and ``stale_code``.
     - Met on the typ fits: 10 % stale at point 4 locks 2.88-2.95 us after the write (CI run of 8bec93b).
   * - DR-46
     - A point write just after the reference returns is lost.
     - medium
     - The watchdog acts on the return's edge.
     - ``logic`` case ``write_after_return``.
     - Met: writes 3, 8 and 13 cycles after the return kept (CI run of 8bec93b).
   * - DR-47
     - The model has no pump compliance.
     - medium
     - The model's pump current falls to zero at its rails.
     - ``tests/test_loop.py``; ``reference_stop``.
     - Met: vctrl stays at or above 0.017 V (CI run of 8bec93b).
   * - DR-48
     - The loop bench's model is not fitted in the run that judges it.
     - medium
     - The loop bench runs its band, pump, detector, window, filter and divider benches itself.
     - ``loop`` log names each fit's runs; ``tests/test_loop_bench.py``.
     - Met: model_err_pct 8.943 / 13.59 / 11.24 at typ / slow / fast (CI run of 8bec93b).
   * - DR-49
     - A filtered tail line bypassed only in BIAS corrupts the search.
     - high
     - Bypass closed whenever the pump is off; decoder mirrors biased ahead of the filter.
     - Search at slow on transistors.
     - Open: the bypass on cpen and the decoder's mirrors ahead of the filter are built (datasheet
       6.1); the search at slow on transistors is not run.
   * - DR-50
     - An off-by-three test at the point's own ratio rejects good codes and passes bad ones.
     - medium
     - Counts at /4 against the count stored at the code's search; two counts start a search.
     - ``logic`` case ``stale_drift`` (2, 4, 7, 10 % at points 0 and 4).
     - Met on the typ fits.
   * - DR-51
     - A spur bench without a ring reads vctrl's drift as a spur.
     - medium
     - fb trimmed for zero net charge; vctrl's trend removed before the term.
     - ``tests/test_spur.py`` (ramp added to a known ripple); ``spur`` at slow.
     - Met. The failing case's dBc figure is about 60 dB high by the row's own formula.
   * - DR-52
     - Pairing the varactor pieces costs equations.
     - low
     - Halved pieces on one rail; CPU measured again.
     - Ring bench and whole loop CPU on the rework.
     - Open: 130 s a band against 73, whole loop at typ 2,755 s (unadopted rework).
   * - DR-53
     - The logic cannot see which way the pump drove.
     - medium
     - ``late`` from the detector, synchronised; a retry follows its majority.
     - ``logic`` case ``railed_band``; the dead-zone bench reads ``late`` at every corner.
     - Met (6f4aefa, 57f0f1f).
   * - DR-54
     - The filter's planted fault is judged by the project's own copy of two rows.
     - low
     - ``fails = "spec:bandwidth"``; no project code reads the limits file.
     - The sign-off's fault check (``blocks`` at every corner).
     - Met: caught in the CI run of 8bec93b, bw 5.565-10.76 MHz, 11 of 29 cases outside 2.5-8 MHz.

3 Cases against the hand-over rules
===================================

Two cases were worked through the logic's rules as first written. The table gives each rule as now
built and its bench case.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Failing case
     - Rule now
     - Test
     - Status
   * - A stored code gone stale (ring 10 % slower hot) parks after a hop, and a second write hops again
       with the same code.
     - A failed acquisition after a hop searches the point afresh; a failed acquisition after the first
       search that follows a loss of lock searches once more, then parks; a point write in PARK starts a
       search.
     - ``tb/`` cases ``stale_code`` and ``write_in_park``; ``tests/test_search.py`` for the model's
       sequencer.
     - Both pass (``logic`` at typ): point 0 is searched twice while the ring slows and is ready again.
   * - A point selected before its code is stored is hopped to with an unset code.
     - A valid flag per point; a point without a valid code is searched, not hopped to.
     - ``tb/`` cases ``unset_code`` and ``unset_code_after_park``.
     - Both pass.
