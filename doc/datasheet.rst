==================================================
Charge-Balanced Biphasic Stimulator Macro, SKY130
==================================================

1. Description
==============

The macro delivers one biphasic, charge-balanced stimulation pulse pair into
a 100 kOhm electrode for each START pulse. The charge of each phase is set by
the 3-bit code Q_STIM in steps of 2.29 nC, up to 16 nC at code 7, and both
phases are drawn from an off-chip 100 nF storage capacitor charged to 3.5 to
4.5 V.

The charge is measured, not timed. All electrode current of both phases
returns through one thick-oxide NMOS diode in the H-bridge tail. A two-stage
mirror divides that current by 129 x 129 = 16,641 onto a trimmed MIM
capacitor, the monitor node V_m. A continuous comparator fires a one-shot
each time V_m crosses VREF (0.34 V), and the pulse empties V_m and clocks a
step counter in the phase logic. When the count reaches the code, the
counter's registered terminal flag turns the bridge off directly, without
waiting for the clock. Because the same diode, mirror, capacitor and
comparator measure both phases, their charges match by construction, and the
anodic phase ends on the count of the cathodic one.

Between phases the comparator and one-shot are off, and the stage-2 array
is kept diode-connected at about 31 nA by a sink of w=1 l=8 copied from
IBIAS. Both phases therefore start from the array's own gate voltage at that
current, and so does the first phase after RST_N or a long rest, and after
power-up once the wait of section 8 has passed.
For about 2.3 us after each phase starts, a follower amplifier with a
low-threshold PMOS input pair (15 to 25 uA of tail) drives the stage-2 gate
to the array drain, which carries 3 pF of MIM for stability. The gate is then
handed back to the diode connection.

This follower is the macro's one feedback amplifier, and it is on only
during that boost. No row of the sign-off judges the stability of its loop
on its own, and its settling is seen only in the wake-up rows of section 5.
Its stability stands in ``signoff/pending`` as not built.
The comparator runs open loop and the mirrors are driven by the tail
current. Every bias current is copied from the IBIAS input except the
follower's tail, which is set by a PMOS with its gate on VSS, and no block
is self-biased. The cross-coupled level shifters and the one-shot latch are
bistable logic, and their state at power-up is covered by the power-up rows
of section 5.

2. Block Diagram
================

The signal path is shown below. The bridge and the level shifters run from
VSTORE, and the monitor and the phase logic from VDD.

::

   VSTORE ──┬──────────────┬────                              VDD
          [P1]           [P2]                                  │
   E1 ──────┤   100 kOhm   ├────── E2      mirror stage 2 (pfet_01v8, 387:3 units)
          [N1]           [N2]                                  │  I / 16,641
            └──── TAIL ────┘                                   ├── V_m ──┬── trim array (TRIM latched)
                   │  ╲ mirror stage 1 (129:1)                 │         ├── reset switch ◄──┐
            [tail diode, 129 x g5v0d10v5]                      │   comparator (V_m > VREF)   │
                   │                                           │         └──► one-shot ──────┴──► STEP
                  VSS      level shifters x4 ◄── P1 N1 P2 N2 ◄── phase logic ◄── STEP

The blocks are listed in the following table.

==================  ==============================================================
Block               Content
==================  ==============================================================
H-bridge            four g5v0d10v5 switches, long-channel pull-ups holding P1 and
                    P2 off without VDD
Level shifters      four cross-coupled VDD to VSTORE shifters
Mirror chain        129-unit tail diode, stage 1, stage 2 of 387:3 units kept
                    diode-connected at about 31 nA while idle, follower boost of
                    the stage-2 gate at the start of each phase
Trim array          7 fixed and 31 switched cap_mim_m3_1 units, 5-bit binary, one
                    switch beside each unit
Reset switch        nfet_01v8 across V_m
Comparator          PMOS-input OTA with common-centroid pair and loads, a dummy
                    gate at each end of the pair's diffusion, gain stage
One-shot            current-starved pulse, re-armed only after its input was low
Phase logic         phase sequencer, step counter, step watchdog, clock gate
==================  ==============================================================

3. Pins
=======

The macro's pins are listed in the following table. Logic pins are VDD-level
CMOS.

==============  =========  ==========================================================
Pin             Direction  Function
==============  =========  ==========================================================
VDD             supply     core supply, 1.45 to 1.65 V
VSS             supply     ground
VSTORE          supply     storage capacitor, 3.5 to 4.5 V, 100 nF off-chip
E1              analog     working electrode
E2              analog     counter electrode
VREF            analog in  comparator reference, 0.34 V
IBIAS           analog in  bias current, 50 nA into an internal NMOS diode
CLK             in         150 kHz clock
RST_N           in         asynchronous reset, active low
START           in         one pulse per stimulation pair, 50 Hz
ENABLE          in         stimulation allowed while high
Q_STIM[2:0]     in         charge code, 2.29 nC a step, latched at START
TRIM[4:0]       in         trim code of the monitor capacitor, latched at START
BUSY            out        high from the start of a pair to its return to rest
FAULT           out        step watchdog fired, held until RST_N
==============  =========  ==========================================================

