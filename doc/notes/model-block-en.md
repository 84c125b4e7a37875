# Model block testbench and en

Once en was wired to the bias in the assembly (revision a09220f), the model
testbench failed at all four corners in the clean-clone CI run of that
revision. The block testbench of U3 stopped at code 0 with "Dynamic gmin
stepping failed". model/extract.py copies the Xbias line of the assembly into
each block deck, and the net en, a port of the assembly, had no source there,
so the bias had no defined state.

The block deck now drives en from vdd_d. The model testbench at tt then gave
0.08 dB between model and transistors on the floor, and the clean-clone CI run
of revision a21bb25 met both model rows at every corner.
