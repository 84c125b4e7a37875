# tune_dac layout, order of the spines

The spines are placed in order of the mean x of each net's drops. In the common-centroid array the three tails of one group have exactly the same mean drop, and their switch rows repeat the same piece order, so the sort met ties. Python then kept the order of a set of strings, which follows the string hashing of each run, and two runs of layout/tune_dac.py wrote different GDS (the spines of the tied nets changed places). Both drawings matched the schematic.

The net name now breaks the tie, and the GDS is the same geometry with PYTHONHASHSEED set to 7 and left unset. layout/ccta.py has no tied nets and writes the same geometry for every hash seed tried (1 and 2).
