# Q of the differential biquad below its window at slow

With the op3 copies of fdccta_in 10% above its op1 copies, as on1 sits above
op1 in ccta_in, trim of pilot_bpf_diff gave Q of 0.953 at tt (code 5), 0.896
at slow (code 11), 0.964 at fast and 1.026 at cold (`signoff sim
signoff/pilot_bpf_diff.toml trim`, one corner a run). The row is 0.9 to 1.1,
so slow missed.

Cause. Q follows the square root of the ratio of U3's damping copy (op3, back
onto the Z3 pair) to its forward copy (op1, into X1). The differential
integrators keep the lag of ccta, so the ratio that centred Q in pilot_bpf
leaves the differential biquad about 5% low at every corner.

Fix. The op3 copies sit 18% above op1: the NMOS copies are 2.95 um wide with
41.73 um source resistors and the PMOS copies 4.72 um wide with 25.04 um
source resistors, scaled from the 10% sizes. Q is then 0.984 at tt (code 6)
and 0.929 at slow (code 12), and f0 at the reset code falls from 2.047 MHz to
1.963 MHz at tt, so tt picks code 6 again.
