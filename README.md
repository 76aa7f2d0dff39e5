# odisweep-dac

odisweep-dac is the carrier generator of an FM-UWB body-area transmitter on IHP SG13G2. A
three-stage current-starved ring oscillator is fed at its top node by two current DACs. A
static PMOS DAC sources the current that sets the top frequency f_H = 4.25 GHz, and a cascoded
NMOS dynamic DAC sinks part of it under a 6-bit triangular sub-carrier code, so the carrier
sweeps 500 MHz down from f_H and back. The dynamic DAC runs from its own trimmed reference, so
the span follows the 5-bit trim and not the static code. Every device is sg13_lv, on one 1.14
to 1.26 V rail, over -20 to 85 C. The integrator's view (pins, conditions, trimming, results
over the corners, power) is doc/datasheet.md.

```
 IREF 20 uA ──► reference_mirror ─IBIAS─► static_dac ──────────────┐ sources
               TRIM[4:0] ─┘   └─VBN,VCN─► dynamic_dac ─► test_mux ─┤ TOP ──► ring_dco ──► OUT (50 fF)
                                           ▲ CODE[5:0]    │   ▲    │  cap_cmim
 CLK 40 MHz ─► subcarrier_dds ─────────────┘              │  TEST_EN
                 (SystemVerilog, d_cosim)                 └──► TEST (held at 0.6 V)
 STATIC[5:0] ─► static_dac (servo inside drives the array gates, VBPS)
```

Every analog block is a hand-written transistor netlist on the kit's devices. The static DAC
biases its array from a servo: a 32-unit replica carries IBIAS, and an amplifier drives the
array gate bias VBPS so that the replica's drain follows V_TOP, so each unit keeps its share
at any headroom. The ring (layout/ring_dco.py) and the dynamic DAC's unit array
(layout/dynamic_dac_array.py) are drawn, and every bench simulates both extracted: the array from
signoff's netlist and the ring from the project's own extraction, which keeps the kit's device
load at the gate (layout/own_extraction.tcl, doc/ring_extraction.md). The sub-carrier logic runs beside the transistors through
ngspice's d_cosim, and is taken through the stock OpenROAD flow on its own. A real-number
SystemVerilog model (model/) solves the top node from block runs at the bench's corner, and
the trim routine picks its codes on it.

## Results

Figures from the clean-clone `bash .ci/run` of commit 31dec5a (its `make test` and all three
`signoff run`s), with an empty HOME. In every bench the ring is simulated from the project's
own extraction of its layout and the dynamic DAC's unit array from signoff's extraction
(capacitance only), and the static DAC, the reference mirror and the test mux are schematics
with estimated wire loads. Limits are the specification's. doc/datasheet.md gives every row
with its least, tt and greatest value, generated from the same run, as are
doc/stair_settle.md, doc/sweep_tt.png and the two plots of the datasheet. The commit after it
changes documents and signoff/pending alone.

All three configurations ended in SIGNOFF PASS: every row of signoff/odisweep.toml at every
corner and its three planted faults, DRC, LVS, extraction and ring_reach (on the ring's own
extraction) in signoff/ring_dco.toml, and DRC, LVS, extraction, array_dnl and the layout fault
of signoff/dynamic_dac_array.toml. CI took 73.5 minutes, over the plan's 60 (CPU time below).
signoff/pending holds the drawn static DAC, reference mirror and test mux, whose
configurations do not exist yet, two budgets of the plan that this run missed, the ring's
n-well capacitance on TOP and the code ranges under mismatch, which nothing measures yet.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| fh_reach, f_H error after trim | at most 20 MHz | 8.87 | 9.97 (ff_hot) | met at every corner |
| span after trim | 475 to 525 MHz | 503.0 | 497.1 (ff_cold) to 503.0 (tt) | met at every corner |
| span error (stretch) | at most 10 MHz | 3.05 | 3.05 (tt) | met at every corner |
| INL, 20 mismatch samples at tt | at most 0.5 LSB | 0.087 worst | | met |
| DNL, 20 mismatch samples at tt | at most 0.5 LSB (0.25 stretch) | 0.089 worst | | met |
| linearity, nine codes | at most 15 MHz | 1.72 | 6.06 (ss_hot) | met at every corner |
| test mode, nine codes, TEST_EN raised while the ring runs | at most 2% | 0.269 | 1.100 (ss_hot) | met at every corner |
| model agreement, nine codes | at most 15 MHz | 2.89 | 3.94 (ss_hot) | met at every corner |
| sweep f_top | at most 4.275 GHz | 4.2588 | 4.2598 (ff_hot) | met at every corner |
| sweep f_bottom | at least 3.70 GHz | 3.7559 | 3.7528 (ss_hot) | met at every corner |
| sweep slope step (monotonic) | at least 0 MHz | 117.1 | 107.5 (ss_hot) | met at every corner |
| power, tt, modulating | at most 2.4 mW | 2.341 | | met |
| start-up, VDD ramped from 0 V in 10 ns with IREF and the static and trim bits rising with it | at most 50 ns | 19.8 | 33.1 (ss_cold) | met at every corner |
| bias_stability, worst of the main stage and the follower, 0.08 to 0.50 V | at least 45 degrees | 63.4 | 57.2 (ss_cold) | met at every corner |
| ring_reach, drawn ring, TOP 0.08 V under VDD | at least 4.25 GHz | 6.14 | 4.2956 (ss_cold) | met at tt, ss_cold, ss_hot and ff_hot |
| logic bench, failed checks | 0 | 0 | | met |
| logic reset, unknown outputs | 0 | 0 | | met |
| flow, route violations | 0 | 0 | | met |
| slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.295 (slow), 0.107 (fast) | | met |
| array_dnl, extracted array alone, 20 samples at tt | at most 0.5 LSB | 0.089 worst | | met |

