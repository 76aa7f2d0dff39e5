# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix.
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
also make the ring faster at a given V_TOP. This is the first risk of the plan and is left
open for the corner work, with the figures in signoff/pending.

**Slow settling of the top node.** After a start or a code step, V_TOP crept with a time
constant of about 2 ns, where the decoupling alone gives under 1 ns. Runs with the static DAC
replaced by an ideal source settled in 5 ns, which placed the tail in the static DAC: a step of
TOP couples through the gate-drain capacitance of the static units onto their gates, and the
bit gates recovered only through one minimum gate switch each. The switch to VBP is now one
device a unit, which halved the remaining error 8 ns after a step. About 0.15 mV is still left
8 ns after a start, because VBP itself recovers through the reference mirror. The benches
therefore allow 8 ns of settling in calibration runs and 10 ns in the sweep.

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
ff_hot still reads 0.407 V against the 0.35 V budget. This is open. In the circuit the DAC
output sits near V_TOP, above 0.8 V at every corner, so no row depends on it yet.

**Mux drop of 48 mV.** The PMOS of each transmission gate was widened from 8u to 16u, and the
drop at full scale is now 25 mV.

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
