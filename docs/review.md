# Review table

Each finding of the design review of the plan, with what covers it now or the step that will.

| finding | covered by |
| --- | --- |
| R1 Monte Carlo rows fill the CI hour | Not yet. Every check is timed on the extracted dac8 when the top first runs (step 4). So far `make test` and `make` take about one minute in .ci/run. |
| R2 clocked latch makes a fast static bench impossible | Not yet. The transparent-low latch comes with dac8_switch and the 36-point static bench with the top (step 4). |
| R3 full-scale current cannot be read through the loads | Not yet. VLP and VLN come with dac8_load and the benches (step 4). |
| R4 SFDR figure and analysis proofs | Not yet. sadl.spectrum and its three proofs (step 5). |
| R5 equation 2.17 optimum below the kit's minimum | In part. sadl.devices refuses a W or L under the kit's minimum, over its maximum or off the 10 nm grid (tests/test_devices.py, test_refused_sizes and test_sizes_at_the_limits). The cascode is drawn at the minimum L of 0.13 um (docs/design.md). The constrained optimum and the test on sizing.json come with step 2. |
| R6 sizing aimed at a different statistic | In part. The hand calculation in docs/design.md aims at a unit sigma of 1.6 percent with Delta I as one LSB and gets 1.57 percent. The Monte Carlo scoring with the rows' own statistics comes with sadl.sizing (step 2). |
| R7 wildcard pending rows | signoff/pending names each open item. `signoff run` failed every row under which nothing failed (the three rows of the undrawn top and the five fault rows with no planted fault), and they were removed. |
| R8 no hold node to trim | Next release. dac8_switch keeps room for the trim source when the latch is added (step 4). |
