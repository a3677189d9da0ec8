==================================
Stimulator Macro Design Notes
==================================

1. Purpose
==========

Each design failure met while building the macro is kept here with its cause
and fix, so the same fault is not designed in twice. Figures come from the
schematic unless a note says otherwise.

2. Simulation Setup
===================

2.1 The kit's ``mult`` does not multiply
----------------------------------------

A diode with ``mult=4`` carried the current of one unit. In the continuous
SKY130 models ``mult`` only divides the mismatch draw, and ngspice's ``m``
multiplies the devices but gives every copy the same draw. Every matched array
is therefore written with both, ``m=N mult=N``, so the current is N units and
the spread is that of N independent units.

2.2 d_cosim does not survive a reset
------------------------------------

A second ``tran`` after ``alterparam`` and ``reset`` found the Icarus model
with zero inputs and outputs. Each stimulation pair is therefore one ngspice
run, and the benches that need several pairs (``codes``, ``codes_all``,
``trim``) are command benches that write one deck per pair.

2.3 XSPICE tightens the time step
---------------------------------

ngspice sets the truncation tolerance to 1 once XSPICE devices are present.
Forcing it back to 7 (``xtrtol``) made the code-1 pair miss its only STEP and
run the cathodic phase until the bound. The default is kept, and run length is
cut instead by stopping each run when BUSY falls, or when P1 rises in the trim
search, which reads the cathodic phase alone.

2.4 One-shot latch set without an input
---------------------------------------

In the first whole run under ``signoff``, which starts ngspice with
``ngbehavior=hsa``, the cathodic phase at tt counted a STEP 0.84 us after
EN_MON rose, so it ended one step early (0.03 nC at code 1), and the balance
at code 7 read 2.2 nC. The one-shot latch moved from reset to set within one
time step of 22 to 42 ns while its set input, DONE and ENB were all
inactive, first during the comparator's bias start-up and, with Gear
integration alone, once more while the comparator was deciding, which gave a
double STEP. In each case Newton's iteration left the latch in its other
stable state, and the charge on its small nodes was too little for the
truncation-error check to reject the step. With ``reltol=1e-4`` the same
decks counted correctly at twice the CPU time, and so did steps held to 50
or 100 ns. The pair decks use Gear, ``reltol=1e-4`` and steps of 250 ns at
most. The block testbenches and ``make pair`` run with a start-up file that
sets ``ngbehavior=hsa`` as ``signoff``'s does, and a pair run stops with an
error when no such file is found. Every pair bench counts STEP edges itself, so a spurious or double
STEP fails the code.

2.5 Solver message at the stop
------------------------------

Pair logs that end at a ``stop when`` condition print either ``doAnalyses:
pause requested`` or ``doAnalyses: Too many iterations without
convergence``. In the three logs read for this (a code-1 pair at tt, a
code-7 pair at ss_cold and a search pair at ff_hot), the second message
appeared in the one run whose operating point started with dynamic gmin
stepping. ngspice's Newton loop, as its source reads, stores that text
whenever an iteration limit is hit outside the transient and does not clear
it, and the pause at the stop prints the stored text in place of its own. The
message is therefore left over from a recovered operating point, not from a
failed step. Each pair run now checks how its transient ended: a stop
condition must have been met, the message must be ``pause requested`` or
that stale text after gmin or source stepping, and a run without a stop
must reach its bound. Any other ending fails the bench.

2.6 Missing logic model ran to the bound
----------------------------------------

Before ``make``, d_cosim could not open the Icarus model, reported 13 inputs
against 0, and every pair ran to its bound with no phase. A pair now stops
before ngspice starts when the model is missing, older than
``rtl/stim_fsm.sv``, or has other port widths than the macro's d_cosim
instance.

2.7 Corners restated outside the lock
-------------------------------------

A shell script wrote model headers for the block testbenches and the
``pair`` target set each corner's supply and temperature by hand. Both are
gone. Every block testbench is a deck of ``signoff/stimulator.toml``, run
by ``make bench B=NAME CORNER=C`` through ``signoff sim``, and ``make pair``
runs the ``trim`` bench at tt.

2.8 One-shot latch set by the solver
------------------------------------

With the settings of 2.4 the latch still jumped in 4 of about 75 in-situ
runs of the error model, always while the comparator was deciding, with
V_m a few mV below its trip level and the comparator output still at 0 V.
The latch flipped within one solver step of 4 to 70 ns with S low, and the
STEP that followed cut that step short by 0.3 to 2% and would have passed
unseen in a transistor bench. Every pair run now saves the comparator
output and checks that each STEP follows a comparator decision. The first
whole run with that check found such a STEP in 11 of about 115 pair runs,
among them the first step of every code-1 pair at ss_cold (155.24 us). The
same ss_cold run counted correctly with ngspice's default sparse solver
(STEP at 155.56 us, 1.34 times the CPU) and with KLU at ``pivrel=0.1`` (1.5
times), which was read as KLU's pivoting on the latch. Note 2.9 shows that
the sparse solver meets the same jump. A 2 x 2 um MIM capacitor on each
latch node (about 9 fF) gave the same STEP time with KLU at no CPU cost, at
ss_cold and on the failing mismatch sample at tt, and is kept. A run whose
check still failed was then repeated with a maximum step of 125 ns, then
50 ns, until the setting of 2.9 replaced the repeat. After the changes of
5.10 and 10.5 the check caught such a STEP in 23 of about 110 pair runs of
the first sign-off, against one before. In a code-4 pair at ff_hot, Q rose
within 10 ns while S, DONE and ENB were all low, and in a model run at tt
the STEP came with V_m 9 mV short of the level of its repeat's decision.
Every repeat counted correctly at 125 ns but one, which needed 50 ns, so
about a fifth of the pairs ran twice. The sign-off took 19.7 and 27.8
minutes in two clean-clone runs with the same jumps. Larger latch
capacitors (3 x 3 um) and a first step limit of 125 ns were each tried on
the ``codes`` and ``trim`` benches, and the jumps stayed at ff_hot.

2.9 Latch set by Newton's iteration, with either solver
-------------------------------------------------------

The repeat of 2.8 was replaced by a setting under which no pair run met
the jump. Each candidate ran on commit 940bdf3 with only its ``.options``
line or step limit changed (the first ``trim`` run of the old setting on
aa8b70c, which lacks only ``PAIR_JOBS``), in a run folder of its own
(``build/try_BENCH_CORNER_SETTING``, 2026-12-21, 11:45 to 13:35 UTC), on the
extracted core with the bridge, shifters and one-shot as schematics and the
logic co-simulated. Three benches ran side by side, each with its pairs one
at a time (``PAIR_JOBS=1``), so that every comparison of CPU time was made
under the same load. The load of the machine alone moved the CPU time of
one unchanged run by up to 70% between batches.

In the code-4 pair at ff_hot, KLU and the default sparse solver met the
same jump, a STEP at 481.67 us with V_m at 342.9 mV against the 350.4 mV of
the other steps and the comparator output at 0 V. Both solvers took nearly
the same time points (13,043 and 13,041) and gave the same charges to five
digits. A rerun that saved the latch nodes showed Q rising from 0 to 1.38 V
and QB falling to 0.11 V within one accepted step of 3.6 ns, with S, DONE
and ENB low and INB high, so Q rose with its pull-up held off by QB. The
set state can only be a second solution of the latch's discretised
equations over that step, which Newton's iteration reached while the
comparator was near its decision. The pivoting of KLU plays no part, and
no pivot setting helped. The table below gives each setting with the
number of first runs that met a jump.

