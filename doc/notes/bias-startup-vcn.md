# Bias start-up on vcn

On revision 946cbae the bias cell alone did not start at slow in its block deck. Both the 1 us ramp and the zero state stayed outside the band for the whole 50 us run, and at tt they took 11.9 us and 13.4 us (bias_startup, each corner run by hand). The biquad itself started within 5.5 us at every corner (startup, clean-clone CI run of revision 23c1c01), so only the block deck showed it.

In the locked state the two kicks had lifted vbn to 2.0 V and left vbp at 2.3 V and vcp at 2.4 V, with vdd at 2.97 V. vcn is made by an uncascoded PMOS copy on vbp, which carried only a subthreshold current there, so vcn crept from 0.1 V to 0.36 V in 50 us. The NMOS cascodes of the core and of the sense stack stayed off, vbn had no path to vss, and the kicks stayed on with no effect.

A third kick (XMS11), gated by st like the others, now pulls vcn up from vbp while the start-up runs. It opens the NMOS cascodes and pulls vbp down at the same time. The attempts are listed in the following table.

| Kick | bias_startup t_us (tt, slow, fast, cold) | startup t_us in the biquad at tt |
|---|---|---|
| none (revision 946cbae) | 13.4 us, 50 us, 2.2 us, 9.5 us | 1.75 us |
| 0.3 um by 4 um from vbp | 2.1 us, 2.2 us, 2.8 us, 1.5 us | 3.60 us |
| 0.3 um by 4 um from vcp | 2.7 us, 3.6 us, not run, not run | not run |
| 0.3 um by 16 um from vbp | 1.5 us, 1.8 us, 1.4 us, 1.2 us | 1.15 us |

The strong kick lifted vcn within about 1 us in the biquad. The sense stack then turned the kicks off while vcp was still near 2.8 V, and iref waited for vcp to fall on its own. The 0.3 um by 16 um kick lets vbn and vcp move first, and the cell keeps it. The three kick rows ran with the power-down mode in the cell, the first two with the attempt-1 pull-up of the bias power-down note on revision 946cbae, and the last is revision e21fadd. In the running state the third kick sits at a V_GS of about -1.2 V.
