# Design failures

Each entry is a failure met while the circuit was designed, with its cause and the fix.
The figures come from scratch runs on the schematic made while designing, which are not kept
and not part of CI, unless a bench is named.

## Ring and static DAC

**Output chain stalled at low and high V_TOP.** The first ring bench counted edges on OUT
and found too few at V_TOP = 0.8 V, because the AC-coupled second isolation stage took about
4 ns to centre its bias through a 55 kohm feedback resistor. The resistor was cut to about
21 kohm (rhigh 0.5u/7u). At V_TOP = VDD the ring runs near 7.6 GHz at tt and the buffer chain
no longer follows, so the ring bench now counts edges on a ring node. That point is outside
the operating range, where V_TOP stays at least 0.12 V under VDD.

**Output chain lost swing and duty cycle at ss.** With the first buffer chain OUT never
crossed VDD/2 at ss_cold near 3.9 GHz, so the static search found no edges. A stronger chain
restored the swing but left the duty cycle near 45% and the swing under 90% at ss_cold near
4.6 GHz, because every stage there passes a near-sine of about 0.7 V and any DC offset between
stages clips one side. The output stage is now AC coupled and self-biased at its own trip point
as well, which holds the duty cycle at 49.8 to 50.7% and the swing above 93% of VDD at every
corner (forced-TOP runs from 3.7 to 4.6 GHz). The chain now draws about 0.85 mW at tt, over its
0.7 mW share of the power budget. A self-bias resistor fed from OUT instead was tried and
oscillated on its own at a third of the ring frequency.

**f_H is out of reach at ss.** At ss_cold and ss_hot the static search ends at code 63 with
3.93 and 4.15 GHz. The ring needs V_TOP near 1.03 V for 4.25 GHz there (doc/ring_corners.md),
and the static units at 4u/0.5u lose current as the headroom falls toward 0.1 V. Wider units
gain only about 4% at that headroom in a DC run of the static array alone, so the fix must
also make the ring faster at a given V_TOP. This was the first risk of the plan. The static
DAC is now biased by a servo (below), and the trim finds f_H at ss_cold and ss_hot without
touching the ring.

**Slow settling of the top node.** After a start or a code step, V_TOP crept with a time
constant of about 2 ns, where the decoupling alone gives under 1 ns. Runs with the static DAC
replaced by an ideal source settled in 5 ns, which placed the tail in the static DAC: a step of
TOP couples through the gate-drain capacitance of the static units onto their gates, and the
bit gates recovered only through one minimum gate switch each. The switch to VBP is now one
device a unit, which halved the remaining error 8 ns after a step. About 0.15 mV is still left
8 ns after a start, because VBP itself recovers through the reference mirror. The first
benches therefore allowed 8 ns of settling in calibration runs, which later proved too short
(see Logic and benches). With the servo the array gates are driven by the loop, and the
settle is measured at every corner instead (doc/time_step.md). The loop is slowest at ss,
where calibration runs need 17.25 ns from the operating point, so every counted window now
waits 19.25 ns.

## Dynamic DAC and reference

**VCN settled at 174 ns.** Wide cascodes loaded a 7 uA resistor branch with several pF. The
cascodes were cut to 2u/1u and VCN is now fed with 32 uA from eight static units.

**VBP settled 37.5 ns after the supply.** The cascoded IREF input had to charge the pin's
1 pF to 0.5 V at 20 uA. The input diode is now plain and the copy cascoded.

**VBN settled at 87 ns.** About 6 pF of unit gates were charged by the 48 uA of trim legs
alone. A start-up kick (a detector of five array units against two legs, an inverter and a
PMOS) now charges VBN and is off in steady state. VBN settles 20 ns after the supply at tt and
28.6 ns at ss_cold.

**Compliance read 0.43 V, then 0.41 V at ff_hot.** The unit source sits just past its knee
only when VCN tracks the cascode, and the VCN diode does not track it with temperature. VCN
was set for a unit VDS of about 0.29 V, which gives 0.34 V at tt and 0.29 V at ss_cold, and
ff_hot still reads 0.407 V against the 0.35 V budget. VCN alone cannot fix it (see the
servo section below), and the split 0.8u/4u source of the drawn array reads 0.405 V, so this
is open. In the circuit the DAC output sits near V_TOP, above 0.7 V at every corner, so no row
depends on it.

**Mux drop of 48 mV.** The PMOS of each transmission gate was widened from 8u to 16u, and the
drop at full scale is now 25 mV.

**The reference flowed before the supply.** The sweep bench and static_step ramped VDD from
zero in 10 ns, but IREF came from a DC source, so the operating point at t = 0 already had
20 uA in the input diode and the pin charged to about 0.5 V. No reference on the same rail
can do that. IREF and the test-pin source now rise with VDD over the same 10 ns in every
ramped bench (circuit::sources with its ramp, static_step, and dac_block, whose held TOP and
test nodes ramp as well). Then 20 uA must first charge the pin's 1 pF and about 0.2 pF of mirror
gates to 0.5 V, and the input diode settles with a time constant of about 7 ns (9 ns at
ss_hot) after that, so start-up missed its 50 ns row. The start-up below is from `signoff sim
signoff/odisweep.toml sweep --corner CORNER` on the schematic.

| Sweep bench | tt | ss_cold |
|---|---|---|
| IREF on before VDD (README, commit aa5ca9e) | 20.7 ns | 30.0 ns |
| IREF rising with VDD, no kick (commit e13a7eb) | 50.7 ns | 53.6 ns |
| IREF rising with VDD, kick on IREF | 18.0 ns | 29.2 ns |

We fixed the mirror and not the stimulus. A second kick charges IREF: a copy of the input
unit (2u/1u) pulls against rppd (0.5u/95u, about 46 kohm) from VDD, and while the copy is
the weaker, an inverter turns on a 2u/0.5u PMOS from VDD into IREF. The kick stops once the
input carries about half to two thirds of its final current and is off in steady state.
`signoff sim signoff/odisweep.toml dac_block --corner CORNER` prints its threshold as the
input current that the kick holds with the reference source open, its leakage with the
reference on, and an operating point of a second mirror whose IREF and detector start at
0 V. That mirror lands within 1 mV of the working one with its kick off at every corner, and
the kick leaks far less than 0.1% of 20 uA (20 nA).

| Corner | Threshold | Of the steady input current | Kick leakage | Start from the dead state |
|---|---|---|---|---|
| tt | 11.70 uA | 60.0% | 0.007 nA | lands, kick off |
| ss_cold | 10.31 uA | 53.0% | under 0.001 nA | lands, kick off |
| ss_hot | 10.09 uA | 51.9% | 0.038 nA | lands, kick off |
| ff_cold | 13.60 uA | 69.6% | 0.003 nA | lands, kick off |
| ff_hot | 13.54 uA | 69.3% | 0.77 nA | lands, kick off |

