# dac8 design notes

dac8 steers 255 unit currents of 10 uA between OUTP and OUTN. Each LSB is a cascoded NMOS
current source (dac8_unit) under one half of a differential NMOS switch pair (dac8_switch). The
switch gate is driven to VDD, so the switch's source S sits one V_GS below VDD, and the source
and the cascode must both stay saturated below S while the output sits at its full-scale low
level. At 1.08 V that is the binding constraint, so the three devices are sized together, with
the load R_L and the cascode bias VCAS that follow from them. The 255 units sit in dac8_array
and the two load resistors in dac8_load (below). The latch and driver are in the switch cells of
1, 2, 4 and 8 LSB, signed off with their bench on the extracted cells. dac8_bias makes VBIAS and
VCAS from IREF (below). The top comes later.

## Cells

dac8_unit:

| port | direction | description |
| --- | --- | --- |
| D | output | cascode drain, to the common node S of a switch pair |
| VBIAS | input | gate of the source M1 |
| VCAS | input | gate of the cascode M2 |
| VSS | supply | source of M1 and the substrate tie |

dac8_switch (one LSB):

| port | direction | description |
| --- | --- | --- |
| S | input | common source, fed by the cell's unit sources |
| SWP, SWN | input | gates of the two halves |
| OUTP, OUTN | output | drains, to the loads |
| VSS | supply | substrate tie |

| cell | device | W (um) | L (um) | role |
| --- | --- | --- | --- | --- |
| dac8_unit | M1 | 6.39 | 2.13 | source |
| dac8_unit | M2 | 4.0 | 0.2 | cascode |
| dac8_switch | M1, M2 | 2.0 | 0.13 | switch halves, per LSB |

Each schematic also holds the kit's ptap1 (R1) between VSS and the body net sub, because the
layout draws one and the kit's KLayout LVS deck extracts it as a device. The sizes come from
designs/dac8/sizing.json. `make sizing` writes that file and the w= and l= of M1 and M2 in both
schematics, and the layout generator reads the same file. tests/test_schematics.py holds the
netlists to it.

## Sizing

Sizing follows Design of a High Speed Digital to Analog Converter (chapter 2 and appendix A) and
runs in sadl.sizing. The targets (unit current, margins, the feed device of the bias replica,
the search candidates) are in designs/dac8/targets.toml. All figures below are from the
committed designs/dac8/fit.json (`make fit`, run on 2026-12-19) and designs/dac8/sizing.json
(`make sizing`, run on 2026-12-20).

### First-order parameters

`make fit` runs a characterisation bench on sg13_lv_nmos in the manner of appendix A, at 10 uA,
V_DS = 0.5 V and V_GT = 0.1 V, with V_TH from the PSP operating point.

| parameter | value | note |
| --- | --- | --- |
| k0 | 439.5 uA/V2 | from W = A L + B over L = 0.3 to 4 um (eq. A.2 to A.4), at tt |
| lambda(L) = A L + B | A = 0.277 /V, B = 0.150 um/V | eq. A.5, same range |
| C_DS0 | 0.94 fF/um at L = 0.13 um, 0.92 fF/um at 2 um | junction plus gate-drain overlap |
| A_VT | 3.9 mV um | sg13g2_lv_nmos_delvto_mm of the kit's mismatch library |
| A_beta | 0.5 percent um | sg13g2_lv_nmos_factuo_mm |
| sigma of W, of L | 4 nm, 2 nm | absolute, per device |

| corner | V_T0 at L = 0.13 um (V) | gamma (sqrt V) | V_T0 at L = 2 um (V) | gamma (sqrt V) |
| --- | --- | --- | --- | --- |
| tt | 0.450 | 0.200 | 0.229 | 0.222 |
| ss_hot | 0.458 | 0.203 | 0.196 | 0.238 |
| ff_cold | 0.419 | 0.199 | 0.230 | 0.213 |

Short devices have a threshold about 0.2 V higher than long ones (halo implants), and the
straight-line fits are poor below 0.3 um (the fitted W is 0.43 um at L = 0.13 um against
0.96 um simulated). Sizing therefore uses the fit only where the thesis does, for the first
guess of the cascode by equation 2.17, and takes every headroom figure from ngspice operating
points.

### Unit sigma from the rows

The two Monte Carlo rows judge the largest |INL| over 256 codes in each of 40 samples and its
mean plus three sigma, so sizing scores a unit sigma by drawing 255 Gaussian units in 500 sets
of 40 (seed 255) with the segmented assignment and an endpoint fit. The largest sigma at which
95 percent of the sets pass both rows is 1.61 percent. There the largest |INL| has a mean of
0.223 LSB and a spread of 0.067 LSB, and the worst-sample row alone passes in 95.4 percent of
the sets.

### The stack

For each candidate, sizing runs one ngspice deck per corner (sadl/sizing/stack.py). VBIAS gives
10 uA in a lone source whose drain is held at V_X, the source's own V_DSAT plus 60 mV. The
output is then swept down from VDD with the switch gate at VDD, and V_OL is the level at which
the switch keeps 50 mV of V_DS - V_DSAT. With the output at V_OL and the gate 5 mV under VDD,
VCAS is swept, and the VCAS that sizing sets is the one at which the source keeps 60 mV. The two
sweeps are repeated until V_OL and VCAS settle. The cascode's drain sits 6 mV under S throughout,
behind a 6 mV source in the deck, because in the block it sits at the far end of its lane in the
array and of the top's fan-in (the lane line of the budget below). The same VCAS sweep gives the window, from the
VCAS where the source keeps 50 mV to the one where the cascode does. A 4 um / 1 um PMOS, the
feed device of the future bias replica, carries 10 uA from VDD into VCAS and must keep 50 mV at
ss_hot.

The search takes the narrowest switch per LSB first (it gives the largest R_L), then the
highest source overdrive (the smallest W/L, so the smallest area), then the cascode length
whose smallest fitting width has the least C_EQ. A source whose gm/I at tt is over 12 /V is
refused, to keep it out of weak inversion. Each candidate is run at ss_hot first and dropped at
its first failing corner. The first fit is a 2.0 um switch per LSB, a source of W/L = 3.0 and a
4 um / 0.2 um cascode. The 1.5 um switch of the first sizing leaves its cascode 37 mV at ss_hot
once the source keeps 60 mV and the gate sits 5 mV low. With the lane line, the source of
W/L = 2.5 that the error-budget sizing drew no longer fits at 2.0 um. Its widest cascode of the
search (8 um / 0.2 um) keeps 58 mV at ss_hot, and its 6 um cascode 56 mV, so the search moves on
to W/L = 3.0. The lower overdrive there lowers V_X by 11 mV at ss_hot, which the cascode gets
back.

### Error budget

The stack had no slack at ss_hot, and every cell that follows takes a share of its margins. The
allowances are in designs/dac8/targets.toml ([budget]) and are copied into sizing.json, so the
rows of later cells can read them.

| error | allowance | taken in sizing as | judged by |
| --- | --- | --- | --- |
| VCAS from dac8_bias | 10 mV either way at ss_hot | 60 mV of rest margin on the source and the cascode, and a window of at least 10 mV either side of the set VCAS | the bias row, against the window of sizing.json |
| full-scale current above nominal | 3 percent | V_OL taken with 2.627 mA through R_L | the bias rows |
| bus drop to the farthest switch | 5 mV | V_OL taken 5 mV lower | the top row |
| switch gate high level | VDD less 5 mV | the source and the cascode judged with the gate 5 mV low | the switch row |
| dip of S during a transition | 25 mV | not in sizing; the cascode keeps 60 - 10 - 25 = 25 mV through it | the switch row |
| drop from S to the farthest cascode drain, metal at the corner's temperature | 6 mV: 4.5 mV in the array's lane, 1.5 mV in the top's fan-in | the cascode and the VCAS window judged with the drain 6 mV under S | the array row array_lane_drop (4.5 mV), and the top's fan-in in dac8_rc.toml |
| R_L at each corner, with the kit's temperature coefficients and heads | none | R_L of the drawn segment shape from the kit's model plus the wiring allowance at the corner's temperature, at or under what each corner allows | the load rows |

The gate allowance is not in the plan's table. With the gate 5 mV low S falls by about as much,
and that comes off the cascode's rest margin, so sizing takes it there. The switch gets its own
margin with the gate at VDD, which is its worse case.

The 3 percent enters V_OL only as a larger drop across R_L. The switch's V_GS at 3 percent more
current, about 2 mV higher at its gm/I, is not in the stack run.

Levels and bias from `make sizing` on 2026-12-20, with the lane line:

| corner | VBIAS (V) | VCAS (V) | VCAS window (V) | V_X (V) | V_OL (V) | S at V_OL (V) | S with output at VDD (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.345 | 0.647 | 0.634 to 0.754 | 0.227 | 0.709 | 0.509 | 0.538 |
| ss_hot | 0.350 | 0.699 | 0.686 to 0.712 | 0.278 | 0.729 | 0.509 | 0.541 |
| ff_cold | 0.327 | 0.596 | 0.584 to 0.782 | 0.195 | 0.712 | 0.526 | 0.552 |

V_DS - V_DSAT at V_OL in mV, the source and the cascode with the gate 5 mV under VDD and the
cascode's drain 6 mV under S:

| corner | source | cascode | switch | feed |
| --- | --- | --- | --- | --- |
| tt | 60 | 142 | 50 | 206 |
| ss_hot | 60 | 61 | 50 | 105 |
| ff_cold | 60 | 212 | 50 | 290 |

At ss_hot the window is 12.6 mV below the set VCAS and 13.7 mV above it. It is wider than the
margins suggest because V_X moves by about 0.8 V per volt of VCAS, the cascode's body effect.
VCAS must be delivered per corner by dac8_bias (0.596 to 0.699 V) inside these windows.
tests/test_vcas_window.py checks each edge on the schematic netlists of the cells, with the
cascode's drain 6 mV under S, where the source or the cascode reads 50 mV within 1 mV.

The lane line cost the source's overdrive, not R_L. The switch stays at 2.0 um, so V_OL and the
R_L that each corner allows are unchanged (131.60 ohm at ss_hot). The source moved from
5.45 um / 2.18 um (11.9 um2) to 6.39 um / 2.13 um (13.6 um2), the cascode from 6 um to 4 um at
0.2 um, and the unit tile from 33.3 to 34.9 um2, 3.6 percent more array. VCAS at ss_hot rose
22 mV to 0.699 V, which takes 23 mV of the feed device's margin (105 mV left against its 50).
The cascode keeps 61.4 mV at ss_hot with its drain 6 mV under S, and about 67 mV at S itself.

### Load

R_L is the shape of rppd that dac8_load draws, not a sheet ratio. At each corner the budget
allows R_L up to (VDD - 5 mV - V_OL) / (1.03 x 2.55 mA). sadl/sizing/load.py runs the kit's
rppd model at the corner's resistor corner and temperature for every candidate width and segment
count, at two lengths, and takes the longest segment whose resistance plus the wiring allowance
stays at or under the allowed R_L at all three corners. The allowance is 1 ohm of metal at 27 C,
taken at each corner's temperature by the kit's Rparasitic model (TC1 = 3.53e-3 /K): 1.35 ohm at
125 C and 0.76 ohm at -40 C. Of the shapes that pass the kit's
current limit and the P against N row (0.5 percent for all of 40 samples, in 99 percent of the
sets of 40, so a pair sigma of at most 0.137 percent), the one of least area is drawn. The
chosen shape is run once more on its own.

| segment | value |
| --- | --- |
| W x L | 5.0 um x 13.2 um |
| segments in parallel, per resistor | 6 |
| area per resistor | 396 um2 |
| current density at 2.627 mA | 0.088 mA/um, against the kit's 1.2 mA/um (rppdG2_ipspec) |
| P against N sigma, from the kit's smm_rsh, smm_w and smm_l | 0.113 percent |

| corner | resistor corner, temperature | shape (ohm) | wiring (ohm) | R_L with wiring (ohm) | allowed (ohm) | full-scale level (V) | lowest level in the budget (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | typ, 27 C | 116.46 | 1.00 | 117.46 | 139.36 | 0.780 | 0.766 |
| ss_hot | wcs, 125 C | 130.23 | 1.35 | 131.58 | 131.60 | 0.744 | 0.729 |
| ff_cold | bcs, -40 C | 104.21 | 0.76 | 104.97 | 138.10 | 0.812 | 0.799 |

The error-budget sizing had taken the 1 ohm at 27 C at every corner, so its load (13.23 um
segments) came to 131.87 ohm at ss_hot with the metal at 125 C, 0.27 ohm over what ss_hot
allows. The segments are now 0.03 um shorter, and R_L fell 0.26 ohm at tt and 0.47 ohm at
ff_cold.

The heads (rzspec of 35 ohm um per end) have a temperature coefficient of their own, -950
ppm/K, so the drawn resistor rises 1.84 percent from 27 to 125 C where the body alone rises
2.05 percent. tests/test_load.py holds the simulated rise to that hand figure, the heads to
rzspec, and every corner's value to sheet resistance times squares.

The budget costs R_L. The first sizing set 131.0 ohm at tt by the sheet ratio, which is 144.1
ohm at ss_hot by sheet resistance and 146.8 ohm with the temperature coefficients, 2.6 ohm over
what its own V_OL allowed. At ss_hot the allowed R_L fell from 144.2 to 131.6 ohm: 6.6 ohm for
the wider switch that the rest margins and the gate allowance need, 2.0 ohm for the bus and
3.9 ohm for the full-scale allowance. At tt R_L fell from 131.0 to 117.7 ohm, 10 percent, and
the full-scale swing from 0.334 V to 0.300 V.

### Source and cascode

The unit sigma is taken at ff_cold, where the source's gm/I is highest (15.0 /V). The
sensitivities of the unit current to each gate come from the operating point, so the cascode's
threshold error enters through the source's drain. Of the 1.61 percent, the cascode takes
0.20 percent and the 2 um switch 0.02 percent, which leaves 1.60 percent for the source. Pelgrom
with A_VT, A_beta and the W and L sigmas then gives W x L = 13.6 um2 at W/L = 3.0, drawn as
6.39 um / 2.13 um. The unit sigma of the three devices is 1.607 percent.

Equation 2.17 puts the cascode at 0.28 um / 0.2 um (C_EQ = 0.77 fF), far under anything that
fits. Feed headroom and the cascode's own margin at ss_hot raise it to 4.0 um at 0.2 um
(C_EQ = 3.9 fF). At 0.13 um the halo threshold needs 6 um, and at 0.3 um also 6 um, each for a
larger C_EQ.

### Output impedance

Equation 2.14 is applied twice (the cascode over the source, then the switch over node S with
its capacitance) with gm, gds and capacitances of each corner's operating point. R_T is the
impedance of one unit over 255, and equation 2.3 needs R_T of at least 3.95 R_L for 50 dBc, with
the R_L that the corner allows (519 ohm at ss_hot). The same deck's AC run gives a second figure, with the switch's own drain capacitance
taken out because it loads the output whether the unit is on or off.

| corner | equation 2.14, DC (Mohm) | AC run, DC (Mohm) | equation 2.14, 100 MHz (Mohm) | AC run, 100 MHz (Mohm) | R_T at 100 MHz (kohm) |
| --- | --- | --- | --- | --- | --- |
| tt | 32.75 | 32.75 | 2.38 | 2.30 | 9.3 |
| ss_hot | 27.19 | 27.19 | 2.03 | 1.96 | 7.9 |
| ff_cold | 40.06 | 40.06 | 2.76 | 2.64 | 10.8 |

### Unit Monte Carlo

tests/test_montecarlo.py runs two units that share VBIAS and VCAS at ff_cold with the kit's
mismatch models (300 samples, seed 11), each with its switch half and its output at V_OL. Run
on 2026-12-20 with the sizing above (montecarlo.unit_sigma, the function that the test calls),
the unit sigma read 1.55 percent against the 1.61 percent budget, and the run with mismatch on
the sources alone read 1.46 percent against 1.59 percent from Pelgrom. That deck puts the
cascode's drain at S, not 6 mV under it.

## Unit bench

designs/dac8/bench/unit.sp holds one unit and its switch half with the bias of sizing.json for
the corner. The load is 255 times the corner's R_L from sizing.json, so one unit puts OUTP at
its nominal full-scale level (0.780, 0.744 and 0.812 V at tt, ss_hot and ff_cold), above the
V_OL where sizing leaves the switch its bare margin. Shadow devices of the same sizes sit at the cell's terminal
voltages and give each device's V_DS - V_DSAT, which the extracted netlist cannot give by name.
It prints the current at the full-scale level and with OUTP at VDD, the output resistance at
1 kHz, the compression between the two, and the impedance that the unit adds at fs/2 (on minus
off admittance, with OUTP held at its level). `make stack` runs it on the schematic netlists,
and `signoff run` runs it on the extracted cells, where the rows below are the project's own
(signoff/dac8.toml). Their limits come from sizing.json: 10 uA within 2 percent, a compression
that bows the transfer by at most 0.1 LSB (0.4/255 of the current), the output resistance that
keeps it there, and the fs/2 impedance that equation 2.3 needs for 50 dBc.

From `signoff run signoff/dac8.toml` on 2026-12-20 with the lane-line sizing, on the extracted
cells with their wiring at the corner's temperature:

| row | limit | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| unit_current (uA) | 9.8 to 10.2 | 10.003 | 10.001 | 10.003 |
| unit_rout (Mohm) | at least 21.389 | 36.5 | 28.3 | 46.6 |
| unit_compression (%) | at most 0.157 | 0.072 | 0.098 | 0.052 |
| unit_zhalf (kohm) | at least 132.38 | 2914 | 2252 | 3572 |

The rout and zhalf limits are taken at the largest R_L of any corner, 131.575 ohm at ss_hot. At
that run's full-scale level the extracted cell kept 61.0 mV on the source, 72.3 mV on the
cascode (gate at VDD, drain at S) and 64.0 mV on the switch at ss_hot.

The planted fault cascode_narrow (tests/faults/cascode_narrow.patch) draws the cascode 1 um wide
in sizing.json and the schematic alike, so LVS still matches, while VCAS stays as sized for
4 um. In the `signoff run` of 2026-12-20 the row unit_current caught it with 9.28 uA at ss_hot.

Equation 2.14 is checked on the extracted cells by this AC run, which carries the extracted
capacitances. The hand form of equation 2.14 is not evaluated with extracted capacitances.

## The first hand sizing

The first cells were sized with a first-order calculation alone (source 1.4 um / 2.0 um, cascode
and switch 0.5 um / 0.13 um). tests/cases/stack_hand.json holds those sizes, and the stack check
refuses them: at ss_hot no VCAS up to VDD gives 10 uA in the cascode, and at tt and ff_cold the
source and the cascode lose their margins.

## Layout

The layout generator is designs/dac8/layout.py. M1 and M2 sit side by side, so the node between
them (mid) is a short Metal1 bar. Each gate gets a poly head with one contact and a Metal1 pad
above the device. A ptap1 left of the devices ties the substrate to VSS (LU.b). Every port is a
Metal1 pin shape with a Metal1 text label in the top cell. The switch pair is one two-finger
device whose middle diffusion is S.

From `signoff run signoff/dac8.toml` on 2026-12-20, DRC, LVS and extraction pass for both
cells. dac8_unit is 34.9 um2 and dac8_switch, with its 2 um halves, 6.30 um2.

## Source array

dac8_array places 256 dac8_unit instances on a 16 x 16 lattice inside a ring of 68 dummy units
and a closed ptap guard ring (96.06 x 160.95 um with the output collectors, 15,461 um2). Each
unary cell takes 4 units in one column and the point reflections of those units in the mirror
column, so its centroid is the array centre and any linear gradient cancels inside the cell.
The rows of the four cells that share a column pair are chosen so that their sums of squared
distance from the centre are equal, and the 31 unary cells are numbered U0 to U30 in a
switching sequence that keeps the running sum of their quadratic-gradient errors near zero.
B2 (4 units) takes the four innermost positions, B1 (2 units) a point-symmetric pair beside
them, and B0 and the spare the two positions left in the middle columns. sadl.patterns
(segmented_array, switching_sequence, dac8_array) computes the placement, and
sadl.primitives.unit_array draws it.

![dac8_array](images/dac8_array.png)

| port | direction | description |
| --- | --- | --- |
| U0 to U30 | output | unary cells of 8 units, in switching order, to the switch cells above the array |
| B2, B1, B0 | output | binary cells of 4, 2 and 1 units |
| SPARE | output | the 256th unit, for the trim source of the next release or tied off at the top |
| VBIAS, VCAS | input | unit bias, on Metal2 collectors above the array |
| VSS | supply | Metal4 bus below the array, joined to the guard ring |

Every output and bias net leaves on a Metal2 collector above the array, where the switch cells
will sit. The supply track of each row is 0.8 um of Metal2, and a 2 um Metal4 strap over each
column's supply lane carries the column's current to a 6 um Metal4 bus below the array. The
guard ring joins that bus through via stacks every 5 um along its lower side. The schematic
(designs/dac8/xschem/dac8_array.sch) is flat and written by designs/dac8/xschem/array.py from
the same placement and sizing.json. Because the drawn guard ring ties the substrate to VSS, the
bodies are on VSS and every unit's ptap1 lies between VSS and VSS, which is what both LVS runs
read.

### Geometry check

sadl.check (`make check-geometry`, part of `make test`) reads the GDS and
designs/dac8/array.toml. It extracts the devices and nets of the layout with KLayout, finds which
cascodes reach which output label, and takes the lattice from their gate centres. It checks each
cell's unit count against its weight, the centroid of every unary cell and of B2 and B1 against
the lattice centre (tolerance 0.05 um), that every position of the outer ring holds a device
that reaches no output, and that the ptap forms one closed loop around every gate, under Metal1
and with no stretch longer than 0.68 um without a contact. On the built array all 71 items pass
(`make test` of 2026-12-20). The ring has 1346 contacts and its longest stretch without one is
0.37 um.

Two planted faults are caught by it in `signoff run`:

| fault | patch | caught as |
| --- | --- | --- |
| dummy_row_removed | the bottom dummy row left out of the layout | dummy ring FAIL (16 positions reach outputs), every centroid off by 3.48 um; LVS of both runs fails too |
| guard_ring_segment_removed | 2 um of the ring's right side cut away on every layer | guard ring FAIL (no closed loop) |

The LVS failure of dummy_row_removed was confirmed once with `signoff run --only lvs` and the
kit's deck on a patched copy. It is not a fault entry of its own.

### Contact check

`make check-contacts` (sadl.check, part of `make test`) holds every contact of every built cell
to the kit's Cnt_a, CntB_a and CntB_a1 from sg13g2_tech.json, because the kit's DRC deck that
`signoff` runs sorts a non-square contact into ContBar and never applies the width rule CntB.a
to it (review R24, signoff/pending row kit-deck:drc:contbar_width). In `make check-contacts` of
2026-12-20 all 10 cells passed, with 25,100 contacts of which 48 are the rppd heads' bars. The
fault switch_contact_narrowed (one gate contact of dac8_switch at 0.14 x 0.16 um) passes
`signoff run --only drc` on a patched copy and fails the contact check in `signoff run`.

### Tie check

`make check-ties` (sadl.check, part of `make test`) holds each part of N+Activ outside NWell in
every built cell within the kit's LU_b (20 um, from sg13g2_tech.json) of a substrate tie, Activ
under pSD outside NWell. The kit's DRC deck that `signoff` runs applies LU.b to each N+Activ shape
whole, so a long shape with one end near a tie passes it (review R25, signoff/pending row
kit-deck:drc:lu_b_each_part). In `make check-ties` of 2026-12-24 all 16 cells passed. The fault
mirror_right_tie_removed of signoff/sadl.toml (sadl_mirror with its left ptap1 alone) fails it.

### Gradient study

sadl.gradient reads the placement back from the GDS (`make gradient`) and computes the largest
|INL| and |DNL| under a 1 percent linear gradient across the array (in x, in y and along the
diagonal) and a quadratic one rising from the centre to 1 percent at the corners, for dac8_array
and for a plain row-by-row placement switched in order. From `make gradient` on 2026-12-20:

| gradient, 1 percent | dac8_array INL (LSB) | dac8_array DNL (LSB) | row by row INL (LSB) | row by row DNL (LSB) |
| --- | --- | --- | --- | --- |
| linear x | 0.0003 | 0.0003 | 0.0212 | 0.0377 |
| linear y | 0.0010 | 0.0010 | 0.3388 | 0.0750 |
| linear diagonal | 0.0005 | 0.0005 | 0.1777 | 0.0563 |
| quadratic | 0.0346 | 0.0421 | 0.1120 | 0.0335 |

Under a linear gradient every unary cell keeps its sum, and only B0, alone off the centre, moves
the INL. tests/test_gradient.py holds that against a hand sum. The switching sequence was chosen
for INL. Its DNL under the quadratic gradient is larger than row by row's, because neighbouring
cells in the sequence sit in different column pairs.

### Array bench

designs/dac8/bench/array.py holds every cell output at the full-scale S level of sizing.json,
biases the units as the unit bench does, and reads the 35 cell currents at one operating point
(KLU, 2 s for the solve on the extracted netlist against 30 s with ngspice's default solver).
INL and DNL come from the cell sums with an endpoint fit. The outputs are held at S of
sizing.json at V_OL (0.509, 0.509 and 0.526 V at tt, ss_hot and ff_cold). From `signoff run
signoff/dac8.toml` on 2026-12-20 with the lane-line sizing, on the extracted array with its
wiring at the corner's temperature:

| row | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| array_inl (LSB) | 0.0037 | 0.0039 | 0.0035 | at most 0.1 |
| array_dnl (LSB) | 0.0015 | 0.0017 | 0.0013 | at most 0.1 |
| array_full_scale (mA) | 2.5286 | 2.5286 | 2.5296 | 2.499 to 2.601 |
| array_lane_drop (mV) | 3.28 | 4.41 | 2.50 | at most 4.5 |

| Monte Carlo row, 40 fixed seeds at ff_cold | figure | limit |
| --- | --- | --- |
| array_inl_mc, worst sample (LSB) | 0.345 | 0.5 |
| array_inl_mc_3sigma (LSB) | 0.415 (mean 0.220, sigma 0.065) | 0.5 |
| array_dnl_mc, worst sample (LSB) | 0.211 | 0.5 |
| array_cell_sigma, U15 against the unary mean (%) | 0.585 | 0.71 |

The hand figure for a unary cell is the unit's source and cascode shares of sizing.json over
the root of 8 units, 0.568 percent. A 20-sample Monte Carlo of the schematic array at ff_cold,
all 31 cells pooled (tests/test_array.py, seed 7), read 0.558 percent on 2026-12-20.

### Wiring of the array

Magic writes the array's wiring at 27 C, and the kit's model of metal (Rparasitic) has TC1 =
3.53e-3 /K, so the bench runs a copy of the extracted netlist with every wiring resistor at the
corner's temperature (README, Wiring at temperature). Metal is then 35 percent more resistive at
ss_hot and 24 percent less at ff_cold than extracted. The unit sources sit up to 0.72 mV above
the VSS port at tt, 0.97 mV at ss_hot and 0.55 mV at ff_cold, which costs 0.8 percent of the
full scale (2.529 mA against 2.550 mA on the schematic at tt).

The lane of a cell is its output net from the pin to its units. The largest resistance from an
output pin to a unit of its cell is 106.4 ohm at 27 C (U27, 143.2 ohm at 125 C) and the largest
capacitance of an output net is 94.6 fF (U13). Both sit at the switch's source S, against 5.7 fF
of C_EQ per unit that sizing assumed, so equation 2.14 must be evaluated with them when the
switch cells are placed. The bench prints every cell's lane, from lane_r_u0_ohm and
lane_c_u0_ff to lane_r_spare_ohm and lane_c_spare_ff, and the worst lane of each weight for the
switch cells' bench to hang on S (lane_r_w8_ohm and lane_c_w8_ff over the 31 unary cells, and
w4, w2 and w1 for B2, B1 and B0). A weight's worst resistance and worst capacitance are picked
apart, so they may come from two cells, as they do for the unary weight.

| weight | worst lane R at tt (ohm) | at ss_hot (ohm) | at ff_cold (ohm) | worst lane C (fF) | cells |
| --- | --- | --- | --- | --- | --- |
| 8 | 106.4 (U27) | 143.2 | 81.2 | 94.6 (U13) | U0 to U30, 87.7 to 106.4 ohm and 72.5 to 94.6 fF at tt |
| 4 | 71.1 | 95.7 | 54.3 | 69.9 | B2 |
| 2 | 74.2 | 99.9 | 56.7 | 56.3 | B1 |
| 1 | 63.6 | 85.5 | 48.5 | 20.1 | B0 |
| spare | 73.1 | 98.4 | 55.8 | 35.8 | SPARE |

The lane's static drop is a line of the error budget. The bench finds each cell's cascode drains
in the extracted netlist (the drains of the devices of the cascode's L on the cell's net, exactly
one per unit, or the bench fails), prints their node voltages from the same operating point, and
takes the drop from the held pin to the lowest drain. It prints every cell's drop
(lane_drop_u0_mv and on), each weight's worst and the largest, which the row array_lane_drop
holds to the array's 4.5 mV of the budget's 6 mV. For the worst cell it also solves the lane's
resistors by hand, with sizing.json's unit current drawn out of each drain and the pin held
(lane_drop_hand_mv), and the bench fails when the two differ by more than 10 percent, since that
means the drop was read on the wrong nodes.

| corner, metal temperature | largest drop, simulated (mV) | hand solve of that lane (mV) | next cell (mV) |
| --- | --- | --- | --- |
| tt, 27 C | 3.276 (U27) | 3.304 | 3.174 (U14) |
| ss_hot, 125 C | 4.409 (U27) | 4.447 | 4.272 (U14) |
| ff_cold, -40 C | 2.502 (U27) | 2.522 | 2.424 (U14) |

The hand solve reads 0.9 percent high because the units carry 9.92 uA in the extracted array
against the 10.00 uA of sizing.json. At ss_hot the row has 0.09 mV to spare, so any layout change
that lengthens the unary lanes must be taken with the row in view. The binary cells drop 1.6 mV
at most (B2 at ss_hot).

### Sign-off time on the array

The times of each check, as report.json gives them, from two runs on 2026-12-19: `signoff run
signoff/dac8.toml` on this machine (48 s of wall time, 3 min 20 s of CPU), and the same run
inside .ci/run on a clean clone of 7d615fa limited to 2 cores (taskset).

| check | this machine (s) | 2 cores (s) |
| --- | --- | --- |
| DRC | 6.1 | 9 |
| LVS | 3.0 | 10 |
| RC extraction | 10.9 | 18 |
| spec (unit bench, array bench at three corners and 40 Monte Carlo samples) | 36.7 | 100 |
| faults (4, each with a rebuild) | 10.5 | 11 |

On 2 cores `make test` and `make` together took 269 s. The same .ci/run on a clean clone of
453aea6 (the error-budget sizing, 2026-12-20, 2 cores by taskset) took 790 s, with DRC at 35 s,
LVS at 21 s, extraction at 46 s and the spec rows at 273 s. The layout checks slowed as much as
the benches, and one operating point of the extracted array took 6.6 s on this machine that day
against 2 s before, so most of the rise is the machine's. The per-cell lanes add 0.46 s to each
array run. The budget table of the architecture
plans 8 core-minutes for DRC, LVS and extraction of the whole block and 20 for the faults, and
the array takes well under a minute of each. Its Monte Carlo costs 40 runs of about 2.5 s.

With the lane line and the wiring at temperature, .ci/run on a clean clone of ffced86
(2026-12-20, 2 cores by taskset, empty HOME) took 930 s: 660 tests in 248 s, and for dac8 DRC
46 s, LVS 23 s, extraction 52 s, the spec rows 358 s and the faults 36 s. Each array run now
writes its netlist at temperature (about 4 MB) into its run folder and prints 255 drain
voltages, about 1.4 s of ngspice time on this machine.

With dac8_load and sadl_rppd, .ci/run on a clean clone of 6d64275 (2026-12-20, 2 cores by
taskset, empty HOME) took 714 s: 805 tests in 188 s, and for dac8 DRC 25 s, LVS 16 s,
extraction 31 s, the spec rows 257 s and the five faults 36 s, and for sadl 170 s in all. The
load bench adds 43 runs of one operating point on a 14-segment netlist, about 1 s each on this
machine with Python's start-up.

With the contact check, .ci/run on a clean clone of 91b1c55 (2026-12-20, 2 cores by taskset,
empty HOME) took 809 s: 836 tests in 211 s, and for dac8 DRC 26 s, LVS 17 s, extraction 34 s,
the spec rows 309 s and the six faults 55 s, and for sadl spec 130 s. The contact check reads
the 10 GDS files in 1.3 s on 2 cores.

With the switch cells' first drawing (DRC, LVS and extraction of four more cells, the kit's LVS
deck on them, and 79 more tests, the switch bench not yet in `signoff run`), .ci/run on a clean
clone of 8796bef (2026-12-20, 2 cores by taskset, empty HOME) took 943 s: 915 tests in 249 s,
and for dac8 DRC 36 s, LVS 20 s, extraction 40 s, the spec rows 291 s and the six faults 78 s,
and for sadl spec 157 s.

With the switch cells signed off (the switch bench's nine rows at three corners and the fault
latch_transparent_high), .ci/run on a clean clone of a8f65b4 (2026-12-20, 2 cores by taskset,
empty HOME) took 1672 s: 930 tests in 271 s, and for dac8 DRC 32 s, LVS 21 s, extraction 43 s,
the spec rows 570 s, of which the switch bench 137 to 157 s a corner, and the seven faults 528
s, of which latch_transparent_high 475 s, and for sadl spec 127 s.

With dac8_bias (its DRC, LVS and extraction, the bias bench at three corners, the full-scale
bench of 3 nominal runs and 40 seeds at ff_cold, and the fault bias_feed_half_width) and sadl_cmim
with its bench, .ci/run on a clean clone of 197cc6c (2026-12-21, 2 cores by taskset, empty HOME)
took 2079 s: 1123 tests in 310 s, and for dac8 LVS 34 s, DRC 44 s, extraction 58 s, the spec rows
765 s and the eight faults 613 s, and for sadl spec 180 s.

## Load cell

dac8_load holds the two load resistors, each 6 rppd segments of 5.0 x 13.2 um in parallel
(the shape of sizing.json), in one row between two dummy segments. The row is mirror-symmetric,
P N P N P N N P N P N P, so a linear gradient along it cancels in P against N and every
segment has a neighbour on both sides. Each head's Metal1 is grown 1 um outwards to hold three
rows of Via1, and a Metal2 stub as wide as the segment takes it to its resistor's bus. The buses
are 3 um of Metal3 under Metal4, one per resistor at each end, with the ports labelled at their
middles, and the dummies' bus below them joins both heads of each dummy to VSS. A ptap1 under
the left dummy ties the substrate. sadl.primitives.rppd_array draws the row and
designs/dac8/layout.py adds the tie. The cell is 75.6 x 34.1 um (2,575 um2), where the
resistors' own area is 792 um2.

![dac8_load](images/dac8_load.png)

| port | direction | description |
| --- | --- | --- |
| OUTP, OUTN | inout | lower ends of the resistors, to the switch cells' drains |
| VLP, VLN | inout | upper ends, each a port of its own so that a bench can read each output current |
| VSS | supply | dummies and the substrate tie |

The schematic (designs/dac8/xschem/dac8_load.sch) holds RP and RN with m=6, the two dummies as
RDUM with m=2 and both ends on VSS, and the ptap1 between VSS and sub. tests/test_schematics.py
holds w, l and m to sizing.json. The value= of each resistor is the symbol's own formula worked
out, since the kit's KLayout LVS deck reads the unevaluated expr_eng() text as garbage.

The load bench (designs/dac8/bench/load.py) holds VLP and VLN at VDD and sinks the full-scale
current of 2.55 mA from each output. From `signoff run signoff/dac8.toml --only spec,faults` on
2026-12-20, on the extracted cell with its wiring at the corner's temperature:

| row | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| R_P (ohm) | 116.965 | 131.041 | 104.506 | |
| R_N (ohm) | 116.920 | 130.980 | 104.471 | |
| R_L of sizing.json (ohm) | 117.46 | 131.575 | 104.973 | |
| load_rp (%) | -0.421 | -0.406 | -0.445 | -2 to 0 |
| load_rn (%) | -0.460 | -0.453 | -0.478 | -2 to 0 |
| load_pn (%) | 0.039 | 0.047 | 0.033 | -0.2 to 0.2 |
| hand figure of the segments (ohm) | 116.459 | 130.229 | 104.210 | within 5 percent |
| load_density (mA/um) | 0.0876 | 0.0876 | 0.0876 | at most 1.2 |

| Monte Carlo row, 40 fixed seeds at tt | figure | limit |
| --- | --- | --- |
| load_pn_mc, every sample (%) | -0.163 to 0.300 | -0.5 to 0.5 |
| load_pn_sigma (%) | 0.094 | 0.0565 to 0.141 |

The hand figure of each resistor is sheet resistance times l / (w + 0.012 um) with tc1 and tc2,
plus two heads of rzspec / w with their own tc1, over the segments that the netlist holds between
the resistor's ends. The 12 nm is the model's weff and xw. The extracted netlist carries the
segments with postsim=1, which takes 0.9 ohm of contact out of each head because the extraction
holds the contacts. The cell's contacts and wiring therefore come to about 0.8 ohm, 0.5 ohm net
over the hand figure, and the resistors sit 0.4 to 0.5 percent under R_L. The Monte Carlo sigma
is 0.83 times the pair figure from the kit's smm_rsh, smm_w and smm_l (0.113 percent), which
takes the heads as varying when the model does not. Note that the kit's mismatch library draws
each rppd's nsmm factors around 1, not 0, so every sample of one resistor sits about one sigma
high. P against N does not see it.

The current density at the budget current of 2.627 mA is 0.0876 mA/um of segment width, against
the 1.2 mA/um that the kit gives for rppd (rppdG2_ipspec in its technology file, the PCell's
Imax).

The load's own fault (tests/faults/load_segment_left_out.patch) leaves one segment out of RP in
schematic and layout alike. LVS still matches, and load_pn reads 18.1 percent at every corner.

## Switch cells

A switch cell holds the latch of one DAC cell, the driver of its two switch gates and the
differential pair. There are four weights, dac8_switch1, dac8_switch2, dac8_switch4 and
dac8_switch8, for the binary cells B0, B1 and B2 and the 31 unary cells. The devices come from
one table, sadl.sizing.switch.devices(), which the schematic writer (designs/dac8/xschem/switch.py)
and the layout generator both read, with the sizes of [switch] in designs/dac8/targets.toml and
the 1 LSB pair of sizing.json.

The latch is a pair of transmission gates into a cross-coupled pair. The gates pass D (node a)
and its complement (node ab) while CLK is low, and the cross-coupled pair is powered through a
header on clkb and a footer on CLK, so it holds the state while CLK is high and never fights the
gates. The gates' PMOS take CLK from the pin and their NMOS the in-cell inverted clock clkb, so
at CLK fall the rising latch node leads the falling one by one inverter delay. A pre-driver and a
driver follow on each side, and the rising switch gate therefore leads too: both halves conduct
for a moment and are never off together. The driver's PMOS is four times its NMOS (2.0 against
0.5 um per LSB), which raises the crossing further. D reaches the gates through its own
inverters (dn, db and dd), so that no charge from the transmission gates reaches the inverter
that D drives.

