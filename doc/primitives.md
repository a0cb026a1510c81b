# Matching primitives

sadl.primitives draws matched devices from an index pattern of sadl.patterns. A pattern is plain
data: a row or a grid of member names, with `dummy` where a position holds a device that takes no
part in the circuit. The primitive places the devices in that order, routes each member to its
own nets and labels the terminals. Each call draws into a cell that you pass in and returns a
`Placed` record: the pattern, one position per unit (member, row, column and box) and the
terminals as `{net: (metal, box)}`. The demo cells of designs/sadl/layout.py use every primitive
and are signed off in signoff/sadl.toml, so they are the examples to copy.

## Patterns

| function | gives | example |
| --- | --- | --- |
| `interdigitated(counts, dummies=1)` | one row, each member spread evenly, dummies at both ends | A:2, B:2 gives `dummy A B A B dummy` |
| `common_centroid_row(counts, dummies=1)` | one row, mirror-symmetric about its middle | A:1, B:4 gives `dummy B B A B B dummy` |
| `common_centroid_grid(counts, rows, columns)` | a grid, point-symmetric about its centre | A:2, B:2 on 2 x 2 gives the cross-coupled quad |
| `unit_array(counts, rows, columns, ring=1)` | a common-centroid grid inside a ring of dummies | four members of 4 on 4 x 4 gives a 6 x 6 map |
| `centroids(pattern)` | each member's centroid in positions, dummies left out | |

A common-centroid row or grid needs an even count for every member, because each unit is paired
with its mirror image. The one exception is a member that sits on the middle position, so a row
may hold one odd member and a grid with a centre position (odd rows and odd columns) may too.
Any other request is refused with a PatternError that names the odd members, as is a grid that
the counts do not fill exactly.

## Primitives

| function | draws | terminals |
| --- | --- | --- |
| `matched_mirror(cell, tech, ratio=(1, 4), w, l, pattern="centroid")` | nmos mirror, reference and outputs at integer ratios | REF (gate and reference drain), OUT or OUT1, OUT2..., VSS |
| `interdigitated_pair(cell, tech, units=2, w, l)` | two matched nmos in one ABAB row | GA, GB, DA, DB, S |
| `common_centroid_pair(cell, tech, rows=2, columns=2, w, l)` | two matched nmos on a point-symmetric grid | GA, GB, DA, DB, S |
| `guard_ring(cell, tech, box, kind="ptap", net="VSS")` | a closed tap ring around a box | the net on the ring's top side |
| `unit_array(cell, tech, unit, grid)` | instances of a unit cell on a grid, dummies tied off | each member's net, the shared pins, the supply |
| `rppd_array(cell, tech, members, w, l, join="parallel")` | resistors of equal rppd segments in one row, in series or in parallel, dummies at both ends | each resistor's two end nets, the dummy net |
| `cap_cmim_array(cell, tech, members, w, l, pattern="centroid", dummies=1, nets=None)` | unit MiM capacitors in a common centroid inside a ring of dummy units, or without it for decoupling | each member's top and bottom nets, the dummy net |

The mirror and the pairs are drawn as one multi-finger nmos per row. A unit is two fingers of
`w` x `l` around one drain stripe, so neighbouring units share their source stripes and the
common source is a single Metal1 bus below the row. Active gates are contacted at the top, and
each gate and drain climbs on Metal1 to a Metal2 track of its own net above the row. Dummy units
have gate and drain tied to the source bus, so they are fully off. With more than one row, the
tracks of each net are joined by a Metal3 strap right of the rows and the terminals are on
Metal3. The gate and drain via pads need room beside each other over a finger, so L must be at
least 0.58 um. A shorter L is refused before anything is drawn.

The guard ring is an Activ ring 0.3 um wide, 0.6 um clear of the box, with contacts at the least
pitch (0.34 um) along every side and Metal1 over its whole length. A ptap ring is covered by pSD.
An ntap ring gets its own NWell. The kit's LVS deck reads a drawn tap as a wire to the
substrate, not as a ptap1 device, so a schematic around a guard ring puts the bodies on the
ring's net directly. Only the ptap ring is signed off in a demo cell. The ntap ring was checked
once with the kit's DRC deck, which flagged only LU.b for that test cell's missing substrate tie.