The threshold follows the resistor and VDD - V_M of the inverter, so it is highest at ff and
still 30% under the steady current there. A threshold much nearer 20 uA would shorten the
tail, but with this spread it would risk a kick that never turns off. The width of the kick
is a trade. Scratch runs of the sweep deck with the codes held at 0 (trap at 3 ps, the
frequency of the last 10 ns of a 100 ns run as the target, not kept) read the start-up below.
A weak kick leaves ss_hot on the input's own slow tail from half its current. A strong one
brings IBIAS while the servo's main stage is still pulling VBPS down from VDD (60 uA into
about 3 pF), and the DCO overshoots f_H by up to 6% at ss_cold before it settles. We took
2 um, whose slowest corner is the fastest of the three, and the sweep bench agrees with its
scratch figures at tt and ss_cold.

| Kick | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1u/0.5u | 25.1 ns | 20.3 ns | 38.6 ns | | |
| 1.5u/0.5u | 12.4 ns | 26.0 ns | 32.3 ns | 17.3 ns | |
| 2u/0.5u | 17.8 ns | 29.2 ns | 22.6 ns | 20.5 ns | 14.5 ns |

Bias settling follows. The table gives the time from VDD at 90% to within 1% of the final
value, in ns, for VBPS from static_step and for VBP, VBN and VCN from dac_block, first at
commit e13a7eb (reference rising with VDD, no kick) and then with the kick. The VBPS
figures after the kick are from the servo as repaired below. The 35 ns budget
at ss_cold and ff_hot holds again. VBN at ss_hot takes 48.2 ns, which no row sees, because the
dynamic DAC is off until the first code step at 100 ns.

| Corner | VBPS | VBP | VBN | VCN |
|---|---|---|---|---|
| tt | 29.1, now 12.0 | 36.3, now 6.5 | 62.6, now 16.0 | 49.4, now 23.0 |
| ss_cold | 30.4, now 19.6 | 37.3, now 8.2 | 50.4, now 19.5 | 49.2, now 25.1 |
| ss_hot | 30.8, now 16.0 | 43.5, now 12.7 | 82.4, now 48.2 | 58.7, now 32.1 |
| ff_cold | 26.6, now 8.6 | 30.6, now 3.1 | 43.8, now 33.7 | 42.3, now 16.7 |
| ff_hot | 27.5, now 5.6 | 35.3, now 4.3 | 77.4, now 13.7 | 53.6, now 22.0 |

The sweep now releases the DDS reset at 62.5 ns, mid-period and 24.3 ns after the slowest
measured start-up (ss_cold, 29.2 ns from 9 ns), where it was 37.5 ns. The triangle and the
run move 25 ns later. The detector draws 20 uA from VDD, which shows in the sweep's power at
tt (1.9986 mW against 1.9764 mW without the kick) and in dac_block's reference power (269.5
against 247.4 uW at tt). The other sweep figures moved by 0.1 MHz at most (f_top 4.2459 and
4.2569 GHz, f_bottom 3.7473 and 3.7576 GHz at tt and ss_cold).

The static and trim bits of the ramped benches came from DC sources at the final VDD as well,
and now rise with the supply too. After the servo repair below, the clean-clone CI of commit
114c90c read start-up 18.7 ns (tt), 32.5 ns (ss_cold), 15.8 ns (ss_hot), 20.9 ns (ff_cold)
and 14.2 ns (ff_hot) in the sweep bench, so the slowest corner settles 21 ns before the reset
is released.

## Logic and benches

**Timestep too small with d_cosim.** The DDS deck stopped at times where a source corner met a
d_cosim event. A maximum step of 50 ps or less fixed it. The decks now run trap at 3 ps, and
the DDS deck runs clean at that step at all five corners (doc/time_step.md).

**The ring read 10 MHz slow at the whole-circuit step.** Every whole-circuit deck ran gear at
4 ps while the ring bench ran at 1 ps. In `make time-step` (forced ring, schematic) gear at
4 ps reads 10.2 MHz (tt), 10.4 MHz (ss_cold) and 11.0 MHz (ff_hot) under gear at 1 ps, and
trap at 4 ps still reads 2.5 to 2.9 MHz under trap at 1 ps. Trap at 3 ps lies within 1.7 MHz
of trap at 0.75 ps at all three corners, and every deck that holds the ring now uses it.

**Calibration windows counted a ring that was still speeding up.** The trim's static run
settled 8 ns from the operating point and counted 3.8 ns, but the frequency rises for about
20 ns. In `make time-step` (schematic) two successive 3.8 ns windows first agree within 1 MHz
12 ns after the start at tt and 14 ns at ss_cold. The runs now settle 16 ns and fail when two
windows back to back differ by more than 1 MHz. With it, the tt trim bench reads static 44 at
4.2614 GHz, where the old window read 4.2479 GHz, so the search now ends at static 43 with
fh_error 10.4 MHz where it printed 2.1 MHz before (`signoff sim signoff/odisweep.toml trim
--corner tt`, schematic).

**CI ran 111 minutes.** With trap at 3 ps, the settled windows and the drawn array, the CI
of the servoed circuit took 6697 s on 8 cores and 745 CPU-minutes, past the 100 minutes that
the plan allows, and its ss_cold trim bench printed no figures. The part of that log on record
does not say why. The trim routine cost about two thirds of it: a secant search on transistors
of six to eight whole-circuit runs of 27 ns, run by three benches at five corners. The trim is
now model-first. The bench builds the real-number model from block runs at its own corner (DC
sweeps of both DACs and the forced ring, about 2 CPU-minutes), the model picks the static and
trim codes, and one whole-circuit run of codes 0 and 63 confirms them. A second run follows
only where the measured errors, taken as offsets on the model, point to other codes. At tt
the model chose static 30 and trim 18, the codes of the old search, and was 1.9 MHz off in
f_H and 0.6 MHz in span, so the trim bench took one run and 7.7 CPU-minutes where it took
about 32 (`signoff sim signoff/odisweep.toml trim --corner tt`, extracted array).

**The nine-code staircase as the trim's confirming run doubled the longest run.** Making the
staircase itself confirm the trim saved one short run wherever the model's codes held, but at
ff_cold the trim moved from trim 11 to 12 and the whole staircase ran twice. In a clean-clone
CI run of that version the ff_cold nine-code bench was still in its second staircase after 86
minutes, when the benches of the other corners had ended, so that run was stopped. The
nine-code bench now calls the trim with its own short confirming runs and then runs the staircase
once, which also starts at code 7 instead of an uncounted code 0.

**The static bias bench timed out in CI.** In the clean-clone CI of commit 64dc346 the
static_bias runs at ss_cold, ss_hot, ff_cold and ff_hot were stopped by their 30-minute
time-out in the last transient of the deck (the supply ramp with the ring, 84 ns), and the tt
run ended 3 seconds inside it. Alone, the ss_cold run ends well inside it, but in CI forty
runs share eight cores. The time-out is now 90 minutes. The logs of the earlier CI run of
583e56d stop at the same transient at all five corners.

