=====================================
Stimulator Macro Design Review Record
=====================================

1. Scope
========

The plan of the stimulation macro was reviewed before design work by reviewers
who had only the specification and the plan. Each finding below was worked
through as a concrete failing case by hand calculation with SKY130 model
figures, and the plan was changed before the first circuit was drawn. No limit
of the specification was eased. Findings R1 to R10 come from the first review.
R11 comes from a second reading of the plan and the specification, in which
nothing was simulated. R12 to R23 come from the review of the first landing
and of the plan for mismatch and the drawn core, which ran the landed
schematic (a code-2 pair, the mirror ratio over 12 fixed seeds and the
comparator trip point over 16 seeds at tt) and worked further cases by
reading; they are listed in section 3 with the run that now covers each.
R24 to R36 come from the review of the signed-off landing, which ran the
wake-up bench over 8 mismatch samples, the kit's capm.10 rule and Magic's
antenna check on the built core, and counted the solver's repeats and the
sign-off's CPU time. Section 4 lists those of them that the third step took
up (R24 to R29, R33, R34 and R36). R30 to R32 and R35 belong to later steps
of the plan and are not built yet.

2. Findings
===========

The table gives each finding with its failing case, severity, fix and the run
that covers it. "Pending" names the item of ``signoff/pending`` that stands
until the covering run exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold after a long rest, the stage-2 mirror gate (about 3 pF) sits
       near VDD and must fall about 0.75 V on under 200 nA, 11 to 13 us
       against the 10 us wake-up limit.
     - Blocks wake-up
     - The stage-2 gate is held by a replica bias from IBIAS while EN_MON is
       low, and its supply is switched, so a phase starts from the operating
       point.
     - ``wakeup`` at every corner, from the settled disabled state.
   * - R2
     - The cathodic phase starts after 18 ms of rest, the anodic after 53 us,
       so the first step of each loses a different charge (0.07 to 0.29 nC of
       imbalance).
     - Blocks balance
     - Both phases wake from the same held gate.
     - ``codes`` starts the cathodic phase from the settled disabled state.
       ``wakeup`` runs from rest and from interphase.
   * - R3
     - With VDD lost and the storage charged, the P gates float and the
       storage drains through the electrode. Storage rising before VDD leaves
       the shifter latches random.
     - Unsafe
     - Weak long-channel pull-ups hold P1 and P2 off without VDD. The four
       bridge controls are decoded from the state.
     - Block bench ``hbridge`` (VDD held at 0), ``power_loss`` and
       ``power_up`` on the whole macro at every corner. VDD returning after a
       loss with an N shifter set has no row yet (design notes 6.7).
   * - R4
     - A dead comparator lets a phase run to a fixed time-out, 63 nC
       cathodic, then an anodic phase with no target.
     - Unsafe
     - Per-step watchdog of 45 cycles (90 anodic), FAULT latched until RST_N,
       anodic phase skipped at a count of 0, count read in HOLD.
     - ``logic`` cases with no STEP, STEP at 1.5 times the slowest period
       and STEP on the time-out edge, in both phases. ``open_electrode`` on
       the whole macro.
   * - R5
     - TRIM changed between phases passes through 00000 or 11111, up to 6 nC
       of imbalance.
     - Unsafe
     - TRIM is latched with Q_STIM at START.
     - ``logic`` case with TRIM and Q_STIM changed mid-pair, and a check in
       every case that TRIM_L moves only as a pair starts.
   * - R6
     - At START, N2 turns off and P2 on at one edge, and shoot-through of 1 to
       30 pC is credited to the first step.
     - Costs margin
     - PRE state with N1 alone. All switches off during reset, REST one clock
       after release.
     - ``logic`` checks in every case that no leg has both switches on and
       that a switch turns on only a whole clock after its leg partner is
       off, and the RST_N mid-phase case.
   * - R7
     - 18 free-running registers at 150 kHz draw 70 to 90 nA, and the total
       reaches 208 nA against 200 nA.
     - Blocks supply
     - Every register but the START capture is clocked from a gate that stops
       in REST.
     - ``supply``, with the logic from OpenSTA on the synthesised netlist,
       and the ``logic`` case that checks the gated clock is still in REST.
   * - R8
     - A 0.24 pF plate puts the trim target at code 3 to 9, and a low mirror
       sample saturates the search at code 0.
     - Can block accuracy
     - The fixed plate is sized after the node's non-MIM capacitance, so the
       target sits near code 16.
     - ``trim`` prints the code and its distance from either end;
       ``model_mc`` prints each sample's code, and
       ``production_trim_margin`` holds it over mismatch at ss_cold and
       ff_hot.
   * - R9
     - A plain binary search ends on the far bracket (6.2% against 5% at
       ss_cold), and a search with nominal MIM holds a code 11% off.
     - Blocks accuracy
     - The search ends by comparing the two bracketing codes, on the corner's
       own process, resistors and capacitors.
     - ``trim`` at every corner; the same search on the model in
       ``model`` and ``model_mc``, and the held trim at 0 C and 70 C over
       the mismatch samples in ``make records``.
   * - R10
     - A pump that recharges the storage within the pair hides the 0.16 V
       droop, and simulating the 19 ms rest at a fine step costs 13 to 45
       minutes.
     - False pass, CI time
     - The storage recharges with a 20 ms time constant, each pair starts
       from the settled disabled state, and the idle current is scaled from a
       short transient.
     - Bench structure. CPU time per bench in the README.
   * - R11
     - No planned run simulates the extracted core. A layout that couples STEP
       into V_m, or adds 1 pF to the stage-2 gate, changes charge per step and
       wake-up while ``codes`` and ``wakeup`` still report the schematic.
     - Blocks balance and wake-up sign-off
     - The drawn core gets a configuration of kind analog with DRC, LVS and
       extraction, and ``codes`` and ``wakeup`` run on the extracted core at
       every corner. Balance is taken from that run.
     - ``codes``, ``wakeup`` and every other whole-macro bench on the
       extracted core at every corner; ``signoff/monitor_core.toml``.