In the cathodic phase the current flows from E2 through the electrode to E1,
and in the anodic phase from E1 to E2. Between pairs N1 and N2 join both
electrodes to the bridge tail, so the electrode is shorted.

4. Operating Conditions
=======================

The macro is specified over the conditions in the following table. The three
sign-off corners combine them as tt (1.55 V, 4.3 V, 27 C), ss_cold (slow
process, 1.45 V, 3.5 V, 0 C, resistors and capacitors high) and ff_hot (fast
process, 1.65 V, 4.5 V, 70 C, resistors and capacitors low).

========================  ===========  ===========  ===========  =====
Condition                 Min          Typ          Max          Unit
========================  ===========  ===========  ===========  =====
VDD                       1.45         1.55         1.65         V
VSTORE                    3.5          4.3          4.5          V
Temperature               0            27           70           C
VREF                                   0.34                      V
IBIAS, drawn from VDD                  50                        nA
CLK                                    150                       kHz
START rate                             50                        Hz
Wait to the first START   250                                    us
Electrode                              100                       kOhm
Storage capacitor                      100                       nF
========================  ===========  ===========  ===========  =====

The storage droops about 0.16 V in a 16 nC phase, and the benches recharge it
through 200 kOhm (20 ms). The wait to the first START is counted from VDD
reaching 1.45 V at power-up, with RST_N low until the supplies are up
(section 8).

5. Electrical Characteristics
=============================

5.1 Sources
-----------

Every figure below comes from one of the runs in the following table unless
it names another run. In each, every analog block is at transistor level in
ngspice, at the three corners of section 4 unless the table names one.

=====  ====================================================  ================  ==================
Run    Configuration                                         Started (UTC)     Verdict
=====  ====================================================  ================  ==================
S      ``signoff/stimulator.toml``                           2026-12-21 19:38  FAIL, one row
C      ``signoff/monitor_core.toml``                         2026-12-21 19:38  PASS
P      ``signoff/stimulator.toml``, ``first_pair`` alone     2026-12-22 05:01  both rows met
R      ``records/records.toml``, ``first_pair_at_once``      2026-12-22 05:03  figures only
M      ``first_pair`` of run P over 8 samples                2026-12-22 05:05  every sample met
=====  ====================================================  ================  ==================

Runs S and C ran side by side in ``make test`` on a clean clone of commit
56843f7 with an empty HOME. ``make test`` started at 19:37 and took 33.7
minutes on 8 cores (222 CPU minutes). The clean-clone CI run of commit
3f76f63 later gave every figure of runs S and C unchanged, in 28.8 minutes.
Run S missed one row, the in-situ
spread of the mirror ratio, at 3.99% sigma/mean over 20 samples against 3%
(section 7). Every other row of run S was met, apart from the wake-up
stretch goal, which gates nothing, and its three planted faults were
caught. The missed row has since been entered in ``signoff/pending``
as unmet, so the next CI run of the project reads SIGNOFF OPEN, not PASS.
Run C met every check.

A figure marked *extracted* comes from a whole-macro bench. There the drawn
monitor core is Magic's extraction, with parallel units merged and every wire
capacitor kept. The bridge, shifters and one-shot are schematics with
estimated wire loads, and the phase logic is co-simulated in Icarus. The
buffer that receives STEP and those that drive the logic's outputs onto the
analog are the kit's cells at transistor level. The controller's inputs
(clock, reset, start, enable, code and trim bits) touch no analog block and
reach the logic directly (Stimulator Macro Design Notes, section 10.5). The
pair decks run Gear integration at reltol=5e-5, and a STEP without a
comparator decision fails its run, so no run is repeated (Stimulator Macro
Design Notes, section 2.9). A figure marked *schematic* comes from a block
testbench on the leaf schematics. A figure marked *model* comes from the
error model of section 6, whose parameters are measured in the same run on
the whole macro with the extracted core. Note that the sign-off table of
run S labels every figure "schematic", whatever netlist its bench read. The
whole-macro benches of that run read the extracted core.

Runs P, R and M are ``signoff sim`` of one bench each on commit 7bee614,
whose circuit is that of runs S and C. Each runs the first code-7 pair
after VDD, VSTORE, VREF and IBIAS rise together from 0 V in 5 us, with
RST_N released 2 us after the ramp. Run P starts the pair 250 us after VDD
reaches 1.45 V, run M does the same over 8 mismatch samples at ss_cold and
at ff_hot (section 7), and run R starts it in the first REST cycle after
RST_N.