**CI would have passed 60 minutes with the faults.** The CI of 64dc346 took 594 CPU-minutes
and 86.7 minutes, and the logic bench, the flow and three more planted faults were still to
come. signoff runs the faults after every other run, so each circuit fault adds five more
trim benches at the end. The cuts, each measured with `signoff sim` at one corner while the
machine carried other runs:
- The static bias bench's last transient (the supply ramp with the ring, 84 ns) went into a
  bench of its own, static_step, which has no row and so stays out of CI. static_bias at
  ss_cold fell from 8 min 49 s to 2 min 27 s.
- The settles follow the process. ss runs keep 19.25 ns and 15.5 ns, while tt and ff runs
  take 7.25 ns and 9.25 ns, 2 ns over the longest at those corners in doc/time_step.md.
  The 7-code steps of the nine-code staircase settle sooner than a full-scale step, so they
  wait 11.25 ns (ss) and 6.5 ns (tt, ff), from the CI staircases of 64dc346
  (doc/stair_settle.md). The nine-code staircase at tt fell from 246 to 129 ns.
- The test-pin and DNL currents are DC currents, so they now come from one DC sweep of the
  reference, the dynamic DAC and the mux, and no longer from the whole-circuit transient.
- The nine-code and sweep benches run at the codes the model picks. Only the trim bench,
  which carries the trim rows, confirms them on transistors.
- The dynamic DAC's tables come from two nested DC sweeps instead of 39, because every
  fresh operating point of that deck needs gmin stepping. The tables at tt fell from about
  190 to 127 CPU-seconds, and their values agree within 1e-8.
- The array's configuration runs beside the main one.

The clean-clone CI of 13c2e21 with these cuts, the logic bench, the flow and all four faults
finished its main phase in 66 minutes (it was stopped in its fault phase to free the
machine). At its end only the five sweeps ran, on five of the eight cores, because they had
started their transients last. Three more changes followed: the DNL codes are swept with
ramped bits (below), the DC decks skip the first Newton attempt, which gmin stepping always
replaced (a quarter less time, the same currents), and every command bench but the sweep and
the trim runs niced, so the sweeps keep a core each from the start. The CI of aa5ca9e then
took 68.5 minutes and 502 CPU-minutes: 58.6 minutes of rows, 9.7 minutes of faults. CI is
now bound by its total CPU time, of which the five sweeps take 185 CPU-minutes, so the
60 minutes of the plan are not reached (ci_budget in signoff/pending). A faster servo, which
would shorten every ss settle, and a cheaper deck for the ring's whole-circuit runs are the
remaining levers.

The clean-clone CI of 114c90c, with more work than aa5ca9e (the test-mode steps in every
nine-code run, the confirming runs and 25 ns more in every sweep, a wider DC sweep and a third
headroom point in static_bias), took 45.8 minutes and 338 CPU-minutes: 39.6 minutes of rows
and 5.7 of faults, with the array configuration beside them. The code changes between the two
runs add CPU, so the difference comes from the machine (the same benches report CPU times
that move with how the cores are shared, for example 26.4 CPU-minutes for the tt nine-code
staircase in CI against 9.4 on an idle core). The plan's 60 minutes are met in this run, and
ci_budget is no longer listed in signoff/pending, but a slower machine of the same kind could
take it past them again.

Four more cuts were tried and not kept. The bypass option gained nothing in a 25 ns
whole-circuit run. KLU saved 4 to 7% of a whole-circuit run, too
little for a solver that warns of a singular matrix at the operating point. The dnl bench's
ring run at a 20 ps step cost as much as at 10 ps, because the ring sets the step there.
The ring table with 3.8 ns windows instead of 10 ns moved the model at tt by 3.3 MHz in f_H
and 7.5 MHz in span, and the model's trim code from 18 to 19, because the forced ring's
output buffers are still settling 2 ns after the start, so the table keeps its long windows.

**A printed current was split by an ngspice note.** The first DC version of the test-pin
currents printed each current and read it from the log. Five of twenty DNL samples failed,
because ngspice writes its notes unbuffered to the same file and "Note: Starting dynamic
gmin stepping" landed inside a printed number. ngspice's messages now go to a file of their
own (NAME.err), which is still searched for errors, and the currents are written with
wrdata.

**Every DNL code needed gmin stepping.** In one DC sweep of the 64 codes each code change
switched the decoder's gates at once, so the point failed its Newton iterations and fell back
to gmin stepping, about 1.5 s a code. The code bits now ramp over the second half of each
step and the sweep crosses it in eighths. Gmin stepping then runs at 14 of the 64 codes, the
sweep takes about half the time, and the currents agree within 1e-7. A sweep of the nine
codes, seven apart, keeps its jumps, because nine points with gmin stepping cost less than
449 ramped ones.

**The test-mode row never saw the test pin.** test_error_pct came from a DC deck of the
reference, the dynamic DAC and the mux alone, with TOP held by an ideal 0.9 V source and the
enable tied high, and no whole-circuit run raised TEST_EN. A top level whose mux never
switched would still have passed the row. The nine-code run now follows its staircase with a
second one of the same nine codes with TEST_EN raised through the top level's port, and
test_error_pct compares the pin current there with the in-circuit current of the normal step
at the same code. The DC deck stays beside it as test_error_dc_pct. In `signoff sim
signoff/odisweep.toml nine_codes --corner tt` (schematic with the extracted array) the row
reads 0.1478% (code 63) and the DC deck 0.0817%, and at ss_cold 0.1339% (code 56) against
0.0939%. The same command at tt on a scratch copy with TEST_EN tied low at the mux in
spice/odisweep.spice reads 100.0001% and misses the row, while its DC deck still reads
0.0812%. The tie is not kept as a planted fault, because the
nine-code bench is too long to run again at every corner. The test steps lengthen the tt
staircase from 129.95 to 188.25 ns, and its transient from 405 to 562 CPU-seconds (ngspice's
own CPU time of the transient, from that run and from the same command on commit 66d239a
with that time logged).

**Time averages of the test pin did not settle.** The pin carries the ring's ripple, 0.27 to
0.34 uA peak to peak, which is 3.5% of the code-7 current at tt. Two 1 ns windows back to
back can therefore differ by more than 0.1% only because of where they cut a ring period. In
a scratch run at tt (code 63 in normal mode, then codes 7 to 63 in test mode, each held 8 ns
or more) such time windows at code 7 first agreed within 0.1% 12.5 ns after the TEST_EN edge.
Each window now averages whole ring periods, from its first rising edge of OUT to its last,
and the same windows agree 1.85 ns after the edge at tt and 2.30 ns at ss_cold. The test
steps wait 4.5 ns after the edge and 4.25 ns after a code step.

