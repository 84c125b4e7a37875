# Operating point of dacmatch at fast

In the clean-clone CI run of revision 32d71d3 the dacmatch deck stopped at the
fast corner with "The operating point could not be simulated successfully",
so the stretch row dacmatch_nominal had no figure there. The row dacmatch at
tt and the other three corners ran.

Cause. The deck takes its iref from the schematic of bias, whose R1 is now
written as the two drawn segments XR1A and XR1B. From zero, Newton, gmin
stepping and source stepping all missed the running bias at fast, and the
deck allows no transient fallback, so the run stopped. A nodeset of the five
bias lines alone at their tt levels did not help.

Fix. The deck sets the bias lines and the nodes ps and r1m of R1 near their
running levels, relative to vdd. `signoff sim signoff/tune_dac.toml dacmatch
--samples 0` then ran at tt, slow, fast and cold, each with the three tails
equal within 3e-11 %.