The balance, linearity and function rows are run at trim code 16
(mid-code). The accuracy row is run at the code that the trim search finds
(section 6), and so is the first pair of runs P, R and M. It takes the
codes that the search found in run S (15, 11 and 20), and the trim bench
checks that its search still finds them.

The items of ``signoff/pending`` are given in the following table. An item
whose reason starts with "tool:" is a check that the sign-off does not make,
and an own check stands in for it.

============================  ======================================================
Item                          Status
============================  ======================================================
capm_10                       tool: capm.10 is not in the sign-off's DRC decks.
                              ``layout/check_capm.py`` stands in (section 9).
antenna_ratio                 tool: the sign-off runs no antenna rules. Magic's
                              antenna check through ``layout/check_antenna.py``
                              stands in (section 9).
comparator_delay_mismatch     Unmet over mismatch, not attempted. The delay is
                              judged at nominal devices only (section 5.3).
mirror_ratio_spread_insitu    Unmet, 3.99% against 3% in run S, not attempted
                              yet (section 7).
signoff_time                  Unmet on one of three runs, 33.7 minutes of ``make
                              test`` of commit 56843f7 against 28.8 and 23.2
                              minutes of the CI runs of commits 3f76f63 and
                              451e099, and the 30-minute aim of the sign-off.
boost_stability               Not built. The stage-2 boost follower is a feedback
                              amplifier, and no bench shows its stability yet.
============================  ======================================================

5.2 Specification
-----------------

The following table gives every row of the specification with its limit and
its worst figure over the corners at which the specification asks for it.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 8 10 10 16

   * - Row
     - Limit
     - Worst
     - Unit
     - At
     - Run
     - Source
   * - Function, codes 0 to 7, failed codes
     - 0
     - 0
     -
     - tt
     - S
     - extracted
   * - Function, codes 1, 2, 4, 7, failed codes
     - 0
     - 0
     -
     - every corner
     - S
     - extracted
   * - Balance, code 7, abs(Q_cathodic - Q_anodic)
     - at most 0.2
     - 0.0238
     - nC
     - ss_cold
     - S
     - extracted
   * - Balance, stretch goal
     - at most 0.1
     - 0.0238, met
     - nC
     - ss_cold
     - S
     - extracted
   * - Accuracy, code 7 after trim against 16 nC
     - -5 to 5
     - 0.497
     - %
     - tt
     - S
     - extracted
   * - Accuracy over the mismatch run, after production trim
     - -5 to 5
     - -1.664
     - %
     - tt, 20 samples
     - S
     - model
   * - Spread of code-7 charge before trim, over the mismatch run
     - reported
     - 3.91, sigma/mean
     - %
     - tt, 20 samples
     - S
     - model
   * - Linearity, INL over codes 1, 2, 4, 7, endpoint fit
     - at most 0.25
     - 0.0025
     - step
     - ss_cold
     - S
     - extracted
   * - Wake-up, EN_MON to mirror within 2% and comparator ready
     - at most 10
     - 5.418
     - us
     - tt
     - S
     - extracted
   * - Wake-up, stretch goal
     - at most 2
     - 5.418, missed at every corner
     - us
     - tt
     - S
     - extracted
   * - Balance, first code-7 pair after power-up
     - at most 0.2
     - 0.0125
     - nC
     - ss_cold
     - P
     - extracted
   * - Wake-up, first phase after power-up
     - at most 10
     - 5.701
     - us
     - tt
     - P
     - extracted
   * - Core current, 50 Hz cycle at code 7
     - at most 200
     - 177.7
     - nA
     - tt
     - S
     - extracted and OpenSTA
   * - Storage leakage, bridge off
     - at most 5
     - 0.093
     - nA
     - ff_hot
     - S
     - extracted
   * - Model against transistors, code-7 charge, worse phase
     - at most 3
     - 0.394
     - %
     - ff_hot
     - S
     - model against extracted
   * - Logic bench, failed checks (20 cases)
     - 0
     - 0
     -
     - one run
     - S
     - RTL in Icarus
   * - Logic reset test, unknown outputs
     - 0
     - 0
     -
     - one run
     - S
     - RTL in Icarus
   * - Flow violations (routing DRC, antenna, unrouted nets)
     - 0
     - 0
     -
     - one run
     - S
     - routed layout
   * - Flow setup slack, slow corner, 5% derate
     - at least 0
     - 3329.5
     - ns
     - one run
     - S
     - routed layout
   * - Flow hold slack, fast corner, 5% derate
     - at least 0
     - 0.275
     - ns
     - one run
     - S
     - routed layout

The figures at each corner are given in the following table for the rows
that vary with the corner.

