Design review findings
======================

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and worked concrete failing cases through it. Every finding
below was fixed in the plan before design started. The last column names the bench or
run that now covers it, and says plainly where that cover is not complete yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_hot, static code 63, dynamic DAC off: the ring estimated at 3.4 to 4.1 GHz
       with V_TOP 0.2 V under VDD, short of the 4.23 GHz that f_H needs.
     - blocks rows
     - Static PMOS near weak inversion at L = 0.5 um with a 0.12 V headroom budget,
       ring PMOS n-well on TOP, a small first isolation stage, margins of 4.32 and
       4.18 GHz.
     - Ring bench at all five corners (``make ring-corners``,
       doc/ring_corners.md) and the fh_reach row at every corner.
   * - R2
     - ff_cold against ss_hot: a TOP current spread r of 1.45 to 2 leaves the static
       search at code 0 or 63.
     - blocks rows
     - Spread r at most 1.6, a base of 90 units, the chosen code within 4 to 59.
     - The trim bench prints I_TOP, V_TOP and the static and trim codes at every
       corner in the CI log.
   * - R3
     - Power-up at ss_cold: 2 to 7 pF on VBP from a 20 uA copy settles in 60 to
       240 ns, past the 50 ns start-up row.
     - blocks rows
     - VBP from a 1:8 branch at 160 uA, the dynamic reference sized to settle alike,
       the cascode bias on a side branch.
     - The startup row of the sweep bench at every corner, and the settling figures
       of bench/blocks/dac_block.sp.
   * - R4
     - Sweep bench: reset on a clock edge races the accumulator, and windows placed
       by the clock straddle the code change, so f(63) reads 39 MHz high and the
       slopes take a wrong sign.
     - false pass
     - Reset released mid-period (37.5 ns), code bits written beside OUT, windows 10 to 25 ns
       after the measured code change, slopes split at the highest code, and a meter
       that fails on a change inside a window or a code without a full window.
     - tests/meter.test (steps and sweep_figures cases) and the sweep rows.
   * - R5
     - Model at ss, code 63: a model f(I_static - I_dynamic) that ignores V_TOP is
       10 to 18 MHz off.
     - blocks rows
     - The model solves V_TOP by fixed-point iteration from DC tables of both DACs
       and the ring.
     - model_error_mhz of the nine-code bench (model_agreement row) at every corner,
       tests/model.test with tables of known solution.
   * - R6
     - ff corners, code 63: OUT near 0.38 V under a 0.45 V compliance budget, and a
       dnl bench that held OUT at V_TOP.
     - margin
     - Compliance budget 0.35 V, the dnl bench measures through test_mux at the
       interpolated V_TOP, nine_codes prints the lowest V(OUT).
     - dnl and nine_codes benches (v_out_min_v).
   * - R7
     - A symmetric ring started from its operating point may never oscillate in
       ngspice.
     - blocks rows
     - Every ring run starts from an initial condition on one ring node or from a
       supply ramp. The meter fails below a minimum edge count.
     - tests/meter.test (stuck ring case) and every ring run in tcl/circuit.tcl
       and bench/ring.sp.
   * - R8
     - CI at five corners estimated at 375 CPU-minutes.
     - margin
     - Secant search with at most eight ring runs for both codes, nine codes in one
       staircase, dnl at fixed static 32 and T = 16, faults on short benches.
     - CPU time recorded in README.md.
   * - R9
     - Trim near T = 0 with a base of 24 legs: one step is 4.2% of the current,
       10.4 MHz of quantisation, past the 10 MHz stretch row.
     - margin
     - I = I_nom (26 + T)/42.
     - span and span_error_stretch rows.

Review of the first circuit
---------------------------

