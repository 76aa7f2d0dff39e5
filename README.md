# odisweep-dac

odisweep-dac is the carrier generator of an FM-UWB body-area transmitter on IHP SG13G2. A
three-stage current-starved ring oscillator is fed at its top node by two current DACs. A
static PMOS DAC sources the current that sets the top frequency f_H = 4.25 GHz, and a cascoded
NMOS dynamic DAC sinks part of it under a 6-bit triangular sub-carrier code, so the carrier
sweeps 500 MHz down from f_H and back. The dynamic DAC runs from its own trimmed reference, so
the span follows the 5-bit trim and not the static code. Every device is sg13_lv, on one 1.14
to 1.26 V rail, over -20 to 85 C.

```
 IREF 20 uA ──► reference_mirror ─IBIAS─► static_dac ──────────────┐ sources
               TRIM[4:0] ─┘   └─VBN,VCN─► dynamic_dac ─► test_mux ─┤ TOP ──► ring_dco ──► OUT (50 fF)
                                           ▲ CODE[5:0]    │   ▲    │  cap_cmim
 CLK 40 MHz ─► subcarrier_dds ─────────────┘              │  TEST_EN
                 (SystemVerilog, d_cosim)                 └──► TEST (held at 0.6 V)
 STATIC[5:0] ─► static_dac (servo inside drives the array gates, VBPS)
```

Every analog block is a hand-written transistor netlist on the kit's devices. The static DAC
biases its array from a servo: a 44-unit replica carries IBIAS, and an amplifier drives the
array gate bias VBPS so that the replica's drain follows V_TOP, so each unit keeps its share
at any headroom. The dynamic DAC's unit array is drawn (layout/dynamic_dac_array.py) and every
bench simulates it extracted. The sub-carrier logic runs beside the transistors through
ngspice's d_cosim. A real-number SystemVerilog model (model/) solves the top node from block
runs at the bench's corner, and the trim routine picks its codes on it and confirms them on
transistors.

## Results

Figures from the clean-clone `bash .ci/run` of commit 64dc346 (its `make test`, both
`signoff run`s). The static DAC, reference mirror, test mux and ring are schematics with
estimated wire loads, and the dynamic DAC's unit array is extracted (capacitance only) in
every bench. Limits are the specification's. Later commits change the static bias bench's
time-out and documents only.

That run ended in SIGNOFF FAIL for one reason: four of the five static bias runs (ss_cold,
ss_hot, ff_cold, ff_hot) were stopped by their 30-minute time-out in the deck's last transient,
because forty runs shared eight cores, so bias_stability had no value there. The time-out is
now 90 minutes. The CI of the present commit was started but not run to its end in the time
available, so the SIGNOFF OPEN that these figures point to is not yet shown by a run. Every
other row passed or is on signoff/pending. The phase margins at the four other corners come
from `signoff sim signoff/odisweep.toml static_bias` runs (schematic, doc/design_failures.md):
49.9 (ss_cold), 53.8 (ss_hot), 57.3 (ff_cold) and 58.7 degrees (ff_hot), and the ss_cold
figure was read again on this commit.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| fh_reach, f_H error after trim | at most 20 MHz | 4.2 | 11.5 (ff_cold) | met at every corner |
| span after trim | 475 to 525 MHz | 498.5 | 494.7 (ff_hot) to 503.8 (ff_cold) | met at every corner |
| span error (stretch) | at most 10 MHz | 1.5 | 5.3 (ff_hot) | met at every corner |
| INL, 20 mismatch samples at tt | at most 0.5 LSB | 0.107 worst | | met |
| DNL, 20 mismatch samples at tt | at most 0.5 LSB (0.25 stretch) | 0.123 worst | | met |
| linearity, nine codes | at most 15 MHz | 1.67 | 2.55 (ss_hot) | met at every corner |
| test mode, nine codes | at most 2% | 0.25 | 0.53 (ss_hot) | met at every corner |
| model agreement, nine codes | at most 15 MHz | 1.76 | 2.41 (ff_cold) | met at every corner |
| sweep f_top | at most 4.275 GHz | 4.2459 | 4.2568 (ss_cold) | met at every corner |
| sweep f_bottom | at least 3.70 GHz | 3.7473 | 3.7349 (ff_cold) | met at every corner |
| sweep slope step (monotonic) | at least 0 MHz | 116.2 | 113.9 (ss_hot) | met at every corner |
| power, tt, modulating | at most 2.4 mW | 1.977 | | met |
| start-up | at most 50 ns | 20.2 | 30.2 (ss_cold) | met at every corner |
| bias_stability, static bias loop phase margin | at least 45 degrees | 54.6 | 49.9 (ss_cold) | met at tt in this run, see below |
| array_dnl, extracted array alone, 20 samples | at most 0.5 LSB | 0.127 | 0.148 (ss_cold) | met (CI runs tt; ss_cold and ff_hot from doc/dynamic_dac_array.md) |
| logic bench, reset, flow and slack | 0 failures, 0 ns | | | not built |

