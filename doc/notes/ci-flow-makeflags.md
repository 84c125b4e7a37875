# tune_reg flow stopped at floorplan under make test

In the clean-clone `.ci/run` of revision 30a2d4e the flow testbench stopped
in `make finish` with "No rule to make target ... 2_1_floorplan.sdc", so the
rows logic_setup_slack, logic_hold_slack and logic_route of
signoff/pilot_bpf.toml had no value.

Cause. From that revision on, make test starts both biquads under
`$(MAKE) -j2 -Otarget`. The calling make's MAKEFLAGS (its -j, -O and
jobserver) reached the OpenROAD flow's own make through signoff and flow.py,
and the flow went to floorplan without the results of synthesis.

Fix. flow.py starts the flow's make without MAKEFLAGS, MFLAGS, MAKELEVEL and
MAKEOVERRIDES. `signoff sim signoff/pilot_bpf.toml flow` run from a rule of a
`make -j2 -Otarget` gave setup and hold slack and 0 violations with the fix,
and stopped at floorplan as in CI without it.