The first circuit was read block by block and its runs repeated at the five corners. The
changed plan was read once more by a reviewer who had no part in it (F1 to F5). The
findings and where each one is covered now:

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - ss_cold, static 63, dynamic DAC off: the diode-biased static units in triode at
       0.10 V of headroom gave 462 uA where the ring needs about 550 uA, so f_H stopped at
       3.93 GHz (ss_cold) and 4.15 GHz (ss_hot).
     - blocks rows
     - A servo inside static_dac holds the drain of a 44-unit replica at V_TOP, so every
       unit carries IBIAS/44 at any headroom. The dynamic reference has its own VBP.
     - bench/blocks/static_bias.sp (current against headroom at every corner,
       bias_stability row) and the fh_reach, span and sweep_bottom rows at ss.
   * - R11
     - CI took 307 to 324 CPU-minutes, 54 to 59 minutes on 8 cores, before the drawn
       array, the model and the faults.
     - blocks landing
     - Reset at 37.5 ns and the sweep stopped after its last window, bench time-outs from
       measured times. The converged step and the drawn array took CI to 111 minutes, so
       the trim is now model-first: the real-number model picks both codes, and in the
       trim bench one or two whole-circuit runs confirm them. The nine-code and sweep
       benches run at the model's codes, settles follow the process, and currents come
       from operating points.
     - CPU-time table in README.md, from the CI log.
   * - R12
     - Every calibration run waited 8 ns for a TOP tail that came from the static gates.
     - margin
     - The servo drives the array gates, with no capacitor on VBPS. Its closed-loop time
       constant is 2.2 to 4.7 ns against the 1.5 ns budget, so the settle is measured,
       not assumed (R16).
     - static_bias bench (loop_time_constant_ns), static_step bench
       (top_error_pct_dynamic) and the settle tables in doc/time_step.md and
       doc/stair_settle.md. The 1.5 ns budget is not met.
   * - R13
     - The drawn array would never have been checked: a listed parent hides its child,
       and no kind analog configuration existed.
     - blocks rows
     - layout/dynamic_dac_array.py draws the leaf with the kit's PCells, its schematic
       lost its wire loads, signoff/dynamic_dac_array.toml checks it, and
       signoff/odisweep.toml simulates it extracted in every bench.
     - drc, lvs, pex and array_dnl in signoff/dynamic_dac_array.toml, inl and dnl in
       signoff/odisweep.toml, the layout fault.
   * - R14
     - ff_hot, code 63: the dynamic DAC's compliance read 0.41 V against 0.35 V.
     - margin
     - Not fixed. The unit source's own saturation voltage at ff_hot is about 0.30 V and
       no VCN setting reaches 0.35 V. A wider source would need more area for the same
       matching. In the circuit the DAC output sits at V_TOP less the mux drop, above
       0.7 V at every corner, so no row depends on it.
     - dac_block bench (out_low_v) at every corner, nine_codes (v_out_min_v).
   * - R15
     - Crossed corners (ff on the low supply, ss on the high supply, passives against
       transistors) were never run.
     - margin
     - ``make crossed-corners`` runs each block's shortest bench and the model at eight
       crossings, outside CI. Every block works there and no limit is missed.
     - doc/crossed_corners.md.
   * - R16
     - The calibration window counted a ring still speeding up, so the trim read f_H
       about 10 MHz low.
     - false pass
     - Every counted window is the second of two that must agree within 1 MHz, after a
       settle taken from the longest measured for the run's process plus 2 ns. The sweep
       prints its code-0 step against the f_H that its trim found (f_top_vs_trim_mhz).
     - tests/meter.test and tests/circuit.test, the settle tables in doc/time_step.md
       and doc/stair_settle.md, every trim and nine-code run, f_top_vs_trim_mhz in the
       sweep bench.
   * - F1
     - A replica held at a fixed 0.10 V rises 19 to 24% by 0.40 V, so no base fits both
       ss_cold and ff_hot.
     - blocks rows
     - The replica's drain follows V_TOP instead.
     - static_bias bench (current_spread_pct) and fh_reach at every corner.
   * - F2
     - A 150 CPU-minute budget cannot hold the converged sweeps, trims and faults.
     - blocks landing
     - CI needs 8 cores. The README says what 2 cores would take.
     - CPU-time table in README.md.
   * - F3
     - The ring bench ran at 1 ps and every whole-circuit deck at gear 4 ps, which reads
       the ring about 10 MHz slow.
     - false pass
     - Trap at a 3 ps maximum step in every deck that holds the ring, within 1.7 MHz of
       a quarter step at tt, ss_cold and ff_hot.
     - doc/time_step.md (``make time-step``), doc/ring_corners.md.
   * - F4
     - A large capacitor on VBPS slows the start-up past the 35 ns bias budget.
     - blocks rows
     - No capacitor on VBPS; the loop sets its own speed.
     - static_step bench (bias_settle_ns), startup row.
   * - F5
     - A crossed-corner miss listed under a row key would make signoff ask for the row's
       removal and fail the run.
     - blocks landing
     - Such a miss is listed under the key crossed_corners, with no colon.
     - signoff/pending, doc/crossed_corners.md.

Review of the finished specification
------------------------------------