3. Findings on the First Landing
================================

The table gives each finding of the second review with its failing case,
severity, fix and the run that covers it. Figures in the fix column come from
the schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Mirror ratio spread 5.6% a sigma over 12 seeds at tt, against 3%.
     - Blocks accuracy over mismatch
     - Stage 1 in units of w=1 l=16 (its own spread 1.2%), stage 2 with 387
       array and 3 output units of w=2 l=5. 2.49% a sigma over 30 samples at
       tt. The slower stage-2 gate is held by the replica, a tail detector and
       a switched kick capacitor, so the wake-up row holds.
     - ``mirror_ratio_spread`` (30 samples, tt), ``wakeup`` on the extracted
       core.
   * - R13
     - Comparator offset 16.7 mV a sigma over 16 seeds at tt, against 3 mV.
     - Blocks accuracy over mismatch
     - Input pair of 4 x w=8 l=1 a side, loads of 2 x w=0.5 l=16 a side, tail
       raised to 600 nA. 1.59 mV a sigma over 30 samples at tt; delay 0.81 us
       and step loop 1.29 us at 2.5 mV/us at tt.
     - ``comparator_offset_sigma`` (30 samples, tt); ``comparator_delay``,
       ``step_loop`` and ``one_shot_pulse`` rows at every corner.
   * - R14
     - The trim search landed on code 25 at ff_hot and 12 at ss_cold, so a
       3-sigma fast part needs a code above 31.
     - Blocks accuracy for the mismatch tail
     - Larger units and a fixed plate of array units, sized on the extracted
       core so the search lands at least 8 codes from either end.
     - ``trim_margin_codes`` at every corner; ``trim_reach_low`` and
       ``trim_reach_high``; ``production_trim_error`` and
       ``production_trim_margin`` over mismatch samples at ss_cold and
       ff_hot.
   * - R15
     - The tail diode sat in ``hbridge`` and the stage-1 unit in
       ``mirror_chain``, and V_m joined separately drawn leaves.
     - Blocks LVS, costs accuracy
     - The diode moved into ``mirror_chain`` with both block benches;
       ``monitor_core`` holds the mirror chain, trim array, reset switch and
       comparator and is drawn as one cell with V_m inside.
     - ``signoff/monitor_core.toml`` (DRC, LVS, ``core_step_code16``); every
       whole-macro bench on the extracted core.
   * - R16
     - ``wakeup`` read device currents by instance name, which a flat
       extraction renames.
     - Blocks ``wakeup``
     - The bench reads the stage-2 gate and the comparator bias net, each
       within U_T ln 1.02 of its final value, by their schematic path or the
       extraction's flat name.
     - ``wakeup`` on the extracted core at every corner.
   * - R17
     - A seed names a different chip on another netlist.
     - Voids the worst-sample confirmation
     - ``model_mc`` characterises each sample in situ on the whole macro
       with the sign-off's header and netlist, and prints its mirror ratio
       and comparator offset beside its seed. A seeded run without that
       header and netlist is refused. The reduced extraction writes merged
       units ``m=N mult=N``, so a merged group draws the mismatch of N units.
     - ``model_mc`` (20 samples, tt) and ``make worst-sample``, which reruns
       the worst sample through the transistor ``trim`` bench and checks
       the printed ratio and offset.
   * - R18
     - Eight pairs in series and an extracted core would take 40 to 55
       minutes.
     - CI time
     - Pairs of one bench run side by side, the trim search reaches its code
       in two stages (unit-tested against the binary search), and the
       extraction is simulated with its parallel units merged.
     - ``.ci/run`` time and the CPU times in the README. With the error
       model added the clean-clone run took 38.9 minutes. With the
       controller's inputs fed straight to the logic's bridge (design
       notes 10.5) it took 19.7 and 27.8 minutes in two clean-clone runs of the same
       simulations.
   * - R19
     - A missing logic model let every pair run to its bound.
     - False verdict, CI time
     - A pair stops before ngspice starts when the Icarus model is missing,
       stale, or has other port widths than the macro's d_cosim instance.
     - Unit tests of the guard.
   * - R20
     - 24 of 41 pair logs ended "Too many iterations without convergence" at
       the stop.
     - Can hide a failed step
     - The message is left over from an operating point that needed gmin
       stepping (design notes 2.5). Each pair checks how its transient ended
       and fails on any other ending.
     - Unit tests of the check; every pair run.
   * - R21
     - Corners were restated in a shell script and the ``pair`` target.
     - A corner can drift from the lock
     - Both are gone; block testbenches are decks of
       ``signoff/stimulator.toml``, and ``make pair`` runs ``trim`` at tt.
     - ``make bench``, ``make pair``.
   * - R22
     - The step watchdog never fired in the co-simulated macro, because the
       registers waited for a falling RST_N.
     - Unsafe
     - A reset synchronizer drives every register from the first clock edge
       while RST_N is low.
     - ``open_electrode_fault``, ``open_electrode_cathodic`` and
       ``open_electrode_anodic`` at every corner.
   * - R23
     - The bias input drew 200 nA from a second, uncounted supply.
     - Blocks ``supply``
     - The bias input is 50 nA, drawn from VDD in the benches, counted in
       ``core_na`` and printed apart as ``bias_na``.
     - ``supply`` at tt.