unit_array takes a unit cell with labelled Metal1 pins (dac8_unit here). Each pin gets a via at a
height of its own in the unit, so every pin has its own Metal2 track across the row. The supply
track runs the whole row, the shared tracks (VBIAS, VCAS) run over the members of the row, and
each member's output pin reaches a short Metal2 stub. Metal3 lanes run up every column, one for
the supply, one for each shared pin and one for each member in that column, and they end on one
Metal2 collector per net above the array, where the terminals are. A dummy unit has every pin
tied to the supply by a Metal2 bar inside its own frame, so its drain reaches no output and its
gates are off. A column holds about 11 lanes at a 0.45 um pitch in a unit 5 um wide. A request
for more is refused. That limits this routing to arrays with a few members, and the 16 x 16
source array needs a routing of its own.

## Demo cells

| cell | primitive | devices | area (um2) |
| --- | --- | --- | --- |
| sadl_mirror | matched_mirror, 1:4 in a common-centroid row | REF 2 fingers, OUT 8, dummies 4, of 2 / 1 um, a ptap1 at each end | 105.6 |
| sadl_pair_id | interdigitated_pair | A and B 4 fingers each, dummies 4, of 2 / 1 um, one ptap1 | 105.3 |
| sadl_pair_cc | common_centroid_pair, 2 x 2 | A and B 4 fingers each, dummies 8, of 2 / 1 um, one ptap1 | 188.1 |
| sadl_guard | interdigitated_pair inside guard_ring | as sadl_pair_id, ptap ring in place of the ptap1 | 141.9 |
| sadl_array | unit_array, 4 x 4 inside a ring of 20 dummies | 36 dac8_unit, members OA to OD of 4 units each | 1502 |
| sadl_rppd | rppd_array, interdigitated, in series | A and B 4 segments each, dummies 2, of 1 / 10 um rppd, one ptap1 | 292.0 |
| sadl_cmim | cap_cmim_array, 2 x 7 inside a ring of 22 dummies | A, B and C of 2, 4 and 8 units of 5 x 5 um cmim, one ptap1 | 3271.7 |

The mirror's row is 19.6 um long, so it has a ptap1 at each end and no part of it lies more than
10.52 um from a tie. With the left tie alone its right end would lie 20.2 um away, past LU.b's 20
um, and the kit's deck in `signoff` would pass it, since it passes an N+Activ shape whole when any
part of it is in reach. `make check-ties` (sadl.check) holds each part of N+Activ outside NWell
within LU_b of a substrate tie in every built cell (signoff/pending row
kit-deck:drc:lu_b_each_part).

![sadl_mirror](images/sadl_mirror.png)

![sadl_pair_id](images/sadl_pair_id.png)

![sadl_pair_cc](images/sadl_pair_cc.png)

![sadl_guard](images/sadl_guard.png)

![sadl_array](images/sadl_array.png)

The pictures are drawn by doc/pictures.py from the built GDS (`make pictures`).

The schematics are generated by designs/sadl/xschem/schematics.py (`make schematics`). The array's
schematic is flat, with the unit's sizes read from designs/dac8/sizing.json. The reason is that
the kit's KLayout LVS deck extracts the substrate under each placed dac8_unit as a pin of that
cell, which dac8_unit's own schematic does not have, so a hierarchical schematic fails that deck
while `signoff`'s LVS passes it. The flat schematic passes both. The 36 warnings of the kit's deck
on sadl_array are the inner nets between source and cascode, which it matched from groups of
nets that look alike.

## Benches and figures

Each demo cell has a command bench that `signoff` runs on the extracted netlist, with the wiring
brought to the corner's temperature first (README, Wiring at temperature).