**Integer LSB in the linearity figures.** The endpoint LSB was computed in integer arithmetic
when the currents were given as integers, which read a missing code as DNL 1.0 instead of
0.97. The unit tests caught it and the LSB is now computed in floating point.

## Unit array layout

**Extracted segment outputs settled too slowly.** The first drawn array gave every column ten
Metal3 tracks at 0.55 um pitch and every segment a full-width Metal2 trunk at 0.6 um pitch.
Extraction put 84 fF on T1 and 27 fF on B0, with 38 fF between T1 and T2 and 18 fF between B0
and B1, where the schematic had estimated 10 fF and 3 fF. A segment node moves by about
40 mV when it is steered between the dump and OUT, and the single B0 unit recharges its
node with about 1 uA, so OUT was still creeping 3 ns after a code change. The array bench
with 3 ns steps read a DNL of up to 0.83 LSB (2 of 20 samples over 0.5 LSB, `signoff sim
signoff/dynamic_dac_array.toml array --corner tt`, extracted). Tracks are now drawn only
for the segments that a column holds and spread across the tile, and each trunk is only as
long as its segment needs, at 1 um pitch. That gives T1 34 fF and B0 4 fF, and the same
bench read 0.189 LSB worst.

**Three nanosecond code steps still read half-settled currents.** On one sample (extracted,
tt) the DNL read 0.189 LSB with 3 ns steps, 0.090 LSB with 5 ns and 0.088 LSB with 10 ns, and
the error sat at the major carries as a low reading followed by a high one. The array bench
therefore holds each code for 5 ns and averages from 3.5 ns on. The dnl bench of the whole
circuit keeps its 3 ns steps and read 0.132 LSB worst on the extracted array (`signoff sim
signoff/odisweep.toml dnl --corner tt`, 20 samples).

**The 0.8u/8u sources did not fit 60 by 60 um.** A 0.8u/8u source with its contacts is
8.68 um long, more than the 6 um a tile that a ten-by-ten block allows, so the first array was
95.2 by 52.7 um (`signoff run signoff/dynamic_dac_array.toml`, area_um2 5021, extracted). Every
source is now two 0.8u/4u halves in series under one gate, stacked in a 5.2 by 5.2 um tile,
and the segment trunks run over the top and bottom dummy rows instead of below the array. The
cell is 55.2 by 52.4 um (area_um2 2894, wiring_fF 371 against 545, same command, extracted).
The split unit carries about 10% less at the same VGS, so the reference mirror's diode and
start-up detector are split the same way. array_dnl read 0.127, 0.148 and 0.108 LSB worst of
20 samples at tt, ss_cold and ff_hot (`signoff sim signoff/dynamic_dac_array.toml array
--corner CORNER --samples 20`, extracted), against 0.132, 0.155 and 0.111 LSB before. The
compliance at code 63 moved by 2 to 3 mV, and ff_hot reads 0.405 V against 0.407 V (`signoff
sim signoff/odisweep.toml dac_block --corner ff_hot`, extracted array), so it is still open.

## Drawn ring

**Fingers written with m read the ring 15% slow.** Magic writes one device a finger, and the
first own extraction merged the fingers of each PCell into one device with m. With every wiring
capacitor taken out, that netlist read 4.161 GHz at ss_cold with TOP at 1.06 V, against 4.868 GHz
for the schematic (ngspice on copies of a ring bench run folder). The kit's subcircuits divide
their fringe term cfrw by ng, and their comment asks an extractor that gives as and ad to give ng
too, so w=2u with m=4 carries the fringe four times where w=8u with ng=4 carries it once. The own
extraction now merges fingers into one device with ng, their total width and their summed
junction areas, and the same netlist without wiring read 4.86774 GHz, the schematic's figure to
five digits.

**The ring drawn at the schematic's sizes missed ring_reach at ss_cold.** The drawn ring (8u/6u
stages, first isolation stage 1.2u/0.9u) carried 5.1 fF on N1 and 4.1 to 4.2 fF on N2 and N3,
against the 4.5 and 3 fF that the margin was planned on, and read 4.2349 GHz at ss_cold and
4.2774 GHz at ss_hot with TOP 0.08 V under VDD (`signoff sim signoff/ring_dco.toml ring`, own
extraction), against 4.25 GHz. Three attempts followed, each drawn, extracted and run the same
way, the last two with the larger isolation stage of the next note:

| Attempt | Ring PMOS / NMOS | First isolation stage | ss_cold (GHz) | ss_hot (GHz) | Result |
|---|---|---|---|---|---|
| as the schematic | 8u ng=4 / 6u ng=3 | 1.2u / 0.9u | 4.2349 | 4.2774 | missed at ss_cold |
| 1, more fingers | 8.8u ng=8 / 6.6u ng=4 | 2u / 1.5u | 4.136 | 4.202 | missed: the stages doubled in width, the ring wires grew from 4.62 to 10.74 um and N1 to 7.0 fF |
| 2, 1.1 times wider | 8.8u ng=4 / 6.6u ng=3 | 2u / 1.5u | 4.2373 | 4.2758 | missed at ss_cold |
| 3, 1.2 times wider | 9.6u ng=4 / 7.2u ng=3 | 2u / 1.5u | 4.2956 | 4.3304 | met |

The fingers looked like the best lever on the schematic with wiring estimates (1.6% at ss_cold)
only because the wires stayed the same there. The wider ring needs 729.5 uA at f_H at ss_cold
against 538.5 uA before, so the static and dynamic currents followed it (next notes).

**OUT swung 58% of VDD at ss_cold.** With the drawn wiring (AC 5.0 fF and OUTGATE 6.8 fF, where
the schematic had none, and ISO1, ISO2 and B1 at 3.3 to 5.5 fF against 1 fF), the 0.15 first
isolation stage gave 0.69 V at ISO1 at 4.23 GHz and every later stage ran at a gain near one, so
OUT swung 58% at TOP 0.08 V under VDD and 36% at 5.2 GHz, against the 90% budget. On copies of the
extracted netlist a 0.7 times smaller second stage, buffer or output stage and a 1.5 times larger
buffer all lost swing, and only the first stage helped: 1.33 times gave 89% and 1.67 times 98%.
It is now 2u/1.5u, 0.21 of the wider ring stage and over the plan's 0.15, and OUT swings 95.3% at
ss_cold and 91.9% at ss_hot at TOP 0.08 V under VDD (doc/ring_corners.md).

