# odisweep-dac

odisweep-dac is the carrier generator of an FM-UWB body-area transmitter on IHP SG13G2. A
three-stage current-starved ring oscillator is fed at its top node by two current DACs. A
static PMOS DAC sources the current that sets the top frequency f_H = 4.25 GHz, and a cascoded
NMOS dynamic DAC sinks part of it under a 6-bit triangular sub-carrier code, so the carrier
sweeps 500 MHz down from f_H and back. The dynamic DAC runs from its own trimmed reference, so
the span follows the 5-bit trim and not the static code. Every device is sg13_lv, on one 1.14
to 1.26 V rail, over -20 to 85 C.

```
 IREF 20 uA ──► reference_mirror ──VBP──► static_dac ──────────────┐ sources
               TRIM[4:0] ─┘   └─VBN,VCN─► dynamic_dac ─► test_mux ─┤ TOP ──► ring_dco ──► OUT (50 fF)
                                           ▲ CODE[5:0]    │   ▲    │  cap_cmim
 CLK 40 MHz ─► subcarrier_dds ─────────────┘              │  TEST_EN
                 (SystemVerilog, d_cosim)                 └──► TEST (held at 0.6 V)
 STATIC[5:0] ─► static_dac
```

This is the first cut: every analog block is a hand-written transistor netlist on the kit's
devices, the sub-carrier logic runs beside them through ngspice's d_cosim, and the whole
circuit does its job at the typical corner. Nothing is drawn yet.

## Results

Figures from the schematic with estimated wire loads, printed by the sign-off benches in the
`bash .ci/run` run of commit 06fdc1b on a clean clone (its `make test`, the whole
`signoff run`). Later commits change only the bench schedule and documents, and the run of
52e31ad printed the same figures. Limits are the
specification's.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| fh_reach, f_H error after the static search | at most 20 MHz | 2.1 | 336 (ss_cold) | met at tt, ff_cold, ff_hot |
| span after trim | 475 to 525 MHz | 496.7 | 406.5 (ss_hot) | met at tt, ff_cold, ff_hot |
| span error (stretch) | at most 10 MHz | 3.3 | 93.5 (ss_hot) | met at tt, ff_cold, ff_hot |
| INL, 20 mismatch samples at tt | at most 0.5 LSB | 0.160 worst | | met on the schematic, layout not drawn |
| DNL, 20 mismatch samples at tt | at most 0.5 LSB (0.25 stretch) | 0.146 worst | | met on the schematic, layout not drawn |
| linearity, nine codes | at most 15 MHz | 1.9 | 6.1 (ss_hot) | met at every corner |
| test mode, nine codes | at most 2% | 0.45 | 0.80 (ss_hot) | met at every corner |
| sweep f_top | at most 4.275 GHz | 4.258 | 4.271 (ff_hot) | met at every corner |
| sweep f_bottom | at least 3.70 GHz | 3.756 | 3.463 (ss_cold) | met except at ss_cold |
| sweep slope step (monotonic) | at least 0 MHz | 116.4 | 86.9 (ss_hot) | met at every corner |
| power, tt, modulating | at most 2.4 mW | 1.756 | | met |
| start-up | at most 50 ns | 15.4 | 17.2 (ff_hot) | met at every corner |
| model agreement | at most 15 MHz | | | model not built |
| logic bench, reset, flow and slack | 0 failures, 0 ns | | | not built |

At ss_cold and ss_hot the ring cannot reach f_H: the static search ends at code 63 with
f = 3.93 GHz (ss_cold) and 4.15 GHz (ss_hot), because the static DAC runs out of headroom near
V_TOP = 1.01 V while the ring needs about 1.03 V at those corners for 4.25 GHz. This is the
speed risk that the plan names first, and doc/ring_corners.md records the ring alone at all
five corners. The trim bench prints I_TOP, V_TOP and both codes at every corner. Where f_H is
reached, I_TOP at f_H runs from 440 uA (ff_hot) to 494 uA (tt). The ring alone needs about
530 uA for 4.25 GHz at ss_cold, which would make the corner spread about 1.2, inside the 1.6
budget. What falls short at ss is the static current at low headroom (484 uA at code 63 and
V_TOP = 1.01 V at ss_cold) together with the ring's speed at a given V_TOP.

signoff/pending lists every row that is not met yet with its best figure, and every part of
the specification that is not built yet.

## Sign-off