| bench | setup | prints |
| --- | --- | --- |
| mirror (mirror.py and mirror.sp) | 10 uA into REF, OUT held at the voltage of REF | ratio, error_pct |
| pair_id, pair_cc, guard (pair.py and pair.sp) | 20 uA tail from S, both gates at 0.8 V, drains at VDD | imbalance_pct (I_A - I_B over their mean) |
| array (array.py, on sadl.array_bench as dac8_array's bench is) | VBIAS and VCAS of the unit from sizing.json, every output at the unit's full-scale S level | unit_min_ua, unit_max_ua, spread_pct, oa_error_pct, vss_rise_mv |
| rppd (rppd.py) | 50 uA into A2 and B2, A1 and B1 at ground | r_a_ohm, r_b_ohm, ratio, error_pct |
| cmim (cmim.py) | each member's top at 1 V and 100 kHz in turn, every other port at ground | c_a_ff to c_c_ff, ratio_b, ratio_c, error_b_pct, error_c_pct, density_a to density_c, density_least, density_greatest |

The hand figure for each Monte Carlo row is the Pelgrom sigma at ff_cold, where gm/I is highest.
designs/sadl/pelgrom.py computes it for the mirror and the pairs from the kit's mismatch library
(sg13g2_lv_nmos delvto, factuo, dW and dL) and gm/I from an ngspice operating point of each bench
on the schematic netlist. Each finger counts as a device of its own, as the extracted layout has
it. For the array it is the unit's source and cascode shares of sizing.json over the square
root of 4 units. Each sigma row's limit is 1.25 times the hand figure, which
tests/test_pelgrom.py and tests/test_array_bench.py hold.

| member of the figure | fingers or units | gm/I at ff_cold (1/V) | hand sigma (%) |
| --- | --- | --- | --- |
| mirror error (REF against OUT) | 2 and 8 fingers | 16.35 | 3.58 |
| pair imbalance (A against B) | 4 and 4 fingers | 20.87 | 4.08 |
| array member OA | 4 units | 15.0 (source) | 0.80 |

Figures of `signoff run signoff/sadl.toml` on 2026-12-20 (SIGNOFF PASS), on the extracted cells
with the unit of the lane-line sizing (6.39 um / 2.13 um source, 4 um / 0.2 um cascode):

| row | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| mirror_ratio (A/A) | 3.9998 | 3.9998 | 3.9998 | 3.98 to 4.02 |
| pair_id_imbalance (%) | -0.0005 | -0.0005 | -0.0005 | -0.5 to 0.5 |
| pair_cc_imbalance (%) | 0.0002 | 0.0002 | 0.0002 | -0.5 to 0.5 |
| guard_imbalance (%) | -0.0005 | -0.0005 | -0.0005 | -0.5 to 0.5 |
| array_unit_min (uA) | 9.890 | 9.890 | 9.895 | at least 9.8 |
| array_unit_max (uA) | 9.890 | 9.890 | 9.895 | at most 10.2 |
| array_spread (%) | 0.0021 | 0.0024 | 0.0019 | at most 0.1 |

| Monte Carlo row, 30 fixed seeds at ff_cold | sigma (%) | hand figure (%) | limit (%) |
| --- | --- | --- | --- |
| mirror_sigma | 3.27 | 3.58 | 4.48 |
| pair_id_sigma | 3.80 | 4.08 | 5.1 |
| pair_cc_sigma | 3.51 | 4.08 | 5.1 |
| guard_sigma | 3.80 | 4.08 | 5.1 |
| array_sigma | 0.65 | 0.80 | 1.0 |

The mirror's ratio was also run in a 100-sample Monte Carlo on the schematic netlist
(tests/test_pelgrom.py, seed 5). It read 3.41 percent against the hand figure of 3.58 percent.
pair_id and guard extract to the same device list and draw the same fixed seeds, so their
samples are equal and they are not two independent checks of the pair.

The array's units carry 9.89 uA at tt on the extracted cell, against 9.99 uA on the schematic.
The supply current of all 16 units (158 uA) returns through the VSS lanes to the collector above
the array, and the sources of the units sit up to 0.93 mV above the VSS port at tt, 1.25 mV at
ss_hot and 0.71 mV at -40 C, with the metal at each corner's temperature (vss_rise_mv of the same
`signoff run`). At a gm/I near 13 /V that takes 1.1 percent of the current. dac8_array carries 16 times the current on a Metal4 supply grid instead (doc/design.md).