The trim at each corner, from the same run (trim bench):

| Corner | Static code | Trim code | f_H (GHz) | Span (MHz) | I_TOP (uA) | V_TOP (V) | Confirming runs | Model f_H offset (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 28 | 17 | 4.2589 | 503.0 | 672.9 | 0.963 | 1 | 3.2 |
| ss_cold | 47 | 26 | 4.2514 | 497.1 | 728.7 | 1.056 | 1 | 0.8 |
| ss_hot | 42 | 28 | 4.2512 | 499.3 | 711.1 | 1.052 | 1 | 3.5 |
| ff_cold | 17 | 11 | 4.2571 | 497.1 | 638.0 | 0.881 | 1 | 0.4 |
| ff_hot | 12 | 10 | 4.2600 | 498.9 | 601.0 | 0.849 | 1 | 0.5 |

The spread of I_TOP at f_H is 1.21 (ss_cold against ff_hot), inside the 1.6 budget, and the
static code lies within 12 to 47. On the model, static 0 runs 3.07 GHz (ss_cold) to 3.89 GHz
(ff_hot) and static 63 reaches 4.56 GHz at ss_cold; at ss_hot the model answers up to
static 60, 4.54 GHz. The sweep bench ran the same confirmation before its triangle and kept
the same codes at every corner, each with one confirming run. Its final code-0 step lies
within 0.25 MHz of that confirmed f_H at tt and ff, but 6.81 MHz (ss_cold) and 4.40 MHz
(ss_hot) under it, past the plan's 3 MHz (f_top_vs_trim_mhz). The nine-code bench ran at the
model's codes, which are these at every corner in this run.

The test pin in the running circuit carries the in-circuit current within 0.269% at tt and
1.100% at worst (ss_hot), against 0.229% and 0.981% for the DC deck beside it. With VDD
ramped from 0 V in 10 ns and the reference, the test-pin source and the static and trim bits
rising with it, the sweep's start-up is 15.5 ns (ff_hot) to 33.1 ns (ss_cold), and the reset
is released at 62.5 ns, 20 ns after the slowest corner has settled. The sweep's power is
2.341 mW at tt on the transistors, and 2.499 mW with the OpenROAD flow's 0.158 mW estimate for
the DDS added (an estimate, not the power row), which is over 2.4 mW.

The real-number model answered the nine codes at tt in 0.130 s of wall time, against 1463 s
for the nine-code staircase's ngspice run in the same CI run (model_speed_ratio 11,224 at tt,
41,880 to 46,124 at ss_cold and ff, and 78,716 at ss_hot, where the staircase ran twice). Both
are wall times on a loaded machine.

The OpenROAD flow bench of the same run places and routes 182 standard cells (2,700 um2 of
cells) and estimates 0.158 mW for the DDS at the typical Liberty corner and 40 MHz with the
tool's default activity. The M = 2048 spectra (`make spectra`) and the crossed corners
(`make crossed-corners`, doc/crossed_corners.md, last run on the schematic ring of 114c90c)
have not been run on this circuit.

## Sign-off