This project needs the `signoff` command (on the machine's PATH; `signoff help` describes it).
Only its last line `SIGNOFF PASS` counts as signed off. The present state ends in
`SIGNOFF OPEN`: everything that fails is on signoff/pending. signoff/odisweep.limits.toml is
the specification's locked limits file, copied unchanged, and signoff/odisweep.toml includes it
and lists the leaf blocks and benches.

## Using it

Two commands do all the set-up on a fresh machine that has the project's tools:

| Command | What it does |
|---|---|
| `make sweep` | builds the logic, runs the whole circuit at tt (trim, then one M = 8192 triangle) and prints the step frequencies |
| `make test` | builds the logic, runs the Tcl unit tests and the whole `signoff run`, which is what CI runs |

`make ring-corners` runs the ring bench at the five corners and rewrites doc/ring_corners.md.
`make plot` draws doc/sweep_tt.png from the last `make sweep` (it needs gnuplot, which CI does
not use).

![Sweep at tt](doc/sweep_tt.png)

The plot is made by tcl/plot_sweep.tcl from the tt sweep bench's data of the run above (the
OUT frequency averaged over eight periods, and the buffered code).

While designing, one bench at one corner is `signoff sim signoff/odisweep.toml BENCH --corner tt`
(benches: ring, trim, nine_codes, sweep, dnl, and the block benches dac_block and dds_block).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: reference_mirror, static_dac, dynamic_dac (parent) with dynamic_dac_array, test_mux, ring_dco, and the top level odisweep |
| rtl/ | subcarrier_dds.sv, its d_cosim wrapper and rtl.mk (Icarus build) |
| bench/ | the sign-off benches (Tcl commands around generated ngspice decks, and bench/ring.sp) and the block benches in bench/blocks/ |
| tcl/ | the edge-counting frequency meter, the secant search, the trim routine, deck generation and linearity figures |
| tests/ | tcltest unit tests, run by tests/all.tcl, with their inputs in tests/cases/ |
| doc/ | design review table, design failures, ring bench at five corners, sweep plot |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

## How the benches work

Every bench that needs a calibrated state runs the trim routine itself (tcl/trim.tcl). It
searches the static code with the dynamic DAC off for f_H, and then the trim code for a
500 MHz span, each by a secant search on transistors with at most four ring runs, so at most
eight in all. Each ring run starts from the operating point with an initial condition on one
ring node, lets the top node settle for 8 ns and counts edges of OUT over the next 3.8 ns. Code
0 carries no dynamic current, so f(0) comes from the static search and each trim run needs
code 63 alone.

The sweep bench ramps VDD from zero in 10 ns with no initial condition, holds the DDS in reset
until 62.5 ns (mid-period) and runs one 200 ns triangle at M = 8192 with one spare step. The
buffered code bits are written beside OUT, each window runs from 10 to 24.8 ns after the
measured code change (0.2 ns is left clear of the next change for bit skew), and the slopes
are split at the highest measured code. The nine-code bench steps codes 7 to 63 in one
transient, first in circuit and then on the test pin held at 0.6 V. The dnl bench takes V_TOP
at codes 0 and 63 from the running ring at static 32 and T = 16, then steps all 64 codes
through the test mux with the test pin held at the interpolated V_TOP.

## CPU time

Every ngspice run uses one thread. The whole circuit costs 3.7 s (tt) to 6 s (ff_cold) of
CPU for each simulated nanosecond, because the ring's edges hold the time step near 4 ps.

| Run | Wall time | CPU time |
|---|---|---|
| `bash .ci/run` of commit 06fdc1b, 8 cores, 32 jobs at once | 53.8 min | 307 CPU-minutes (18,427 s user) |
| `bash .ci/run` of commit 52e31ad, the same with the other benches under nice | 59.3 min | 324 CPU-minutes (19,456 s user) |
| longest single run: sweep deck at ff_cold (325 ns), in the full `make test` run of commit b23508e with one job a core | 32.5 min | about 32.5 min |
| whole sweep bench at ff_cold, with its trim routine, same run | 37.9 min | about 38 min |

The plan budgets 180 CPU-minutes for CI, so this is open in signoff/pending. Most of it is the
trim routine, which each of three benches runs at each corner, and the 325 ns whole-circuit
sweep. The sweep runs are the longest, so the other benches run under nice and yield to them.
In the run of 52e31ad three of the five sweep runs waited 8 minutes for a free job, because
signoff starts the benches in the order of the rows and 32 jobs were fewer than the 35 bench
runs. The Makefile now allows 40 jobs, so every sweep run starts at once.

## Notes for users

- The DDS reset is asynchronous and active low, so the code is 0 (f_H) from power-up. It must
  be released away from a clock edge.
- static_dac has a VSS port beyond the plan's port list, because each bit's gate switch is a
  transmission gate with a local inverter.
- The dynamic DAC's compliance is 0.34 V at tt and 0.41 V at ff_hot against the 0.35 V budget.
  In the circuit its output sits near V_TOP, above 0.75 V at every corner (v_out_min_v of the
  nine-code bench), so no row depends on it.
- The output chain draws about 0.85 mW at tt against a 0.7 mW share of the power budget.
