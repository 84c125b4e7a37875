=====================================
pilot_bpf design review of the plan
=====================================

1 Findings
==========

The plan was reviewed before design work by readers who took concrete cases
through it. Each finding is listed below with the fix carried by the design and
the test or run in this project that covers it. The runs named here are the
sign-off configuration ``signoff/pilot_bpf.toml`` at its three locked corners,
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R1
     - serious
     - A CCII with s_z = -1 and the LP feedback taken from on1 of U2 makes the
       LP loop positive, and an AC operating point can still converge on the
       unstable balance.
     - The LP feedback is taken from op1 of U2, lp from op2 and on1 of U2 is
       tied to vss. Every AC testbench checks the running state, including a
       1 us transient from the operating point in which no Z node may move by
       more than 5 mV.
     - trim.q and tone.gain_db at tt; the running-state check of trim, tone,
       lp and stab (``fixture/state.py``), with its own pytest cases.
   * - R2
     - serious
     - Excess phase on the outer loop raises Q and the BP gain at f0, and the
       code cannot trim it.
     - The lag of each block at 2 MHz is measured in the whole biquad. The
       Miller current of each CCII gives its X-to-Z copy a small lead that
       offsets the lag of the transconductors, so no lead resistor is fitted in
       cint. The BP response is swept to 100 MHz.
     - trim.q and thd.tone_gain_db at every corner, tone.gain_db at tt,
       stab.lag_u1_mrad, lag_u2_mrad and lag_u3_mrad.
   * - R3
     - serious
     - The X stage of U3 drives the 2 pF photodiode, and a 10 uA output stage
       gives neither the phase margin nor a low R_X at 2 MHz.
     - U3 is the cell ccta_in, with a 45 uA X stage and a Miller-compensated
       error amplifier with a 730 fF Miller cap. The X3 loop keeps more than
       50 deg in the whole biquad with the 2 pF photodiode at the three corners
       (stab). Its current exceeds the planned 130 uA, and the total power
       still meets its row.
     - stab.pm_u3_x_deg at every corner. The R_X figure of the model's block
       testbench is not built yet.
   * - R4
     - serious
     - The tuning window is one code wide, so a typical corner away from the
       reset code leaves an extreme corner without a code.
     - The reset code is 6 and cint is sized so that code 6 gives 2.0 MHz at
       tt. The tuning exponent measured on the final pairs is 0.59, and N0 = 9
       keeps the tuning range at 1.79 with a largest step of 6.7%.
     - trim.f0_err_pct and the code printed by trim at every corner.
   * - R5
     - serious
     - A dead bias reaches "within 5% of its final current" at once, so the
       start-up figure is blind to it.
     - The band is taken about the running current of a checked DC state, and
       t_us is the time after which the current stays in the band up to the
       end of the run, or the run length. A zero-state case holds the bias
       gates off by .ic.
     - startup.t_us at every corner, planted fault 2 (no start-up branch).
   * - R6
     - serious
     - Removing one Z booster leaves a plain cascode that still meets -60 dB,
       so such a planted fault is not caught.
     - Planted fault 1 joins the cascode gate of the NMOS Z sink of U2 to vdd.
     - planted fault 1 on spec:bp_floor.
   * - R7
     - serious
     - With vref between 1.3 V and 1.7 V the pair tail keeps too little V_DS at
       the slow corner.
     - PMOS pair and vref at 0.45 vdd. The running-state check requires a tail
       V_DS of at least 0.3 V in all three CCTAs.
     - trim and thd at slow, the running-state check.
   * - R8
     - minor
     - At 100 Hz the capacitor term hides R_Z, so a model that lacks R_Z still
       agrees on the floor.
     - trim also prints the BP floor at 1 Hz (bp_floor_1hz_db), where BP is
       G_p2/g_m2.
     - model.floor_err_db is not built yet; trim.bp_floor_1hz_db is printed.
   * - R9
     - minor
     - A 1 uA DC input under a 2 uA peak tone asks the photodiode for a negative
       current.
     - thd and tone use I_dc = 2 uA, and thd also runs I_dc = 3 uA (the top of
       the input range) and reports the worse THD.
     - thd.thd_dbc at every corner.
   * - R10
     - minor
     - Constant-g_m bias raises the Z copy V_ov at fast, where V_dsat meets the
       drain set-point.
     - Z copy devices at low V_ov, boosters hold the regulated drains near
       0.45 V from their rails.
     - trim.bp_floor_db and thd.thd_dbc at fast.
   * - R11
     - minor
     - Arithmetic slips in the power and the fast-corner floor.
     - Power is measured, not estimated.
     - tone.power_mw at tt, trim.bp_floor_db at fast.

