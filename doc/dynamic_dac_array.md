# Dynamic DAC unit array

The unit array holds the 63 cascoded NMOS current sources of the dynamic DAC and one dummy,
placed as an 8 by 8 common-centroid block inside a ring of 36 dummy units. A unit is a source
of 0.8u/8u, drawn as two 0.8u/4u halves in series under one gate, and a cascode of 2u/1u, all
sg13_lv_nmos. Every device, each half included, is its own instance of the kit's nmos PCell.
The layout is written by layout/dynamic_dac_array.py at build time (`make layout`, into
build/layout/) and is never committed. The decoder and the steering switches stay in the
schematic parent, spice/dynamic_dac.spice.

![Unit array](dynamic_dac_array.png)

The picture is drawn from the built GDS by `make layout-plot`.

## Placement

Each letter is one unit tile, top row first. The outer ring and the one spare place are
dummies (x).

```
x x x x x x x x x x
x A C G F F G C A x
x c F D B B D F c x
x B D C A A C D B x
x E G E a b E G E x
x E G E b x E G E x
x B D C A A C D B x
x c F D B B D F c x
x A C G F F G C A x
x x x x x x x x x x
```

| Letter | Segment | Units |
|---|---|---|
| A to G | T1 to T7 | 8 each |
| c | B2 | 4 |
| b | B1 | 2 |
| a | B0 | 1 |
| x | dummy | 1 inside, 36 in the ring |

Every segment except B0 is built from groups of four units placed symmetrically about both
axes of the block (rows r and 7 - r, columns c and 7 - c), so a linear gradient in any
direction cancels inside each segment. B1 takes a diagonal pair of the centre four places, and
B0 and the spare dummy take the other pair, so B0 sits half a pitch off the centre in both
directions. Each thermometer segment pairs a group near the centre with one near the edge,
and the groups and their order T1 to T7 were picked by a small search that kept the INL
from a bowl-shaped gradient low. The search was run for the first tile of 9.2 by 4.2 um. With
the present square tile, a scratch calculation of the same bowl (1% at the corner units)
gives an INL of 0.024 LSB against 0.030 LSB before, so the placement was kept. Random mismatch
(about 1.3% sigma a unit) still dominates, so this ordering matters less than the symmetry.

The script checks the map before it draws anything, and `make layout` fails with the
reason when a check fails. Every segment must hold its units (B0 1, B1 2, B2 4, T1 to T7 8
each, one dummy inside), and its centroid must lie on the array centre, except B0's, which
must lie half a pitch off in both directions. The centroid check is the only one that sees a
slip which keeps the counts, because every unit still connects to its own segment. For
example, row 4 written "GEEabEGE" moves the T5 and T7 centroids by 0.65 um, and the same map
drawn without the checks passes `signoff extract signoff/dynamic_dac_array.toml`, which runs
LVS. tests/layout.test feeds the script such maps through `-rd placement=FILE` (one row a
line, top row first).

## Unit tile and wiring

A tile is 5.2 by 5.2 um. From the bottom it holds a row-long substrate tie (ptap1 PCell) on
VSS, the lower source half with its length along x, a 0.5 um gap, the upper source half, and
the cascode turned by 90 degrees above the upper half's left end. One poly covers both halves
and the gap, and the gate is contacted in the gap, where VBN comes down from its rail. The
lower half's left end goes to the tie, the two halves are joined at their right ends on
Metal1, and the upper half's left end goes up to the cascode's source. The cascode's gate is
contacted at its right end, under the VCN rail.

A single 0.8u/8u source is 8.68 um long with its contacts, so the first tile was 9.2 um wide
and the block could not fit 60 um. Split in two, each half is 4.68 um long. The gate area and
W/L stay those of the 0.8u/8u device, and the kit's threshold term (3.9 mV over the root of the
gate area) is the same. In a scratch operating point at tt with the kit's mismatch (300 units
of each kind, OUT at 0.9 V, VCN at 0.6 V), the split unit gave 1.26% sigma at 1.14 uA and the
single 0.8u/8u unit 1.33% at 1.16 uA. At the same VGS the split unit carries about 10% less,
so the reference mirror's 42-unit diode and five-unit start-up detector are split the same way
and the mirror ratio holds.

| Layer | Carries |
|---|---|
| Metal1 | device terminals, substrate ties, VSS bars at both sides |
| Metal2 | VBN and VCN rails along every row of units, one drain stub a unit, one trunk a segment in the bottom or top dummy row |
| Metal3 | one vertical track a segment in each column that holds it, VBN and VCN trunks on the left |

A column holds at most five segments, and its tracks are spread evenly across the tile, so
neighbouring outputs couple little. The segment trunks run at 1 um pitch over the dummy rows,
which need no bias rails because their gates are on VSS. B0, B2, T2, T4 and T6 run in the
bottom dummy row and B1, T1, T3, T5 and T7 in the top one, so no two neighbouring trunks carry
neighbouring bits. Each trunk runs only from the first to the last track of its segment. A
first cut with ten tracks at 0.55 um pitch in every column and full-width trunks at 0.6 um
pitch put 84 fF on T1 and coupled T1 to T2 by 38 fF. The segment outputs then settled so
slowly that 3 ns code steps read a DNL of 0.83 LSB (doc/design_failures.md).

