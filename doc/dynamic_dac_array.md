# Dynamic DAC unit array

The unit array holds the 63 cascoded NMOS current sources of the dynamic DAC and one dummy,
placed as an 8 by 8 common-centroid block inside a ring of 36 dummy units. A unit is a source
of 0.8u/8u and a cascode of 2u/1u, both sg13_lv_nmos, and every device is its own instance of
the kit's nmos PCell. The layout is written by layout/dynamic_dac_array.py at build time
(`make layout`, into build/layout/) and is never committed. The decoder and the steering
switches stay in the schematic parent, spice/dynamic_dac.spice.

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
from a bowl-shaped gradient, with the tile's real aspect ratio, low. Random mismatch (about
1.3% sigma a unit) still dominates, so this ordering matters less than the symmetry.

## Unit tile and wiring

A tile is 9.2 by 4.2 um. From the bottom it holds a row-long substrate tie (ptap1 PCell) on
VSS, the source gate contacts, the source with its length along x, and the cascode turned by
90 degrees above the source's drain end. The source's drain reaches the cascode's source on
Metal1.

| Layer | Carries |
|---|---|
| Metal1 | device terminals, substrate ties, VSS bars at both sides |
| Metal2 | VBN and VCN rails along every row, one drain stub a unit, one trunk a segment below the array |
| Metal3 | one vertical track a segment in each column that holds it, VBN and VCN trunks on the left |

A column holds at most five segments, and its tracks are spread evenly across the tile, so
neighbouring outputs couple little. Each trunk runs only from the first to the last track of
its segment. A first cut with ten tracks at 0.55 um pitch in every column and full-width
trunks at 0.6 um pitch put 84 fF on T1 and coupled T1 to T2 by 38 fF. The segment outputs then
settled so slowly that 3 ns code steps read a DNL of 0.83 LSB (doc/design_failures.md).

The dummies have their source and cascode gates and the cascode drain on VSS, so they carry no
current. They are drawn like every other unit and appear in spice/dynamic_dac_array.spice for
LVS.

## Ports

| Port | Layer | Place |
|---|---|---|
| VSS | Metal1 | left VSS bar |
| VBN | Metal3 | left trunk |
| VCN | Metal3 | left trunk, outside VBN |
| B0, B1, B2, T1 to T7 | Metal2 | left end of each segment's trunk below the array |

## Area

The drawn cell is 95.2 by 52.7 um (5021 um2), and the 100 tiles alone take 92 by 42.4 um.
That misses the 60 by 60 um budget in width. A 0.8u/8u source with its contacts is 8.68 um
long, while ten tiles in 60 um leave 6 um a tile (7.5 um without the ring), so no 8 by 8
arrangement of these sources fits, whatever the wiring.

The smallest change we see is to draw every source as two 0.8u/4u devices in series with one
gate. The gate area and W/L stay the same, so the kit's mismatch model gives the same
threshold term (3.9 mV over the root of the gate area) and a smaller width term, because the
two halves draw their width errors apart. We estimate that two half sources stacked under
one gate make a tile of about 5.2 by 5.5 um, or about 55 by 55 um of tiles with the ring,
plus the trunks below. This is not drawn yet. In a scratch operating point at tt the split
source with its 2u/1u cascode carried 1.079 uA where the single 0.8u/8u source carried
1.202 uA at the same gate voltage (about 10% less), so the reference mirror's 42-unit diode
and its five-unit start-up detector must be split the same way to keep the ratio.

## Results

All figures are from the extracted array (capacitance only). The array bench,
bench/blocks/array.sp, drives the code bits through 1 kohm with 50 ps edges, feeds the
reference mirror 20 uA through 1 Mohm and 1 pF with the trim at 16, and holds OUT at 0.92 V
(the tt V_TOP) through an ammeter. Each of the 64 codes is held for 5 ns and its current is
averaged from 3.5 ns on, because shorter steps read the segment outputs before they settle.
The bench instantiates the reference mirror with the IBIAS port (the static DAC's 160 uA
copy, tied to VDD here), so it needs that version of spice/reference_mirror.spice. The array
figures below were run with a local copy of the present mirror adapted to those ports (a
second cascoded 1:8 copy on IBIAS), and the dnl bench with the mirror as it stands.

| Figure | Value | Command |
|---|---|---|
| DRC, kit KLayout deck | 0 errors | `signoff run signoff/dynamic_dac_array.toml` |
| LVS | 200 devices and 13 ports match | same |
| Wiring capacitance (dynamic_dac_array.wiring_fF) | 545 fF | same |
| Area (dynamic_dac_array.area_um2) | 5021 um2 | same |
| array_dnl, worst of 20 samples, tt | 0.132 LSB (INL 0.130 LSB) | same |
| array_dnl, worst of 20 samples, ss_cold | 0.155 LSB (INL 0.151 LSB) | `signoff sim signoff/dynamic_dac_array.toml array --corner ss_cold --samples 20` |
| array_dnl, worst of 20 samples, ff_hot | 0.111 LSB (INL 0.111 LSB) | same with `--corner ff_hot` |
| Full scale over the 20 samples | 69.9 to 74.8 uA (tt), 62.4 to 67.5 uA (ss_cold), 78.3 to 83.0 uA (ff_hot) | as above |
| dnl bench of the whole circuit, worst of 20 samples, tt | INL 0.145 LSB, DNL 0.132 LSB | `signoff sim signoff/odisweep.toml dnl --corner tt` |
| Layout fault (B0 and B1 letters swapped) | caught by LVS | `signoff run signoff/dynamic_dac_array.toml` |

Summed over the capacitors of each net in the extracted netlist, the T segment outputs carry
24 to 34 fF, B2 21 fF, B1 9 fF and B0 4 fF (the schematic estimates were 10 fF and 3 fF),
and VBN and VCN carry 299 fF and 160 fF.