.. list-table::
   :header-rows: 1

   * - Setting (Gear, KLU and 250 ns unless given)
     - trim, ss_cold
     - codes, ff_hot
     - model, tt
     - Other runs
   * - reltol=1e-4 (before)
     - 0 of 16
     - 1 of 4
     - 1 of 3
     -
   * - reltol=1e-4, sparse solver
     - 0 of 4
     - 1 of 4
     -
     -
   * - reltol=1e-4, pivrel=0.1
     - 0 of 4
     - 3 of 4
     -
     -
   * - reltol=1e-4, pivrel=0.01 or 1
     -
     -
     -
     - code-4 pair at ff_hot jumped
   * - reltol=1e-4, chgtol=1e-16
     -
     -
     -
     - code-4 pair at ff_hot passed
   * - reltol=1e-4, 100 ns
     - 0 of 4
     - 0 of 4
     - 0 of 3
     -
   * - reltol=1e-4, 50 ns
     -
     - 0 of 4
     -
     -
   * - reltol=5e-5 (chosen)
     - 0 of 8
     - 0 of 4
     - 0 of 3
     - 0 of 34 (below)

The other runs at ``reltol=5e-5`` were ``codes_all`` at tt (8 runs),
``codes`` at tt and ss_cold (8), ``trim`` at tt in two ``make pair`` runs
on clean clones (5), ``model`` at ss_cold (5) and ``model_mc`` over
samples 1 to 4 at tt (8), the last four on the committed decks of commits
f7132a6 and 6995b23. Under the old setting 2 of the 23 first runs met a
jump: the code-4 pair at ff_hot, whose repeat at 125 ns met another at
218.84 us, and the in-situ code-2 run of ``model`` at tt, at 159.08 us.
The repeats at 125 ns of the sparse solver and of ``pivrel=0.1`` jumped as
well.

The CPU time of each candidate is given below against the old setting in
the same batch, as the bench printed it, and as Newton iterations of the
code-4 pair at ff_hot, which do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Setting
     - trim at ss_cold, CPU minutes
     - Ratio
     - Newton iterations, code-4 pair
   * - reltol=1e-4 (before)
     - 5.7, 7.6 and 6.9
     - 1
     - 40,367
   * - reltol=1e-4, sparse solver
     - 6.7 (against 5.7)
     - 1.18
     - 40,350
   * - reltol=1e-4, pivrel=0.1
     - 5.7 (against 5.7)
     - 1.00
     -
   * - reltol=1e-4, 100 ns
     - 8.9 (against 7.6)
     - 1.17
     - 47,001
   * - reltol=1e-4, chgtol=1e-16
     -
     -
     - 78,649
   * - reltol=5e-5 (chosen)
     - 8.4 and 7.5 (against 7.6 and 6.9)
     - 1.10
     - 47,247

The pair decks therefore run with Gear, ``reltol=5e-5``, KLU and a 250 ns
step limit. The tighter tolerance shortens the steps only where the
comparator's gain is high, where every jump came, while a step limit costs
its steps everywhere. It was also the cheaper of the two settings without
a jump, and the repeats at 125 ns showed that a step limit near 100 ns has
little margin. On ``codes`` at ff_hot the 50 ns limit took 10.4 CPU
minutes against 8.1 for ``reltol=5e-5`` in the same batch. No figure of the three
benches moved by more than 0.0002 nC or one count of its last digit (trim
code 11 and error -2.241% at ss_cold, balance 0.0272 nC at ff_hot, model
agreement 0.426% at tt). A STEP with no comparator decision now fails its
run and bench with the time of the STEP, and no run is repeated.

``power_loss``, ``power_up`` and ``leakage`` simulate the analog top without
the logic and count no STEP. They take ``reltol=5e-5`` with Gear as well,
but keep the sparse solver, because KLU moved the VDD-late storage peak of
``power_up`` at tt from 60.9 to 115 nA while ``reltol=5e-5`` alone moved
it to 61.1 nA.

3. H-Bridge
===========

3.1 Pull-up far too strong
--------------------------

A single w=0.42 l=20 pull-up on a P gate drew about 3 uA while the shifter
held the gate low. It cannot be switched off by any bridge node, because a
phase and the fault it guards against look the same there. It is a chain of
series segments with their gates on VSS. The first cut used 80 segments
(17 to 33 nA), which released the P gate 38 to 50 us after VDD was lost and
cost a quarter of the whole-macro CPU time. The chain was cut to 20 segments:
about 150 nA flows from the storage during a phase, and the gate rises about
4 us after VDD is lost.

3.2 Supply current hidden by ringing
------------------------------------

With trapezoidal integration the bridge supply current rang by about 100 nA,
which hid the pull-up current. The bridge testbenches use Gear integration.

4. Mirror Chain
================

4.1 Replica sink wired wrong
----------------------------

The first replica drew about 6 pA and left the stage-2 gate at VDD, because
the gate and source pins of the series sink were swapped. The pin order was
corrected.

4.2 Gate kicked by the array drain
----------------------------------

With only the diode connection opened while EN is low, the array drain rose
to VDD and kicked the 3 pF stage-2 gate by about 42 mV at wake-up (26 mV at EN
fall). The 2 nA replica needs about 90 us to pull that back, so the wake-up
after interphase was 2.9 us. Switching the source alone was worse, because the
model gives a weak-inversion PMOS a large gate-source capacitance. Both the
source and the diode connection are now opened while EN is low, and the
replica is made twice as long as a unit, so it holds the gate about 40 mV low
and cancels the kick at EN rise.

4.3 Switches stuck at ss_cold
-----------------------------

PMOS-only switches did not conduct with the gate near 0.55 V at ss_cold, and
wake-up took about 200 us. They were replaced by transmission gates.

4.4 Output-gate pull-up overlap
-------------------------------

At EN fall the pull-up that parks the output gate overlapped its pass switch
and pulled the stage-2 gate up. The pull-up is now two PMOS in series, one on
EN and one on a delayed copy, so it cannot conduct while the pass switch does.

4.5 Ratio spread twice its budget
---------------------------------