4. Findings on the Signed-off Landing
=====================================

The table gives each finding of the third review that this step took up,
with its failing case, severity, fix and the run that covers it. Wake-up
figures come from the whole macro with the extracted core and the other
blocks as schematics, in the clean-clone ``make test`` of commit 56843f7
started on 2026-12-21 at 19:37 UTC.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Over 8 mismatch samples the wake-up read 7.32 to 16.49 us at
       ss_cold, 5.24 to 5.74 us at tt and 4.24 to 8.08 us at ff_hot,
       because the stage-2 gate started from a replica offset that a kick of
       the same size was meant to cancel.
     - Blocks ``wakeup`` for part of the population
     - The replica, kick capacitor and source switch are gone. A keep
       current of about 31 nA holds the whole array diode-connected while
       the chain is idle, and a follower boosts the gate for about 2.3 us at
       the start of each phase (design notes 4.9). Over 20 samples the
       wake-up read 3.97 to 4.59 us at ss_cold and 4.19 to 4.74 us at
       ff_hot, and at nominal devices 5.42, 4.15 and 4.39 us at tt, ss_cold
       and ff_hot.
     - ``wakeup_mismatch_slow`` and ``wakeup_mismatch_fast`` (20 samples,
       at most 5 us), ``wakeup`` at every corner.
   * - R25
     - 1,646 edges of met1, li1, poly, diff and tap lay under the trim
       array's MIM plates (capm.10), which the sign-off's DRC decks do not
       code.
     - Blocks tape-out
     - Each switch stands in the column gap beside its tab, and the rails
       and gate tracks run below the row (design notes 7.4). The stage-2
       compensation plates have nothing under them.
     - ``layout/check_capm.py`` in ``make test`` (no edge on the core), the
       fault ``trim_switch_under_plate`` (1,863 edges), pending row
       ``capm_10``.
   * - R26
     - Magic's antenna check found six gates over the ratio of 400, the
       reset gate at 1,131.
     - Gate damage, leakage onto V_m
     - An n+ tie-down on every trim gate track and on RESET (design notes
       7.5). It is drawn without the diode marker, because ngspice 45
       stalled on the kit's diode model in the power-loss deck (design
       notes 7.6).
     - ``layout/check_antenna.py`` in ``make test`` (no gate over the
       ratio), pending row ``antenna_ratio``.
   * - R27
     - The comparator pair's diffusion ended on INP fingers, and the
       stage-2 output was a three-finger island with two end fingers.
     - Costs offset and ratio, unseen in the extraction
     - A dummy gate at each end of the pair's diffusion (design notes 5.11)
       and a five-finger output island with a dummy on PARK at each end
       (design notes 4.11).
     - LVS of ``signoff/monitor_core.toml`` with the dummies in the
       schematics, ``comparator_offset_sigma`` and
       ``mirror_ratio_spread``.
   * - R28
     - V_m ran 62 um along the stage-2 centre row over the source and
       drain tracks, with 5.67 fF to mirror nets.
     - Costs margin
     - V_m leaves the output drain across the lower rows and runs below
       the array to its port (design notes 4.11). It now carries 4.62 fF to
       mirror nets and 1.72 fF to the comparator's TAIL (full extraction).
     - ``core_step`` of ``signoff/monitor_core.toml``, which prints both
       couplings at every corner.
   * - R29
     - About one pair run in five met a solver jump of the one-shot latch
       and was repeated at a shorter step.
     - A repeat can hide a real spurious STEP
     - The pair decks run Gear at reltol=5e-5, under which no first run of
       49 met the jump, at 1.10 times the CPU of the trim bench at ss_cold
       (design notes 2.9). A STEP without a comparator decision fails the
       run, and nothing is repeated.
     - Every pair bench, unit tests of the check.
   * - R33
     - A gate value held from the last phase fails its own budget and
       holds nothing after power-up, RST_N or a long rest.
     - Blocks ``wakeup`` and balance
     - No value is held. The keep state of R24 is the array's own bias at
       the keep current, which the chain settles to after power-up, RST_N
       or a rest, and which is restored within HOLD and the interphase.
       The start error from rest read 74.6 to 82.3 mV at ss_cold and 95.3
       to 102.3 mV at ff_hot over the 20 samples, and the boost takes it
       up.
     - ``wakeup``, whose cathodic phase starts from the settled disabled
       state and which prints the start error of both phases.
   * - R34
     - The cathodic phase woke from the parked gate and the anodic one from
       the end of the cathodic phase, 28.1 mV apart at 10 kOhm (extracted,
       tt).
     - Blocks balance across the electrode range
     - Both phases start from the keep state. The held levels differ by
       -0.42 to -0.23 mV at ss_cold and -0.20 to -0.08 mV at ff_hot over
       the 20 samples, and by 0.38 mV at 10 kOhm (tt, one-off run of
       design notes 4.9). 1 MOhm was not run.
     - ``held_difference_mv`` printed by ``wakeup``, ``balance`` of
       ``codes`` at every corner.
   * - R36
     - The sign-off took 136 to 191 of the 240 CPU minutes that 30 minutes
       on 8 cores allow, before the rows over mismatch and the new solver
       setting.
     - CI time, rows failed by time-out
     - The solver's CPU was measured on the trim bench at ss_cold first
       (1.10 times, design notes 2.9), and ``make test`` runs at most two
       pairs of a bench at once, because a load of about 20 on 8 cores
       raised the CPU time of a run by up to 1.6 times. The clean-clone CI
       run of commit 3f76f63 took 28.8 minutes and 189 CPU minutes, and a
       clean-clone ``make test`` of commit 56843f7 took 33.7 minutes and 222
       CPU minutes for the same simulations (design notes 10.7). The aim
       is met on one of the two, and no bench was moved to a make target
       yet.
     - Pending row ``signoff_time``, the README's CPU per bench.

5. Later Findings
=================

The table gives a finding made on the signed-off design after the third
step.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - A code-7 pair started at once after a 5 us ramp read 0.295 nC
       and 22.2 us at ss_cold.
     - Blocks balance and wake-up
     - First START at least 250 us after VDD reaches 1.45 V (datasheet
       section 8).
     - ``first_pair_balance``, ``first_pair_wakeup``