| port | direction | description |
| --- | --- | --- |
| D | input | data, T[k] or B[k]; the cell steers to OUTP while D is high |
| CLK | input | sample clock, latch transparent while low |
| S | inout | common source of the pair, fed by the cell's units through its lane |
| OUTP, OUTN | inout | drains of the two halves, to the output buses |
| VDD, VSS | supply | |

| device | W (um) | copies | role |
| --- | --- | --- | --- |
| MCKP, MCKN | 1.0, 0.5 | 1 | clock inverter, clkb |
| MD0, MD1, MD2 (P, N) | 1.0, 0.5 | 1 | data inverters: dn and db from D, dd from dn |
| MTAP, MTAN, MTBP, MTBN | 1.0, 0.5 | 1 | transmission gates into a and ab |
| MKAP, MKAN, MKBP, MKBN | 0.3 | 1 | cross-coupled keeper |
| MKH, MKF | 0.6 | 1 | keeper header (clkb) and footer (CLK) |
| MPAP_i, MPAN_i, MPBP_i, MPBN_i | 0.3, 0.15 | slices 1 to k | pre-drivers, pa_i and pb_i |
| MOAP_i, MOAN_i, MOBP_i, MOBN_i | 2.0, 0.5 | slices 1 to k | drivers, swp_i and swn_i |
| M1_i, M2_i | 2.0 | slices 1 to k | the 1 LSB pair of sizing.json, OUTP and OUTN halves |
| MXAP_i, MXAN_i, MXBP_i, MXBN_i | 0.3, 0.15 | slices k+1 to 8 | dummy pre-drivers on a and ab, xpa_i and xpb_i |
| MXOAP_i, MXOAN_i, MXOBP_i, MXOBN_i | 2.0, 0.5 | slices k+1 to 8 | dummy drivers, xswp_i and xswn_i |