Over 30 samples at tt the ratio spread was 5.0% a sigma (5.6% over the
review's 12 seeds). Run with the other stage made ideal, stage 1 gave 4.0%
and stage 2 3.8%. Stage 1 went to units of w=1 l=16, which run in moderate
inversion and gave 1.2%. Stage 2 runs near 0.7 nA a unit in weak inversion,
so its spread falls only with unit area while its gate slows in proportion.
Three times the area (387 array and 3 output units of w=2 l=5) gave 2.49%.
Unequal output and array units cut the spread at no speed cost but moved the
mean ratio by 6% and its temperature drift to -2.1%, and a series stack of
the same unit conducted 1.23 times one unit in the models, so neither was
kept.

4.6 Stage-2 gate drifting in HOLD
---------------------------------

EN_MON stays high for the two HOLD cycles after the bridge opens, so the
array diode lost its current and the stage-2 gate drifted about 170 mV up,
which the 2 nA replica could not restore within the interphase. A further
tail unit now senses the tail current against a 50 nA pull-up, and the chain
goes idle within about 0.2 us of the bridge opening, as it does when EN
falls. A 0.66 pF MIM, switched onto the gate as the chain goes idle,
cancels the kick the gate takes at the next wake. The monitor draws about
100 nA more while a phase runs.

4.7 Wake-up slowed by the drawn stage 2
---------------------------------------

The first drawing gave the stage-2 gate 1354 fF of wiring, mostly each
unit's gate contact pad and the m2 gate tracks over the well, and the wake
after a rest took 6.6 us in the block bench on the extraction against 3.0 us
on the schematic. Without the wiring capacitors it was 0.9 us, so the wiring
had upset the tuned hold and kick. Stage 2 was redrawn as rows of fingers
sharing diffusion under one gate bar (877 fF), and the kick capacitor was
retuned on the extraction (3 x 10.5 um). The whole-macro wake-up on the
extracted core is the figure the row judges.

4.8 Wake-up spread over mismatch
--------------------------------

On commit aa8b70c the wake-up bench read 7.32 to 16.49 us at ss_cold over 8
mismatch samples (nominal 9.32 us), 5.24 to 5.74 us at tt and 4.24 to
8.08 us at ff_hot, with the extracted core. The stage-2 gate was held by a
one-unit replica about 75 mV below its final value, and at wake the array
drain rose to VDD and kicked it back up. Both terms are tens of millivolts,
so their difference carried the replica's mismatch (about 2.6 mV a sigma)
and the shift of the final value with the stage-1 current (about 16 mV
between the corners). The gate reached the array through the diode switch
of about 1 MOhm, so the wake was a second-order response that overshot by
2 to 5 mV and then decayed with a time constant of about 1.85 us at
ss_cold. The 2% band is 0.466 mV of gate at 0 C, so a 5 us wake-up allowed
only about 7 mV of start error. The two phases also started from different
states, the cathodic phase from the held gate and the anodic one from the
end of the cathodic phase. At 10 kOhm and code 7 the extracted core held
the gate 72.1 mV above its final value before the cathodic phase and
38.8 mV before the anodic one, a difference of 28.1 mV (tt, one-off run in
``build/explore/base_tt10k``).

4.9 Start state from the array's keep current
---------------------------------------------

The replica, its 25-unit sink, the source switch and the kick capacitor
were removed, and the array source sits on VDD. While the chain is idle a
sink of w=1 l=8 on IBIAS draws about 31 nA from the array drain, so the
whole array stays diode-connected at that current, and both phases start
from the array's own gate voltage at 31 nA. The start error is then the
array's own slope between 31 nA and the stage-1 current, about 77 mV at
ss_cold and 97 mV at tt and ff_hot, and the array's threshold mismatch does
not enter it. The keep state is restored within the HOLD cycles and the
interphase after a phase, and it is also the state the chain settles to
after RST_N, a long rest or, given time, power-up (4.13), which the bench's
phase from rest starts from. The two phases' held levels differ by less than 0.5 mV at the
bench's tail current and at 10 kOhm (below).

The large start error is removed by a boost at the start of each phase.
For about 2.3 us after ACT rises the diode switch is open and a follower
amplifier (low-threshold PMOS pair, 15 to 25 uA of tail) drives the gate to
the drain voltage, with 3 pF of MIM on the drain for stability. The array
then settles as a boosted loop within a few tenths of a millivolt. The end
of the boost is timed by the keep current discharging about 80 fF on NA. At
the end the amplifier and capacitor switches open first, and the diode
switch closes two slow inverters later, so the charge released by the
amplifier stays off the gate. For the rest of the phase the keep current
goes to a PMOS diode, so the sink never leaves saturation and IBIAS is not
kicked when the current is steered.

The table below gives the wake-up on the extracted core at nominal devices
(runs ``build/run_wake20_ss``, ``build/run_wake_tt_final`` and
``build/run_wake20_ff``, on commit 1359790). The start error and held level
are taken 0.1 us before each phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start error, rest / interphase, mV
     - Held difference, mV
     - Gate settled, rest / interphase, us
     - Comparator bias settled, rest / interphase, us
     - Wake-up, us
   * - ss_cold
     - 77.4 / 76.5
     - -0.31
     - 3.94 / 4.00
     - 4.05 / 4.15
     - 4.15
   * - tt
     - 92.0 / 91.4
     - -0.29
     - 5.35 / 5.45
     - 4.03 / 4.07
     - 5.45
   * - ff_hot
     - 97.7 / 97.3
     - -0.12
     - 3.92 / 3.89
     - 4.43 / 4.40
     - 4.43

Over 20 mismatch samples on the extracted core the figures were as below
(same runs). At ss_cold one sample missed the 5 us row (sample 12, 5.15 us)
and sample 15 read 4.97 us. The three slowest samples (12, 15 and 16) have
the smallest start errors and are limited by the gate in the phase from
rest, which points at the handover at the end of the boost rather than at
the start state.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, us
     - Sigma, us
     - Samples above 5 us
     - Start error from rest, mV
     - Held difference, mV
   * - ss_cold
     - 4.00 to 5.15
     - 0.32
     - 1 of 20
     - 71.1 to 83.3 (sigma 2.67)
     - -0.46 to -0.21
   * - tt
     - 4.88 to 5.75
     - 0.23
     - no row
     - 86.3 to 97.6 (sigma 2.49)
     - -0.42 to -0.23
   * - ff_hot
     - 4.15 to 4.84
     - 0.15
     - 0 of 20
     - 92.9 to 102.7 (sigma 2.18)
     - -0.21 to -0.08

The same rows on the merged design (commit 0b2924c, with the pair
tolerance of 2.9, the trim switches of 7.4 and the comparator dummies of
5.11) held every sample, at 4.00 to 4.52 us (sigma 0.15 us) at ss_cold and
4.19 to 4.70 us (sigma 0.14 us) at ff_hot, with start errors from rest of
73.9 to 83.8 and 95.2 to 103.6 mV and held differences of -0.42 to -0.23
and -0.32 to -0.08 mV (``signoff sim signoff/stimulator.toml wakeup
--samples 20``, 2026-12-21 from 17:55 at ss_cold and 18:00 at ff_hot). These
are other chips than those above, because the comparator's dummies changed
the order of the mismatch draws, so the miss of sample 12 was not repeated
on the same chip. The margin at ss_cold is small, 0.48 us on this draw,
and on the earlier draw the two timer variants below each put 3 of 20
samples over 5 us.

At 10 kOhm and code 7 the gate was held 201.4 mV above its final value
before the cathodic phase and 197.5 mV before the anodic one, a difference
of 0.38 mV against 28.1 mV before (tt, one-off run in
``build/explore/wake10k_final``). At that current the gate settled after
13.7 us in both phases against 17.3 us before, and the comparator bias
after 13.1 and 13.7 us in both designs, so the comparator needs as long
there. The gate settles slowest at tt (5.35 us from rest at nominal
devices), which was not studied further.

The supply row at tt rose from 137.5 to 177.7 nA, most of it the 31 nA
keep current, which flows at all times (run ``build/run_supply_tt``, analog
100.7 nA, idle 82.9 nA, logic 27.0 nA). The mirror's block bench gave a ratio of 16,499 at tt, 16,596 at
ss_cold and 16,431 at ff_hot (runs ``build/run_mc_tt``, ``build/run_mc_ss``
and ``build/run_mc_ff``, schematic) and a spread of 2.48% over 30 samples
at tt (run ``build/run_mm30_tt``).

At tt the code-7 charge at code 16 rose from 16.25 to 16.58 nC, the trim
search chose code 15 (margin 15 codes) with an error of 0.38%, and the
balance moved from 0.0038 to 0.017 nC (runs ``build/run_codes_tt`` and
``build/run_trim_tt``, extracted core). At ss_cold the code-7 charge at
code 16 rose from 18.84 to 19.17 nC, and the search kept code 11 (margin
11 codes) with an error of -0.15% against -2.24% (run
``build/run_trim_ss``). The mirror output now starts below its final
current, where the old start state put it above, which matches the sign of
the charge change. The size of the change was not analysed.

The wake-up bench stops once the anodic phase's final-value window is over
(290 us). One run took 0.6 CPU minutes at ss_cold and 0.9 at ff_hot, and
the two 20-sample rows took 13.6 and 22.7 CPU minutes including the
nominal run and the repeats after solver jumps of the one-shot latch (2.8).

4.10 Boost timing traps
-----------------------

The wake-up depends on the end of the boost to within a few tenths of a
microsecond, because the handover leaves 0.2 to 0.8 mV on the gate against
a band of 0.466 mV at ss_cold. In a trial with the boost held on for the
whole phase the gate settled within 3.0 to 3.7 us, so the handover is the
limit. The following versions of the timer were tried and dropped.

- A timer current copied from IBIAS with its own diode kicked IBIAS by
  about 4 mV at each switch, and the comparator bias settled 2 us later.
  The keep sink itself is now steered, and stays in saturation.
- IBIAS routed beside ACTB and AX coupled 10 and 5.6 fF to them. IBIAS now
  runs between empty tracks, and couples about 1 fF to NA.
- NA drawn next to ADX had 27 fF to it, and the Miller feedback of the
  first inverter slowed and moved the timer. NA has an empty track on each
  side in every channel.
- At ff_hot NA floated after the boost, crept back over the inverter
  threshold on leakage and fired a second boost 14 us later. NA is now
  latched low from AD until ACT falls.
- A timer on a copy of the stage-1 current (commit fd8cfa3) made the
  window 3.7 us at ss_cold and read 4.31 to 5.64 us over 20 samples at
  ss_cold (3 above 5 us). It was reverted.
- A longer timer capacitor (w=2 l=2.25, about 2.5 us of boost) read 4.01
  to 6.11 us over 20 samples at ss_cold (3 above 5 us). It was reverted.

4.11 Stage-2 output island and V_m route
----------------------------------------

The output island had three fingers, two of them at an end of the
diffusion, against 9% of the array's fingers. It now has five fingers with
a dummy on PARK at each end (VDD on both sides of one, OUT on both sides of
the other), so every output finger has a gate on each side as in the array.

V_m ran 62 um on met4 along the stage-2 centre row over the source and
drain tracks, with 5.67 fF to mirror nets and 1.96 fF to the comparator
TAIL. It now drops from the output drain across the lower rows into the
gap above stage 1, runs below the array and rises beside it, 1.5 um clear,
to the VM port, which stays at the right edge at the centre-row height.
On the extraction it carries 4.62 fF to mirror nets (DRAIN 2.15, GATE 1.25,
PARK 1.22 fF). The 1.96 fF to the comparator TAIL is on the top cell's
route and did not change.

The MIM plates of the compensation capacitor have no nwell, diffusion,
tap, poly, li1 or met1 under them (capm.10), and the low-threshold
switches and amplifier pair sit in one implant box for each contiguous run
of low-threshold devices.

4.12 In-situ ratio spread at its budget
---------------------------------------

The mirror ratio read in situ by ``model_mc`` on the extracted core over 20
samples at tt has been 2.30% sigma/mean on commit c50a35e, 2.67% on the
stage-2 design of 4.9 (run ``build/run_model_mc_tt`` of the work tree of
commit 1359790, 19 samples), 2.44% on commit 0b2924c (sign-off run of
2026-12-21 from 18:06) and 3.99% on commit 56843f7 (clean-clone ``make
test`` of 2026-12-21 from 19:37), against the 3% of
``mirror_ratio_spread_insitu``. The last two are the same circuit. The
antenna tie-downs of 7.6 took six devices out of the netlist, so the seeds
draw other chips. On that draw the samples spread from 15,367 to 17,860
with no single outlier, and the spread of the code-7 charge before trim
rose with it, from 2.20% to 3.91% between the two runs. The mirror's own bench reads 2.48% over
30 samples on the schematic. The output island of three w=2 l=5 units in
weak inversion is expected to take most of it. Note that ``model_mc`` reads
the ratio as tail charge over output charge while V_m of the first step of a
phase rises from 0.05 to 0.30 V, from about 11 us into the phase at 30 uA,
where the gate's slow tail after the boost (design notes 4.9) has not fully
settled, while the block bench reads it in steady state. Whether that tail
adds to the spread was not checked. The row stands in the
pending list, and a larger output island and array, or a stage-2 current
further from weak inversion, is not attempted yet.

4.13 First phase after a fast power-up
--------------------------------------

The stage-2 gate (about 11 pF) follows VDD up during a fast supply ramp,
and only the keep current of 4.9 pulls it down to its keep level, at about
2.7 mV/us. After a 5 us ramp at ss_cold it stood 415 mV above the keep
level 10 us after VDD reached 1.45 V, and it reached the keep level about
160 us after (``first_pair`` with START at 300 us, gate probed, one-off
run of 2026-12-22). A phase started before then begins far beyond the 77 to
98 mV that the 2.3 us boost is sized for, settles on the array's own for up
to about 20 us, and under-reads the first steps, so the cathodic phase runs
long. The anodic phase starts from the keep level, so the excess appears as
imbalance. With START in the first REST cycle after RST_N, run R of the
datasheet read 0.295 nC and 22.2 us at ss_cold and 10.05 us at tt. No
circuit was changed. The datasheet requires the first START at least 250 us
after VDD reaches 1.45 V, and ``first_pair`` runs the pair at that wait at
every corner. A wait of 100 us left 121 mV of start error and 8.8 us of
wake-up at ss_cold (one-off run), too little margin to the 10 us.

5. Comparator and One-Shot
==========================

5.1 Comparator delay of 1.3 us
------------------------------

The long current mirror and a large gain-stage device put about 170 fF on the
OTA output, which must rise about 0.5 V before each decision. The mirror and
gain device were reduced to w=0.42 l=0.5 and the tail raised to 400 nA, which
gives 0.24 us at 2.5 mV/us.

5.2 Comparator tripped below V_REF
----------------------------------

After the tail was raised, the 200 nA gain-stage load no longer matched the
gain device, and the systematic offset went negative. The load was raised to
400 nA. The gain stage draws it only during a decision.

5.3 Tail headroom at ss_cold
----------------------------

With the input pair's well on VDD, the body effect pushed the source-gate
voltage near 1 V at 0.34 V common mode and 1.45 V supply. The pair's well is
tied to the tail node, which leaves about 0.53 V across the tail.

5.4 One-shot latch held half set at ff_hot
------------------------------------------

At 10 mV/us the pulse latch sat at its metastable point for about 0.5 us and
drew 8 uA, because RESET removes the comparator output that sets it and that
loop settled at the trip point. RESET, STEP and the timer now take a copy of
the latch output delayed by 10 to 20 ns.

5.5 Leakage while disabled at ff_hot
------------------------------------

With l=0.15 logic the comparator drew 11.5 nA and the one-shot 25.5 nA while
EN was low at ff_hot. All logic and enable switches of both blocks use
l=0.5, which gives 0.03 and 0.05 nA.

5.6 Monitor node kicked at EN rise
----------------------------------

As the comparator tail starts, the input pair kicks V_m by about 14 mV, about
4% of the first step. The one-shot holds RESET for about 1 us after EN rises,
after the bias has settled at every corner.

5.7 Offset five times its budget
--------------------------------

The w=0.42 l=0.5 load pair and a 5 um^2 input pair gave 23.3 mV a sigma over
30 samples at tt. The pair is now four w=8 l=1 units a side and the loads two
w=0.5 l=16 units a side in moderate inversion, which gave 1.59 mV. The larger
pair slowed the decision to 1.18 us at tt, so the tail went from 400 to
600 nA (0.81 us).

5.8 Start-up kick fired a STEP
------------------------------

With the larger pair, the tail's rise after enable kicked V_m by 61 mV once
the 0.82 us start-up hold ended, and the tail's starting level depended on
how long the comparator had been off. TAIL is now clamped to VSS while
disabled, the one-shot's hold capacitor grew to 7 x 7 um (1.7 to 2.2 us)
and its input is gated by the delayed enable. The kick is under 1 mV on the
schematic. On the extraction at ff_hot it reads 3 mV, through the EN to
IBIAS coupling and the bias net's wiring.

5.9 Comparator slowed by its wiring
-----------------------------------

The first drawing took every inner net to a spine at the module's edge, so X
carried 21 fF, D 33 fF and Y 16 fF, and the delay on the extraction was
1.48 us at tt against 0.81 us on the schematic. The redrawn module puts the
loads under the pair drains of their own net, shares the pair's drains and
moves the gain device between the X loads: 0.88 us at tt and 0.97 us at
ss_cold on the extraction.

5.10 Pair in triode after each reset at 70 C
--------------------------------------------

The error model's records showed the code-7 charge rising 3.4 to 5.6% from
27 C to 70 C (12.5). On the extracted core at tt, a code-1 cathodic phase
took 1.156 nC at trim code 0 and 3.469 nC at code 31 at 27 C, and 1.283 and
3.588 nC at 70 C, so each ramp gained the same 0.12 nC whatever the node
capacitance. With V_m just reset, the loads held D at 845 mV while the
pair's source sat only about 30 mV above it at 70 C (62 mV at 27 C), which
left the input device in triode. Its gate charge then loaded V_m until the
tail rose clear of D, so V_m climbed at 4.7 mV/us for the first 12 us of
each ramp against 5.8 mV/us later on. With loads of w=1 l=8 (four times
the W/L at the same gate area) set into the extracted netlist, D sat at
688 mV at 27 C and 672 mV at 70 C, the source stood 150 mV above it at
70 C, and the same phases moved by 0.8% and 0.07% from 27 C to 70 C. Loads
of w=2 l=16 also removed the drift, but their gate area slowed D at enable so far that X rose and fired
a STEP at 27 C. The drawn gain device moved 0.25 um further from the loads
to keep the select spacing. The offset on the schematic reads 1.76 mV a
sigma over 30 samples at tt (1.59 mV before), and the delay at ss_cold
0.99 us.

5.11 Pair diffusion ended on INP fingers
----------------------------------------

Both end fingers of the pair's shared diffusion were INP fingers, so their
drains held 2.56 um^2 against 1.36 um^2 for every inner finger. The
extraction has no diffusion-end terms, so no simulation would show what such
ends cost in offset. A dummy gate now ends the diffusion on each side. It
shares the end finger's drain D, its outer terminal is TAIL, and its gate
is on VDD through an m2 track over the pair, which holds it off. Every pair
finger now extracts with 1.36 um^2 on each terminal, and the dummies stand
in the schematic (``XMdum``) for LVS. On the schematic the offset read 1.68
mV a sigma over 30 samples at tt, and the delay 0.94 us at tt, 1.00 us at
ss_cold and 0.88 us at ff_hot (0.93, 0.99 and 0.86 us before), because D
now carries the dummies' junction and overlap. With the pair moved by the
dummies' width, V_m couples 1.72 fF to the comparator's TAIL on the full
extraction (1.97 fF before), which the ``core_step`` bench prints with its
5.67 fF to the mirror nets.

6. Testbenches
==============

6.1 Nanoampere readings through a resistor
------------------------------------------

Reading the 2 nA mirror output through 1 kOhm gave numerical noise of several
nA, which inflated the wake-up time. The block bench holds OUT with a source
directly, and the macro benches read the output device current.

6.2 Comparator output as a runt
-------------------------------

Inside the closed loop the comparator output is a runt of a few ns that never
reaches VDD/2, because the reset removes its input at once. The block bench
reads the delay from a second comparator without the reset, and limits the
time step to 20 ns so the runt is not stepped over.

6.3 Reset residual read from a false start
------------------------------------------

The reset-switch bench started from an ``.ic`` that stands for a first reset
after a long hold at 0.36 V. It drove the off bits' bottom plates below
ground, and their recovery crept V_m up to 16.8 mV. The bench now holds the
array in reset, charges it to 0.4 to 0.5 V, lets it float and resets it with
a 0.3 us pulse: the residual is -0.7 to -1.3 mV.

6.4 Double STEP stepped over at ff_hot
--------------------------------------

At 10 mV/us and ff_hot, with steps of up to 20 ns and the default
truncation tolerance, the step-loop bench saw a second STEP after one
crossing. With 2 ns steps, or with ``trtol=1``, the same one-shot gave one
STEP per crossing, so the deck uses ``trtol=1`` and fails on a second STEP.

6.5 Wake-up read through trapezoidal ringing
--------------------------------------------

With trapezoidal integration the mirror bench's 2 nA output carried 35 nA of
point-to-point ringing, and every wake-up read 199 us. The bench uses Gear.

6.6 Re-arm read from the next cycle
-----------------------------------

At the slow ramp the one-shot's DONE output is a runt, so the step-loop
bench's first measure of the re-arm found the next cycle and read a loop of
133 us. The re-arm is now read from the timer node rising again.

6.7 Power-up run started from a set shifter
-------------------------------------------

In the first sign-off with the w=1 l=8 comparator loads, the VDD-late case
of ``power_up`` read a storage peak of 17.4 uA at ff_hot against 1.3 nA
before. Nothing in the bridge or shifters had changed. With the storage at
4.5 V and VDD at 0 V, each shifter's latch has two operating points, and the
solver now started both N shifters set (gates at 3.35 V). As VDD rose
through 1 V, each input overrode its latch through the load device, about
2 us at up to 17 uA, and no leg conducted. The deck now gives the operating
point a node set at the reset state, which the cold start (storage first,
VDD after it) reaches on its own. Both N switches are on in REST and one is
on in a phase, so a loss of VDD leaves those N shifters set, and the same
peak is met when VDD returns. That case has no row yet.

6.8 Plot read the abandoned run
-------------------------------

The first plots of the sign-off with the new comparator loads stopped,
because the code-2 pair at tt held two raw files, the run that met a
solver jump of the one-shot latch and its repeat at 125 ns (2.8). The plot
script then read the repeat at the shortest step, which was the run the
bench measured. Since no run is repeated (2.9), it reads the one run of
each code and fails on a folder that still holds a repeat, or when the
pairs of a code sit at two trim codes.

6.9 Comparator delay read through the offset
--------------------------------------------

The ``step_loop`` bench reads the comparator delay from V_m crossing V_REF,
so each sample's offset adds its own time at the ramp, 0.4 us a millivolt
at 2.5 mV/us. Over samples 1 to 8 on the schematic (run of 2026-12-21 at
12:22) the delay read 0.18 to 2.96 us at ss_cold and 0.16 to 3.01 us at
ff_hot against the 1.5 us of ``comparator_delay``, which the row judges at
nominal devices only. The loop stayed within 0.85 to 2.26 us and the pulse
within 0.38 to 0.59 us. Seeds 1 to 8 on the comparator before 5.11 (run at
12:41, other chips because the dummies change the order of the draws) read
0.46 to 2.40 us at ss_cold, and in sample 2 the open-loop comparator did
not switch within the bench's ramp. The trim takes up the offset. A delay
free of it would be read from the comparator's own trip level, which the
bench does not do yet.

6.10 In-situ ratio read from a dummy finger
-------------------------------------------

After the stage-2 source moved onto VDD (4.9), the in-situ characterisation
of ``model_mc`` read a ratio of about 1e34 and a trim code of 1. The
reduction of the extraction orders drain and source by net name, so the
three output units were listed from VDD to vm, and the search for units
with vm on the drain found only the dummy finger with vm on both sides.
Units are now found with vm on either terminal, each current is signed to
match, and dummies are left out.

7. Trim Array
=============

7.1 Trim reach short of 40 percent
----------------------------------

With 10 fF units the node at code 31 was only 38.5% above code 16 at tt and
36.5% at ff_hot, where the MIM is low and the fixed device and wire
capacitance weighs more. The unit was enlarged, so the array reaches past
40% both ways at every corner.

7.2 Floating bottom plates on the extraction
--------------------------------------------

The first drawing joined each bit's spread units by m2 and m3 tracks to
one switch per bit at the array edge. An off bit's bottom plate floats, so
that wiring (8.5 to 60 fF per bit) sat in series with the bit on V_m. On the
extracted array the step from code 7 to 8 was 28.9 fF against 12.5 fF, and
the reach above code 16 fell to 31%. Every unit now has its own switch under
its plate, and the gate tracks run between the rows, so each floating node
carries about 1 fF and the steps stay within 8% of their mean. The unit grew
to 2.5 um and the fixed plate shrank to whole units.

7.3 Trim search off centre on the extraction
--------------------------------------------

With ten fixed units the code-7 charge at code 16 on the extracted core was
18.0, 21.0 and 15.4 nC at tt, ss_cold and ff_hot, so the search would land
near codes 12, 8 and 17, eight codes from the bottom at ss_cold. Seven fixed
units gave 16.4, 19.1 and 14.0 nC, and the search chose codes 15, 11 and 21,
at least 10 codes from either end.

7.4 Switches and rails under the plates
---------------------------------------

The kit's rule capm.10 allows no edge of nwell, diff, tap, poly, li1 or met1
under a MIM plate. Each unit's switch of 7.2 stood under its tab with its
gate and source under the plate, and the substrate rail of every row ran
across the plates, so ``layout/check_capm.py`` found 1,646 edges on the
built core (diff 162, tap 162, poly 243, li1 486, met1 593). The sign-off's
DRC decks do not code the rule. Each switch now stands in the column gap
beside its own tab, with its drain towards the plate and its gate contacted
above the channel, and the rail and the gate tracks run in the gap below
the row. The floating node keeps the drain, via stack and tab of 7.2. An AC
run of Magic's full extraction at tt with EN and RESET low (by hand outside
the benches, 2026-12-21 at 12:00) gave steps of 12.60 to 14.08 fF between
adjacent codes against 12.56 to 14.15 fF before the move, and the node at
code 16 grew by 0.3 fF. The check finds no edge now, and the planted
patch that puts each drain back on the right of its gate finds 1,863. With
this move and the comparator dummies of 5.11, the ``core_step`` bench on the
full extraction read +0.73, +17.28 and -13.00% at tt, ss_cold and ff_hot
(+0.6, +17.0 and -13.3% before). The whole-macro ``trim`` bench at tt (run
of 2026-12-21 at 12:08) measured 16.27 nC at code 16 against 16.25 nC
before, and chose code 15 at -1.60% with a margin of 15 codes, where it had
chosen code 16 at +1.58%, because 16 nC lies within 0.01 nC of the middle
between the two codes.