With every row met in its own CI run, the landed design was cloned fresh and its CI
repeated, and its netlists, benches and layout script were read again, hunting figures that
pass while the circuit would fail and blocks that are not ready for silicon. The changed plan
was read once more by a reviewer who had no part in it (F6 to F10). R22, R23 and F7 to F9
belong to the drawn ring and R26 to the array's next drawing step, and neither is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Test mode: no whole-circuit run raised TEST_EN, and the test-pin current came from a
       DC deck with TOP held by an ideal source, so TEST_EN tied low would still pass
       every row.
     - false pass
     - The nine-code staircase runs a second staircase of the nine codes with TEST_EN
       raised through the top level while the ring runs, the pin held at 0.6 V through
       50 ohm. test_error_pct compares each settled pin current with the in-circuit
       current of the same code. The DC deck stays as a printed cross-check.
     - test_mode at every corner. A scratch copy with TEST_EN tied low failed it at tt
       (doc/design_failures.md).
   * - R18
     - Start-up: IREF flowed before the rail in the sweep, which no reference on the same
       rail can do.
     - false pass
     - IREF and the test-pin source rise with VDD in every ramped run, and the reference
       mirror has a start-up path of its own (F6).
     - startup at every corner.
   * - R19
     - bias_stability judged the main stage alone, and the headroom stopped at 0.40 V.
     - false pass
     - phase_margin_deg is the worst of the main stage and the follower at 0.08, 0.40 and
       0.50 V of headroom, with both paths closed.
     - bias_stability at every corner.
   * - R20
     - The sweep and nine-code benches ran at the model's codes, so at ff_cold the sweep
       judged trim 11 where the trim bench keeps 12.
     - margin
     - The sweep runs the trim routine's confirmation before its triangle (F10).
     - sweep rows and f_top_vs_trim_mhz at every corner.
   * - R21
     - Power: the DDS runs behind ideal bridges and draws nothing in the sweep.
     - margin
     - The power row stays on the transistors, and the sweep and the datasheet also print
       the total with the flow's estimate for the DDS, named as an estimate.
     - sweep bench (power_with_logic_estimate_mw), doc/datasheet.md.
   * - R22
     - The drawn ring adds 3 to 9% to its node capacitance and would leave ss_cold short
       of f_H.
     - blocks rows
     - Draw the ring and hold its reach on the block alone. The drawn ring needed three
       attempts (doc/design_failures.md): it is 1.2 times wider with a larger first
       isolation stage, and the static and trim currents follow it.
     - ring_reach in signoff/ring_dco.toml (4.2956 GHz at ss_cold, own extraction), the
       trim bench's model_f_static63_ghz at ss, and fh_reach, span and the sweep rows with
       the extracted ring in every bench of signoff/odisweep.toml.
   * - R23
     - Extracted 0.13 um devices at pre_layout=0 read the ring 38% fast.
     - false pass
     - The drawn ring is simulated from the project's own extraction with the kit's
       device load kept.
     - doc/ring_extraction.md (make ring-extraction): schematic, signoff's netlist, the own
       extraction and the slow bound side by side at tt and ss_cold.
   * - R24
     - Servo nodes without wire or well estimates (SENSE, the n-wells on REPLICA).
     - margin
     - Estimates added in spice/static_dac.spice and static_bias rerun at every corner.
     - bias_stability at every corner.
   * - R25
     - A placement slip that keeps every unit count moves two centroids and passes DRC,
       LVS and array_dnl.
     - margin
     - layout/dynamic_dac_array.py checks each segment's count and centroid and stops
       otherwise.
     - ``make layout``, tests/layout.test with a map whose row has two letters swapped.
   * - R26
     - Metal coverage over the array is uneven, and the coupling table understates it.
     - margin
     - Not built yet: full-height tracks in every inner column with the array's next
       drawing step.
     - Not covered yet.
   * - R27
     - A fresh machine without gnuplot failed the unit tests before any bench ran.
     - blocks landing
     - One make target installs every package the tests and benches use, and ``.ci/run``,
       ``make sweep`` and ``make test`` call it. The README opens its use with the two
       commands.
     - A clean-clone CI on a machine without gnuplot.
   * - R28
     - A stray data file at the repository root had no generator and no reader.
     - margin
     - Removed.
     - The repository listing.
   * - F6
     - With IREF rising with VDD, 20 uA alone charges about 1.2 pF to 0.5 V in 26 to
       28 ns, and start-up read 50.7 ns (tt) and 53.6 ns (ss_cold).
     - blocks rows
     - A start-up path in reference_mirror charges IREF until a copy of the input current
       passes a resistor-set threshold, off in steady state. The sweep releases reset at
       least 10 ns after the slowest start-up.
     - startup at every corner.
   * - F7
     - ring_reach first asked for 0.10 V of headroom, where the servo already runs at 82
       to 86 mV at static 63 at ss.
     - blocks rows
     - ring_reach at 0.08 V, and the static current and bias loop judged down to 0.08 V.
     - static_bias (current_spread_pct, bias_stability) and ring_reach in
       signoff/ring_dco.toml.
   * - F8
     - Magic's netlist with pre_layout=1 counts the devices' own gate terms twice.
     - margin
     - The own extraction takes Magic's in-device gate terms out, measured on bare PCells
       of every size in the schematic, and writes fingers in the kit's ng form.
     - layout/own_extraction.tcl on every build, tests/extraction.test, and the slow
       bound's row in doc/ring_extraction.md (0.9% under the own extraction).
   * - F9
     - signoff extract with the extracted key set reads the own netlist, so a clean clone
       fails and a worked tree simulates an old one.
     - blocks landing
     - Magic's netlist comes from a configuration outside signoff/ every build.
     - layout/magic.toml and ``make extract``, which every bench target and CI run first.
   * - F10
     - At ff_cold the sweep would fail its own f_H check at the model's codes.
     - blocks landing
     - The sweep sweeps at confirmed codes.
     - sweep rows and f_top_vs_trim_mhz at every corner.
   * - F11
     - The datasheet and README kept the figures of the schematic ring after the ring was
       drawn and widened.
     - documents
     - Both regenerated from the clean-clone CI run of 31dec5a, which they name.
     - doc/datasheet.md and the README's Results.