All lengths are 0.13 um. A cell of weight k is the latch and k slices of one LSB, each slice a
pre-driver, a driver and the pair on nets of its own, with its PMOS on a well of its own
(well_i); the latch's PMOS sit on the latch's well. The slices that a lighter cell lacks keep
their pre-drivers and drivers as dummies, on nets of their own and without the pair, so that a
and ab carry in every weight the eight pre-driver inputs of the 8 LSB cell, each with its drain
swinging as in a live slice. Each schematic holds nine ptap1 (VSS to sub) and nine ntap1, one
tying each well to VDD, as the layout draws them: the kit's KLayout LVS deck takes each well as a
net of its own (review S3). tests/test_switch_cells.py holds the four schematics, the netlists
and sizing.json to the table.

Every part of a slice is a copy of the 1 LSB device with its own junctions and wire. The first
table drew the scaled devices as k fingers, whose drains are shared, and on the schematic
netlists the 1 LSB cell then switched 33 ps after the 8 LSB cell at ss_hot (review S1). The first
drawing then joined the slices' pa, pb, swp and swn on lines, which made the wire differ with the
weight (review S2).

### Data window

The data window is stated at the dac8 pins. T and B may change from CLK rise plus 200 ps to CLK
fall less 130 ps, 2.17 ns of the 2.5 ns that CLK is high. designs/dac8/bench/window.py sweeps the
data edge of every weight at each corner (copies of each cell, S fed by a current sink of the
weight's full scale through its worst lane, the schematic netlists), and window.json holds the
result:

| corner | hold after CLK rise, in the cell (ps) | setup before CLK fall, in the cell (ps) |
| --- | --- | --- |
| tt | 0 | 50 |
| ss_hot | 0 | 80 |
| ff_cold | 0 | 40 |

The hold time is that of a change at CLK rise itself, the sweep's first step, at every weight and
corner: the keeper's footer takes CLK directly, and the cross-coupled pair holds the old state
before the transmission gates' NMOS close one inverter later. At the pins the window adds 200 ps
of hold for the top's CLK spine, which the top must meet with its insertion delay, and 50 ps to
the worst setup time. The sweep took about 17 minutes a corner on one core (`make window`), run
on 2026-12-20 on the schematic netlists. On the extracted cells it has not run: with KLU its
transient stops as the switch bench's did, and without KLU one run did not finish in the 600 s
that sadl.spice allows an ngspice run (2026-12-20).

### Cell bench

designs/dac8/bench/switch.py runs all four weights at one corner. Each weight has two copies,
one with data changing at CLK rise plus the window's hold and one at CLK fall less its setup,
toggling every period. Each copy's S is fed from k dac8_unit cells biased as sizing.json says,
through that weight's worst lane of dac8_array: R and C of the extracted array, read with the
array bench's own code from the same netlist and taken at the corner's temperature, hung as a pi.
OUTP and OUTN are held at the corner's full-scale level, and each cell has its own VDD source.
The transient runs six periods at 200 MHz and judges the last four. The delay is read at the zero
crossing of the differential output current, from the CLK fall at half VDD. The switch gates are
found in the cell's netlist as the gates of the devices between an output and S, since the
extraction names the slices' nets as it likes. The transient uses ngspice's default solver: with
KLU, the run on the extracted 8 LSB cell stopped at 0.28 ns with a time step too small, and went
through when one 3 aF capacitance of the extraction was left out.

| figure | meaning |
| --- | --- |
| delay_wK_ps, delay_max_ps | mean delay of weight K with settled data, and the largest over the weights |
| spread_ps | greatest less least of the four delays |
| landing_wK_ps, landing_ps | largest distance of any transition of weight K, either data timing, from delay_wK_ps |
| transitions_min, transitions_max | fewest and most output transitions in one period of any cell |
| s_dip_wK_mv, s_dip_max_mv | largest fall of S below its settled level after a CLK fall |
| gate_high_min_v | lowest settled level of the high switch gate, before each CLK fall |
| supply_wK_ua, supply_max_ua | average VDD current of the copy whose data changes after CLK rise |
| zhalf_w8_kohm | AC run of the 8 LSB cell with its units and lane: impedance added at fs/2 (on less off admittance at OUTP) |
| zhalf_w8_hand_kohm | equation 2.14 twice on the unit's operating point of the corner, each unit's share of the lane added at S, over 8, less the admittance of c_os_w8_ff |
| c_os_w8_ff | capacitance between OUTP and S in the 8 LSB cell's netlist (0 on a schematic) |
| supply_w8_hand_ua, s_dip_w8_hand_mv | the hand figures below |

The bench fails when the AC run and equation 2.14 by hand are more than 25 percent apart, or the
supply current and its C V f more than 40 percent. tests/test_switch_bench.py holds every
measurement just past its limit, with a worst picked from unequal values in both orders, and
with missing and garbled waveforms.

The rows in signoff/dac8.toml (switch_delay, switch_spread, switch_landing,
switch_transitions_least and _most, switch_s_dip, switch_gate_high, switch_supply and
switch_zhalf), with limits from the error budget, are: delay at most 1000 ps, spread at most 20
ps, landing at most 20 ps, exactly one transition a period, S dip at most 25 mV, gate high level
at least 1.075 V (VDD less 5 mV), supply current at most 30 uA a cell and zhalf_w8_kohm at least
16.55 kohm (unit_zhalf's 132.38 kohm over 8 units, the 50 dBc of equation 2.3). The supply limit leaves 5 percent of the 4 mA idd row: 34 cells at 30 uA
(1.020 mA), the full scale at the budget current (2.627 mA), 0.1 mA for dac8_bias's VCAS branch
(one LSB through its feed device in sizing) and 0.05 mA for the CLK spine's buffer (about 130 fF
of pins and wire at 200 MHz) make 3.797 mA. That is with every cell toggling every period, which
the idd row's full-scale code never does.

### Results

On the schematic netlists (`switch.py --corner C --folder F --array build/signoff/dac8/netlists/dac8_array.spice`,
run on 2026-12-20 with the lanes of that day's extracted array, before the slices had nets of
their own), every row passes:

| figure | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| delay_max_ps | 319.9 | 386.6 | 261.1 | 1000 |
| spread_ps | 4.6 | 3.0 | 4.4 | 20 |
| landing_ps | 0.005 | 0.027 | 0.006 | 20 |
| transitions per period | 1 to 1 | 1 to 1 | 1 to 1 | exactly 1 |
| s_dip_max_mv (8 LSB) | 12.3 | 15.0 | 12.0 | 25 |
| gate_high_min_v | 1.0798 | 1.0798 | 1.0799 | 1.075 |
| supply_max_ua (8 LSB) | 22.9 | 22.5 | 23.5 | 30 |
| zhalf_w8_kohm (AC run) | 103.0 | 85.7 | 119.7 | 16.55 |
| zhalf_w8_hand_kohm | 111.2 | 97.5 | 127.3 | |

On the extracted cells, as `signoff run signoff/dac8.toml` runs the bench (the switch cells with
capacitance only, the units and the array with R and C; run on 2026-12-20 on six cores, the
spec rows 247 s, of which the switch bench 126 to 143 s a corner, and the seven faults 538 s, of
786 s in all), every row passes:

| figure | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| delay_w1_ps, delay_w8_ps | 428.3, 420.9 | 531.5, 516.6 | 343.1, 337.5 | 1000 |
| spread_ps | 7.4 | 15.0 | 5.6 | 20 |
| landing_ps | 1.00 | 2.04 | 0.65 | 20 |
| transitions per period | 1 to 1 | 1 to 1 | 1 to 1 | exactly 1 |
| s_dip_max_mv | 13.9 | 17.6 | 11.4 | 25 |
| gate_high_min_v | 1.07999 | 1.07998 | 1.07999 | 1.075 |
| supply_w1_ua, supply_max_ua (8 LSB) | 21.6, 26.6 | 21.6, 26.5 | 21.6, 26.7 | 30 |
| zhalf_w8_kohm (AC run) | 138.7 | 109.5 | 171.1 | 16.55 |
| zhalf_w8_hand_kohm | 144.4 | 122.1 | 172.7 | |
| c_os_w8_ff | 3.30 | 3.30 | 3.30 | |

The 1 LSB cell is now the slower one: its seven dummy drivers load the dummy pre-drivers as a live
slice's driver does, and the dummies' drains swing as a live slice's, so a and ab see at least
the 8 LSB cell's load. With the dummies' drains tied to VDD and VSS, as in the first table, the 8
LSB cell was the slower by 19 ps at tt; with dummy pre-drivers alone driving nodes of their own,
the 1 LSB cell was the slower by 33 ps at ss_hot.

Two drawings came before this one:

- The first (5.0 x 85.4 um) carried 117 to 194 fF of wiring, 23 fF on each latch node and 22 fF
  on pa and pb in the 1 LSB cell, against a few fF of gate there. On its C-only extraction the
  1 LSB cell switched 1.3 ns after the 8 LSB cell (spread 1296 ps at tt, landing up to 2.8 ns,
  three transitions a period) and drew 58 uA.
- The second drew the slices as now but joined their pa, pb, swp and swn on lines, each 7/8 of a
  slice pitch a slice in every weight. The spread was 14 to 19 ps and the supply current 31.4 uA,
  over the 30 uA of the row: the lines' own wire toggled every period (review S2).

On the extracted cells the AC run at first read 2 to 6.6 times equation 2.14. A capacitance of
3.3 fF between OUTP and S, mostly the OUTP and S spines side by side, explains it: with the half
on, the current that enters S through it returns to OUTP through the half, and with the half off
it leaves through the other half to OUTN, so it comes off the difference of the two admittances.
Left out of the extracted netlist, the AC run at ff_cold fell from 167 to 124 kohm, against 127
kohm by hand. S now runs on Metal5, a layer over the outputs' Metal4 spines (11.1 fF before),
and the hand figure takes the netlist's c_os out of the cell's admittance.

signoff/dac8.toml extracts the four switch cells with capacitance only; the unit and the array
keep R and C. On the RC extraction of the second drawing (410 resistors in the 1 LSB cell, 678 in
the 8 LSB cell) the bench's transient at tt did not finish in 600 s. On that of this drawing (472
and 556 resistors) it does, and every row passes (`switch.py` by hand with the cells of
`signoff extract` at parasitics "rc", one core a corner, 2026-12-20):