**The wider ring ran past the static and trim ranges.** At static 63 the static DAC gave about
589 uA at ss_cold, under the 729.5 uA that the wider ring needs at f_H. IBIAS went from 1:8 to
1:11 of IREF and the trim legs from 1.05u to 1.42u, and the trim bench then took trim 31, the
last code, at ss_hot (span 500.3 MHz), so the legs went to 1.53u. The larger IBIAS raised the
servo's loop gain, and bias_stability fell to 46.1 degrees at ss_cold (0.40 V of headroom); a
mirror gain of 2.25 in place of 2.75 gave 57.7 degrees. That circuit met every trim row at the
five corners with static codes 14 to 50 and trim codes 10 to 27, but the tt sweep drew 2.4197 mW
against the 2.4 mW power row, because the extra 60 uA of IBIAS flows from VDD through the
replica. IBIAS is back at 1:8 and the replica has 32 fingers in place of 44, so each unit still
carries about 5.7 uA at tt, and the mirror gain is back at 2.75: static_bias reads 57.2 degrees
at ss_cold, 63.4 at tt and 64.1 at ff_hot, and the servo takes 380 uW at tt against 464 uW.

**The settles at ss grew.** The wider ring takes f_H at ss_cold with TOP 0.0835 V under VDD,
where the servo's crossover falls to 60 to 80 MHz, and the trim bench's ss runs needed their
rerun with doubled settles. The settle study (bench/time_step.toml settle, starts and steps held
45 ns) read 30.5 ns from the start and 23 ns after a full-scale step at ss_cold, against 17.75
and 14.25 ns before, so the ss settles are 32.5 and 25 ns. The tt and ff starts read 7.25 and
6.25 ns, so they are 9.25 and 8.25 ns. The ss staircase settle was first estimated at 16 ns from the full
step's time constant of about 5 ns.
These figures are from the circuit with IBIAS at 1:11. On the final circuit (the 32-unit
replica) the same study read 22.5 and 19.25 ns at ss_hot, 6.75 and 6 ns at tt and at most 6.25
and 6 ns at ff, all inside the settles above. Its ss_cold run used static 50, which the final
static current pushes well past f_H, and counted too few edges, so ss_cold was not measured again
on the final circuit; its loop time constant there is 5.74 ns against 5.68 ns before.
doc/time_step.md, whose time-step sections come from the schematic ring, was not regenerated.

**The ss staircase settle was short.** In the clean-clone CI run of 37f2830 the ss_cold
nine-code staircase read 4.1503 and 4.1491 GHz in its two windows at code 14, 1.16 MHz apart,
and ran again with every settle doubled. Its doubled run settled in 17.5 ns, because the 16 ns
estimate took the full step's time constant for a small step's and the servo at ss_cold is
slower (5.74 ns). The ss staircase settle is now 19.5 ns, 2 ns over the longest measured, like
the others, and in the CI run of 31dec5a the ss_cold staircase settled in 17 ns on its first run.

**The test-step settle is short at ss_hot.** In both runs the ss_hot staircase ran again with
doubled settles, because the test pin's current had not settled within the 4.25 ns test-step
settle (code 49 in the run of 37f2830, code 56 in that of 31dec5a). That second staircase took
CI to 64.5 and 73.5 minutes. The test-step settle has not been measured at ss yet; it is the
next fix.

**The sweep's last code-0 step reads low at ss.** In the CI runs of 37f2830 and 31dec5a the
final code-0 step of the triangle lies 6.81 MHz (ss_cold) and 4.40 MHz (ss_hot) under the f_H that the sweep's own trim
confirmed, against the plan's 3 MHz, while tt and ff stay within 0.25 MHz. The sweep rows are
met. The cause has not been analysed yet; the sweep's windows start 10 ns after each code
change, which is under two of the servo's time constants at ss, and is the first suspect.

**Resistor bodies sit on floating nodes.** Magic puts the bodies of the two rhigh resistors on
nodes of their own, which signoff ties off with 1e15 ohm, so about 1.5 fF (1.2 fF of it to VSS)
is missing from AC, ISO2, OUTGATE and OUT in the extracted netlists. Not mended: it is under a
third of each node's wiring, and OUT keeps over 90% of its swing at the slow corners.

## Static DAC bias

**The diode bias loses 17 to 21% of the static current at low headroom.** In the first circuit
the static units took their gates from a PMOS diode of 40 units in reference_mirror, fed with
160 uA. The diode sits in saturation at VSD = VSG (about 0.55 V), while at ss the ring needs
V_TOP within about 0.10 V of VDD for 4.32 GHz. There the units are in triode at the diode's
VSG and give far less than IBIAS/40 each. The table is the static current in uA with TOP held
by the bench at VDD less the headroom, from `signoff sim signoff/odisweep.toml static_bias
--corner CORNER` on the schematic (bench/blocks/static_bias.sp of commit 3d17baa, before the
servo). The spread is (largest - smallest) / smallest from 0.10 to 0.40 V of headroom, against
the 3% budget.

| Corner | Code | 0.40 V | 0.30 V | 0.20 V | 0.15 V | 0.10 V | 0.05 V | Spread |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 343.8 | 336.1 | 324.8 | 314.9 | 290.4 | 207.4 | 18.4% |
| tt | 32 | 466.0 | 455.7 | 440.3 | 426.9 | 393.7 | 281.1 | 18.4% |
| tt | 63 | 584.4 | 571.5 | 552.2 | 535.4 | 493.7 | 352.6 | 18.4% |
| ss_cold | 0 | 318.8 | 310.7 | 299.1 | 290.1 | 271.7 | 202.8 | 17.4% |
| ss_cold | 32 | 432.2 | 421.2 | 405.5 | 393.3 | 368.2 | 275.0 | 17.4% |
| ss_cold | 63 | 542.0 | 528.2 | 508.5 | 493.2 | 461.8 | 344.8 | 17.4% |
| ss_hot | 0 | 337.1 | 330.5 | 319.9 | 309.0 | 279.3 | 191.9 | 20.7% |
| ss_hot | 32 | 456.9 | 447.9 | 433.7 | 418.8 | 378.6 | 260.1 | 20.7% |
| ss_hot | 63 | 573.0 | 561.8 | 543.8 | 525.2 | 474.8 | 326.2 | 20.7% |
| ff_cold | 0 | 353.8 | 345.0 | 332.3 | 322.3 | 301.0 | 223.0 | 17.5% |
| ff_cold | 32 | 479.7 | 467.7 | 450.4 | 436.8 | 408.1 | 302.2 | 17.5% |
| ff_cold | 63 | 601.5 | 586.5 | 564.9 | 547.8 | 511.8 | 379.0 | 17.5% |
| ff_hot | 0 | 368.2 | 361.0 | 349.6 | 337.5 | 304.8 | 209.2 | 20.8% |
| ff_hot | 32 | 499.2 | 489.5 | 474.0 | 457.7 | 413.3 | 283.6 | 20.8% |
| ff_hot | 63 | 626.3 | 614.1 | 594.6 | 574.1 | 518.5 | 355.8 | 20.8% |

