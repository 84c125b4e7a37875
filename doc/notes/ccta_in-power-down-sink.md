# Power-down sink of ccta_in

A photodiode whose cathode is at vdd keeps delivering current while the IP is powered down. With no path to vss, X3 rises until a p+ drain on it forward-biases into its n-well. ccta_in therefore has a last port pd, a 3.3 V level that is high in power-down, and an NMOS (XMpd, 1 um by 1 um) from x to vss with its gate on pd. In the assembly pd is tied to vss until the bias provides it.

The figures of the sink are listed below. The iin levels come from a scratch run of the biquad on revision 0bb9087 at code 6, with the bias outputs forced to their power-down levels (vref, vbn and vcn at vss, vbp and vcp at vdd), pd at vdd and 5 uA into iin. The off figures come from a scratch run of the device alone with 0.45 vdd on its drain.

| Figure | tt | slow | fast |
|---|---|---|---|
| iin at 5 uA, pd high | 16.9 mV | 14.1 mV | 19.8 mV |
| Drain current off | 0.01 pA | 0.001 pA | 5.8 pA |
| Drain junction capacitance off | | | 0.24 fF |

The leakage at 105 C is about 2e-6 of the 3 uA full-scale photocurrent, and the capacitance is lost in the 2 pF of the photodiode. stab at tt gave the same margins as without the device (pm_u3_x_deg 62.68 on revision 0bb9087 and on revision 946cbae).

The benches take the extra port through a port list for each cell (CELL_PORTS in fixture/assembly.py), which is read by the assembly variants and by the model extraction.