This project needs the `signoff` command (on the machine's PATH; `signoff help` describes it).
Only its last line `SIGNOFF PASS` counts as signed off. A run that ends in `SIGNOFF OPEN` has
everything that fails listed on signoff/pending. Three configurations run, each including its
locked limits file copied unchanged from the specification:

| Configuration | Kind | Checks |
|---|---|---|
| signoff/odisweep.toml | models | the transistor rows at five corners with the ring and the unit array extracted, the model's agreement, the logic bench and reset test, the OpenROAD flow, and three planted faults |
| signoff/ring_dco.toml | analog | DRC, LVS and extraction of the drawn ring, simulated from its own extraction, and ring_reach at four corners |
| signoff/dynamic_dac_array.toml | analog | DRC, LVS and capacitance extraction of the drawn unit array, its DNL bench at three corners and a planted layout fault |

The planted faults are patches in tests/faults/ that signoff applies to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| trim_msb_on_trim3.patch | the 16-leg trim bit's enable wired to TRIM3 | span (trim bench) |
| static_msb_on_static4.patch | the 32-unit static bit's enable wired to STATIC4; the model moves with it | fh_reach (trim bench) |
| dds_fold_dropped.patch | the DDS's fold on phase[15] dropped | logic_bench |
| array_b0_b1_labels_swapped.patch | the B0 and B1 pin labels of the drawn array swapped on their trunks | lvs (array configuration) |

## Using it

On a fresh machine that has the kit, ngspice, Icarus, KLayout, OpenROAD and signoff, start
with these two commands from the repository's root:

```
make sweep
make test
```

`make sweep` builds the logic, draws the unit array, builds the model at tt, confirms the
model's trim with one or two whole-circuit runs and runs the whole circuit at the confirmed
trim through one M = 8192 triangle, then prints the step frequencies, the slopes, the power
and the start-up. In CI, where it shared the cores with every other bench, the sweep bench
took 31 to 35 minutes a corner (table under CPU time).

`make test` is what CI runs: the unit tests, then the three sign-off configurations with their
planted faults. It took 73.5 minutes and 345 CPU-minutes in CI on 8 cores (table under CPU
time), and on 2 cores it would take about 173 minutes.

Both first run `make packages`, which installs the Debian packages of the tests and benches
(tcl, tcllib, make, time, patch and gnuplot-nox) when any is missing, and does nothing when
all are there. It calls apt-get, so it must run as root where a package is missing, as
in CI. A machine without make needs `apt-get install make` before anything else.

| Command | What it does |
|---|---|
| `make packages` | installs the missing Debian packages (as root) |
| `make test` | builds the logic and the model, draws the unit array, runs the Tcl unit tests and both `signoff run`s, which is what CI runs |
| `make unit` | builds the logic and the model and runs the Tcl unit tests alone (tests/all.tcl, about half a minute) |
| `make sweep` | runs the whole circuit at tt (trim, then one M = 8192 triangle) and prints the step frequencies |
| `make spectra` | builds the model's tables at tt, runs the DDS at M = 2048 into the model for 32 sub-carrier periods, and writes the carrier and code spectra to build/spectra and doc/ |
| `make flow` | runs the OpenROAD flow on the DDS and prints its violations, slacks and power |
| `make datasheet-plots`, `make datasheet` | draw doc/codes_corners.png and doc/static_corners.png from a sign-off run, and write doc/datasheet.md from doc/datasheet.in and that run (RUN, SIGNOFF_RUNS and RUN_NAME name it) |
| `make ring-corners` | runs the ring bench at the five corners into doc/ring_corners.md |
| `make crossed-corners` | runs each block's shortest bench and the model at the crossed corners into doc/crossed_corners.md (outside CI) |
| `make time-step` | runs the time-step and settling study into doc/time_step.md (outside CI, about 70 minutes) |
| `make layout`, `make layout-plot` | writes the unit array's and the ring's GDS into build/layout, and draws doc/dynamic_dac_array.png and doc/ring_dco.png from them |
| `make extract` | writes the ring's own extraction into build/own from the current GDS (every bench target runs it first) |
| `make ring-extraction` | runs the ring bench on the schematic, signoff's netlist, the own extraction and the slow bound, and dac_block with the array at both pre_layout settings, into doc/ring_extraction.md (outside CI) |
| `make plot` | draws doc/sweep_tt.png from the last `make sweep` |

While designing, one bench at one corner is `signoff sim signoff/odisweep.toml BENCH --corner tt`
(benches with rows: trim, nine_codes, sweep, dnl, static_bias, logic, flow; block benches
without rows: ring, static_step, dac_block, dds_block, model_tables).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: reference_mirror, static_dac with its servo, dynamic_dac (parent) with dynamic_dac_array, test_mux, ring_dco, and the top level odisweep |
| layout/ | the KLayout scripts that draw the unit array and the ring from the kit's PCells, the bare devices that the own extraction measures, the own extraction (own_extraction.tcl with layout/magic.toml, the configuration that gives Magic's netlist), and the plot script |
| rtl/ | subcarrier_dds.sv, its d_cosim wrapper and rtl.mk (Icarus builds of the logic, the model and the logic benches) |
| model/ | the real-number model of the top node, its query program and the triangle bench of `make spectra` |
| flow/ | the OpenROAD flow script, its configuration and constraints for the DDS |
| bench/ | the sign-off benches (Tcl commands around generated ngspice decks, the logic benches in SystemVerilog, and bench/ring.sp), the block benches in bench/blocks/, and the configurations of the crossed corners and the time-step study |
| tcl/ | the edge-counting frequency meter, the trim routine, the model's tables, deck generation, linearity figures, spectra, and the writers of the tables and plots in doc/ |
| tests/ | tcltest unit tests, run by tests/all.tcl, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet and its template, design review table, design failures, unit array, ring bench at five corners, crossed corners, time step and settling, staircase settling, plots |
| signoff/ | the sign-off configurations, the locked limits and the pending list |

