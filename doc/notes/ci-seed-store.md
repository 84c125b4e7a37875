# CI wall time with the leaves extracted

The clean-clone `.ci/run` of revision cd4a546 did not finish its spec stage
of signoff/pilot_bpf.toml in time. thd at slow and at cold passed its
40-minute limit, and the stage took 3738 s. Three other runs shared the
machine, so the figures below are high, but their ratios hold.

Cause. The seeds of the DC state were still made again by every testbench
at every corner, and by each of the 30 mismatch samples of lp. With ccta_in
extracted as well, a seed took about 100 s of CPU time. An lp sample spent
2 min 39 s of its 2 min 50 s on its seed, and the 30 samples summed to
57.6 CPU-minutes. thd ran two 20 us tone transients, which took 19 minutes
of wall time each at tt in that run.

Fix 1. A seed is made once for each corner and kept under build/seeds, keyed
by a hash of the header, the cells, the assembly and the seed settings. A
mismatch sample takes the seed of its corner made on the models without
mismatch, because a seed only starts Newton and every DC state is still
checked on its own. A run that needs a seed that another run is making waits
on a file lock. lp on three samples at tt with `signoff sim` gave the same
LP gain and Q as samples 1 to 3 of the CI run, to every printed digit, in
21 s to 28 s of CPU time a sample against about 115 s.

Fix 2. thd stops its tone runs at 10 us instead of 20 us. The code is loaded
at 0.2 us and the last ten periods are analysed. Cutting the 20 us waveforms
of that CI run at 6, 8, 10, 14 and 20 us gave the same THD and tone gain from
8 us on, to 0.01 dB, at tt and at fast, with 2 uA and 3 uA of DC. thd at tt
with `signoff sim` then gave -51.0286 dBc, -54.6234 dBc and 0.586211 dB, the
figures of the CI run, in 742 s of CPU time against 1423 s.