| figure | tt | ss_hot | ff_cold | limit |
| --- | --- | --- | --- | --- |
| delay_max_ps | 448.3 | 549.6 | 362.7 | 1000 |
| spread_ps | 6.8 | 17.6 | 4.1 | 20 |
| landing_ps | 2.32 | 3.59 | 1.86 | 20 |
| transitions per period | 1 to 1 | 1 to 1 | 1 to 1 | exactly 1 |
| s_dip_max_mv | 18.8 | 21.3 | 18.2 | 25 |
| gate_high_min_v | 1.07854 | 1.07846 | 1.07865 | 1.075 |
| supply_max_ua | 26.3 | 26.3 | 26.3 | 30 |
| zhalf_w8_kohm | 138.4 | 109.1 | 170.7 | 16.55 |
| bench time, one core | 434 s | 520 s | 461 s | |

The cells' own wire resistance adds 3.7 to 6.8 mV to the dip and takes 1.3 to 1.5 mV off the
gate level, and leaves 3.7 mV of the dip row and 2.4 ps of the spread row at ss_hot. The
sign-off keeps capacitance only for the time: the RC bench takes about three times as long,
and with its fault, which runs the bench at the three corners one after another, it would by
these times bring .ci/run from about 30 to about 55 of its 60 minutes on 2 cores.