====================================  ========  ========  ========  =====
Row                                   tt        ss_cold   ff_hot    Unit
====================================  ========  ========  ========  =====
Balance, code 7                       0.0109    0.0238    0.0152    nC
Accuracy after trim                   0.497     0.149     0.450     %
Linearity                             0.0019    0.0025    0.0023    step
Wake-up                               5.418     4.149     4.386     us
Balance, first pair after power-up    0.0067    0.0125    0.0113    nC
Wake-up, first pair after power-up    5.701     3.815     4.163     us
Model against transistors             0.349     0.183     0.394     %
====================================  ========  ========  ========  =====

The first-pair rows read the wake-up against the mean of 40 to 50 us into
the phase, where the wake-up row reads it against 20 to 30 us, because a
phase started at once after power-up settles for about 20 us. After the
wait of section 8 the stage-2 gate started 92.0, 77.3 and 97.7 mV from its
final value at tt, ss_cold and ff_hot, as the wake-up bench's phase from
rest does.

The core current of 177.7 nA holds 100.7 nA of analog current from VDD over
the cycle, 50.0 nA of bias input and 27.0 nA of logic. The logic figure is
OpenSTA's 48.6 nW for the synthesized phase logic with the activity of one
50 Hz cycle, divided by the library voltage of 1.8 V. Between pairs the
analog part draws 82.9 nA from VDD. Of that, 50 nA is the bias input and
about 31 nA is the keep current of the stage-2 array, which flows at all
times.

The accuracy at each corner is set mostly by the trim step. At tt code 15
gives 0.5% more than 16 nC and code 14 gives 2.8% less. At ss_cold code 11
gives 0.2% more at 27 C, and holding it at 0 C, 3.5 V storage and 1.45 V
lowers the charge by 0.1%. At ff_hot code 20 gives 1.1% less at 27 C, and
holding it at 70 C, 4.5 V storage and 1.65 V raises the charge by 1.6%. The
run does not separate the parts of that rise due to temperature and to the
supplies, and its cause was not analysed.

5.3 Protection and Blocks
-------------------------

The project's own rows on the whole macro are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 8 10 6 8

   * - Row
     - Limit
     - Worst
     - Unit
     - At
     - Run
     - Source
   * - Trim code to the nearer end of the range
     - at least 8
     - 11
     - codes
     - ss_cold, ff_hot
     - S
     - extracted
   * - Wake-up over the mismatch run, every sample
     - at most 5
     - 4.594
     - us
     - ss_cold, 20 samples
     - S
     - extracted
   * - Wake-up over the mismatch run, every sample
     - at most 5
     - 4.739
     - us
     - ff_hot, 20 samples
     - S
     - extracted
   * - Open electrode (1 GOhm): FAULT set
     - at least 1
     - 1
     -
     - every corner
     - S
     - extracted
   * - Open electrode: cathodic drive before the watchdog
     - at most 307
     - 300.02
     - us
     - every corner
     - S
     - extracted
   * - Open electrode: anodic phases after the watchdog
     - 0
     - 0
     -
     - every corner
     - S
     - extracted
   * - VDD lost mid-cathodic: electrode charge
     - at most 2.29
     - 0.127
     - nC
     - ff_hot
     - S
     - extracted
   * - VDD lost: settled storage current
     - at most 5
     - 0.092
     - nA
     - ff_hot
     - S
     - extracted
   * - Power-up, VDD late, storage late, and both from cold: electrode charge
     - at most 2.29
     - 1.14e-9
     - nC
     - ss_cold
     - S
     - extracted
   * - Power-up, VDD late: peak storage current
     - at most 1000
     - 60.3
     - nA
     - tt
     - S
     - extracted
   * - Charge of one step at code 16 and 30 uA, core alone, before trim
     - -25 to 25
     - 19.2
     - %
     - ss_cold
     - C
     - extracted, full

Over the 20 mismatch samples the wake-up read 3.972 to 4.594 us at ss_cold
and 4.189 to 4.739 us at ff_hot, and sample 18 was the slowest at both
corners. The start state of these samples is given in section 5.4.

The VDD-late peak at ff_hot is 1.32 nA. Both N switches are on in REST
and one is on in a phase, so a loss of VDD leaves those N shifters
set. When VDD returns, each input overrides its latch with up to 17 uA from
the storage for about 2 us at ff_hot, with no leg conducting, a case that
no row covers yet (Stimulator Macro Design Notes, section 6.7).

The block rows are given in the following table. All come from run S on the
leaf schematics.