## How the benches work

Every bench that needs a trimmed state builds the model itself at its corner, because
benches share no results. The model's tables come from block runs: DC sweeps of the top
node for the static DAC (code 0 and each bit), for the dynamic DAC through the test mux (code
0 and each bit at T = 16, and code 63 at every trim, each set in one nested sweep), and the
ring with its top node forced from 0.74 to 1.10 V. The model then solves

    I_static(s, V_TOP) - I_dynamic(d, T, V_TOP) = I_ring(V_TOP),    f = F_ring(V_TOP)

for every static code with the dynamic DAC off, picks the code nearest f_H, and picks the trim
whose span f(0) - f(63) lies nearest 500 MHz. In the trim bench one whole-circuit run at those
codes confirms them: code 0 gives f_H and code 63 the span. Where the measured errors, taken
as offsets on the model, point to other codes, a second run confirms those, and the better of
the two is kept. The sweep bench runs the same confirmation before its triangle and sweeps at
the confirmed codes, so its rows judge the trim that the part would be given. The nine-code
bench runs at the model's codes without it, because linearity, the test pin and the model's
agreement do not depend on which of two neighbouring trims is kept. It steps codes 7 to 63
in one transient and prints the model's frequency at the nine codes against the transistors
(model_error_mhz), and it times the model against its own staircase (model_speed_ratio).

In the same transient the nine codes run again with TEST_EN raised through the top level, a
second staircase while the ring keeps running on the static current. The test pin is held at
0.6 V through 50 ohm, and at each code its current is averaged over whole ring periods in two
1 ns windows that must agree within 0.1% of the in-circuit current. test_error_pct compares
the later window with the dynamic DAC's in-circuit current of the normal step at the same
code. A DC deck of the reference, the dynamic DAC and the mux is printed beside it as a
cross-check (test_error_dc_pct) and judges nothing.

Every deck that holds the ring runs trap with a 3 ps maximum step and reltol 1e-4. On the
schematic ring that step read within 2 MHz of a run at a quarter of it (doc/time_step.md), and
the study has not been repeated on the drawn ring. A counted step waits a settle and then
counts two 3.8 ns windows of OUT back to back, and it fails when the two differ by more than
1 MHz. The settles are 2 ns over the longest measured at the corners of the run's process
(doc/time_step.md, doc/stair_settle.md), and a process measured at none of them takes the
longest of each. A run whose windows disagree is run once more with every settle doubled
before the bench fails. Currents that the DNL compares come from DC sweeps, and the dnl
bench's V_TOP from a ring run at a 10 ps step, because only frequencies need the converged
step.