The fault latch_transparent_high (tests/faults/latch_transparent_high.patch) swaps the 4 LSB
cell's latch clocks in the table and in the layout alike, so LVS still matches. In the same
`signoff run` its bench read delay_w4_ps 3065 to 3270 ps, half a period late, and switch_landing
failed with 222 to 244 ps at the three corners; the fault's run took 507 s.

### Second calculations

| figure | hand figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| zhalf_w8_kohm | equation 2.14, above, less c_os | 138.7 against 144.4 | 109.5 against 122.1 | 171.1 against 172.7 |
| supply_w8_ua | C V f of the gates that rise each period (toxo and lov of the kit's model, gate area and overlap only) | 26.6 against 28.3 | 26.5 against 28.3 | 26.7 against 28.3 |
| delay_max_ps | the same bench on the schematic netlists | 428.3 against 319.9 | 531.5 against 386.6 | 343.1 against 261.1 |
| s_dip_w8_mv | charge that the pair fails to pass after CLK fall, over C_S (lane plus 8 units' c_s of sizing's deck) | 12.3 against 58.8 (schematic) | 15.0 against 60.1 (schematic) | 12.0 against 66.4 (schematic) |

The bench fails when zhalf and its hand figure are more than 25 percent apart or the supply
current and its C V f more than 40 percent. The dip's charge figure reads four times the dip, so
it is printed and not compared. Most of the charge that the pair does not pass while the gates
cross comes from the gates themselves, through the gate-source capacitance of the half that
turns on, and the figure leaves that out. A charge sharing figure that takes both gates'
coupling in is still to be written.

![dac8_switch8](images/dac8_switch8.png)

dac8_switch1, dac8_switch2 and dac8_switch4 (doc/images) share the 5.0 x 73.0 um outline
(designs/dac8/switch_layout.py). From the bottom:

| height (um) | what |
| --- | --- |
| 0 to 0.4 | S bar, Metal2, the S pin |
| 0.6 to 4.6 | area kept free of Activ, poly, Metal1 and Metal2 (5.0 x 4.0 um) for the trim source; over it the VSS, OUTN, OUTP and VDD rails on Metal3 |
| 4.9 to 63.8 | eight slices on a 7.42 um pitch; a weight-k cell draws the pair, drivers and pre-drivers in the lowest k and the pre-drivers alone, as dummies, in the others |
| 64.2 to 73.0 | the latch in two tiers on one well: keeper header and footer, transmission gates and cross-coupled pair; then clock inverter and data inverters; the CLK rail (Metal3) between them; D on Metal2 at the top edge |

A slice holds, from its bottom, the pair (one two-finger PCell, its OUTN, S and OUTP stripes
stacked to their spines), a VSS rail, the NMOS row, the gate contacts in a 0.66 um gap, the PMOS
row on the slice's own well with its ntap1, and a VDD rail. Each inverter is a PMOS over its NMOS
on one poly gate. swn and swp run down Metal2 at 1.38 and 3.62 um from the drivers' drains to the
pair's gates, inside the slice. a and ab run on Metal4 spines from the lowest slice to the latch,
OUTN and OUTP on Metal4 spines from their rails through all eight slices in every weight, so
that a and ab lie beside the same wire in every weight, and S on a Metal5 spine from its bar to
the highest live slice, a layer away from the outputs. VSS and VDD run on Metal5 spines at the
two edges. The ntap1 of a slice lies at least 1.0 um from the NMOS Activ above and below, as
NBL.e asks of its nBuLay, and the slice well is 2.9 um tall, under the 3.0 um from which the kit
derives nBuLay; the latch's well is taller, and its ntap1 sits on the VDD rail inside the
derived nBuLay. VDD, VSS and CLK are Metal3 rails across the full width, so cells abut in a row
on a 5.0 um pitch. `signoff run --only drc,lvs,pex` and `make lvs-klayout` pass all four weights
(2026-12-20).

The row that the top places, by this drawing (the top itself is not drawn yet):

| item | value |
| --- | --- |
| cells | 31 dac8_switch8, one each of dac8_switch4, dac8_switch2 and dac8_switch1, unflipped, on a 5.0 um pitch |
| size | 170.0 x 73.0 um, 0.0124 mm2 of the 0.035 mm2 that the row, the bias, the load and the routing share |
| abutting rails | VSS (0.6 to 1.2 um), OUTN, OUTP and VDD on Metal3 at the bottom, CLK on Metal3 in the latch; OUTN and OUTP along the row to dac8_load at its middle |
| bottom edge | each cell's S bar (Metal2), over its collector of dac8_array; the row is 74 um wider than the array's 96 um edge, so the outer cells need fan-ins of up to 37 um, whose R and C the top adds to the lane |
| top edge | each cell's D (Metal2), towards the user's decoder |
| VSS, VDD | Metal5 spines at each cell's edges, 0.22 um from the neighbour's |

## Bias cell

dac8_bias sinks IREF and makes VBIAS and VCAS for the array. VBIAS comes from a replica of eight
units of the array's own size (MR1 to MR8, source and cascode as in dac8_unit), whose sources take
VBIAS and whose cascodes take VCAS, so their sources sit at the array's V_X. Their drains are the
IREF pin. The usual low-voltage cascode mirror would take VBIAS from that drain, but at ss_hot the
replica's cascode would then see VBIAS - V_X = 72 mV against a V_DSAT near 146 mV (the note under
R17 of the review). Here a level-shift device ML (drain and gate on IREF, source on VBIAS) lifts
the drain a V_GS above VBIAS, to about 0.8 V, and the replica's cascodes keep 359 to 400 mV of
V_DS - V_DSAT (replica_margin_mv below). A sink unit MK1 (drain on VBIAS) draws ML's current, so IREF is nine
unit currents, 90 uA (sizing.json, "reference"). The loop through ML is a source follower inside
the replica's feedback, and IREF itself pulls IREF and then VBIAS up from zero, so it needs no
start-up device of its own. The start-up row below is its run.