==========================================  =================  ========  =====  =======
Row                                         Limit              Worst     Unit   At
==========================================  =================  ========  =====  =======
Mirror ratio at 35 uA                       15,809 to 17,473   16,431           ff_hot
Electrode current through the tail diode    at least 23        23.68     uA     ss_cold
Bridge on-resistance, high side             at most 1000       522       Ohm    ss_cold
Bridge on-resistance, low side              at most 1000       504       Ohm    ss_cold
Comparator delay, 2.5 mV/us                 at most 1.5        1.004     us     ss_cold
Comparator delay, 10 mV/us                  at most 1.5        0.663     us     ss_cold
Crossing to ready, 2.5 mV/us                at most 2.5        1.581     us     ss_cold
Crossing to ready, 10 mV/us                 at most 2.5        1.246     us     ss_cold
One-shot pulse, 2.5 mV/us                   0.3 to 1           0.414     us     ff_hot
One-shot pulse, 10 mV/us                    0.3 to 1           0.414     us     ff_hot
Trim reach, code 0 against code 16          at most -40        -57.4     %      ff_hot
Trim reach, code 31 against code 16         at least 40        53.6      %      ff_hot
V_m after a reset pulse                     -1.5 to 1.5        -1.26     mV     ff_hot
Reset switch leakage                        at most 0.01       0.0013    nA     ff_hot
V_m discharge                               at most 0.1        0.0095    us     ss_cold
Level-shifter delay, slowest edge           at most 0.2        0.0080    us     ss_cold
Level-shifter static storage current        at most 0.75       0.019     nA     ff_hot
==========================================  =================  ========  =====  =======

The comparator delay rows are judged at nominal devices. The bench reads
the delay from V_m crossing VREF, so over mismatch each sample's offset adds
about 0.4 us a millivolt at 2.5 mV/us. Over samples 1 to 8 on the schematic
it read up to 3.01 us (run of 2026-12-21 12:22, outside CI, Stimulator
Macro Design Notes, section 6.9), and the item stands as unmet in
``signoff/pending``.

5.4 Waveforms
-------------

.. figure:: charge_code.png
   :width: 700px

   Phase charge against Q_STIM at trim code 16. The line joins codes 0 to 7
   at tt, and the points give codes 1, 2, 4 and 7 at each corner, filled for
   the cathodic phase and open for the anodic one. Extracted core, run S
   (``signoff/stimulator.toml``, 2026-12-21 19:38 UTC).

At trim code 16 the code-7 charge ranges from 14.4 nC (ff_hot) to 19.2 nC
(ss_cold), against 16.6 nC at tt. The trim removes this spread (section 6).

.. figure:: pair_code2.png
   :width: 700px

   V_m (top) and the electrode current, (V(E1) - V(E2)) / 100 kOhm (bottom),
   over a code-2 pair at tt and trim code 16. EN_MON is high in the shaded
   intervals, and the dashed lines mark STEP. Extracted core, run S
   (``signoff/stimulator.toml``, 2026-12-21 19:38 UTC).

.. figure:: wakeup.png
   :width: 700px

   Distance of the mirror stage-2 gate and the comparator bias net from
   their final values after EN_MON rises, in a code-1 pair at trim code 16,
   from rest (solid) and from interphase (dashed). The dotted lines are each
   corner's tolerance, U_T ln 1.02 (0.47 to 0.59 mV), which moves a
   weak-inversion current by 2%. Extracted core, run S
   (``signoff/stimulator.toml``, 2026-12-21 19:38 UTC).

The stage-2 gate sets the wake-up at tt (5.418 us from rest), and the
comparator bias sets it at ss_cold and ff_hot (4.149 and 4.386 us). The
start state of the stage-2 gate and the settling times at nominal devices
are given in the following table. The start error is the gate's held level
0.1 us before a phase against its final value in that phase, and the held
difference is the level before the anodic phase less the level before the
cathodic one. All figures are from run S on the extracted core.

=======================================  =============  =============  =============  =====
Quantity                                 tt             ss_cold        ff_hot         Unit
=======================================  =============  =============  =============  =====
Start error, from rest / interphase      92.0 / 91.4    77.4 / 76.5    97.7 / 97.3    mV
Held difference                          -0.29          -0.31          -0.11          mV
Gate settled, from rest / interphase     5.42 / 5.38    3.94 / 4.01    3.92 / 3.89    us
Bias settled, from rest / interphase     4.03 / 4.06    4.06 / 4.15    4.39 / 4.39    us
Tolerance, U_T ln 1.02                   0.512          0.466          0.586          mV
=======================================  =============  =============  =============  =====

The boost removes the start error of 77 to 98 mV within each wake-up. Over
the 20 mismatch samples of section 5.3 the start error from rest read 74.6
to 82.3 mV at ss_cold and 95.3 to 102.3 mV at ff_hot, and the held
difference -0.42 to -0.23 mV and -0.20 to -0.08 mV.

6. Trim Procedure
=================

The trim code compensates the process spread of the mirror ratio and the
monitor capacitance. It is found once per part at 27 C, VSTORE 4.3 V and
VDD 1.55 V, and then held at every condition. The procedure is as follows:

1. Run a code-7 pair at each trial TRIM code and measure the charge of the
   cathodic phase from the electrode current.
2. Binary-search the five bits from the MSB, keeping a bit set while the
   charge stays at or below 16 nC.
