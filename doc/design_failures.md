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
d_cosim event. A maximum step of 50 ps or less fixed it, and the whole-circuit decks use 4 ps.

**Integer LSB in the linearity figures.** The endpoint LSB was computed in integer arithmetic
when the currents were given as integers, which read a missing code as DNL 1.0 instead of
0.97. The unit tests caught it and the LSB is now computed in floating point.

## Static DAC bias

**The diode bias loses 17 to 21% of the static current at low headroom.** In the first circuit
the static units took their gates from a PMOS diode of 40 units in reference_mirror, fed with
160 uA. The diode sits in saturation at VSD = VSG (about 0.55 V), while at ss the ring needs
V_TOP within about 0.10 V of VDD for 4.32 GHz. There the units are in triode at the diode's
VSG and give far less than IBIAS/40 each. The table is the static current in uA with TOP held
by the bench at VDD less the headroom, from `signoff sim signoff/odisweep.toml static_bias
--corner CORNER` on the schematic (bench/blocks/static_bias.sp as first committed, before the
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