2 Cases of the second reading
=============================

A second reading of the plan gave four more cases. They are listed below with
what the design does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covering test or run
   * - C1
     - Slow MOS at -40 C with bcs passives gives a lower g_m after tuning and
       more HD2 than any locked corner.
     - The first cut gave -39.2 dBc there. The pre-cancel of the input DC in
       ccta_in (R16) brought it to -46.6 dBc at code 1 (thd on
       ``benches/crossings.toml`` at ss_cold_bcs, schematic).
     - thd at the crossings of ``benches/crossings.toml`` (``make
       crossings``), recorded in ``doc/corners.md``.
   * - C2
     - No testbench switches a code bit, and the level shifters may be unable
       to flip at slow MOS, -40 C, vdd 3.63 V and vdd_d 1.08 V.
     - The thd testbench steps the code pins from the reset code to the chosen
       code with 1 ns edges. The block testbench of tune_dac switches every bit
       both ways and met its 2% check at tt and at that crossing with the final
       unit current (0 flip errors).
     - thd at every corner; ``benches/blocks/tune_dac_switch.sp`` (block run,
       not in CI).
   * - C3
     - THD is judged at 2 uA DC although the input range reaches 3 uA.
     - thd runs both and prints the worse as thd_dbc.
     - thd.thd_dbc at every corner.
   * - C4
     - A start-up that passes the band and leaves it again reports the early
       entry.
     - t_us is the time after which the current stays in the band, or the run
       length when the last sample lies outside.
     - startup.t_us; the pytest case of ``measure.startup`` with that trap.

3 Findings on the changed plan
==============================