VCAS is the V_GS of a diode MD of 16 fingers of 0.3 / 0.13 um, each fed one LSB from VDD through a
finger of the PMOS feed MPF (4 / 1 um a finger, the feed device of sizing.json). MPF mirrors MPD,
which carries the current of a copy unit MC1 whose source takes VBIAS and whose cascode gate sits
on the IREF net, so the copy's current follows the unit's and does not depend on VCAS (a copy
with its cascode on VCAS would hold VCAS at zero). The plan records that a diode's V_GS moves by
+25 to +90 mV from tt to ss_hot and -35 to -70 mV from tt to ff_cold with its W and L. Of the
points of designs/dac8/bench/vcas_diode.py only 0.3 / 0.13 um and 0.2 / 0.2 um at one LSB land
inside the VCAS window at all three corners, and the first sits in the middle of the ss_hot
window, which is only 26 mV wide:

| corner | window of sizing.json (V) | diode alone, one LSB (V) |
| --- | --- | --- |
| tt | 0.634 to 0.754 | 0.671 |
| ss_hot | 0.686 to 0.712 | 0.699 |
| ff_cold | 0.584 to 0.782 | 0.632 |

The diode's fingers are short and narrow, so their V_T mismatch sets the spread of VCAS. With 8
fingers a 200-sample run of designs/dac8/bench/vcas_mc.py at ss_hot read a sigma of 7.2 mV and 94
percent of the samples inside the window; with 16 fingers it read 5.4 mV and 99.5 percent, for 80
uA more. The VCAS row is judged without mismatch, so this spread is a figure of the notes, not a
row.

VBIAS and VCAS are decoupled to VSS by MiM capacitors: CC, 8 units of 18 x 18 um on VCAS (3.9 pF)
and CB, 4 units on VBIAS (1.96 pF). Equation 3.6 alone does not ask for them. Its third harmonic
comes to -82 dBc at ss_hot with no MiM at all (h3_bare_dbc below), because the diode holds VCAS
through 0.8 kohm and the cascode's drain, S, moves only 0.11 V per volt of output (k_s). What sets
CC is the kick of a full-scale step. 255 cascodes whose S dips by up to 17.6 mV (switch bench,
ss_hot) put about 11 fC through their 2.4 fF of gate-drain capacitance (c_gd_ff) into the VCAS
line, which is 7.1 mV on the 1.5 pF of the array's gates and wiring, against the 10 mV that the
error budget gives VCAS. With CC on the line it is 1.8 mV. CB steadies the replica's loop while the array's 22 pF of source gates is away,
as on the bench. Decoupling needs no matching, so the MiM units are drawn by
sadl.primitives.cap_cmim_array without a ring of dummy units (dummies = 0).

| port | direction | description |
| --- | --- | --- |
| IREF | input | 90 uA sunk from outside, the replica's drains; at 1.08 V it sits at 0.61 to 0.92 V from -40 to 125 C, highest at ss and -40 C, so the source must hold 90 uA with 0.15 V across it |
| VBIAS | output | the sources' gate bias of dac8_array |
| VCAS | output | the cascodes' gate bias of dac8_array |
| VDD, VSS | supply | |

IREF's range is from the bias feeding the extracted dac8_array from an ideal 90 uA, every output at
the corner's full-scale S level: `signoff sim signoff/dac8.toml bias_array --corner tt` and, at tt,
ss_hot and ff_cold, `--samples 0 --at temp=-40,125`, each run's array deck run again with v(iref)
printed. IREF read tt 0.829 / 0.781 / 0.702 V at -40 / 27 / 125 C, ss 0.923 / 0.799 V and ff 0.738
/ 0.609 V at -40 / 125 C.

| device | W / L (um) | fingers | role |
| --- | --- | --- | --- |
| MR1S to MR8S, MR1C to MR8C | 6.39 / 2.13, 4.0 / 0.2 | 1 | replica of eight units, drains on IREF |
| MK1S, MK1C | as a unit | 1 | sink unit, drain on VBIAS |
| MC1S, MC1C | as a unit | 1 | copy unit, cascode gate on IREF, drain on pg |
| ML | 2.0 / 0.5 | 1 | level shift from IREF to VBIAS |
| MPD | 4.0 / 1.0 | 1 | PMOS diode of the copy's current |
| MPF | 64 / 1.0 | 16 | VCAS feed, one LSB a finger |
| MD | 4.8 / 0.13 | 16 | VCAS diode |
| CC, CB | 18 x 18 MiM | 8, 4 | decoupling of VCAS and VBIAS |
| MX1S to MX16C | as a unit | 1 | the replica's ring of dummy units, every terminal on VSS |

The devices come from one table, sadl.sizing.bias.devices(), which `make sizing` writes into
sizing.json and which the schematic writer (designs/dac8/xschem/bias.py) and the layout generator
(designs/dac8/bias_layout.py) both read, with [bias] of designs/dac8/targets.toml.
tests/test_bias.py holds the schematic, its netlist and sizing.json to the table.

### Bias layout

![dac8_bias](images/dac8_bias.png)

The replica's eight units sit on 2 x 4 positions inside a ring of 16 dummy units, drawn by
sadl.primitives.unit_array with the array's supply tracks (0.8 um), so the replica sees the same
neighbours and the same supply wiring as a unit of dac8_array. The sink and copy units stand in a
column right of the ring, with MD, ML and a ptap1 below them, each pin on a Metal3 lane of its net.
Above them is the PMOS row, MPD between the two halves of MPF, on one well with its ntap1. The MiM
array covers the whole cell, and the transistors lie under its upper left corner. VBIAS, VCAS and
IREF leave on Metal3 lines that run under the top rows of the MiM array to the right edge.

Two wiring details hold the levels. The feed's 160 uA reaches MD on a lane of its own, and the
VCAS pin's line takes MD's gate on a lane that carries no current; with one shared lane the pin
read 4.8 mV above MD's gate, 7 mV of the 13 mV that VCAS has at ss_hot. The VSS pin is the rail
under the transistors, and MD returns straight down to it on Metal2, so the replica's sources sit
0.42 mV above the pin at tt, as the array's sources sit up to 0.55 mV above theirs (array bench,
vss_rise_mv). With the first drawing's thin return they sat 1.3 to 1.8 mV up, and the unit fed
from the bias read 10.17 uA at tt and 10.22 uA at 1.32 V, over the 10.2 uA row.

| port | metal | where (um, from the lower left corner) |
| --- | --- | --- |
| IREF | Metal3 | right edge, line 1.0 um wide, y 74.3 to 75.3 |
| VCAS | Metal3 | right edge, line 2.0 um wide, y 75.9 to 77.9 |
| VBIAS | Metal3 | right edge, line 2.0 um wide, y 78.5 to 80.5 |
| VSS | Metal3 | rail under the transistors, from the left edge, x 0 to 42.6, y 39.95 to 41.35 |
| VDD | Metal3 | rail along the top edge, y 83.8 to 85.2 |