## rppd array

`rppd_array(cell, tech, members, w, l, join="parallel", pattern="interdigitated", dummies=1, ends=None,
dummy_net="VSS", bus_width=1.0, bus_metals=("Metal3",))` draws resistors of equal rppd segments,
each the kit's PCell of `w` x `l` without bends. The segments stand side by side in one row, in the
order of `interdigitated` or `common_centroid_row`, with `dummies` dummy segments at each end.
`members` gives each resistor's segment count, and its segments are joined in series or in
parallel. Each head's Metal1 is grown 1 um outwards for three rows of Via1 (one row under the
PCell's head alone would be about 20 ohm a cut), and climbs to a Metal2 stub, which reaches a Metal3 bus track of its
own resistor. Each end of the row has one track per resistor, and the dummies' track, which ties
both heads of every dummy to `dummy_net`, is the outermost one at the bottom. A resistor's first
end (NAME1 unless `ends` names it) is at the bottom. Its second end is at the top for parallel
segments and for an odd count in series, and at the bottom for an even count in series. The
terminals are the end nets and `dummy_net`, on the last of `bus_metals`.

The primitive refuses, with a PrimitiveError and before anything is drawn, a segment under the
kit's rppd_minW or rppd_minL (0.5 um) or off the 10 nm grid, an empty resistor, a single resistor,
no dummies, an unknown join or pattern, end nets that repeat or equal the dummy net, end nets for
a resistor that is not a member, a dummy net without a name, and a row placed off the drawing
grid.

The demo cell sadl_rppd holds A and B, each of four 1 um x 10 um segments in series, in the row
`dummy A B A B A B A B dummy`. Ten microns keep the heads under 3 percent of a segment, and each
resistor near 10.6 kohm. A ptap1 under the VSS bus is stacked up to it. Note that the
interdigitated row puts the centroid of A one pitch (1.4 um) left of that of B, so a gradient of
sheet resistance along the row shows up in the ratio. The centroid pattern avoids that.

![sadl_rppd](images/sadl_rppd.png)

The schematic has one rppd symbol per segment and the two dummies as resistors with both ends on
VSS. Each instance carries its value in ohm, because xschem's LVS mode would write the symbol's
expression unevaluated. `signoff`'s LVS merges the series segments. The kit's KLayout deck
combines them too, into one device of l = 40 um for each of A and B and one of m = 2 for the
dummies, and reports a match.

The bench (designs/sadl/bench/rppd.py) feeds 50 uA into A2 and B2 with A1 and B1 held at ground,
checks that each current comes back whole and that each resistor is within 0.8 to 1.2 times its
nominal value, and prints r_a_ohm, r_b_ohm, ratio (R_A/R_B) and error_pct. The hand figure comes
from the kit's rppd mismatch coefficients in resistors_mod_mismatch.lib (1.5 percent um of sheet,
0.01 um of width and of length). One segment has a sigma of 0.579 percent, a resistor of four
0.289 percent, and the ratio the square root of 2 times that, 0.409 percent
(designs/sadl/pelgrom.py). The sigma row holds it between 0.5 and 1.25 times that figure. It runs
at tt alone, because the relative mismatch of rppd is the same at every corner. A 100-sample
Monte Carlo run on the schematic netlist (tests/test_sadl_rppd.py, seed 5) read 0.383 percent.

Figures of `signoff run signoff/sadl.toml -j 3` on 2026-12-20 (SIGNOFF PASS), on the extracted
cell with its wiring at each corner's temperature:

| row | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| R_A (ohm) | 10592.7 | 11854.4 | 9474.8 | |
| R_B (ohm) | 10593.9 | 11855.9 | 9475.7 | |
| rppd_ratio (ohm/ohm) | 0.999889 | 0.999867 | 0.999905 | 0.9995 to 1.0005 |

