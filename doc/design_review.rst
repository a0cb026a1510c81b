Design review cases
===================

Cases found by reading the plan a second time. Both held for the plan as it was written, and
both concern parts that are not built yet. docs/design.md states the rule that each part must
keep, and signoff/pending keeps the case open with the part.

Static bench blind to output compression
----------------------------------------

The static bench adds the currents of single cells. That sum is linear by construction, so a
cell current that drops when many cells pull the output low reads as almost no INL. The loss
would come at ss_hot, where the cascode needs the most headroom. The unit probe shows the
drain compliance of dac8_unit rising from 0.44 V at tt to 0.60 V at ss and 125 C (VCAS held at
1.0 V; ``make probe`` at both corners), so the case is real for this design. The static bench
therefore also runs 1/4, 1/2 and 3/4 of the cells on OUTP and adds their departure from the
cell sum to the transfer curve, and its comparison with a full code sweep runs at ss_hot as
well as at tt. Open on the rows dac8:spec:inl, dnl, inl_mc and inl_mc_3sigma.

Latch timing of T and B
-----------------------

The plan said only that every cell switches on the falling edge. Data launched on that edge
reaches latches that are transparent while CLK is low, so the decoder's skew passes straight
to the output, for example a 0.5 ns drop to code 120 at the 127 to 128 step. A bench decoder
with equal line delays would hide the fault, and so would a latch that never holds. T and B
therefore change only while CLK is high, with setup before the falling edge and hold after the
rising edge, and the bench decoder spreads unequal line delays over that window. Open on the
row unbuilt:bench:decoder.