7.5 Antenna ratios of the trim and reset gates
----------------------------------------------

Magic's ``antennacheck`` on the built core found six gates over the kit's
ratio of 400, all of them minimum switches of 0.063 um^2: the reset gate at
1,131 on m3, whose RESET wire runs 41 um down the array's edge, TRIM0 at 617
on m3 and 408 on m2, TRIM1 at 446 on m3, and two tracks with a single gate
at 435 and 417 on m2. Any track with one gate on it lies near the limit, so
every gate track now ends in an antenna diode (``diode_pw2nd_05v5``,
0.45 um square) just left of its bit's bus, and the reset gate has one below
its contact. The diodes are in the schematics of the array and the reset
switch, and ``layout/reduce_extraction.py`` merges them as it merges the
other units. ``layout/check_antenna.py`` reports no gate over the ratio now.
The first drawing of the diodes failed nsdm.1 in eight places, because the
diodes of a row stand 0.8 um apart, so each row now shares one nsdm strip.
The diodes were later drawn without their marker (7.6).

7.6 Power-loss deck stalled on the antenna diodes
-------------------------------------------------

After the diodes of 7.5 the ``power_loss`` deck no longer finished. On
commit 0b2924c it stopped with "Timestep too small" at 150.94 us at tt and
ss_cold, and at ff_hot ran into the sign-off's 30-minute limit, where it had
taken about 0.4 CPU minutes a corner before (sign-off run of 2026-12-21 from
18:06). The deck alone at tt, run with ``signoff sim`` in separate folders,
finished in 25 s on commit aa8b70c, ran more than 3 minutes on commit
4b4be22 (the diodes, before the new stage-2 gate) and more than 30 minutes
on commit 0b2924c at the old tolerance of reltol=1e-4. On commit 4b4be22,
taking the TRIM diodes out of the run's netlist by hand brought it back to
18 s, while taking out the RESET diode alone did not.