3. Measure the code above the result as well, and keep whichever of the two
   is nearer to 16 nC.

A higher code adds capacitance to V_m and therefore charge, about 3% a code
near mid-range. The transistor bench reaches the same code as this search in
two or three rounds of runs, starting from the charge at code 16, and took
two rounds at every corner of run S. The search results are given in the
following table.

=======================================  ========  ========  ========  =====
Quantity                                 tt        ss_cold   ff_hot    Unit
=======================================  ========  ========  ========  =====
Code-7 charge at code 16, 27 C           16.60     19.20     14.12     nC
Code found                               15        11        20
Charge at the code found, 27 C           16.08     16.04     15.82     nC
Code-7 charge held at the corner         16.08     16.02     16.07     nC
Error held at the corner, worse phase    0.50      0.15      0.45      %
Codes to the nearer end of the range     15        11        11
=======================================  ========  ========  ========  =====

All figures are from the extracted core in run S. The search ran on each
corner's process, resistors and capacitors, and the held charge at the
corner's own supplies and temperature.

.. figure:: trim_search.png
   :width: 700px

   Code-7 cathodic charge at each trim code that the search ran, at 27 C,
   4.3 V and 1.55 V with each corner's process and passives. Squares mark
   the code chosen, and the band is 16 nC within 5%. Extracted core, run S
   (``signoff/stimulator.toml``, 2026-12-21 19:38 UTC).

6.1 Error Model
---------------

The same search runs on the error model, which computes the charge of each
step as N C (V_trip - V_start) + I (t_s + t_p), where N is the mirror ratio,
C the node capacitance at the trim code, V_trip the comparator's trip level
plus its delay times the ramp I/(N C), V_start the level that the reset
leaves, and t_s and t_p the one-shot's delay and reset time. The first step
takes its wake-up time in place of t_p, the tail current follows the storage
voltage through the bridge and tail drop, and the storage droops by each
step's charge. Every parameter is measured in the same run, on the whole
macro with the extracted core, from two short pairs at trim codes 10 and 22.
The reset kT/C and the comparator's input noise are estimates from ``.noise``
runs of the blocks, not transient noise. The model's trim and its agreement
with a transistor code-7 pair at that trim are given in the following table.

=======================================  ========  ========  ========  =====
Quantity                                 tt        ss_cold   ff_hot    Unit
=======================================  ========  ========  ========  =====
Code found on the model                  15        11        21
Model, cathodic / anodic                 16.04 /   16.01 /   16.44 /   nC
                                         16.01     15.98     16.41
Transistors, cathodic / anodic           16.08 /   16.02 /   16.50 /   nC
                                         16.07     16.01     16.48
Agreement, worse phase                   0.349     0.183     0.394     %
Noise on V_m, reset / comparator         170 / 62  152 / 60  196 / 63  uV
Random charge a phase, estimate          3.1       2.8       3.7       pC
=======================================  ========  ========  ========  =====

The model's search finds the code of the transistor search at tt and
ss_cold. At ff_hot codes 20 and 21 lie almost equally far from 16 nC, 0.18
and 0.25 nC on the transistors and 0.23 and 0.19 nC on the model, so the
model keeps code 21 where the transistors keep 20, and the transistor pair
of this table runs at code 21.

7. Mismatch
===========

The two blocks whose mismatch sets the accuracy before trim are held to
their own budgets over fixed-seed samples at tt, as given in the following
table. The block rows use 30 samples of the leaf schematics. The in-situ
rows use the 20 samples of the error model, each measured on the whole
macro with the extracted core, where every merged array draws the mismatch
of its units.

=======================================  ============  ==============  ===========================
Row                                      Limit         Figure          Source
=======================================  ============  ==============  ===========================
Mirror ratio spread, sigma/mean          at most 3%    2.48%           schematic, 30 samples
Comparator trip point, sigma             at most 3 mV  1.68 mV         schematic, 30 samples
Mirror ratio spread, sigma/mean          at most 3%    3.99%, missed   extracted in situ, 20 samples
Comparator trip level, sigma             at most 3 mV  1.87 mV         extracted in situ, 20 samples
=======================================  ============  ==============  ===========================

The in-situ mirror row was missed in run S, at 3.99% against 3%, and it is
the row that fails the run. It stands as unmet in ``signoff/pending`` and
has not been worked on yet. The same circuit read 2.44% on the draw of
commit 0b2924c, whose netlist held six more devices, so its samples were
other chips. The mirror's block bench reads 2.48% over 30 samples against
the same 3%. The spread of the code-7 charge before trim (3.91%) is close to
the in-situ spread of the mirror.