The cell is 68.9 x 85.2 um (5,870 um2). With a ring of dummy MiM units, as the primitive draws by
default, it was 114.3 x 124.8 um (14,262 um2). The schematic holds what the layout draws: 26 unit
tiles, each with its ptap1, one more ptap1 beside MD, and the PMOS on the net well, which the
ntap1 ties to VDD, because the kit's LVS deck takes the well as a net of its own.
tests/test_bias_layout.py holds the pins, the outline, the replica's centroid read back from the
GDS and these counts.

### Bias bench

designs/dac8/bench/bias.py runs on the extracted cells at tt, ss_hot and ff_cold. IREF comes from
an ideal source in the bench at the value of sizing.json. The bias feeds one extracted unit with
its switch, OUTP held at the corner's V_OL, a second unit whose VCAS can move alone, and a cell of
eight units that switches in a transient. The rest of the array hangs on the lines as 254 cascode
and 254 source gate capacitances and the extracted dac8_array's wiring capacitance of VCAS and
VBIAS. The gate capacitance is PSP's cgg of a shadow device at the unit's voltages, without the
overlaps, which keeps the line's capacitance low and the disturbance on the safe side. The VCAS line's resistance, from the array's
VCAS pin to its farthest node, sits between the bias and the units, with the metal at the
corner's temperature. With --array, the bias feeds the extracted dac8_array instead, every output
held at the full-scale S level, for the full-scale current.

| figure | what it is |
| --- | --- |
| unit_low_ua, unit_high_ua | the unit's current at V_OL, VDD at the corner's 1.08 V and at 1.32 V |
| vcas_margin_mv | distance of VCAS inside the window of sizing.json to the nearer edge |
| replica_margin_mv | V_DS - V_DSAT of a shadow of the replica's cascode at the IREF pin, VCAS and the unit's V_X |
| compression_pct | current lost from the output at VDD to V_OL |
| z_vcas_ohm, z_vbias_ohm | the lines' impedance at 1 kHz |
| c_mim_vcas_pf | capacitance on VCAS at 100 MHz less the array's gates and wiring |
| r_line_ohm | the array's VCAS line, pin to farthest node |
| k_s | the move of S per volt of the output, from a 10 mV step of OUTP |
| c_gd_ff | the cascode's gate-drain capacitance, intrinsic and overlap, of a shadow at the unit's voltages |
| q_out_aq | Q_OUT,s of equation 3.3 in aC per volt, by the two-node form of figure C.1 of the thesis |
| q_out_sim_aq | the same charge read off two transients: the cell switches from OUTN at VDD to OUTP at V_OL, then with both at V_OL, and the difference of the integrals of VCAS over one period |
| h3_dbc, h3_sim_dbc | the third harmonic of equation 3.6 at fin = fs/10 from each |
| h3_bare_dbc | the same without the MiM units |
| startup_us | VDD and IREF ramped from 0 in 1 us, the time after the ramp until the unit's current stays within 0.1 percent of its operating point |
| bias_array.full_scale_error_pct | the array's 255 units fed from the bias against 2.55 mA |
| bias_array.vss_rise_mv | the array's highest source above VSS in that run, as the array bench reads it |

Q_OUT,s is worked out with the measured parts: the unit's output current per volt on its
cascode gate (transfer), the cascode's gate-drain capacitance, the move of S per volt of output
(k_S), the line's resistance to ground and its capacitance at 1 kHz and 100 MHz, and the line
resistance to the switching cell's gates. One coulomb landing on the gates spreads over the line
through the line resistance and leaks off through the bias; the integral of the line's voltage
over one period, times the transfer, is the charge of equation 3.3.

Figures of `signoff run signoff/dac8.toml` on 2026-12-21, on the extracted cells:

| figure | tt | ss_hot | ff_cold | row |
| --- | --- | --- | --- | --- |
| unit_low_ua | 9.992 | 9.987 | 10.006 | 9.8 to 10.2 |
| unit_high_ua (VDD 1.32 V) | 10.038 | 10.038 | 10.048 | 9.8 to 10.2 |
| vbias_v | 0.3438 | 0.3503 | 0.3260 | |
| vcas_v | 0.6736 | 0.7006 | 0.6363 | |
| vcas_margin_mv | 39.3 | 11.9 | 52.0 | at least 0 |
| replica_margin_mv (1) | 400 | 359 | 398 | |
| compression_pct | 0.091 | 0.104 | 0.074 | at most 0.1569 |
| z_vcas_ohm | 687 | 795 | 631 | |
| z_vbias_ohm | 920 | 1250 | 729 | |
| c_mim_vcas_pf | 4.13 | 4.50 | 3.75 | |
| r_line_ohm | 37.0 | 49.8 | 28.2 | |
| k_s (1) | 0.094 | 0.106 | 0.083 | |
| c_gd_ff (1) | 2.47 | 2.40 | 2.54 | |
| q_out_aq | 0.423 | 0.399 | 0.440 | |
| h3_dbc | -85.9 | -85.4 | -86.5 | at most -70 |
| h3_bare_dbc | -83.1 | -81.8 | -84.3 | |
| startup_us | 0.083 | 0.123 | 0.063 | at most 2 |
| bias_array.full_scale_error_pct | -0.93 | -0.98 | -0.75 | -3 to 3 |

(1) From `signoff sim signoff/dac8.toml bias` on the same extracted cells, after these figures
were added to the bench's print; every other figure of that run equals the table's.

Over 40 fixed seeds at ff_cold the full-scale error read a mean of -0.76 percent, a sigma of 0.54
percent and -1.95 to +0.67 percent, against the row's 3 percent. The sigma is near the replica's
0.57 percent of the plan. The mean sits 0.75 to 0.98 percent low. The one unit fed from the
bias reads 9.99 uA at V_OL, and the rest comes with the extracted array: on the schematic netlists
(`designs/dac8/bench/bias.py --array --corner ff_cold`) the same bench read -0.42 percent. This
bench does not break the difference down further. IREF stays at nine unit currents, with no trim.
The bias draws 259 uA from VDD at ss_hot with IREF taken from VDD (90 uA of IREF, 10 uA in the
copy and 160 uA in the feed), which with the full scale and 34 switch cells at the switch bench's
26.7 uA is 3.71 mA, inside the 3.8 mA that the switch row's reason keeps under the 4 mA idd row.
The bias bench takes about 25 s a corner and the 43 runs of the full-scale bench about 7 s each
(314 s of runs, 207 s of wall time on 2 cores beside the other benches).

The bias cell's fault, bias_feed_half_width (tests/faults/bias_feed_half_width.patch), draws the
VCAS feed with fingers of 2 um instead of 4 um in the device table and the schematic alike, so LVS
still matches. The diode's fingers then get half an LSB each, and the row bias_vcas_window caught
it in `signoff run` on 2026-12-21, with VCAS under the window by 23.3, 56.5 and 6.0 mV at tt,
ss_hot and ff_cold.

### Second calculations

| figure | second calculation | agreement |
| --- | --- | --- |
| VBIAS at tt | V_T0 of the fit at L = 2 um plus the square law's V_GT with the fitted k0 | 0.3521 V against 0.3438 V, 2.4 percent |
| VCAS at tt | V_T0 at L = 0.13 um plus the square law's V_GT of one diode finger at one LSB | 0.5906 V against 0.6736 V, 12.3 percent |
| z_vcas_ohm | 1 / (gm + gds) of a shadow diode of MD's size at the measured VCAS | 684, 786 and 636 ohm against 687, 795 and 631 ohm, within 1.2 percent |
| c_mim_vcas_pf at tt | 8 x (18 x 18 um x 1.5 fF/um2 + 4 x 18 um x 40 aF/um), the kit's cap_cmim | 3.91 pF against 4.13 pF, 5.6 percent (the kit's wcs and bcs move it to 4.50 and 3.75 pF) |
| q_out_aq | q_out_sim_aq, from the switching transients | 0.322, 0.310 and 0.327 aC/V against 0.423, 0.399 and 0.440 aC/V, 22 to 26 percent under |

The bench fails when a figure is further from its second calculation than 10 percent (VBIAS, the
MiM), 15 percent (the impedance), 20 percent (VCAS, where the square law at L = 0.13 um reads
low) or 40 percent (the charge). tests/test_bias_bench.py and tests/test_bias.py hold the
calculations: the line integral against the one-pole form, equation 3.6 against the thesis's
design example by hand, the window and settling just past their edges, the tolerances just past
each limit, and garbled or missing inputs.

## Rules for parts not built yet

Static bench. The cell-sum method adds single-cell currents, so it cannot see a current loss that
depends on how many cells are on one output. In every static run the bench also sets 1/4, 1/2
and 3/4 of the cells on OUTP, and the departure of those three points from the cell sum,
interpolated over the codes, is added to the transfer curve before INL and DNL are computed.
The agreement with a full code sweep is checked at ss_hot as well as at tt.

Timing of T and B. T[30:0] and B[2:0] change inside the data window of the switch cells (CLK
rise plus 200 ps to CLK fall less 130 ps, designs/dac8/bench/window.json). The bench decoder
spreads its lines over that window, and the top's CLK spine must arrive within the 200 ps of hold
that the window keeps for it.

Wiring at temperature. Every later bench that reads an RC extraction or hangs extracted wiring
on a node (the switch bench's lanes, the bias bench's lines, the load's wiring, dac8_rc.toml)
takes the wiring at the corner's temperature. A command bench gets that from
sadl.spice.bench_setup. Lane figures copied from the array bench must be taken at the same
corner's temperature.