When VDD falls, the low TRIM tracks couple below VSS, TRIM3 to -0.16 V,
and then creep back. Once a track reached -0.1 V it stayed there, the
diode's current changed sign between time points at a constant 0.1 V, and
the steps fell to 20 to 70 ps. The kit's model of ``diode_pw2nd_05v5`` has
php = 0.2, so 0.1 V forward is the point fc times php where ngspice 45
changes the sidewall's depletion charge to its linear extension. Neither
trapezoidal integration, trtol=40, abstol=1e-11, chgtol=1e-13 or 1e-12 nor
maxord=2 finished within 4 minutes on the netlist of commit 0b2924c. With
each diode replaced in that netlist by a grounded-gate nfet_01v8, whose
junctions are BSIM4's, the deck finished.

Magic's antenna check counts every diffusion outside a transistor as a
tie-down, so the diodes are now drawn as the same 0.45 um n+ squares
without the diode marker. They extract as wiring, leave the schematics, and
the check still reports no gate over the ratio. DRC and LVS stay clean in
``signoff/monitor_core.toml``, and the deck read 0.097, 0.058 and 0.127 nC
at tt, ss_cold and ff_hot in about 30 s a corner (``signoff sim`` in a work
tree of commit 0b2924c with the change, 2026-12-21 at about 19:28). The junctions are no longer simulated. Each is 0.2 fF and
a few fA of leakage on a track that a logic buffer drives.