The trim at each corner, from the same run (trim bench):

| Corner | Static code | Trim code | f_H (GHz) | I_TOP (uA) | V_TOP (V) | Confirming runs | Model f_H offset (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 30 | 18 | 4.2458 | 492.5 | 0.938 | 1 | 1.9 |
| ss_cold | 51 | 26 | 4.2576 | 540.1 | 1.034 | 1 | -1.2 |
| ss_hot | 43 | 25 | 4.2500 | 523.8 | 1.025 | 1 | 1.3 |
| ff_cold | 18 | 12 | 4.2385 | 464.9 | 0.859 | 2 | -1.2 |
| ff_hot | 12 | 10 | 4.2559 | 437.6 | 0.823 | 1 | 1.1 |

The spread of I_TOP at f_H is 1.24 (ss_cold against ff_hot), inside the 1.6 budget, and the
static code lies within 4 to 59 at every corner. The sweep's final code-0 step lies within
0.74 MHz of its own trim's f_H at every corner (f_top_vs_trim_mhz, limit 3 MHz in the plan).

signoff/pending lists every part of the specification that is not built yet. The crossed
corners (ff on the low supply, ss on the high supply, tt with both passive corners, and ss
and ff with the opposite passives) are run outside CI by `make crossed-corners` and recorded
in doc/crossed_corners.md: every block works at every crossing and no limit is missed there.
The budgets that stay open at the locked and crossed corners alike are listed under Notes.

## Sign-off

This project needs the `signoff` command (on the machine's PATH; `signoff help` describes it).
Only its last line `SIGNOFF PASS` counts as signed off. The present state ends in
`SIGNOFF OPEN`: everything that fails is on signoff/pending. Two configurations run, each
including its locked limits file copied unchanged from the specification:

| Configuration | Kind | Checks |
|---|---|---|
| signoff/odisweep.toml | models | the transistor rows at five corners, with the unit array extracted |
| signoff/dynamic_dac_array.toml | analog | DRC, LVS and capacitance extraction of the drawn unit array, its DNL bench at three corners and a planted layout fault |

## Using it

| Command | What it does |
|---|---|
| `make test` | builds the logic and the model, draws the unit array, runs the Tcl unit tests and both `signoff run`s, which is what CI runs |
| `make sweep` | runs the whole circuit at tt (trim, then one M = 8192 triangle) and prints the step frequencies |
| `make ring-corners` | runs the ring bench at the five corners into doc/ring_corners.md |
| `make crossed-corners` | runs each block's shortest bench and the model at the crossed corners into doc/crossed_corners.md (outside CI) |
| `make time-step` | runs the time-step and settling study into doc/time_step.md (outside CI, about 70 minutes) |
| `make layout`, `make layout-plot` | writes the unit array's GDS into build/layout, and draws doc/dynamic_dac_array.png from it |
| `make plot` | draws doc/sweep_tt.png from the last `make sweep` (needs gnuplot, which CI does not use) |

While designing, one bench at one corner is `signoff sim signoff/odisweep.toml BENCH --corner tt`
(benches: ring, trim, nine_codes, sweep, dnl, static_bias, and the block benches dac_block and
dds_block).

![Sweep at tt](doc/sweep_tt.png)

The plot is made by `make plot` (tcl/plot_sweep.tcl) from the tt sweep bench's data of the CI
run of commit 64dc346 (extracted array): the OUT frequency averaged over eight periods, and the
buffered code.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: reference_mirror, static_dac with its servo, dynamic_dac (parent) with dynamic_dac_array, test_mux, ring_dco, and the top level odisweep |
| layout/ | the KLayout script that draws the unit array from the kit's PCells, and its plot script |
| rtl/ | subcarrier_dds.sv, its d_cosim wrapper and rtl.mk (Icarus builds of the logic and the model) |
| model/ | the real-number model of the top node and its query program |
| bench/ | the sign-off benches (Tcl commands around generated ngspice decks, and bench/ring.sp), the block benches in bench/blocks/, and the configurations of the crossed corners and the time-step study |
| tcl/ | the edge-counting frequency meter, the trim routine, the model's tables, deck generation, linearity figures and the table writers for doc/ |
| tests/ | tcltest unit tests, run by tests/all.tcl, with their inputs in tests/cases/ and the planted layout fault in tests/faults/ |
| doc/ | design review table, design failures, unit array, ring bench at five corners, crossed corners, time step and settling |
| signoff/ | the sign-off configurations, the locked limits and the pending list |

## How the benches work

Every bench that needs a calibrated state runs the trim routine itself (tcl/trim.tcl), because
benches share no results. The routine first builds the model at the bench's corner from block
runs: DC sweeps of the top node for the static DAC (code 0 and each bit), for the dynamic DAC
through the test mux (code 0 and each bit at T = 16, and code 63 at every trim), and the ring
with its top node forced from 0.74 to 1.10 V. The model then solves

    I_static(s, V_TOP) - I_dynamic(d, T, V_TOP) = I_ring(V_TOP),    f = F_ring(V_TOP)

for every static code with the dynamic DAC off, picks the code nearest f_H, and picks the trim
whose span f(0) - f(63) lies nearest 500 MHz. One whole-circuit run at those codes confirms
them: code 0 gives f_H and code 63 the span. Where the measured errors, taken as offsets on
the model, point to other codes, a second run confirms those, and the better of the two is
kept. After its trim the nine-code bench steps codes 7 to 63 in one transient, in circuit and
then on the test pin, and prints the model's frequency at the nine codes against the
transistors (model_error_mhz).

Every deck that holds the ring runs trap with a 3 ps maximum step and reltol 1e-4, within
2 MHz of a run at a quarter of the step (doc/time_step.md). A confirming or nine-code step
settles 19.25 ns after the start and 15.5 ns after a code change, each 2 ns over the longest
that `make time-step` measured at the five corners, and then counts two 3.8 ns windows of OUT
back to back. The step fails when the two differ by more than 1 MHz, and its figures come from
the later window.

The sweep bench ramps VDD from zero in 10 ns with no initial condition, holds the DDS in reset
until 37.5 ns (mid-period) and runs one 200 ns triangle at M = 8192 with one spare step, and
stops after the last window. The buffered code bits are written beside OUT, each window runs
from 10 to 24.8 ns after the measured code change, and the slopes are split at the highest
measured code. It prints f_top_vs_trim_mhz, its final code-0 step against its own trim's f_H.
The dnl bench takes V_TOP at codes 0 and 63 from the running ring at static 32 and T = 16,
then steps all 64 codes through the test mux with the test pin held at the interpolated V_TOP.

## CPU time

Every ngspice run uses one thread. The figures are from the clean-clone `bash .ci/run` of
commit 64dc346 on this machine's 8 cores, where signoff starts all 40 runs of the models
configuration at once and the array configuration after it.

| Run | Wall time | CPU time |
|---|---|---|
| whole CI (`make test` under /usr/bin/time) | 86.7 min (5200 s) | 594 CPU-minutes (35,615 s user, 163 s system) |
| signoff run of signoff/odisweep.toml, spec check | 82.2 min | |
| signoff run of signoff/dynamic_dac_array.toml, spec check (20 samples) | 4.0 min | |
| trim bench, each corner | 31 to 39 min | about 8 CPU-minutes with one confirming run (7.7 at tt alone) |
| nine-code bench, each corner | 66 to 72 min | |
| sweep bench, each corner (the longest runs) | 72 to 82 min (ff_cold, two confirming runs) | its sweep deck alone about 37 CPU-minutes |
| dnl bench, all 20 samples at tt | 17 min | |
| static bias bench, tt | 29 min | four other corners stopped at the 30-minute time-out |

The wall times of the benches are from their run folders' file times, with every run sharing
the cores. The model-first trim took CI from 745 CPU-minutes and 111.6 minutes (the previous
landing's CI, secant search on transistors) to 594 CPU-minutes and 86.7 minutes. On 2 cores
the same work would take about 300 minutes, well past the 120 minutes that CI is given, so
CI needs a machine with 8 cores. The plan's 60 minutes once the trim is model-first is not
reached (ci_budget in signoff/pending): the nine-code staircases and the sweeps are now most
of it.

## Notes for users

- The DDS reset is asynchronous and active low, so the code is 0 (f_H) from power-up. It must
  be released away from a clock edge.
- static_dac has a VSS port beyond the plan's port list, because each bit's gate switch is a
  transmission gate with a local inverter.
- Two budgets of the static bias servo are open, and neither is a row of the specification.
  Its closed-loop time constant is 2.2 to 4.7 ns against 1.5 ns, and after a full-scale
  dynamic code step TOP is 0.11% (ss_cold) and 0.21% (ss_hot) off at 5 ns against 0.1%
  (`signoff sim signoff/odisweep.toml static_bias` at each corner, schematic, table in
  doc/design_failures.md). Every calibration and nine-code step waits for it (19.25 ns after
  the start, 15.5 ns after a code change) and proves its settling with two windows.
- The dynamic DAC's compliance is 0.284 V (ss_cold) and 0.335 V (tt), and 0.405 V at ff_hot
  against the 0.35 V budget (bench/blocks/dac_block.sp with the extracted array, table in
  doc/dynamic_dac_array.md); an earlier run of the same bench on the 0.8u/8u tile read 0.394 V
  at ss_hot (doc/design_failures.md). In the circuit its output sits near V_TOP, 0.757 V or
  more at every corner (v_out_min_v of the nine-code bench in the CI run of 64dc346), so no
  row depends on it. A unit with a lower knee is the fix.
- The servo draws about 0.37 mW at tt that never reaches TOP (static_bias bench, schematic),
  so the references, the servo and the DAC dump take about 0.62 mW against the 0.5 mW share of
  the 1.9 mW power target, an estimate from the block benches in doc/design_failures.md. The
  power row (2.4 mW) is met: 1.977 mW at tt in the CI run of 64dc346.