At ss_cold, code 63 gives 462 uA at 0.10 V where the ring needs about 550 uA, which is why
the static search ended at code 63 with 3.93 GHz. Even at 0.40 V the units carry only 3.5
(ss_cold) to 4.1 uA (ff_hot), because the diode sets 4 uA at its own VSD and the units lose
current to channel-length modulation below it. Wider units do not help enough, so the fix is
a servo that holds a replica's drain at V_TOP.

**The first servo latched.** The servo holds a replica's drain at TOP through a cascode and
compares the replica current with IBIAS. In its first cut the main stage's pull-down was
mirrored from a reference diode fed by two array units, so the pull-down grew as VBPS fell.
The operating point at tt, code 0 and 0.20 V of headroom landed with VBPS at 0.11 V and 7.5 mA
in the array, and ss_cold landed in the dead state. The reference diode is now fed by a kit
resistor (rppd, about 95 kohm).

**A sense resistor carried the IBIAS sink into the reference.** The replica current above
IBIAS first flowed through 4 kohm into the reference diode. In the dead state the 160 uA sink
pulled the reference node to 0.04 V through that resistor and the servo stayed off (ss_cold),
and in the latched state it pulled it up (ff_hot). The excess current now flows into a sense
diode of its own and is mirrored three times into VBPS, and the pull-down comes from the
resistor-fed reference. The dead state cannot hold, because the pull-down then has nothing to
balance it.

**The follower's input pair ran in triode near VDD.** A symmetric OTA with an NMOS pair on
TOP and the replica drain had only 0.08 to 0.12 V across the pair at ff_hot and ss_cold, and
the replica drain sat 5 to 27 mV off TOP. The current then moved 6.1% from 0.10 to 0.40 V of
headroom at ff_hot. A common-gate pair with PMOS sources on TOP and on the replica drain
replaced it, which keeps both inputs near VDD without a level shift.

**Loop bandwidth spread sixfold.** The servo's loop has a positive path: VBPS moves the array,
the array moves TOP, and the replica drain follows TOP. At 0.10 V of headroom the replica's own
output conductance turns that back into up to 60% of the negative path, so the crossover there
is a third of the one at 0.40 V. VBPS also carried 2.6 pF at code 0 and 4 pF at code 63, and
the units' gm rises 40% from hot to cold. With a mirror gain of 4 and no dummy gates the
crossover at ss_hot ran from 75 MHz (code 63, 0.10 V) to 305 MHz (code 0, 0.40 V), and the
phase margin fell to 3 degrees at the latter. The replica drain's 0.2 pF adds a second
positive path: when the follower moves that node, its charging current passes the cascode and
looks like replica current. While the two loops ran at similar speeds this left the follower
with 15 degrees at the same point, against 61 degrees with the main loop held. We made VBPS's load independent of the code with dummy gates that take the place of
the unit gates of every bit that is off, lowered the mirror gain to 3, shortened the PMOS
mirror to 0.15 um, fed the follower from two array units so its speed follows the servoed
unit current, and put 15 fF on its output. The margins below are from the bench.

**The reference's cascode bias recovered slowly.** VCASN came from 70 kohm into a long
diode. The IBIAS node swings with the servo and couples into VCASN through the copy's cascode,
and VCASN took about 8 ns to recover, which left a tail in the static current after every
disturbance and held the start-up at ss_hot to 25 ns. VCASN now comes from about 20 kohm into
three fingers, and the IBIAS cascode is 16u/0.5u so that the copy still sees about 0.3 V.

**The servo's nodes had no wire or well estimate.** SENSE carried no wiring, and the n-wells
of XMCAS and XMFOLLOWR, which sit on REPLICA, were missing. SENSE now has 5 fF and REPLICA
20 fF more (the upper end of our 10 to 20 fF estimate for the two wells, 40 fF once both
devices were made wider, below). At the same point
(code 0, 0.40 V) the main stage's margin at ss_cold fell from 49.9 to 45.2 degrees, and at tt
from 54.6 to 51.3 degrees.

**The follower ran out of range at 0.50 V of headroom at ss.** Once the loop was judged at
0.08, 0.40 and 0.50 V of headroom, the follower had no crossover at 0.50 V at ss_cold and
ss_hot, so bias_stability read -180 degrees there (commit 204b2b8, `signoff sim
signoff/odisweep.toml static_bias --corner CORNER`, schematic). At 0.50 V on the 1.14 V supply
TOP sits at 0.64 V. XMCAS (24u/0.13u) needed about 0.64 V of VSG at 180 uA at ss_cold and the
sense diode held IBIAS at 0.557 V, so VCAS would have had to go below VSS. It sat at 27 mV, the
follower's diode node at 0.12 V, both sinks left saturation, and the replica drain stayed
58 mV above TOP. The follower's loop gain at 1 kHz fell to -9.3 dB. The loop was stable, but a
loop with no gain has no margin to judge, so the bench scores it as a miss. In the circuit
code 0 reaches only about 0.22 V of headroom at ss, but the loop must hold wherever TOP can
sit, start-up included.

We gave the follower and the cascode their range back without a new topology. XMCAS is four
times wider (96u/0.13u in 16 fingers), which takes about 70 mV off its VSG. The sense diode
and its mirror are twice as wide, which moves IBIAS down to about 0.51 V at ss_cold and still
leaves the IBIAS sink's cascode its own range. The follower pair is a shorter 3u/0.25u pair,
so its diode node stays near 0.12 V at TOP = 0.64 V. At ss_cold and 0.50 V the replica drain
now sits 8 mV above TOP, with VCAS at 74 mV, and the follower keeps 7.3 dB of loop gain. The
mirror gain went from 3 to 2.75 for the main stage's margin, the follower's output capacitor
from about 15 to about 30 fF (4.5u by 4.5u), and the well estimate on REPLICA from 20 to
40 fF for the wider cascode. We picked these sizes from scratch AC runs of the bench's loop
(the same injections and ring stand-in at codes 0 and 63, not kept):

| Step | Worst main stage | Worst follower | Follower gain at ss_cold, 0.50 V | Time constant at tt |
|---|---|---|---|---|
| commit 204b2b8 | 45.2 deg (ss_cold) | no crossover (ss_cold, ss_hot) | -9.3 dB | 3.74 ns |
| cascode 96u, sense diodes 3u | 50.1 deg (ss_cold) | 70.9 deg (ff_hot) | 0.5 dB | |
| and follower pair 8u/0.5u | 43.9 deg (ss_cold) | 61.4 deg (ss_hot) | 10.4 dB | |
| and follower capacitor 6u by 6u, mirror gain 2.75, wells 40 fF (commit 8db0f1a) | 52.6 deg (ss_cold) | 70.1 deg (ff_hot) | 8.9 dB | 5.17 ns |
| follower pair 3u/0.25u, capacitor 4.5u by 4.5u | 53.3 deg (ss_cold) | 76.7 deg (ff_hot) | 7.3 dB | 3.78 ns |