| Monte Carlo row, 30 fixed seeds at tt | sigma (%) | hand figure (%) | limit (%) |
| --- | --- | --- | --- |
| rppd_sigma | 0.403 | 0.409 | 0.205 to 0.512 |

Each resistor's path holds about 72 ohm of head contacts, stubs, vias and bus in the extracted
netlist. The tracks of B lie one track pitch (1.6 um) further out than those of A at both ends, so
its eight stubs add 1.2 ohm, which is the 0.011 percent by which the ratio falls short of 1.

## cap_cmim array

`cap_cmim_array(cell, tech, members, w, l, pattern="centroid", dummies=1, nets=None, dummy_net="VSS",
rows=None, columns=None, x=0, y=0, label=True)` draws unit MiM capacitors, each the kit's cmim PCell of
`w` x `l`. `members` gives each capacitor's unit count. The members fill a common-centroid grid
(`patterns.centroid_grid`, on `rows` x `columns` or else on the squarest grid that the counts fill and
the pattern can place), or a grid of member names given as `pattern`, and `dummies` rings of dummy
units surround them. (x, y) is the lower-left corner of the MiM of the unit at row 0, column 0 of the
ring. The record's positions hold each unit's member, row, column and MiM box, and its terminals are
Metal3 boxes.

| net | default | terminal |
| --- | --- | --- |
| top plate of member NAME | NAMET | a Metal3 collector above the array |
| bottom plate of member NAME | NAMEB | a Metal3 collector below the array |
| both plates of every dummy | `dummy_net`, VSS | the outermost collector below the array |

`nets` maps a member to its (top net, bottom net). Each top net is the member's own and differs from
every bottom net and from the dummy net. Bottom nets may be shared and may be the dummy net, so two
lines are decoupled to a common VSS by

```python
primitives.cap_cmim_array(cell, tech, {"VBIAS": 4, "VCAS": 4}, 6.0, 6.0,
                          nets={"VBIAS": ("VBIAS", "VSS"), "VCAS": ("VCAS", "VSS")}, dummy_net="VSS")
```

whose terminals are VBIAS, VCAS and VSS. Decoupling needs no matching, so `dummies=0` leaves the
ring out; dac8_bias draws its MiM units that way, at 41 percent of the area that one ring took.

Each top plate leaves its unit to the right on a TopMetal1 tab 1.64 um wide (TM1.a), which drops through
TopVia1 onto a Metal5 island and through Via4 onto a Metal4 lane of its net. Each bottom plate reaches a
lane to its left through a Metal5 tab and a Via4. The channel between two columns holds, from left to
right, the lanes of the top nets of the column on its left, one lane of the dummy net and the lanes of
the bottom nets of the column on its right, so a member's top and bottom lanes never lie side by side.
Every tab reaches the dummy lane, whichever lane it lands on, so every unit sees the same metal. The
channels are as wide as the busiest column needs, with lanes 1 um apart, and the tabs keep the kit's
1.64 um to the next column's top plate (TM1.b) and 0.6 um to its MiM (MIM.e). Via4 and TopVia1 stay more
than 1 um from any MiM, clear of two rules that only Magic's deck has (Via4 0.81 um from a MiM, TopVia1
1.17 um from a Vmim).

The primitive refuses, with a PrimitiveError and before anything is drawn, a side under the kit's
cmim_minLW (1.14 um) or over its cmim_maxLW, a side off the 10 nm grid, a unit outside the MiM area of
MIM.f and MIM.g (1.3 to 5625 um2), an empty or non-whole count, a member named `dummy`, counts that no
common-centroid grid can place (odd counts where the grid has no centre), rows and columns that the
counts do not fill, a pattern of other counts, a ring that is not a whole number of units, nets against the rules above, a dummy net
without a name and a position off the drawing grid. It also refuses a unit too short for its two tabs,
which need the PCell's top plate to reach 1.75 um above the MiM's lower edge. The PCell ends its top
plate where its last row of Vmim allows, so at w = 5 um the least length that draws is 2.24 um.