8. Phase Logic
==============

8.1 Step watchdog dead in the co-simulated macro
------------------------------------------------

RST_N is low from time zero in the co-simulation, as at power-up, so no
falling edge reset the registers. ``step_toggle`` started unknown and stayed
so through its own inversion, and the watchdog never fired: with a 1 GOhm
electrode the cathodic phase ran to the end of the run with no FAULT. A
two-register synchronizer now drives an internal reset that the first clock
edge asserts while RST_N is low, and every register, the step counter's
clear included, is reset from it. In an Icarus run with RST_N low from time
zero and no STEP, FAULT rose after 300 us of cathodic drive with no anodic
phase, and the ``open_electrode`` bench shows the same on the macro.

8.2 Time-out counted from the synchronised STEP
-----------------------------------------------

The FSM sees a STEP through the two-register synchronizer, two clock edges
after the pin. A STEP seen on the 45th cycle of a cathodic phase (the 90th
of an anodic one) is counted and the phase goes on, and one seen an edge
later finds the phase already ended with FAULT set. At the STEP pin a step
must therefore arrive within about 43 cycles (287 us), which still leaves
more than twice the slowest legal step of 130 us. The ``logic`` bench checks
both sides of that edge.

8.3 Reset release takes three clock edges
-----------------------------------------

The reset synchronizer of 8.1 releases the internal reset on the second
clock edge after RST_N rises, so REST follows on the third edge, 13 to 20
us after release, where the plan had one clock. All four switches are off
until then. The ``logic`` bench checks exactly three edges.

8.4 Derate lost between the flow's steps
----------------------------------------

The SDC that the stock flow writes for its later steps drops
``set_timing_derate``, so the flow's own repair ran without the 5% derate.
``flow/run.py`` reads the source SDC again for the final timing, one Liberty
corner a session. Without the derate the fast corner's hold slack read
0.291 ns, with it 0.275 ns.

8.5 Unknown test in Icarus
--------------------------

``$isunknown`` on a concatenation of nets gave wrong answers in Icarus 13, so
the logic benches test each output bit with a reduction XOR.

9. Supply and Bias
==================

9.1 Bias input not counted
--------------------------

The benches sourced 200 nA into the bias diode from ground at all times, and
the supply figure counted VDD alone. In the mote the bias source draws from
the core supply. The bias input is now 50 nA into one w=1 l=4 diode, so
every w=1 l=4 copy in the blocks carries 50 nA, and the benches draw it from
VDD, so it is inside ``core_na`` and printed apart as ``bias_na``.

10. Sign-off Time
=================

10.1 Extracted core four times slower
-------------------------------------

Magic's extraction of the core holds about 930 devices, because every unit
of every array and every dummy is a device of its own. A code-1 pair on it
did not finish within 10 minutes on a loaded machine, where the schematic
took about a minute. The benches now simulate the extraction with its
parallel units merged into one instance with m=N and its shorted dummies
dropped (146 devices, every wire capacitor kept), which ``signoff`` compares
with the schematic before use. A code-1 pair took about 100 s of CPU, of
which 85 s was device evaluation. KLU gave the same charges to five digits
in slightly less time and is used.

10.2 Benches timed out under their own parallel pairs
-----------------------------------------------------

In the first whole run on the extraction, 8 benches at a time each ran
their pairs side by side, 20 ngspice processes on 8 cores, and ``codes``,
``trim`` and ``supply`` ran past their time limits. The trim search now
runs the held pair only for the code that the mid-code charge predicts
(two serial stages, or three when the prediction is one code off), and the
time limits were raised. The next whole run took 22.8 minutes and 164 CPU
minutes, and ``.ci/run`` on a clean clone, with both configurations side by
side, 19.0 minutes and 138 CPU minutes.

10.3 Merged units drew the mismatch of one
------------------------------------------