The wide 8u/0.5u pair of commit 8db0f1a put its source and well capacitance on REPLICA and
slowed the loop. Its settle study (`signoff sim bench/time_step.toml settle --corner
CORNER`) needed 7.75 ns after the start at tt and 20.0 and 15.5 ns at ss_cold, against 5.0,
17.75 and 14.25 ns for the short pair, and calibration runs would have waited 2 to 3 ns longer
at every corner. The wide pair had one merit: its smaller offset held the replica drain
2.8 mV under TOP at ff_hot and 0.08 V of headroom, where the short pair leaves 6.0 mV, so the
static current there droops more in triode (next entry).

The servoed DAC gives the figures below, all from `signoff sim signoff/odisweep.toml
static_bias --corner CORNER` on the schematic (bench/blocks/static_bias.sp and the blocks as
committed with this note). The static current is in uA with TOP held by the bench, from a DC
sweep in 10 mV steps. The spread is (largest - smallest) / smallest from 0.08 to 0.50 V of
headroom, against the 3% budget. The replica's 44 units carry IBIAS plus about 26 uA of servo
current, so a unit carries 3.8 uA (ss_cold) to 4.3 uA (ff) along with the corner's IBIAS.

| Corner | Code | 0.50 V | 0.40 V | 0.30 V | 0.20 V | 0.15 V | 0.10 V | 0.08 V | 0.05 V | Spread |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 366.9 | 367.2 | 367.5 | 367.7 | 367.5 | 365.1 | 361.7 | 345.3 | 1.66% |
| tt | 32 | 499.4 | 500.1 | 500.6 | 501.1 | 501.0 | 498.1 | 493.8 | 472.8 | 1.50% |
| tt | 63 | 627.9 | 628.8 | 629.6 | 630.4 | 630.3 | 627.0 | 621.7 | 596.4 | 1.40% |
| ss_cold | 0 | 343.0 | 342.6 | 343.0 | 343.4 | 343.6 | 343.6 | 342.9 | 335.7 | 0.35% |
| ss_cold | 32 | 466.4 | 466.3 | 467.0 | 467.8 | 468.2 | 468.4 | 467.7 | 459.1 | 0.53% |
| ss_cold | 63 | 586.0 | 586.1 | 587.1 | 588.3 | 588.9 | 589.4 | 588.7 | 578.7 | 0.63% |
| ss_hot | 0 | 351.8 | 352.1 | 352.4 | 352.6 | 352.5 | 350.6 | 347.6 | 332.0 | 1.44% |
| ss_hot | 32 | 478.8 | 479.3 | 479.9 | 480.4 | 480.3 | 478.1 | 474.5 | 454.8 | 1.25% |
| ss_hot | 63 | 601.8 | 602.6 | 603.4 | 604.2 | 604.2 | 601.7 | 597.4 | 573.7 | 1.15% |
| ff_cold | 0 | 384.9 | 385.3 | 385.6 | 385.8 | 385.6 | 383.3 | 379.6 | 362.3 | 1.64% |
| ff_cold | 32 | 524.3 | 524.9 | 525.6 | 526.0 | 526.0 | 523.1 | 518.3 | 496.2 | 1.49% |
| ff_cold | 63 | 659.2 | 660.2 | 661.1 | 661.9 | 661.9 | 658.5 | 652.8 | 625.9 | 1.41% |
| ff_hot | 0 | 381.3 | 381.6 | 381.7 | 381.6 | 380.6 | 375.1 | 368.7 | 343.4 | 3.55% |
| ff_hot | 32 | 519.4 | 519.9 | 520.3 | 520.3 | 519.1 | 512.0 | 503.7 | 470.8 | 3.32% |
| ff_hot | 63 | 653.1 | 653.9 | 654.5 | 654.7 | 653.3 | 644.7 | 634.5 | 594.3 | 3.19% |

The loop figures take the worst of codes 0, 32 and 63 at 0.08, 0.40 and 0.50 V of headroom
with a ring stand-in (500 ohm to a bench source, the ring's cap_cmim and 70 fF). Each
amplifier gets its own Middlebrook injection with both loops closed, the main stage at DRIVE
to VBPS and the follower at FOLLOW to VCAS, and bias_stability reads the worse of the two. A
loop with no crossover reads -180 degrees. The time constant is that of the static current
after a 2% step of IBIAS. The start-up column and the servo supply come from the same bench.
VBPS settling and the TOP errors come from `signoff sim signoff/odisweep.toml static_step
--corner CORNER` (real ring, supply and reference ramped together), 5 ns after a 60 uA sink
step at code 0 and after a static step from code 0 to 63, against the value 18 ns after each
step. The servo supply is everything the static DAC draws that does not reach TOP, the
replica's IBIAS included, at code 0 and 0.20 V.

| Corner | Main stage | Follower | bias_stability | Time constant | Start-up | VBPS settled | TOP, sink step | TOP, static step | Servo supply |
|---|---|---|---|---|---|---|---|---|---|
| tt | 54.7 deg (c0, 0.50 V) | 79.0 deg (c0, 0.40 V) | 54.7 deg | 3.78 ns (c63, 0.08 V) | ok | 12.1 ns | 0.088% | 2.09% | 371 uW |
| ss_cold | 53.3 deg (c0, 0.50 V) | 82.3 deg (c0, 0.40 V) | 53.3 deg | 5.44 ns (c63, 0.08 V) | ok | 19.7 ns | 0.134% | 9.83% | 306 uW |
| ss_hot | 54.2 deg (c0, 0.50 V) | 80.2 deg (c0, 0.40 V) | 54.2 deg | 4.70 ns (c63, 0.08 V) | ok | 16.2 ns | 0.119% | 9.08% | 317 uW |
| ff_cold | 56.6 deg (c0, 0.50 V) | 77.9 deg (c0, 0.40 V) | 56.6 deg | 2.93 ns (c63, 0.08 V) | ok | 8.6 ns | 0.040% | 1.68% | 440 uW |
| ff_hot | 56.9 deg (c0, 0.50 V) | 76.7 deg (c0, 0.40 V) | 56.9 deg | 3.00 ns (c63, 0.08 V) | ok | 5.6 ns | 0.052% | 0.23% | 439 uW |

The main loop's crossover runs from 36 MHz (ss_hot, code 63, 0.08 V) to 238 MHz (ss_cold, code
63, 0.40 V), and the follower's from 62 MHz (ss_hot, code 63, 0.08 V) to 183 MHz (ff_cold,
code 0, 0.40 V). The start-up operating points land at TOP = 0.56 to 0.63 V at code 0 with the
static current within 5% of the table's.