The dummies have their source and cascode gates and the cascode drain on VSS, so they carry no
current. They are drawn like every other unit and appear in spice/dynamic_dac_array.spice for
LVS.

## Ports

| Port | Layer | Place |
|---|---|---|
| VSS | Metal1 | left VSS bar |
| VBN | Metal3 | left trunk |
| VCN | Metal3 | left trunk, outside VBN |
| B0, B2, T2, T4, T6 | Metal2 | left end of each segment's trunk in the bottom dummy row |
| B1, T1, T3, T5, T7 | Metal2 | left end of each segment's trunk in the top dummy row |

## Area

The drawn cell is 55.2 by 52.4 um (2894 um2), inside the 60 by 60 um budget. The 100 tiles
take 52 by 52 um. The VBN and VCN trunks with the left VSS bar add 2.4 um of width and the
right VSS bar 0.8 um, and the substrate tie above the top row adds 0.4 um of height. The
segment trunks add nothing, because they run over the dummy rows.

## Results

All figures are from the extracted array (capacitance only). The array bench,
bench/blocks/array.sp, drives the code bits through 1 kohm with 50 ps edges, feeds the
reference mirror 20 uA through 1 Mohm and 1 pF with the trim at 16, and holds OUT at 0.92 V
(the tt V_TOP) through an ammeter. Each of the 64 codes is held for 5 ns and its current is
averaged from 3.5 ns on, because shorter steps read the segment outputs before they settle.
The bench instantiates the reference mirror with the IBIAS port (the static DAC's 160 uA
copy, tied to VDD here), so it needs that version of spice/reference_mirror.spice. The array
figures below were run with a local copy of the present mirror, split diode and detector
included, adapted to those ports (a second cascoded 1:8 copy on IBIAS).

| Figure | Value | Command |
|---|---|---|
| DRC, kit KLayout deck | 0 errors | `signoff run -j 2 signoff/dynamic_dac_array.toml` |
| LVS | 300 devices and 13 ports match | same |
| Wiring capacitance (dynamic_dac_array.wiring_fF) | 371 fF | same |
| Area (dynamic_dac_array.area_um2) | 2894 um2 | same |
| array_dnl, worst of 20 samples, tt | 0.127 LSB (INL 0.129 LSB) | same |
| array_dnl, worst of 20 samples, ss_cold | 0.148 LSB (INL 0.155 LSB) | `signoff sim signoff/dynamic_dac_array.toml array --corner ss_cold --samples 20` |
| array_dnl, worst of 20 samples, ff_hot | 0.108 LSB (INL 0.105 LSB) | same with `--corner ff_hot` |
| Full scale over the 20 samples | 69.6 to 74.6 uA (tt), 62.1 to 67.2 uA (ss_cold), 78.1 to 82.8 uA (ff_hot) | as above |
| Layout fault (B0 and B1 letters swapped) | caught by LVS (B0 one unit drain too many, B1 one too few) | `signoff run -j 2 signoff/dynamic_dac_array.toml` |

With the 0.8u/8u tile the same runs read 0.132, 0.155 and 0.111 LSB at tt, ss_cold and
ff_hot. The dnl bench of the whole circuit, through the test mux at the running ring's V_TOP,
reads INL 0.107 LSB and DNL 0.123 LSB worst of 20 samples at tt with the split units (the
clean-clone CI of commit 64dc346).

Summed over the capacitors of each net in the extracted netlist, the T segment outputs carry
22 to 27 fF, B2 15 fF, B1 7 fF and B0 4 fF (the schematic estimates were 10 fF and 3 fF),
and VBN and VCN carry 163 fF and 99 fF. The largest coupling between two outputs is 4.6 fF
(T4 to T6), and B0 to B1 is 0.3 fF.

## Compliance

The dynamic DAC block bench (bench/blocks/dac_block.sp, extracted array, schematic reference
mirror) reads the lowest OUT voltage at which code 63 still gives 99.5% of its current at
0.9 V. The split units lowered it by 2 to 3 mV at every corner. The mirror's split diode sets
VBN so that each unit carries the same current as before, and VCN is unchanged.

| Corner | out_low_v, 0.8u/8u | out_low_v, split | Full scale, 0.8u/8u | Full scale, split |
|---|---|---|---|---|
| tt | 0.338 V | 0.335 V | 72.23 uA | 72.12 uA |
| ss_cold | 0.287 V | 0.284 V | 64.89 uA | 64.74 uA |
| ff_hot | 0.407 V | 0.405 V | 80.49 uA | 80.41 uA |

These come from `signoff sim signoff/odisweep.toml dac_block --corner CORNER` (nominal, no
mismatch). ff_hot still misses the 0.35 V budget, as it did before, and stays open
(doc/design_failures.md). VBN settled 9.5, 14.7 and 7.4 ns after the supply at tt, ss_cold and
ff_hot (8.2, 24.4 and 6.7 ns before).