The first in-situ mismatch run of the error model read the mirror ratio
spread at 4.8% a sigma and the comparator offset at 2.9 mV over 20 samples
at tt, against 2.49% and 1.59 mV on the block schematics. The reduced
extraction wrote each merged group as ``m=N`` alone, so the 129-unit tail
diode and the 351-unit stage-2 array each drew the mismatch of a single unit.
Merged groups are now written ``m=N mult=N``, as the schematics are, which
divides the draw by the square root of N. Nominal runs are unchanged (a
code-1 pair gave the same charges to five digits).

10.4 Runs past the phase they measure
-------------------------------------

The trim search read only the cathodic phase but ran on through HOLD and the
interphase until P1 rose. Search runs now stop once EN_MON falls after the
cathodic phase. At tt, where the production conditions are the corner's own,
the held pair's cathodic phase stands for the search run of its code. The
trim bench at tt took 7.0 CPU minutes in two runs against 11.8 in three, with
the same code and error.

10.5 Clock receiver switching at every edge
-------------------------------------------

A code-2 pair at tt took 147 s of CPU alone, in 15,320 time points, and
nearly half of them fell in the 20 ns after each clock edge, where the kit
buffer that received the clock switched. Feeding the controller's inputs
(clock, reset, start, enable, code and trim bits) straight to the logic's
bridge cut the same pair to 56 s and 9,132 points, with the charges of both
phases equal to five digits and every STEP within 1 ns. These inputs touch
no analog block. STEP still loads a kit buffer and every output is still
driven by one. A looser solver was tried first and dropped. With Gear at
``reltol=1e-3`` the logic never started in any pair at ss_cold, and with
trapezoidal integration at ``reltol=1e-3`` a code-1 pair at ss_cold ran
for over nine minutes before it was stopped. The ``codes`` bench at
ss_cold then took 5.8 CPU minutes alone and gave a balance of 0.0104 nC
against 0.0105 nC in the last sign-off.

10.6 Tolerance of 2.9 in the sign-off time
------------------------------------------

The tolerance of 2.9 costs 1.10 to 1.17 times the CPU time of a first run,
and ends the repeats. This is an estimate, because no whole sign-off was
run with it. In the README's table of CPU per bench (the run of 07:02 on
commit d43a2a9, 136 CPU minutes), the benches built on pair runs took 113.7
minutes, repeats included. About a fifth of those runs were repeated,
nearly all at 125 ns, which cost 1.24 times the first run in the code-4
pair at ff_hot, so the first runs took about 91 minutes. At the new
tolerance they take 100 to 107 minutes, 7 to 14 fewer than before. The
same simulations took 191 CPU minutes on a slower machine, where the
saving scales to 10 to 19 minutes. The following table gives the whole
run in CPU minutes, also with the 40 wake-up pairs that the rows over
mismatch add, taken at 20 to 30 CPU minutes at the old tolerance and
scaled by the same 1.4 on the slower machine.

.. list-table::
   :header-rows: 1

   * - Run of the README
     - Before
     - At the tolerance of 2.9
     - With 40 wake-up pairs
   * - 19.7 minutes on 8 cores
     - 136
     - 122 to 129
     - 145 to 164
   * - 27.8 minutes on 8 cores
     - 191
     - 172 to 181
     - 203 to 230

Every case stays under the 240 CPU minutes of 30 minutes on 8 cores. At
tt, where the search runs are held pairs, the mid-code run is now a whole
pair, so a search that ends on mid-code needs two serial stages instead of
three. ``make pair`` on a clean clone of commit 6995b23 took 5 min 57 s
(5.5 CPU minutes in two runs) against 8 min 20 s (7.8 CPU minutes in three
runs) on commit f7132a6, with the same code 16 and error (+1.578% and
+1.555% in the two phases).

10.7 Wake-up rows over mismatch in the sign-off time
----------------------------------------------------

``make test`` on a clean clone of commit 56843f7 with an empty HOME took
33.7 minutes on 8 cores and 222 CPU minutes (2026-12-21 from 19:37), against
the aim of 30 minutes. The sign-off's spec check took 29.0 minutes and its
planted faults a further 3.0 minutes after it, and the unit tests, layout
rules and build the rest. The 43 runs of the wake-up bench (the three
nominal corners and the two 20-sample rows) took 45.7 CPU minutes, 19.3 at
ss_cold and 25.2 at ff_hot for the rows over mismatch. The other command
benches took as the README gives. The first sign-off of the merged design
(commit 0b2924c, from 18:06) started every pair of a bench at once, ran at
a load of about 20 on 8 cores, and a wake-up run took 1.0 CPU minutes at
ss_cold there against 0.6 in a run of the bench alone, so ``make test`` now
runs at most two pairs of a bench at once (``PAIR_JOBS=2``). That run also
took 60 minutes, because the power-loss deck stalled (7.6). No bench was
moved out of the sign-off. The clean-clone CI run (``.ci/run``) of commit
3f76f63, from 20:17 the same evening, ran the same simulations with the same
figures in 28.8 minutes and 189 CPU minutes, the wake-up rows over mismatch
taking 32.7 of them. The same work thus took 15% less CPU in the later run,
as the machine's speed alone has moved a run before (10.6), so the aim is
met with under 4% to spare on one run and missed on the other, and the time
stands in the pending list. The CI run of commit 451e099 (2026-12-22 from
05:12), which added the ``first_pair`` bench (7.0 CPU minutes), took 23.2
minutes and 151 CPU minutes with every other figure unchanged, the wake-up
rows over mismatch taking 26.3. The same work has thus taken 144 to 222
CPU minutes on this machine, and the row stays open until the time holds
with margin on a slow run.

11. Corner Crossings
====================

The specification's ranges also allow corners that the lock does not hold.
``make crossings`` ran each block's shortest bench on the schematics and one
code-7 pair of the whole circuit on the extracted core at trim code 16, at
the five crossings below (run of 2026-12-20, 22:59, 36 CPU minutes). No
figure missed a row of ``signoff/stimulator.toml``, and every pair delivered
seven counted steps in both phases. The trim search and the wake-up bench
were not run at the crossings. The code-7 charge at code 16 ranges from
13.8 to 19.8 nC. With the charge slope of the searches at the lock's
corners (about 3% a code) that puts the code about 9 or more codes from
either end, an estimate and not a search.

The table below gives the crossings and the main figures, all at the
crossing's own process, supplies, temperature and passives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, VSTORE, temperature, passives
     - Mirror ratio at 35 uA
     - Bridge current, uA
     - Comparator delay / loop, us
     - Trim reach, %
     - Code-7 charge at code 16, nC
   * - ss_hot_low
     - ss, 1.45 V, 3.5 V, 70 C, high
     - 16,551
     - 24.0
     - 0.83 / 1.35
     - -56.4 / +52.9
     - 19.84 / 19.83
   * - ff_cold_high
     - ff, 1.65 V, 4.5 V, 0 C, low
     - 16,485
     - 33.8
     - 0.75 / 1.19
     - -57.6 / +53.9
     - 13.98 / 13.97
   * - ff_hot_low
     - ff, 1.45 V, 3.5 V, 70 C, low
     - 16,546
     - 24.7
     - 0.71 / 1.10
     - -55.4 / +51.9
     - 14.44 / 14.38
   * - ss_passives_low
     - ss, 1.45 V, 3.5 V, 0 C, low
     - 16,621
     - 23.7
     - 0.89 / 1.33
     - -56.7 / +53.0
     - 13.83 / 13.85
   * - ff_passives_high
     - ff, 1.65 V, 4.5 V, 70 C, high
     - 16,456
     - 34.1
     - 0.71 / 1.25
     - -59.1 / +55.4
     - 19.42 / 19.38

The slowest switch was 630 Ohm (ss_hot_low), the slowest shifter edge 8.9
ns, the reset residual at most 1.23 mV, and the one-shot pulse 0.37 to 0.54
us. In the mirror's block bench the stage-2 gate settled within 5.7 us after
a HOLD and interphase (ff_passives_high) and within 6.9 us in the case where
EN and the tail stop together, which the phase logic never produces.