The first pair after power-up holds over mismatch as well. In run M, with
the corner's trim code for every sample, the balance read 0.0038 to 0.0220
nC at ss_cold and 0.0093 to 0.0353 nC at ff_hot against 0.2 nC, and the
wake-up of the first phase 3.72 to 4.26 us and 4.09 to 4.75 us against
10 us. The stage-2 gate started 74.6 to 78.7 mV and 95.4 to 98.6 mV from
its final value, which is the start error from rest, so the wait of
section 8 left it at its keep level in every sample.

The production trim of section 6 runs on the model of each sample. The
results over the mismatch run are given in the following table, all from
run S and the model.

==============================================  ==========  ========================
Quantity                                        Limit       Figure
==============================================  ==========  ========================
Code-7 charge before trim, sigma/mean (tt)      reported    3.91%
Error after trim, held at tt (20 samples)       -5 to 5%    -1.664 to +1.500%
Error after trim at ss_cold process (5)         -5 to 5%    -2.132 to +1.420%
Error after trim at ff_hot process (5)          -5 to 5%    -1.201 to +1.299%
Codes to the nearer end, ss_cold / ff_hot       at least 3  9 / 8
==============================================  ==========  ========================

.. figure:: mismatch.png
   :width: 700px

   Code-7 charge against 16 nC over the 20 mismatch samples at tt, at trim
   code 16 (left) and after the production trim on each sample's model
   (right). Model, run S (``signoff/stimulator.toml``, 2026-12-21 19:38
   UTC).

The trim is found at 27 C and then held. The held trim over the mismatch
run was last measured by ``make records`` (2026-12-21 07:29 UTC, commit
24c540a, outside CI), before the stage-2 gate of section 1, the trim
switches and tie-downs of section 9 and the comparator's dummy gates. It
was not rerun on the current design, whose samples are other chips. On that
earlier design the model gave the errors in the following table for 20
samples, each characterised in situ at 0 C and 70 C at 4.3 V and 1.55 V.

================================  ==========  ==================
Quantity                          Limit       Figure
================================  ==========  ==================
Error held at 0 C (20 samples)    -5 to 5%    -1.64 to +1.44%
Error held at 70 C (20 samples)   -5 to 5%    -1.39 to +1.89%
================================  ==========  ==================

On a still earlier circuit, with comparator loads of w=0.5 l=16, the code-7
charge rose 3.4 to 5.6% from 27 C to 70 C and six of the 20 samples missed
the limit at 70 C. The rise came from the comparator's input pair, which sat
in triode just after each reset at 70 C. The present loads of w=1 l=8 keep
the pair in saturation, and removed the rise on commit 24c540a (Stimulator
Macro Design Notes, section 5.10).

A seed draws a different chip on another netlist, so a sample is only
compared with itself on the same netlist. The worst sample at tt in run S,
seed 9 at -1.664% on the model (code 15, ratio 16,253, offset 1.95 mV), was
not rerun on transistors. On the earlier design of commit 24c540a the worst
sample, seed 11 at -1.602% on the model, was rerun on transistors in the
same configuration (``make worst-sample``, 2026-12-21 07:38 UTC, outside
CI). It printed the same mirror ratio and comparator offset, chose the same
code 16, and gave -1.240%.

8. Logic Timing
===============

All timing is in cycles of CLK (6.67 us at 150 kHz), except the end of a
phase. The states of a pair are given in the following table.

============  ==========  =======  ===================================================
State         Bridge on   EN_MON   Ends
============  ==========  =======  ===================================================
REST          N1, N2      0        START with ENABLE high, FAULT low and Q_STIM above 0
PRE           N1          0        after 1 cycle
CATHODIC      P2, N1      1        terminal flag at the code, or step watchdog
HOLD          none        1        after 2 cycles, when the count is read
INTERPHASE    none        0        after 8 cycles, or to GAP when the count is 0
ANODIC        P1, N2      1        terminal flag at the cathodic count, or step watchdog
GAP           none        0        after 2 cycles, then REST
============  ==========  =======  ===================================================

START passes a two-register synchronizer, so it must be high across at least
one rising CLK edge, and the cathodic phase starts on the fourth rising edge
after START rises. Q_STIM and TRIM are latched one cycle earlier and hold
for the whole pair. A code of 0 gives no pulse.

A phase ends asynchronously. The step counter runs on STEP, and its
registered terminal flag removes the active switches directly. In the code-2
pair of section 5.4 the electrode current fell below 1 uA within 0.03 us of
the last STEP of each phase. The phase logic sees the flag through two
registers, so the bridge stays off for 12 to 13 cycles between the phases
(82 us in that pair).

