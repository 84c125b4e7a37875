# fdccta_int, g R_Z from tf

The first fdccta_int deck took g R_Z as zgain does, from operating points 10 mV either side of the balance with reltol 1e-6, abstol 1e-16 and vntol 1e-9. With the fdccta, a ccta and a second fdccta on one bias and tune_dac, the operating points at those tolerances failed at tt after the dynamic gmin, true gmin and source stepping, at the +10 mV point of code 0 in one run and at the first point of code 6 in the next, where each step had become a DC sweep from the balance.

The deck now takes g and R_Z from ngspice's tf analysis, the small-signal transfer at one operating point, at the tolerances of the rest of the deck (reltol 1e-4). tf i(vop1p) vzd gives g of one wire against the differential Z voltage, and the input impedance that Vzd sees is R_Z of both halves in series. For the copy with cmg held, tf of each Z source current against the source that moves both Z nodes gives R_Z of one half.

ngspice stopped with a segmentation fault in tf whenever the deck held a .nodeset, with tf on any pair of nodes and sources, so the deck sets none. Its operating points converge without them at tt, slow, fast and cold.