``make crossings`` ran again on 2026-12-21 at 08:50 on commit c50a35e,
with the comparator loads of 5.10 and the controller's inputs of 10.5. No
figure missed a row, and every pair delivered seven counted steps in both
phases (three of the five pairs were repeated at a shorter step, 2.8). The
comparator is slower with the new loads, most at ss_hot_low, and the trim
reach grew by up to 3.7 points where the input pair now stays saturated.
The figures that moved are given below. The mirror ratio, bridge current,
switch resistance, shifter edges, reset residual and one-shot pulse stayed
within 2% of the table above.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Comparator delay / loop, us
     - Trim reach, %
     - Code-7 charge at code 16, nC
   * - ss_hot_low
     - 1.03 / 1.55
     - -60.1 / +56.3
     - 18.80 / 18.79
   * - ff_cold_high
     - 0.83 / 1.27
     - -57.8 / +54.1
     - 13.93 / 13.95
   * - ff_hot_low
     - 0.88 / 1.27
     - -57.5 / +53.8
     - 14.01 / 13.99
   * - ss_passives_low
     - 0.97 / 1.41
     - -56.9 / +53.3
     - 13.80 / 13.83
   * - ff_passives_high
     - 0.89 / 1.45
     - -60.8 / +56.9
     - 18.84 / 18.79

12. Error Model
===============

12.1 Tail drop fitted through the bridge's turn-on
--------------------------------------------------

The first model run at tt gave charges near 1e13 nC. The fit of the bridge
and tail drop against current took in the bridge's turn-on, where current
and drop rise together, and its slope came out negative, so the tail
current had no solution. The fit now starts at the first release of V_m,
and a slope that is not positive stops the bench.

12.2 Characterisation run cut off at ss_cold
--------------------------------------------

A code-1 run at trim 22 at ss_cold reached its bound before the phase ended,
because its first step took 138 us against the 130 us that the pair bound
allows a step. The characterisation runs end on their stop condition, so
their bound is now twice the slowest legal step a code, which costs nothing.

12.3 Noise decks that read nothing
----------------------------------

The first ``.noise`` decks failed to give a figure. The input source needs
``ac 1``, ngspice's ``onoise_total`` is already the rms value, and the gain
is read from the ``noise1`` plot.

12.4 Planted one-shot fault against the model
---------------------------------------------

The planted circuit fault gives the one-shot's timer capacitor the 7 x 7 um
size of the start-up hold capacitor. Besides the ``one_shot_pulse`` row
that catches it (1.8 to 2.3 us against 1 us), it moves the model. In the
``model`` bench at tt on a patched copy, the in-situ time from STEP to the
release of V_m went from 0.469 to 1.848 us and the modelled code-7 charge
at trim 15 from 15.80 to 16.10 nC, while the mirror and node figures stayed
as they were. The transistor pair moved with it, from 15.83 to 16.13 nC, so
the model still agreed within 0.37% (run of 2026-12-21, 02:55, by hand on a
patched copy, not in CI).

12.5 Records from the model
---------------------------

``make records`` ran the model's long records on 2026-12-21 at 04:25, each
corner characterised in situ on the extracted core and trimmed by the
model's own search (codes 15, 11 and 21, as on the transistors). Over
storage voltages of 3.5 to 4.5 V at each corner's own supply and
temperature, the code-7 cathodic charge moved by 0.12 nC at tt (15.71 to
15.83 nC), 0.13 nC at ss_cold and 0.11 nC at ff_hot, the model's INL stayed
at or below 0.0035 step and its balance at or below 0.031 nC. Codes 0 to 7
are printed for every storage voltage in the run's logs. The held trim
across temperature, at 4.3 V and 1.55 V with each process, gave the errors
below.

.. list-table::
   :header-rows: 1

   * - Process, trim code
     - 0 C
     - 35 C
     - 70 C
   * - tt, 15
     - -1.87 %
     - -1.00 %
     - +3.37 %
   * - ss, 11
     - -1.84 %
     - -0.22 %
     - +4.86 %
   * - ff, 21
     - +0.31 %
     - +0.91 %
     - +4.13 %

From 27 C to 70 C the charge rises by 3.4 to 5.6%, most of it above 35 C,
against the 1% that the accuracy budget allows for temperature. The mirror
ratio falls by only 0.2% over that range and the node capacitance at code
16 rises by 1.6 to 2.7%. The larger part is the level that V_m starts its
ramp from after a reset, which fell from +0.8 to -10.9 mV at 70 C in the
tt characterisation and adds about 3% to the swing. Leakage of the switches
under the trim units, which pulls the node and the floating bottom plates of
the off units below ground at 70 C, would give both effects. The cause is
not confirmed. The accuracy rows hold at the lock's corners (4.13% at
ff_hot is the nearest), but a part trimmed at 27 C on the slow process and
run at 70 C reaches 4.9% on the model.

The cause was the comparator's input device falling into triode after each
reset at 70 C (5.10). With the new loads, ``make records`` ran again on
2026-12-21 at 07:25 on commit 24c540a (the model's trim codes 16, 12 and
21). The held trim then gave the errors below, and the code-7 charge moved
by at most 0.5% between 0 C and 70 C on each process.

.. list-table::
   :header-rows: 1

   * - Process, trim code
     - 0 C
     - 35 C
     - 70 C
   * - tt, 16
     - +1.31 %
     - +1.27 %
     - +1.41 %
   * - ss, 12
     - +1.86 %
     - +1.80 %
     - +1.89 %
   * - ff, 21
     - +0.25 %
     - +0.24 %
     - +0.72 %

From 3.5 V to 4.5 V of storage the code-7 cathodic charge moved by 0.12 nC
at tt (16.11 to 16.23 nC), 0.13 nC at ss_cold and 0.11 nC at ff_hot, the
model's INL stayed at or below 0.0034 step and its balance at or below
0.031 nC.

12.6 Held trim over the mismatch run
------------------------------------

The same ``make records`` run held each of the 20 mismatch samples at its
own production trim on the model at 0 C and 70 C (tt process, 4.3 V, 1.55 V,
each sample characterised in situ at both temperatures). At 0 C the errors
ran from -2.41 to +0.78%. At 70 C they ran from +2.71 to +6.28%, and six
samples (seeds 3, 7, 8, 12, 14 and 20) were above 5%, so the held trim
misses the accuracy limit at the top of the temperature range for about a
third of parts. The rise is the temperature drift of 12.5 added to each
sample's trim residue.

After the comparator loads of 5.10, the same run on 2026-12-21 at 07:29
(commit 24c540a) gave -1.64 to +1.44% at 0 C and -1.39 to +1.89% at 70 C
over the same 20 samples, against -1.60 to +1.56% at the production
conditions, so every sample holds its trim across the temperature range.

12.7 Worst mismatch sample on transistors
-----------------------------------------

The worst of model_mc's 20 samples at tt in the CI run of 2026-12-21 03:43
was seed 9, at -1.629% after the model's production trim (code 15, ratio
16,470.71, offset 2.189 mV). Its transistor ``trim`` bench was run with the
header and netlist that ``signoff`` wrote for that sample in the same run,
and printed the same ratio and offset, so it ran the same chip. The
transistor search also chose code 15, and the held pair gave 15.797 and
15.796 nC, an error of -1.277% against the model's -1.629%. At code 16 the
transistors gave 16.326 nC and the model 16.285 nC (0.25% apart).
``make worst-sample`` does the same through ``signoff sim`` with
``--samples 9``, which reruns samples 1 to 8 first. That run was started
and stopped after 34 minutes on a machine loaded by the records, and the
sample was run alone instead (``records/worst_sample.py`` compared the two).

After the comparator loads of 5.10, the worst of model_mc's samples in the
clean-clone sign-off of 2026-12-21 07:02 (commit d43a2a9) was seed 11, at
-1.602% after the model's production trim (code 16, ratio 16,126.99, offset
0.866 mV). ``make worst-sample`` on that run's model_mc logs, started at
07:38 on commit 24c540a, reran samples 1 to 11 of the transistor ``trim``
bench. Sample 11 printed the same ratio and offset, so it ran the same chip.
Its search also chose code 16, and the held pair gave 15.812 and 15.802 nC,
an error of -1.240% against the model's -1.602%. Its held pair repeated once
at 125 ns after three STEPs with no comparator decision (2.8).