The sweep bench ramps VDD from zero in 10 ns with no initial condition. The 20 uA reference,
the test-pin source and the static and trim bits rise with it, because nothing on the same
rail can drive a current before VDD is up, and the reference mirror has its own start-up
path for that. The DDS is held in reset until 62.5 ns (mid-period, more than 10 ns after the
slowest measured start-up), and the bench runs one 200 ns triangle at M = 8192 with one spare
step and stops after the last window. The buffered code bits are written beside OUT, each
window runs from 10 to 24.8 ns after the measured code change, and the slopes are split at
the highest measured code. It prints f_top_vs_trim_mhz, its final code-0 step against the
confirmed f_H, the split of the power, and the total power with the OpenROAD flow's estimate
for the DDS (power_with_logic_estimate_mw), which is an estimate and not the power row.

The logic bench builds the model at tt and runs the DDS in Icarus around it. On every clock
it checks the registered code against the triangle formula and the known sequences at
M = 8192, 2048, 1 and 0, and that the model's frequency falls on every rising code step
at the model-first codes (check_failures). A reset test asserts rst_n mid-run, away from a
clock edge, and counts unknown or non-zero outputs after reset (reset_unknowns). The flow
bench runs the stock OpenROAD flow (ihp-sg13g2) on the DDS at 40 MHz with the slow and fast
Liberty corners, and times the routed block at each corner alone with a 5% derate.

## CPU time

Every ngspice run uses one thread. The figures are from the clean-clone `bash .ci/run` of
commit 31dec5a on this machine's 8 cores, where signoff starts every run of the models
configuration at once, the array and ring configurations run beside it, and the faults follow.

| Run | Wall time | CPU time |
|---|---|---|
| whole CI (`make test` under /usr/bin/time) | 73.5 min (4413 s) | 345 CPU-minutes (20,601 s user, 126 s system) |
| signoff run of signoff/odisweep.toml, spec check | 66.7 min | |
| its fault check, three faults | 6.0 min | |
| signoff run of signoff/dynamic_dac_array.toml, spec check (beside the main run) | 6.9 min | |
| signoff run of signoff/ring_dco.toml, spec check (beside the main run) | 1.2 min | |
| sweep bench, each corner, its confirming run included | 31 to 35 min | |
| its confirming run, each corner | 5.3 to 9.3 min | |
| nine-code bench at tt and ff (niced) | 32.8 to 33.9 min | |
| nine-code bench at ss_cold (niced) | 39.4 min | |
| nine-code bench at ss_hot (niced), its staircase run twice | 66.7 min | |
| trim bench, each corner | 8.2 to 12.6 min | |
| dnl bench, all 20 samples at tt (niced) | about 20.6 min | |
| static bias bench, each corner | 4.9 to 6.1 min | |
| logic and flow benches (niced) | about 18.4 min each | |

The wall times of the benches are from their run folders' file times, and the confirming
run's from the sweep bench's own trim_wall_s, with every run sharing the cores. The ss_hot
nine-code staircase ran again with every settle doubled, because the test pin's current at
code 56 had not settled within its 4.25 ns test-step settle, and that second staircase, about
27 minutes, is what puts CI past the plan's 60 minutes. CI is bound by its total CPU time and
needs 8 cores: on 2 cores this run's 345 CPU-minutes would take about 173 minutes, past the
120 minutes that CI is given.

## Notes for users

- The DDS reset is asynchronous and active low, so the code is 0 (f_H) from power-up. It must
  be released away from a clock edge.
- static_dac has a VSS port beyond the plan's port list, because each bit's gate switch is a
  transmission gate with a local inverter.
- The static bias servo's closed-loop time constant is 3.9 to 5.7 ns against the plan's
  1.5 ns, which is not a row of the specification (static_bias bench of the CI run,
  schematic). Every calibration and nine-code step waits for it and proves its settling with
  two windows. Its response after a full-scale code step (`static_step`) has not been run on
  this circuit.
- The static current holds within its 3% budget from 0.08 to 0.50 V of headroom at every
  corner but ff_hot, where it drifts 4.98% (static_bias, schematic). The ring runs with 0.41 V
  of headroom or more there, so no row reaches that point.
- IREF must not be left open while VDD is up. The reference mirror's start-up path then holds
  the input near its threshold instead of letting it fall to zero.
- The dynamic DAC's compliance against its 0.35 V budget has not been measured on this circuit
  (bench/blocks/dac_block.sp is outside CI). In the circuit its output stays at or above
  0.770 V (ff_hot, nine-code bench), so no row depends on it.
- The ring core takes 0.744 mW against its 0.6 mW share of the plan's 1.9 mW power target, and
  the rest on VDD 1.534 mW against 1.3 mW (sweep at tt). The power row (2.4 mW) is met on the
  transistors at 2.341 mW, and the datasheet gives the split.