**The settles lost their margin with the repaired servo.** The settle study of the repaired
loop (`signoff sim bench/time_step.toml settle`, all five corners) needed 17.75 and 14.25 ns
at ss_cold and 7.75 ns after a full-scale step at ff_hot, so the ss settles went from 19.25
and 15.5 to 19.75 and 16.25 ns and the ff step settle from 9.25 to 9.75 ns, 2 ns over each
(doc/time_step.md). The nine-code staircases of the clean-clone CI of 114c90c then read
9.50 ns at ss_cold against the 11.25 ns staircase settle, 1.75 ns over, so ss staircases now
wait 11.5 ns (doc/stair_settle.md), 2 ns over like the other settles. Every staircase step
of that CI run proved its own settling with two windows, so the longer settle adds margin and
judges no step differently.

**The static current droops at 0.08 V of headroom at ff_hot.** From 0.50 to 0.08 V the spread
is 3.55% (code 0), 3.32% (code 32) and 3.19% (code 63) against the 3% budget, nearly all of it
below 0.15 V, where the unit sources enter triode and the follower's offset (the replica drain
6.0 mV under TOP) shows as a current error. Every other corner stays under 1.7%. The wide
follower pair of commit 8db0f1a held the spread to 1.56% and cost the loop its speed (above).
At ff_hot the ring runs near f_H with about 0.44 V of headroom (V_TOP = 0.824 V at static 13
in the trim bench), so 0.08 V is a point ff never reaches, and the budget stays open there.

With the servo the static search reaches f_H at ss. `signoff sim signoff/odisweep.toml trim
--corner CORNER` on the schematic, with its gear at 4 ps, found the codes below. At ff_hot the
search measured code 12 at 0.8 MHz from f_H but ran out of its four runs before confirming it,
because its start codes (24 and 40) were chosen for the first circuit. The first circuit's
errors were 336 MHz (ss_cold) and 114 MHz (ss_hot).

| Corner | Static code | f_H error | Span | Trim code | I_TOP | V_TOP |
|---|---|---|---|---|---|---|
| ss_cold | 52 | 6.1 MHz | 496.3 MHz | 27 | 541 uA | 1.035 V |
| ss_hot | 44 | 1.3 MHz | 502.5 MHz | 27 | 526 uA | 1.026 V |
| ff_hot | 12 (not confirmed) | 0.8 MHz | not reached | | | |

Scratch runs of the whole circuit with trap at 3 ps (dynamic code 0, trim 16, frequency of
one ring node at 13.7 ns) read f(static 63) = 4.515 GHz at ss_cold and 4.638 GHz at ss_hot,
against at least 4.32 GHz, and f(static 0) = 3.685 GHz at ff_cold and 3.886 GHz at ff_hot,
against at most 4.18 GHz.

**Closed-loop time constant and TOP settling are open.** The budget asks for at most 1.5 ns
and TOP within 0.1% 5 ns after a full-scale step. The time constant is 2.9 to 5.4 ns, worst at
code 63 and 0.08 V of headroom, where the positive path is strongest. With the dummy gates a
mirror gain of 3 already brought ss_cold to 46 degrees before the follower was slowed, so the
margin at the fast points (cold, 0.40 V) sets the speed at the slow ones (hot, 0.08 V). After
the sink step TOP is within 0.1% at tt and ff, and 0.134% (ss_cold) and 0.119% (ss_hot) off at
ss. After a full-scale static step the unit gates that switch from VDD to VBPS kick VBPS up by
about 55 mV (tt) and TOP is 2.1 to 9.8% off at 5 ns at tt and ss. Calibration runs start from
the operating point at their own code, so no calibration depends on a static step, but the
budget is not met. A ring that is faster at a given V_TOP would give the DAC more headroom at ss,
which weakens the positive path, and would help both.

**Dynamic DAC compliance cannot reach 0.35 V by VCN alone.** dac_block reads out_low_v =
0.288 V (ss_cold), 0.307 V (ff_cold), 0.339 V (tt), 0.394 V (ss_hot) and 0.407 V (ff_hot). A scratch sweep of
the VCN diode's width (1.2 to 2.6 um, ff_hot and ss_cold) put the lowest out_low_v at ff_hot
at the present 1.6 um, and a long-channel diode tracked worse. The unit source (0.8u/8u at
1.28 uA at ff_hot) has a saturation voltage of 0.295 V there, and the cascode needs about
65 mV more, so a saturated unit cannot reach 0.35 V. Moving the source into triode with a
lower VCN raises out_low_v instead (0.49 V with a 2.2 um diode), because the output current
then follows OUT. A unit with a lower knee, for example a wider source, is the fix and belongs
to the unit array. VCN is unchanged.

**VBN settles later than in the first circuit.** dac_block reads VBN within 1% at 29.9 ns
(tt), 31.8 ns (ss_cold), 17.3 ns (ss_hot), 33.9 ns (ff_cold) and 22.7 ns (ff_hot) after VDD
reaches 90%, against 20 ns and 28.6 ns (tt, ss_cold) before. VBP now comes from its own small
diode and is up within 1 ns at tt, so the legs charge VBN early. As the array sources turn on
they pull their cascodes' sources down and, through the cascode gates, pull VCN down by about
0.1 V. VCN recovers with its own time constant of about 8 ns, and VBN overshoots by about 2%
meanwhile and then relaxes slowly on its 4 pF. The budget (35 ns at ss_cold and ff_hot) holds.
A VCN branch of 48 uA instead of 32 uA gave 25.0 ns (tt) and 30.3 ns (ss_cold) in scratch
runs, which was not worth its 19 uW.

**The servo is over its share of the power target.** At tt the static DAC draws 368 uW that
never reaches TOP (static_bias, servo_power_uw), of which the replica's IBIAS is about 180 uW
and the servo's own branches (reference, sense, main stage, follower) about 190 uW. dac_block
reads 248 uW for the references and the dump at code 0, now without the 160 uA VBP diode. The
two come to about 0.62 mW against the 0.5 mW share, which puts the whole circuit near 2.0 mW
against the 1.9 mW target (limit 2.4 mW). This is an estimate from the block benches, and the
sweep bench's power row has not been rerun.

## Fresh machine

**The unit tests stopped without gnuplot.** On a machine without gnuplot, a clean clone's
`tclsh tests/all.tcl` read 245 passed and 1 failed (plots-1.1 in datasheet.test: couldn't
execute "gnuplot"), because CI installed tcl, tcllib, make and time but not gnuplot. `make
packages` now installs every missing Debian package that the tests and benches call (tcl,
tcllib, make, time, patch, gnuplot-nox) and does nothing when all are present. `.ci/run`,
`make unit`, `make sweep` and `make test` go through it. In a fresh clone with an empty HOME
and no gnuplot, `make unit` installed gnuplot-nox and read 246 passed, 0 failed in 29 s.

**`make unit` needed a built model.** model.test runs the model's vvp image, which only `make
rtl` builds, so the unit tests passed only after a bench target had run. `tclsh
tests/model.test` in a tree without build/rtl read 23 passed and 10 failed. `make unit` now
builds the logic first. The same test left nested.dat at the repository root, and now
removes it.
