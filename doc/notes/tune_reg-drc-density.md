# tune_reg DRC density rules

The KLayout DRC of the first complete flow run gave 15 markers on the final GDS of tune_reg (`python3 benches/flow.py`, platform deck sg13g2_minimal). Every marker covered the whole 100 um die, and every one was a global density or coverage rule (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d). The flow's own metal fill (USE_FILL) cleared only TM1.c/d and TM2.c/d, and no fill of the flow reaches Activ and GatPoly.

These rules hold for the filled chip, not for an unfilled block. The flow bench now runs the deck with its densityRules switch off, in the same way that a block's sign-off leaves density to the chip after fill. Every other rule is kept, and the deck is the platform's sg13g2_maximal (496 rules) instead of sg13g2_minimal, with no marker on tune_reg. The metal fill is left off again. The density of the region around tune_reg must be met by the fill of the chip that contains pilot_bpf.
