# LP gain spread with the extracted ccta

With U1 and U2 extracted, the LP DC gain over 30 mismatch samples at tt ran from -0.53 dB to +0.48 dB at 3 sigma (sigma 0.168 dB), which missed the specification's +/-0.5 dB (lp in the clean-clone CI run of revision 47f003f). The schematic had given -0.39 dB to +0.37 dB. The LP gain is the ratio of the op2 and op1 copies of U2, so it rests on the match of XMk11 with XMk12 and of XMs11 with XMs12.

Every device of the NMOS and PMOS mirror families was scaled by 1.4 in both W and L (NMOS 7 um by 1.4 um, PMOS 11.2 um by 1.4 um), which doubles the area at the same W/L and V_ov. A run of `signoff sim signoff/pilot_bpf.toml lp --corner tt --samples 30` then gave -0.25 dB to +0.24 dB (sigma 0.082 dB), and the drawn cell still passed drc and lvs.

The larger mirrors added lag, and the 2 MHz tone gain at cold rose to +1.05 dB, over the +/-1 dB row (clean-clone CI run of revision c159a42). The change was taken back, and the LP gain row stays in signoff/pending with its figure from the CI run of revision 47f003f until a fix that holds both rows is found.
