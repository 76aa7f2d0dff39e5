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
     - Reset released at 62.5 ns, code bits written beside OUT, windows 10 to 25 ns
       after the measured code change, slopes split at the highest code, and a meter
       that fails on a change inside a window or a code without a full window.
     - tests/meter.test (steps and sweep_figures cases) and the sweep rows.
   * - R5
     - Model at ss, code 63: a model f(I_static - I_dynamic) that ignores V_TOP is
       10 to 18 MHz off.
     - blocks rows
     - The model solves V_TOP by fixed-point iteration from DC tables of both DACs
       and the ring.
     - Not covered yet, because the model is not built (signoff/pending).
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