The step watchdog ends a phase when no STEP arrives for 45 cycles (300 us)
in the cathodic phase or 90 cycles (600 us) in the anodic one, which runs
from a lower storage voltage. STEP reaches the phase logic through two
registers, so at the pin a step must come within about 43 cycles (287 us),
still more than twice the slowest legal step. A time-out sets FAULT, skips the anodic phase
when no step was counted, and blocks START until RST_N. While RST_N is low
all four switches are off. The internal reset is released two cycles after
RST_N rises, and REST follows one cycle later with TRIM_L at code 16.
RST_N must be held low while the supplies rise, and the first START must
come at least 250 us after VDD reaches 1.45 V, while the stage-2 gate
settles to its keep level. A code-7 pair started in the first REST cycle
after a 5 us supply ramp fails the balance and wake-up rows at ss_cold
(0.295 nC and 22.2 us, run R of section 5.1) and the wake-up row at tt
(10.05 us). Started after the wait, the same pair meets both rows at every
corner, with at most 0.0125 nC and 5.70 us (run P). The clock of every
register except the reset and START synchronizers is gated off in REST.

The phase logic was checked by a self-checking RTL bench of 20 cases (every
code, no STEP, STEP at 1.5 times the slowest period and on the time-out edge
in both phases, TRIM and Q_STIM changed mid-pair, START while busy, RST_N
mid-phase, FAULT held until RST_N, the clock gated in REST), each from a
reset low from time zero, with no failed check. In every case no leg had
both switches on, and a switch turned on only a whole clock after its leg
partner was off. The Icarus reset test found no output and no register
unknown one clock after release.

The phase logic was taken through the kit's stock OpenROAD flow on
sky130hd, with the step counter timed in its own STEP clock domain and the
clock gate kept as a latch and an AND gate, which are timed. The results
are given in the following table, all from run S.

==========================================  ==========  ===============
Quantity                                    Limit       Figure
==========================================  ==========  ===============
Routing DRC, antenna and unrouted nets      0           0
Setup slack, ss -40 C 1.44 V, 5% derate     at least 0  3329.5 ns
Hold slack, ff -40 C 1.65 V, 5% derate      at least 0  0.275 ns
Registers, of them behind the clock gate                41, 30
==========================================  ==========  ===============

9. Layout
=========

The monitor core (mirror chain with the tail diode, trim array, reset switch
and comparator, with V_m inside) is one drawn cell of 312.8 x 219.1 um
(68,537 um^2). The mirror chain is placed on the left, the trim array in the
middle and the comparator on the right. The stage-1 output unit sits at the
centre of the tail-diode units, and each array is edged with dummies. The
stage-2 output island sits at the centre of its array and has five fingers,
the three output units between two dummies on PARK, so every output finger
has a gate on each side as in the array. V_m leaves the output drain across
the lower rows of the stage-2 array, runs below the array and rises beside
it to the edge of the mirror module. The boost amplifier, its switches and
timer are placed in rows of their own in the mirror module, with the 3 pF
compensation capacitor to their right.

The comparator's input pair and loads are interleaved ABBA, with a dummy
gate at each end of the pair's diffusion. Each trim switch stands beside its
own plate, and the rails and gate tracks run below each row, so no MIM
plate has nwell, diffusion, tap, poly, li1 or met1 under it (capm.10). Every
trim gate track and RESET ends in an n+ antenna tie-down (0.45 um square),
drawn without a diode marker, so it extracts as wiring. The H-bridge, level
shifters, one-shot and phase logic are not drawn.

.. figure:: monitor_core.png
   :width: 700px

   The drawn monitor core, rendered from its GDS.

The checks of the core are given in the following table. The first five
come from run C. The sign-off's decks code neither capm.10 nor the antenna
rules, so the last two come from ``make layout-rules`` in the same
``make test``, and each stands in for an item of ``signoff/pending``.

=========================================  ======================================
Check                                      Result
=========================================  ======================================
DRC, the kit's KLayout deck and Magic      no violation
LVS, Magic and Netgen                      149 devices and 13 ports match
Extracted wiring                           4,671 fF, capacitance only
Planted layout fault (TRIM gate via)       caught by LVS
Planted layout fault (switch under plate)  caught by the capm.10 check
capm.10, ``layout/check_capm.py``          0 edges under 83 plates
Antenna ratio 400, Magic's antenna check   no gate over the ratio
=========================================  ======================================

The whole-macro benches simulate the extraction with its parallel units
merged and its shorted dummies dropped (151 devices from Magic's 964, every
wire capacitor kept). The core's own row in section 5.3 uses the full
extraction. On that extraction V_m couples 4.62 fF to the mirror nets and
1.72 fF to the comparator's TAIL (run C, tt).

10. Design Review
=================

The plan was reviewed for failing cases before design work, the first
landing was reviewed with the plan for the drawn core, and the signed-off
landing with the plan for the next steps. Each finding,
with its failing case, severity, fix and covering run, is kept in the
Stimulator Macro Design Review Record (section 2 for R1 to R11, section 3
for R12 to R23, section 4 for R24 to R36). The design failures met while
building the macro, the corner crossings outside the sign-off corners
(section 11) and the error model with its records (section 12) are kept in
the Stimulator Macro Design Notes.
