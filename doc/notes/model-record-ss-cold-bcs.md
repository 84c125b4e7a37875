# Model testbench at the ss_cold_bcs crossing

The model testbench stops at the ss_cold_bcs crossing (ss, 2.97 V, -40 C, bcs
passives), a record outside CI, in the block testbench of U3. With
model/extract.py of revision df016a2 it stopped at code 0, and on revision
174678d, after the seeds of the DC state had changed, at code 6. In the
second case the fallback seed, a transient operating point of the same deck,
finished, and the deck failed again at its first DC sweep.

Cause: not found. Whichever DC analysis of the deck comes first fails under
its tolerances (reltol=1e-6, abstol=1e-15, vntol=1e-9), and the later ones
pass. The hand runs of the failed deck and the seven changes that did not make
it converge are listed in the code sweep section of doc/model_records.md.

Fix: none yet. The crossing has no figure and stays listed in signoff/pending.
The four locked corners and the eight other crossings run.