The plan was read again after the first cut, when the integrating capacitor
moved into ccta, the cold corner was added and the layout, model, register and
datasheet were planned. The findings of that reading are listed below with the
fix and the test or run that covers each. Rows that name the model or the
datasheet stay open until those parts are built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R12
     - serious
     - A zgain testbench with Z open at DC puts Z at a rail through the copy
       error times R_Z, and an AC measurement reads the capacitor, so g_m R_Z
       reads far too low on a good layout.
     - z and zr are joined and held by a source at the biquad's DC level of
       Z2. Two operating points 10 mV either side give g_m R_Z as the change of
       the op1 current over the change of the source current.
     - zgain.gm_rz at tt, slow and fast in ``signoff/ccta.toml``. The model's
       extraction holds Z the same way, and at tt its g_m R_Z of U2 (5.23e5 at
       code 6) agrees with zgain (5.20e5) within 1% (``doc/model.md``).
   * - R13
     - serious
     - A configuration of kind analog that lists cells without layout judges
       every row on the schematic only, so gm_rz can never pass.
     - ``signoff/ccta.toml`` lists ccta alone, and the zgain deck includes the
       bias and tune_dac schematics itself.
     - ``signoff run signoff/ccta.toml``, spec check on the extracted ccta.
   * - R14
     - serious
     - Four corners, the extracted ccta and the planted faults push CI past
       30 minutes.
     - thd finds its code by bisection over about six codes. stab sweeps the
       code only at the pair-input break of U3, the one loop through a pair.
       The model testbench compares with the transistor biquad at the reset
       code only. The seed of the DC state goes straight to the transient
       operating point, and each testbench runs its independent decks side
       by side (``doc/notes/ci-wall-time.md``).
     - the wall time of ``.ci/run`` on a clean clone, stated in the README.
   * - R15
     - serious
     - The specification asks for LU.b and the wide-metal spacing rules to be
       measured by a script of the project's own as well, and none is written.
     - Not fixed. Both rules are in the kit's KLayout deck that signoff's drc
       check runs on the drawn ccta, and the project writes no copy of a check
       that its sign-off makes. The README states this.
     - drc of ``signoff/ccta.toml`` on the drawn ccta.
   * - R16
     - minor
     - The cold-corner HD2 fix was unnamed, and scaling every tail costs 35 to
       49 uA. Slow MOS at -40 C with bcs passives also missed.
     - ccta_in sinks 4.25 uA more on its X side than on its Z side, which
       takes most of the input DC off the U2 pair for 8 uW
       (``doc/notes/thd-cold-precancel.md``).
     - thd.thd_dbc at every corner, and thd at the ss, 2.97 V, -40 C, bcs
       crossing (``doc/corners.md``).
   * - R17
     - minor
     - thd at 2 uA of DC alone could judge a fix where the miss is not.
     - thd runs 2 uA and 3 uA of DC and prints the worse as thd_dbc.
     - thd.thd_dbc at every corner.
   * - R18
     - minor
     - A model copy with a single lag pole cannot follow the net lead measured
       at slow.
     - The model fits the copy's phase with a pole and a zero.
     - model.floor_err_db at every corner, and the model's Q against the
       transistors at the reset code (``doc/model.md``).
   * - R19
     - minor
     - A signed floor error could meet its lone maximum only by being negative.
     - floor_err_db is the magnitude of the worse error.
     - model.floor_err_db at every corner.
   * - R20
     - minor
     - signoff marks a figure schematic while any of its cells is, so the
       figures of the biquad never show the extracted U1 and U2.
     - The README table names the cells that each figure ran extracted, and
       the datasheet's source column is written by ``doc/datasheet.py`` from
       the cells that each testbench ran extracted.
     - the README results table and the electrical table of
       ``doc/datasheet.md``.
   * - R21
     - minor
     - A lead resistor sized for C1 and C2 apart cannot sit in one shared cell.
     - None is fitted. A lead resistor would sit inside ccta, the same for U1
       and U2.
     - trim.q at every corner.
   * - R22
     - serious
     - The budget of sigma(Q) left out its largest terms, the X-to-Z copies of
       ccta and U3's own copy inside k3, and no row held the nominal window.
     - The copies of ccta are longer and wider in the schematic and the layout
       script, the ccta_in mirrors are degenerated by matched rppd resistors,
       and Q is centred at tt with the a1 ratio. Every term of the budget is
       measured by the block testbench ``benches/qterms.sp`` over 30 samples.
     - q_mismatch and q_nominal in ``signoff/pilot_bpf.toml``, stab at codes 0
       and 15 at U3's pair, and ``make qterms`` (a record outside CI). The
       spread of q_nominal over the corners is not closed and stays in
       signoff/pending (``doc/notes/biquad-q-corners.md``).
   * - R23
     - serious
     - A cmrr row of 40 dB in every sample fails on a correct differential
       design.
     - U3's X-to-Z copies are degenerated by 1 kOhm rppd source resistors,
       and its common-mode correction feeds both nz nodes from one injector
       through two matched 40 kOhm rppd resistors, so the split and not two
       transistors sets how equally it reaches Z3+ and Z3-. The row is 30 dB
       in every one of 30 samples with a 1 uA peak common-mode tone on 2 uA
       of DC, taken in AC from the same run as the LP gain.
     - cmrr in ``signoff/pilot_bpf_diff.toml`` (lp, 30 samples at tt), and the
       common-mode loop of every CCTA in stab. See the README, section 6, for
       the figures of the CI run.
   * - R24
     - serious
     - In power-down nothing sinks the photocurrent, and it returns through
       the IP's vdd pin.
     - An NMOS in ccta_in, on while en is low, takes the photocurrent from X3
       to vss. pd.supply_ua is measured lit and dark with the photodiode on
       its own source.
     - pd_supply and pd_supply_corners in startup, which also fails the run
       when iin reaches vdd.
   * - R25
     - serious
     - Fault 2 becomes blind once bias is drawn.
     - bias is drawn by layout/bias.py with ps labelled in the top cell, as
       are the tail nodes gt of the drawn ccta and ccta_in. Fault 2 leaves the
       start-up branch out of spice/bias.spice and layout/bias.py, its build
       command draws the GDS again, and lvs matches under it.
     - fault 2 on spec:bias_startup of signoff/bias.toml, 51 us at tt, slow,
       fast and cold (signoff run signoff/bias.toml on revision 322cd43).
   * - R26
     - serious
     - The CI budget does not close with the later work.
     - Q is taken in the 30-sample pass of lp, and the power-down cases run
       inside startup. The seeds of the DC state are made once a corner and
       shared by every testbench and sample, trim bisects the code in CI with
       the full sweep kept as ``make codes``, thd stops its tones at 10 us,
       and the two biquads run side by side on four cores each
       (``doc/notes/ci-seed-store.md``). The CPU time of every testbench is
       tabled in the README.
     - the clean-clone wall time of .ci/run, stated in the README. It is
       over 30 minutes and stands in signoff/pending as ci_wall_time.
   * - R27
     - minor
     - U3's common-mode feedback of the differential version must source.
     - fdccta_in has no pre-cancel. Its correction is a PMOS injector on cmg
       against a fixed NMOS sink of about 6 uA, which makes it signed.
     - trim of pilot_bpf_diff reads f0 and Q at the chosen code at 0 uA and
       3 uA of DC on each side as well as at 2 uA, and thd runs at 2 uA and
       3 uA. At fast the 0 uA read ends 51.2 mV off vref on the Z3 pair, past
       the running-state check, and stands in signoff/pending as
       pilot_bpf_diff_z3_common_0ua.
   * - R28
     - minor
     - The differential start-up row cannot see the common-mode loops.
     - The startup testbench of pilot_bpf_diff counts a start as settled only
       once the bias is within 5% of its running current and both Z nodes of
       every pair are within 5 mV of their running levels, and the
       running-state check of every differential testbench holds the common
       mode of each Z pair within 50 mV of vref.
     - startup of ``signoff/pilot_bpf_diff.toml`` at tt, slow, fast and cold.
   * - R29
     - minor
     - dacmatch at 2% sits at its own limit with 1 um by 8 um units.
     - The unit sinks are 1.5 um by 12 um at the first cut's W/L of 1/8, with
       the reference diode and the cascode-bias copies scaled with them, and
       are drawn in one common-centroid array with dummies. On the extracted
       cell the spread is 0.56% mean, 0.24% sigma and 1.29% at 3 sigma.
     - dacmatch in signoff/tune_dac.toml (30 samples at tt), with
       dacmatch_nominal at tt, slow, fast and cold.
   * - R30
     - minor
     - pd.wake_us with a tone never meets a 5 mV band, and the wake from en
       rising is the zero state that needed fallback settings at cold.
     - Wake is taken at DC, lit at 2 uA, from the zero state with the
       fallback settings of startup. pd.supply_ua is read at the end of the
       en-falling case.
     - pd_wake and pd_supply in startup at every corner.
   * - R31
     - minor
     - Fault 5 cannot be a wrong net of pilot_bpf_diff while the feedback's
       inputs are inside fdccta.
     - The sense gates and the reference leave fdccta and fdccta_in as the
       ports cmp, cmn and cmr, joined in the assembly to the Z pair and vref,
       and the feedback output leaves as cmo, joined to cmg. They are to be
       labelled in the top cell once the cells are drawn.
     - fault 5 (``tests/faults/u2_cm_sense_swapped.patch``) joins cmp of U2 to
       vref and cmr to z2p. The Z2 pair latches, and the running-state check
       of tone stops it, so the row power of ``signoff/pilot_bpf_diff.toml``
       has no value.
   * - R32
     - minor
     - Tuning by the loudest code, or f0 read at the BP peak, can miss f0 or
       Q rows.
     - Datasheet sections 5 and 7 define f0 and Q, and bisect f0 at the
       operating DC.
     - trim bisects on f0.
