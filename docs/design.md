# dac8 design notes

dac8 steers 255 unit currents of 10 uA between OUTP and OUTN. Each cell is a cascoded NMOS
current source under a differential NMOS switch pair. The first two cells are drawn: the unit
source (dac8_unit) and the switch pair of one LSB (dac8_switch). The array, the bias, the loads,
the latch and the top follow.

## dac8_unit

| port | direction | description |
| --- | --- | --- |
| D | output | cascode drain, goes to the common node S of a switch pair |
| VBIAS | input | gate of the source transistor M1 |
| VCAS | input | gate of the cascode M2 |
| VSS | supply | source of M1 and the substrate tie |

| device | W (um) | L (um) | role |
| --- | --- | --- | --- |
| M1 | 1.4 | 2.0 | source |
| M2 | 0.5 | 0.13 | cascode |
| R1 | 0.78 | 0.78 | the kit's ptap1, from VSS to the bodies' net sub |

## dac8_switch

| port | direction | description |
| --- | --- | --- |
| S | input | common source, fed by the cell's unit sources |
| SWP, SWN | input | gates of the two halves |
| OUTP, OUTN | output | drains, to the loads |
| VSS | supply | substrate tie |

Both halves are 0.5 um / 0.13 um. They are drawn as one two-finger device, so S is the shared
middle diffusion and its capacitance stays small. The bodies reach VSS through the kit's ptap1
(R1, 0.78 um x 0.78 um), drawn left of the pair as in dac8_unit.

## First-order sizing of the unit

This first sizing is a hand calculation. Sizing code following the thesis replaces it in the
next step.

The kit's mismatch library gives the threshold term of sg13g2_lv_nmos as
`agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)` with `sg13g2_lv_nmos_delvto_mm` =
0.0039, so A_VT = 3.9 mV um for one device. The current factor term (`factuo_mm` = 0.005) adds
0.5 percent um. We aim at a unit sigma of I/I near 1.6 percent, which puts the mid-scale INL
sigma near 0.13 LSB with Delta I taken as one LSB.

The source overdrive sets both the mismatch and the headroom. We take V_ov1 = 2I/gm = 0.30 V,
so gm/I = 6.7 /V, and the cascode at about 0.2 V. With a small switch drop this keeps the cascode
drain compliant down to about 0.45 V at tt, which leaves about 0.6 V of output swing at 1.08 V.

1. Area from the Pelgrom terms:
   WL = ((gm/I x A_VT)^2 + A_beta^2) / sigma^2 = ((6.7 x 3.9 mV)^2 + (0.5 %)^2) / (1.6 %)^2
   = 2.74 um2.
2. Aspect ratio from the square law, I = k0/2 x W/L x V_ov^2, with k0 = 310 uA/V2 from the
   probe below (10 uA at W/L = 0.7 and 2I/gm = 0.30 V): W/L = 2 x 10 uA / (310 uA/V2 x 0.09 V2)
   = 0.72.
3. L = sqrt(2.74 / 0.72) = 1.95 um and W = 1.40 um. On the 10 nm grid we draw W = 1.4 um and
   L = 2.0 um, which gives sigma(I)/I = 1.57 percent and a mid-scale INL sigma of
   0.5 x sqrt(255) x 1.57 % = 0.125 LSB.
4. The cascode is at the kit's minimum L of 0.13 um (design review R5). W2 = 0.5 um gives
   2I/gm = 0.20 V at 10 uA and stays above the 0.3 um finger under which the PCell draws no
   contacts. The equation 2.17 optimum comes with the fitted model in the next step.
5. Equation 2.3 of the thesis asks for R_T >= 3.95 R_L for 50 dBc. The unit's 6.3 Mohm below
   gives R_T = 24.6 kohm with all 255 units on one side, far above any R_L that the swing allows.

## Probe results

`make probe` runs designs/dac8/probe/unit_hand.sp on the schematic netlists. It calibrates VBIAS
for 10 uA in the lone source device at V_DS = 0.5 V, holds VCAS at 1.0 V and sweeps the unit's
drain. The compliance is the drain voltage at which the unit current is 1 percent below its value
at 0.8 V. The schematic netlists hold each cell's ptap1 as a call of the kit's ptap1 subcircuit,
a 262.8 ohm resistor, so the probe also loads res_typ of cornerRES.lib. Figures from `make probe`
at three corners, run on 2026-12-19 with the ptap1 in both cells:

| figure | tt, 27 C | ss, 125 C | ff, -40 C |
| --- | --- | --- | --- |
| VGS of M1 at 10 uA (V) | 0.524 | 0.592 | 0.469 |
| gm/I of M1 at 10 uA (1/V) | 6.61 | 4.88 | 8.30 |
| gm/I of M2 alone at 10 uA (1/V) | 9.93 | 8.79 | 10.58 |
| unit current at D = 0.8 V (uA) | 9.63 | 9.49 | 9.66 |
| output resistance at D = 0.8 V (Mohm) | 6.27 | 2.65 | 6.76 |
| node mid at D = 0.8 V (V) | 0.335 | 0.321 | 0.362 |
| compliance of D (V) | 0.444 | 0.601 | 0.445 |
| switch drop at 10 uA, gate at 1.08 V (mV) | 18.1 | 23.7 | 15.4 |

At ss, 125 C the compliance rises to 0.60 V with VCAS held at 1.0 V, so at 1.08 V the outputs
can swing only about 0.46 V before the cells lose current. The load resistors and the VCAS
of the bias cell must be chosen against this corner, and the static bench must see the loss
(below).

## Layout

The layout generator is designs/dac8/layout.py. Sizes live in its SIZES table, and a test holds
the xschem netlists to it. M1 and M2 sit side by side, so the node between them (mid) is a Metal1
bar of 0.67 um by 0.5 um from M1's drain to M2's source. Each gate gets a poly head with one
contact and a 0.3 um Metal1 pad above the device, clear of the source and drain stripes by the
Metal1 space. A ptap1 left of the devices ties the substrate to VSS (LU.b). Every port is a
Metal1 pin shape with a Metal1 text label in the top cell.

From the `signoff run` that `make` starts in .ci/run on a clean clone, 2026-12-19:

| cell | area (um2) | extracted wiring (fF) |
| --- | --- | --- |
| dac8_unit | 9.79 | 1.03 |
| dac8_switch | 2.75 | 0.55 |

## Rules for parts not built yet

Static bench. The cell-sum method adds single-cell currents, so it cannot see a current loss that
depends on how many cells are on one output. In every static run the bench also sets 1/4, 1/2
and 3/4 of the cells on OUTP, and the departure of those three points from the cell sum,
interpolated over the codes, is added to the transfer curve before INL and DNL are computed.
The agreement with a full code sweep is checked at ss_hot as well as at tt.

Timing of T and B. The latches are transparent while CLK is low, so T[30:0] and B[2:0] may change
only while CLK is high. They are set up before the falling edge and held after the rising edge.
The bench decoder gives its lines unequal delays spread over that window, so a latch that does
not hold, or data launched on the falling edge, shows up in the SFDR and glitch figures.
