Design review table
===================

Each finding of the reviews of the dac8 plan and of its first cells, with its failing case, its
severity, the fix (or the reason there is none yet) and the test or run that covers it. R1 to R8
come from the review of the plan, R9 to R12 from the review of the first cells and of the
changed plan, C1 and C2 from the second reading of the plan, P1 to P3 from the demo cells of
the matching primitives and the source array, R13 and R14 from the review of the plan for
the switch, bias and load cells (with R15 and R16, the switch cells' own, and R17 with its note,
the bias cell's), R20 and R23 from the
review of the plan for the top, R24 from the review of the error-budget sizing, and R25 from a
check of the built cells against LU.b part by part. S1 came out
of the switch cells' design, S2 and S3 of their second drawing. Severity is high where the finding would let a
signed-off block miss the specification or make sign-off impossible, medium where it would cost
a check or a run, and low where it bears on the next release only.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1 Monte Carlo rows fill the CI hour
     - 40 samples at three corners of a 60 s static bench is 120 core-minutes, the whole hour
       of a 2-core machine.
     - high
     - The budget is in core-minutes for the whole `signoff run`, and every check is timed on
       the extracted dac8 when the top first runs.
     - Not yet. The top does not exist. `make test` and `make`, with both configurations and
       the source array with its Monte Carlo rows, took 269 s together in .ci/run on 2 cores
       (taskset) on a clean clone of 7d615fa, on 2026-12-19, and 790 s on a clean clone of
       453aea6 on 2026-12-20, on a slower day of the machine (doc/design.md).
   * - R2 a clocked latch makes a fast static bench impossible
     - 256 settled codes through an edge-triggered latch need a 256-period transient per sample.
     - high
     - A transparent-low latch, and a 36-point DC cell sweep with CLK held low.
     - In part. The switch cells' latch is transparent while CLK is low
       (tests/test_switch_cells.py holds its clocked gates, and the row switch_landing its
       timing). The static bench comes with the top.
   * - R3 full-scale current cannot be read through the loads
     - rppd spread puts a true 2.55 mA at 2.86 mA at ss_hot and 2.27 mA at ff_cold when read as
       a voltage.
     - high
     - Separate load tops VLP and VLN, fed through 0 V sources.
     - Not yet. Comes with dac8_load and the benches. The unit bench already reads its current
       through the load's own source (doc/design.md).
   * - R4 SFDR figure and analysis proofs
     - A raw coherent SFDR of an ideal 8-bit DAC reads 57 to 63 dBc, and equation 6.1 is a loss
       of SNR, not of tone amplitude.
     - high
     - N = 71, M = 7, quantization-error subtraction, and three proofs.
     - Not yet. Comes with sadl.spectrum.
   * - R5 equation 2.17 optimum below the kit's minimum
     - The optimum cascode is 0.2 to 0.4 um wide at an L under 0.13 um, which the PCell cannot
       draw.
     - medium
     - Sizing minimises C_EQ over W2 with L2 held at or above 0.13 um and every size on the
       10 nm grid.
     - tests/test_thesis.py (held and free optimum, bounds, grid). tests/test_sizing.py
       (sizing.json on the grid and over the kit's minimum, cascode not under the optimum).
       `make sizing` put the optimum at 0.24 um / 0.2 um.
   * - R6 sizing aimed at a different statistic
     - At a mid-scale sigma of 0.167 LSB, all 40 samples pass only 40 to 60 percent of the time.
     - high
     - Sizing scores a unit sigma with the rows' own statistics on Gaussian draws, Delta I of
       one LSB.
     - sadl/sizing/inl.py and tests/test_inl.py (hand cases, R11 scores, picker). `make sizing`
       picked 1.61 percent for 95 percent of 500 sets.
   * - R7 wildcard pending rows
     - A met row could fail again unseen while another row of the same wildcard is open.
     - medium
     - Each open item is named, and `signoff` fails a row under which nothing fails.
     - `signoff run` in CI. This issue removed the four rows that it met.
   * - R8 no hold node to trim
     - A trim bank on the shared VBIAS moves every cell at once.
     - low
     - A trim source per cell joins at its switch pair in the next release.
     - Next release. dac8_switch keeps room when the latch is added.
   * - R9 the hand-sized stack does not fit 1.08 V at ss_hot
     - A 0.5 um / 0.13 um switch puts S at 0.40 V at ss_hot, and the 1.4 um / 2.0 um source
       with a 0.5 um / 0.13 um cascode needs 0.60 V there.
     - high
     - Sizing sizes the switch width per LSB, the source overdrive, the cascode, R_L and VCAS per
       corner together, with 50 mV of V_DS - V_DSAT on every device at every corner.
     - tests/test_stack.py (the hand sizing of tests/cases/stack_hand.json refused at ss_hot,
       the sized stack fitting every corner). tests/test_unit_bench.py and `make stack` (the
       stack bench at three corners). The unit rows of `signoff run` on the extracted cells.
   * - R10 the kit's KLayout LVS deck fails on the committed netlists
     - run_lvs.py extracts the ptap1 as a device and reads X lines as subcircuit calls.
     - medium
     - The schematics carry the kit's ptap1, and LVS netlists are written in xschem's LVS mode.
     - `make lvs-klayout`, run by `make test` on every cell, and tests/test_klayout_lvs.py.
   * - R11 the mismatch budget leaves out the cascode, and ff_cold is the matching corner
     - A source sized for 1.6 percent at tt is near 2.0 percent at ff_cold, and with the
       cascode the rows pass about 6 percent of the time.
     - high
     - The unit sigma is budgeted at ff_cold from each device's sensitivity at the operating
       point, with V_X as the replica sets it.
     - tests/test_montecarlo.py (two units at ff_cold, 300 samples: 1.55 percent against the
       1.61 percent budget, and the sources alone against Pelgrom).
   * - R12 the bias replica has no headroom of its own at ss_hot
     - A diode replica puts VCAS at 0.93 V at ss_hot with a 0.5 um cascode, which leaves its
       PMOS feed 0.15 V.
     - high
     - Sizing includes a 4 um / 1 um PMOS feed into VCAS and holds it to 50 mV of margin at
       ss_hot, and takes the cascode width under that constraint.
     - In part. tests/test_stack.py (feed margin just past the limit, judged at ss_hot). The feed
       keeps 128 mV at ss_hot in sizing.json. The bias cell and its bench of V_X per corner come
       with dac8_bias.
   * - C1 static bench blind to output compression
     - A cell-sum INL is linear by construction, so a loss of current that depends on how many
       cells pull the output low reads as no INL. The drain compliance of the first unit rose
       from 0.44 V at tt to 0.60 V at ss_hot.
     - high
     - The static bench also runs 1/4, 1/2 and 3/4 of the cells on OUTP, and its comparison
       with a full code sweep runs at ss_hot as well as at tt.
     - Open with the rows inl, dnl, inl_mc and inl_mc_3sigma. The unit rows bound the
       compression of one unit at full scale (0.093 percent at ss_hot on the extracted cells,
       2026-12-20).
   * - C2 latch timing of T and B
     - Data launched on the falling edge reaches latches that are transparent while CLK is low,
       so decoder skew reaches the output, and equal bench line delays would hide it.
     - medium
     - T and B change only while CLK is high, and the bench decoder spreads unequal line delays
       over that window.
     - Open with unbuilt:bench:decoder.
   * - P1 a placed dac8_unit gets a substrate pin in the kit's deck
     - The kit's KLayout LVS deck extracts the substrate under each dac8_unit instance as a pin
       of that cell. dac8_unit's schematic ties its bodies to an inner net through ptap1, so a
       hierarchical array schematic fails the deck while `signoff`'s LVS passes it.
     - medium
     - The arrays' schematics are flat, with the unit's sizes read from sizing.json. In
       dac8_array the guard ring ties the substrate to VSS, so the bodies are on VSS and each
       ptap1 lies between VSS and VSS.
     - sadl_array and dac8_array pass both LVS runs in `make test` and `make`.
   * - P2 VSS drop of an array routed on thin lanes
     - In the 4 x 4 demo array the unit sources sit up to 0.92 mV above the VSS port (the demo
       array bench's vss_rise_mv), which takes 1.2 percent of each unit's current. The 16 x 16
       array carries 16 times the current.
     - high
     - dac8_array has 0.8 um supply tracks, a 2 um Metal4 strap on every column and a 6 um
       Metal4 bus. Its unit sources rise 0.71 mV at most, and the full scale loses 0.8 percent.
     - The array rows of signoff/dac8.toml (array_full_scale 2.525 mA at tt, array_inl 0.004
       LSB) and the vss_rise_mv figure of the array bench (doc/design.md).
   * - P3 output wiring at the switch's source
     - The lanes of a unary cell run the height of the array to the switch cells, so an output
       net holds up to 92 fF at S, against the 5.7 fF of C_EQ per unit that sizing used in
       equation 2.14.
     - medium
     - The switch bench hangs each weight's worst lane on S and runs the 8 LSB cell with its 8
       extracted units in an AC run at fs/2 (on less off admittance at OUTP). Equation 2.14 is
       evaluated again by hand with each unit's share of the lane's capacitance added at S.
     - The row switch_zhalf of `signoff run` on the extracted cells: 138.7, 109.5 and 171.1
       kohm at tt, ss_hot and ff_cold against the 16.55 kohm that 50 dBc needs, and within 25
       percent of equation 2.14 by hand once the 3.3 fF between OUTP and S in the cell's own
       wiring is taken out of the admittance (doc/design.md, Switch cells).
   * - R13 the load and the output buses take the switch's margin at ss_hot
     - R_L scaled by the sheet ratio alone (131 ohm at tt, 144 ohm at ss_hot) leaves out the
       kit's tc1 and tc2, 2 percent at 125 C, so the drawn load is about 147 ohm at ss_hot. With
       a load row of +2 percent, a bias row of +2 percent on the current and a one-ended bus,
       about 33 mV of the switch's 50 mV goes, and no row reads it.
     - high
     - The error budget of sizing (doc/design.md). V_OL is taken with the full-scale current
       3 percent high and 5 mV of bus drop. R_L is the drawn rppd shape from the kit's model
       at each corner's resistor corner and temperature (heads and both temperature
       coefficients in it) plus 1 ohm of wiring at 27 C taken at the corner's temperature (R20),
       at or under what each corner allows. sizing.json gives R_L per corner (131.58 ohm at
       ss_hot, against 131.60 allowed), and the load row will be one-sided.
     - In part. tests/test_stack.py (allowed R_L by hand, a load just past it), tests/test_load.py
       (the 125 C rise against tc1, tc2 and the heads' tc1, the heads against rzspec, every
       corner against sheet times squares, the shape choice), tests/test_sizing.py (sizing.json
       keeps the budget at every corner). dac8_load's rows load_rp and load_rn hold each drawn
       resistor, contacts and wiring at the corner's temperature included, between 2 percent
       under and exactly R_L at every corner (0.41 to 0.48 percent under in `signoff run` of
       2026-12-20), and tests/test_load_bench.py holds the bench's figures just past each
       limit. The bus row comes with the top.
   * - R14 the bias and switch rows each spend the cascode's whole margin
     - At ss_hot the cascode kept 49.9 mV and the source 51.2 mV. Rows that accept VCAS within
       20 mV, a gate 10 mV low and a 50 mV dip of S pass cells that leave the cascode 20 mV at
       rest and in triode on every transition.
     - high
     - One error budget in designs/dac8/targets.toml. The source and the cascode keep 60 mV at
       rest with the gate 5 mV low, VCAS is set where the source keeps 60 mV, and sizing.json
       gives the VCAS window per corner. The search moved to a 2.0 um switch, whose higher S
       pays for the margins with R_L. With the lane line (R23) the window at ss_hot is 0.686 to
       0.712 V around 0.699 V.
     - tests/test_stack.py (rest margins and window sides just past 60 mV and 10 mV),
       tests/test_vcas_window.py (each edge on the cells' netlists reads 50 mV within 1 mV),
       tests/test_sizing.py (budget out of range, a 200 mV margin refused). The bias and switch
       rows that take their limits from the budget come with those cells.
   * - R17 the bias Monte Carlo row measures the unit's mismatch
     - With the bias bench feeding one extracted unit, the unit's own 1.55 percent at ff_cold
       and the replica's 0.57 percent make about 1.65 percent, so all 40 samples fall within 3
       percent only about 6 percent of the time, whatever the bias does.
     - high
     - The full-scale rows run on a bench of their own (bias_array) where dac8_bias feeds the
       extracted dac8_array, every output held at the full-scale S level, so the array's own
       part averages to about 0.1 percent over 255 units and the row reads the bias.
     - Rows bias_full_scale (three corners) and bias_full_scale_mc (40 fixed seeds at ff_cold)
       of `signoff run signoff/dac8.toml` on the extracted cells: -0.93, -0.98 and -0.75 percent at tt, ss_hot and ff_cold, and over the
       40 seeds a sigma of 0.54 percent and -1.95 to +0.67 percent, on 2026-12-21
       (doc/design.md, Bias cell).
   * - R17, note: the replica's cascode is not saturated with VBIAS at its drain
     - With VBIAS taken from the replica cascode's drain, the cascode sees VBIAS - V_X = 72 mV
       at ss_hot (sizing.json: 0.350 and 0.278 V) against a V_DSAT near 146 mV, so the replica's
       V_X is not the array's.
     - medium
     - A level-shift device ML between the replica's drains (the IREF pin) and VBIAS, its
       current drawn by a sink unit, lifts the drains a V_GS above VBIAS (doc/design.md, Bias
       cell).
     - The bias bench's replica_margin_mv, a shadow of the replica's cascode at the IREF pin,
       VCAS and the unit's V_X, read 400, 359 and 398 mV of V_DS - V_DSAT at tt, ss_hot and
       ff_cold in `signoff sim signoff/dac8.toml bias` on the extracted cells on 2026-12-21.
       The rows bias_unit_low and bias_unit_high hold the unit current that follows from it:
       9.99 to 10.05 uA at 1.08 and 1.32 V (doc/design.md, Bias cell).
   * - R20 RC netlists carry 27 C metal at every corner
     - Magic writes extracted wiring as plain resistors and `signoff` extracts one netlist for
       all corners, while the kit's Rparasitic has TC1 = 3.53e-3 /K. At 125 C the worst lane's
       3.2 mV is 4.3 mV, and the load's 1 ohm of wiring is 1.35 ohm against 0.08 ohm of R_L slack.
       The error-budget sizing's load came to 131.87 ohm at ss_hot, 0.27 ohm over what it allows.
     - high
     - sadl/wiring.py reads TC1, TC2 and res_rpara from the kit's model files and rewrites every
       wiring resistor of an extracted netlist to a temperature. sadl.spice.bench_setup gives
       every command bench its extracted netlist at the run's temperature, and the mirror's deck
       became a command bench for it. Sizing takes the load's wiring allowance at each corner's
       temperature (1.35 ohm at ss_hot), which shortened the segments to 13.2 um.
     - tests/test_wiring.py (1 ohm at 125 C reads 1 + 98 TC1, the kit's Rparasitic against the
       rewritten wire in ngspice at -40 and 125 C, garbled resistor lines, missing and garbled
       model files, bench_setup at each corner), tests/test_sizing.py and tests/test_load.py
       (wiring per corner in sizing.json and in the load search). The array, unit and demo
       benches ran at temperature in `signoff run` of both configurations on 2026-12-20. The
       switch, bias and load benches take it when they land.
   * - R23 the static lane drop is in no budget line
     - The array's lanes drop 3.2 mV at 27 C and 4.3 mV at 125 C from U27's pin to its farthest
       cascode drain, and sizing put the drain at S, so at ss_hot the cascode's 62 mV of rest
       margin fell to about 56 mV, under its 60 mV.
     - high
     - lane_drop_v = 6 mV in the budget (4.5 mV for the array, 1.5 mV for the top's fan-in).
       Sizing judges the cascode and the VCAS window with the drain 6 mV under S. The source
       moved to 6.39 um / 2.13 um (W/L = 3.0) and the cascode to 4 um / 0.2 um, with R_L and the
       switch unchanged. The array bench reads each cell's drop to its cascode drains from the
       extracted netlist, and the row array_lane_drop holds it to 4.5 mV.
     - tests/test_stack.py (the former sizing keeps 62 mV at S and is refused at S - 6 mV),
       tests/test_vcas_window.py (edges with the drain 6 mV under S), tests/test_array_lanes.py
       and tests/test_array.py (drops by hand, worst cell in both orders, drain counts, the
       10 percent agreement with the hand solve). In `signoff run` of 2026-12-20 the row read
       3.28, 4.41 and 2.50 mV at tt, ss_hot and ff_cold, against hand solves of 3.30, 4.45 and
       2.52 mV. The top's fan-in row comes with dac8_rc.toml.
   * - R15 the switch timing rows are judged without the array's lane at S
     - On a bench of k units the capacitance at S is 5.7 fF per LSB, but in the top a unary S
       also carries up to 92 fF of lane, and B0's lane is several times its unit, so the spread
       and the dip differ between bench and top.
     - high
     - The switch bench reads the worst lane of each weight from the extracted dac8_array of the
       same `signoff run` (with the array bench's own code, metal at the corner's temperature)
       and hangs it on S as a pi of R and C, with the weight's extracted units behind it.
     - The rows switch_spread and switch_s_dip of `signoff run`, on the extracted cells: spread
       5.6 to 15.0 ps and dip 11.4 to 17.6 mV over the three corners (doc/design.md).
   * - R16 the transition count cannot see the latch's window edges
     - Data changing within the hold time passes a latch that has not closed and moves the
       output at CLK rise, still once a period.
     - high
     - The data window is stated at the dac8 pins (designs/dac8/bench/window.json, from sweeps
       of the data edge at three corners). The bench drives one copy of each weight with data
       at CLK rise plus the hold and one at CLK fall less the setup, and judges when each
       transition lands as well as how many there are.
     - tests/test_switch_bench.py (a transition just past 20 ps, a wiggle counted as two more
       transitions, the window sweep on synthetic runs), the rows switch_landing and
       switch_transitions_least and _most of `signoff run` on the extracted cells (every
       transition within 2.1 ps of its delay, once a period), and the fault
       latch_transparent_high, which switch_landing catches. The window itself comes from the
       schematic netlists and has not been swept on the extracted cells.
   * - S1 diffusion shared between fingers skews the weights
     - With the pre-driver, driver and pair of weight k drawn as k-finger devices, the fingers
       share drains, and the 1 LSB cell, whose single finger has a whole drain, switched 33 ps
       later than the 8 LSB cell at ss_hot on the schematic netlists.
     - high
     - Every device that scales with the weight is k copies of its 1 LSB device, now one device
       a slice in the schematic as in the layout. The spread fell to 3 ps at ss_hot on the
       schematic netlists.
     - tests/test_switch_cells.py (copies of the 1 LSB device in every weight) and, on the
       extracted cells, the row switch_spread (S2).
   * - S2 the weights' load on a and ab differs with the live slices
     - In the second drawing the slices' pa, pb, swp and swn joined on lines, the OUTP, S and
       OUTN spines ran only to the highest live slice, and a and ab lay beside them and beside
       the lines. On the C-only extraction a carried 12.4 fF of wire in the 8 LSB cell and 9.3
       fF in the 1 LSB cell, the spread was 36 ps at tt and 42 ps at ss_hot, and the lines'
       own wire drew the supply current to 31.4 uA.
     - high
     - Each slice has nets of its own and no lines; OUTP and OUTN run through all eight slices
       in every weight; the slices that a lighter cell lacks keep their pre-drivers and drivers
       as dummies, so that the dummy pre-drivers' drains swing as the live ones do.
     - The row switch_spread of `signoff run` (5.6 to 15.0 ps) and switch_supply (26.7 uA at
       most); tests/test_switch_cells.py holds every slice's devices to their own nets.
   * - S3 the kit's KLayout LVS takes each well as a net of its own
     - With one well per slice and the schematic's PMOS all on one body net, Magic and netgen
       matched but `make lvs-klayout` found nine well nets against one.
     - medium
     - Each scaled PMOS is one device a slice on that slice's well, and each well has its own
       ntap1 in the schematic.
     - `make lvs-klayout` passes all four weights; tests/test_switch_cells.py holds each
       slice's PMOS on its own well.
   * - R24 a contact narrowed below 0.16 um passes both of the kit's DRC decks
     - A layout-mutation draw narrowed one Cont shape on one axis in dac8_switch (0.06 x 0.16
       um), dac8_array and sadl_guard, and `signoff run --only drc,lvs` passed all three. The
       deck that `signoff` runs sorts a non-square Cont into ContBar and runs only CntB.b1 and
       CntB.h1 on it, so CntB.a never applies.
     - high
     - A signoff/pending row kit-deck:drc:contbar_width whose reason starts with 'tool:', and a
       contact check in sadl.check (`make check-contacts`, part of `make test`) on every built
       GDS: each merged Cont shape is a square of Cnt_a or a bar CntB_a wide and at least
       CntB_a1 long, the rules read from the kit's sg13g2_tech.json. It prints the contacts
       checked and every offender with its cell and position.
     - tests/test_check_contacts.py (0.15 and 0.17 um fail on either axis, a 0.16 um square
       passes, a 0.16 x 0.34 um bar passes and 0.16 x 0.33 um fails, merged overlaps, two
       offenders in both orders, missing, garbled and cut GDS, a cell with devices and no
       contact, a rule changed or missing in the kit file). The fault switch_contact_narrowed
       (0.14 x 0.16 um) passed `signoff run signoff/dac8.toml --only drc` on a patched copy and
       was caught by the contact check in `signoff run --only faults` on 2026-12-20.
   * - R25 a long N+Activ row passes LU.b with one substrate tie at an end
     - sadl_mirror's 19.6 um row with a ptap1 at its left end alone has its right end 20.2 um
       from the tie, past LU.b. The deck that `signoff` runs passes an N+Activ shape whole when
       any part of it reaches the sized ptap, and the row is one merged shape, so it passes.
     - medium
     - sadl_mirror has a ptap1 at each end, which leaves no part more than 10.52 um from a tie. A
       signoff/pending row kit-deck:drc:lu_b_each_part whose reason starts with 'tool:', and a
       tie check in sadl.check (`make check-ties`, part of `make test`) on every built GDS: each
       part of N+Activ outside NWell lies within the kit's LU_b of Activ under pSD outside NWell,
       measured as a distance.
     - tests/test_check_ties.py (a row end at 20.00 um passes and 20.01 um fails, a corner 19.90
       um away on the diagonal passes and 20.51 um fails, two ties in both orders, Activ in
       NWell, a tie in NWell, no tie, no Activ, missing, garbled and cut GDS, an unknown kit, and
       the mirror with its left tie alone). The fault mirror_right_tie_removed of
       signoff/sadl.toml was caught by the tie check in `signoff run --only faults` on
       2026-12-24.