The demo cell sadl_cmim holds A, B and C of 2, 4 and 8 units of 5 um x 5 um on a 2 x 7 grid inside a
ring of 22 dummies, each bottom plate on its own net (AB, BB, CB). A ptap1 under the VSS collector is
stacked up to it.

![sadl_cmim](images/sadl_cmim.png)

The schematic has one cap_cmim per unit, so that each unit draws its own mismatch, and the dummies as
one instance of m = 22 with both plates on VSS. `signoff`'s LVS and the kit's KLayout deck both match
it. The KLayout deck combines each member's units into one device.

The bench (designs/sadl/bench/cmim.py) drives each member's top in turn with 1 V at 100 kHz, with every
other port at ground, and reads the member's capacitance from the imaginary part of the current into its
bottom net. A real part over a thousandth of it fails the bench. Each member is also divided by its units
at the kit's figure: cap_carea of the corner's cap section in cornerCAP.lib times w l, plus CJSW of
cmim_core in capacitors_mod.lib times the perimeter, with the model's temperature terms. At tt that is
1.5 fF/um2 and 0.04 fF/um, 38.3 fF a unit. A member outside 0.99 to 1.04 times that figure fails the
bench after the figures are printed, and the rows cmim_density_least and cmim_density_greatest hold the
same window.

Magic's extraction adds 0.693 fF between the plates of every unit, 1.8 percent of it at tt. The hand
figure from the kit's Magic rules is 0.77 fF: the Metal5 edge round the MiM under the top plate's
TopMetal1 (20 um at 36.4 aF/um) and the tab over the plate's ring (0.98 um2 at 42.7 aF/um2). That edge
runs where the model's own perimeter term already acts, so the extraction may count part of the plate's
fringe twice. Since every unit carries the same amount, both ratios stay whole. A top lane meets a
bottom lane only across the dummy lane of a channel, 0.15 fF a pair of lanes in the extraction (A's top
lane and C's bottom lane). No member of the demo stands in two neighbouring columns, so no such pair
joins a member's own nets. One pair inside A would move its ratio by 0.19 percent, and the ratio windows
are 0.25 percent on either side.

Figures of `signoff run signoff/sadl.toml -j 2` on 2026-12-20 (SIGNOFF PASS), on the extracted cell:

| row | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| C_A (fF) | 77.986 | 85.518 | 70.470 | |
| C_B (fF) | 155.973 | 171.035 | 140.941 | |
| C_C (fF) | 311.945 | 342.071 | 281.881 | |
| cmim_ratio_b (F/F) | 2.00000 | 2.00000 | 2.00000 | 1.995 to 2.005 |
| cmim_ratio_c (F/F) | 4.00000 | 4.00000 | 4.00000 | 3.99 to 4.01 |
| cmim_density_least and cmim_density_greatest (F/F) | 1.0181 | 1.0165 | 1.0201 | 0.99 to 1.04 |

The kit's mismatch library draws agauss(1, 0.01) for each cap_cmim and divides it by the square root
of the unit's area in um2, which gives a unit of 25 um2 a sigma of 0.2 percent. A ratio adds the
variances of its two members, 0.173 percent for C_B/C_A and 0.158 percent for C_C/C_A
(designs/sadl/pelgrom.py). The sigma rows hold them between 0.5 and 1.25 times those figures, at tt
alone, because every cap section of the kit draws the same mismatch. `signoff` feeds it through its
header, which loads cap_typ_mismatch with each sample's seed. A 100-sample Monte Carlo run on the
schematic netlist (tests/test_sadl_cmim.py, seed 5) read 0.183 and 0.168 percent.

| Monte Carlo row, 30 fixed seeds at tt | sigma (%) | hand figure (%) | limit (%) |
| --- | --- | --- | --- |
| cmim_b_sigma | 0.169 | 0.173 | 0.0866 to 0.217 |
| cmim_c_sigma | 0.138 | 0.158 | 0.0791 to 0.198 |
