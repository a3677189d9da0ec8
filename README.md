# ampere-tally: Charge-Balanced Stimulation Macro

ampere-tally is the biphasic stimulation macro of an optically powered
visual-cortex stimulator mote, in SKY130. It delivers 2.29 nC per step of a
3-bit code, 16 nC per phase at code 7, from a 100 nF storage capacitor
charged to 3.5 to 4.5 V, into a 100 kOhm electrode. Both phases are measured
by one monitor, so their charges match by construction.

All electrode current of both phases returns through one diode-connected
thick-oxide NMOS in the H-bridge tail. A two-stage mirror divides that
current by 129 x 129 = 16,641 onto a trimmed MIM capacitor (the monitor node
V_m). A continuous comparator fires a one-shot each time V_m crosses V_REF
(0.34 V). The pulse empties V_m and clocks a step counter in the phase
logic, and the counter's registered terminal flag turns the bridge off
without waiting for the 150 kHz clock.

## 1. Block Diagram

The signal path is shown below.

```
 VSTORE ──┬───────────────┬──────────            VDD
        [P1]            [P2]                      │
 E1 ──────┤   100 kOhm    ├────── E2          mirror stage 2 (pfet_01v8 129:1, kept biased while off)
        [N1]            [N2]                      │ I/16,641
          └──── TAIL ─────┘                       ├── V_m ──┬── trim_capacitor (TRIM latched at START)
                 │  ╲ mirror stage 1              │         ├── reset_switch ◄──┐
          [tail diode]  (g5v0d10v5 129:1)         │    comparator (+V_REF)      │
                 │                                │         └──► one_shot ──────┴──► STEP
                VSS        level_shifter x4 ◄── P1 N1 P2 N2 ◄── stim_fsm (SystemVerilog) ◄── STEP
```

The blocks are listed in the following table. Each is one hand-written SPICE
subcircuit in `cells/`. The four blocks of `monitor_core` are drawn as one
cell by `layout/monitor_core.py` (a klayout.db script with one module for
each block's units), and every whole-macro bench simulates that drawn core's
extraction.

| Block            | Content                                                                  |
|------------------|--------------------------------------------------------------------------|
| `hbridge`        | four g5v0d10v5 switches, long-channel P-gate pull-ups                    |
| `level_shifter`  | VDD to VSTORE cross-coupled shifter with input inverter (four used)       |
| `mirror_chain`   | 129-unit tail diode, stage 1 and a tail detector, stage 2 of 387:3 units, idle keep current and boosted wake |
| `trim_capacitor` | 7 fixed and 31 switched cap_mim_m3_1 units of 2.5 um, one switch beside each unit |
| `reset_switch`   | nfet_01v8 across V_m                                                      |
| `comparator`     | PMOS-input OTA with common-centroid pair and loads, gain stage, output inverter |
| `one_shot`       | current-starved pulse, armed after its input was low, reset held while off |
| `monitor_core`   | drawn level: mirror chain, trim array, reset switch and comparator, V_m inside |
| `monitor`        | level above the core, the one-shot and the 50 nA IBIAS diode              |
| `stimulator`     | analog top: bridge, shifters and monitor                                 |
| `stim_fsm`       | phase sequencer, step counter, watchdog, clock gate and reset synchronizer (`rtl/`) |

## 2. Results

The figures below come from `make test` on a clean clone of commit 56843f7
with an empty HOME, started on 2026-12-21 at 19:37 UTC, in which both
configurations ran side by side. `signoff/monitor_core.toml` ended SIGNOFF
PASS. `signoff/stimulator.toml` ended SIGNOFF FAIL on one row,
`mirror_ratio_spread_insitu` (3.99% against 3%), which now stands in
`signoff/pending`, so the same run reads SIGNOFF OPEN. In the first table
every figure comes from the extracted core (Magic's extraction of
`monitor_core`, reduced as section 3 says) with the bridge, shifters and
one-shot as schematics, the kit buffers on STEP and on the logic's outputs
at transistor level, and the logic co-simulated. The sign-off's own table
labels these figures "schematic", because the other leaf cells are; the
run's `netlists/monitor_core.spice` is the extraction.

| Row                | Limit          | tt      | ss_cold | ff_hot  | Unit |
|--------------------|----------------|---------|---------|---------|------|
| function_typical (codes 0 to 7 failed) | 0 | 0   |         |         |      |
| function_corners (codes 1, 2, 4, 7 failed) | 0 | 0 | 0     | 0       |      |
| balance            | at most 0.2    | 0.0109  | 0.0238  | 0.0152  | nC   |
| balance_stretch    | at most 0.1    | 0.0109  | 0.0238  | 0.0152  | nC   |
| accuracy (after trim) | -5 to 5     | 0.497   | 0.149   | 0.450   | %    |
| linearity          | at most 0.25   | 0.0019  | 0.0025  | 0.0023  | step |
| wakeup             | at most 10     | 5.42    | 4.15    | 4.39    | us   |
| wakeup_stretch     | at most 2      | 5.42 (missed) | 4.15 (missed) | 4.39 (missed) | us |
| wakeup_mismatch_slow / fast (20 samples, every one) | at most 5 | | 3.97 to 4.59 | 4.19 to 4.74 | us |
| supply             | at most 200    | 177.7   |         |         | nA   |
| leakage            | at most 5      |         |         | 0.093   | nA   |
| trim_margin (codes to the nearer end) | at least 8 | 15 | 11 | 11   |      |
| open_electrode_fault / cathodic / anodic | 1, at most 307 us, 0 | 1, 300.02, 0 | 1, 300.02, 0 | 1, 300.02, 0 | |
| power_loss_charge  | at most 2.29   | 0.097   | 0.058   | 0.127   | nC   |
| power_loss_leg_current | at most 5  | 0.042   | 0.033   | 0.092   | nA   |
| power-up charges (three orders, worst) | at most 2.29 | 1.0e-9 | 1.1e-9 | 2.0e-10 | nC |
| power_up_peak (VDD late) | at most 1000 | 60.3 | 55.1    | 1.32    | nA |

The trim search ran at 27 C, 4.3 V and 1.55 V on each corner's process,
resistors and capacitors (codes 15, 11 and 20), and the code was then held
at the corner's own conditions. The code-7 charge at mid trim (code 16) was
16.60, 19.20 and 14.12 nC, against 16.25, 18.84 and 13.96 nC before the
stage-2 gate of `doc/design_notes.rst`, section 4.9, because the mirror
output now starts below its final current. The balance moved from 0.0038,
0.0114 and 0.0272 nC to the figures above. The supply figure holds 100.7 nA
of analog current (82.9 nA between pairs), 50 nA of bias input and 27.0 nA
of logic (OpenSTA, on the synthesised netlist), and the keep current of the
stage-2 array, about 31 nA, flows at all times. The wake-up bench prints the
stage-2 gate's start error before each phase (92.0, 77.4 and 97.7 mV from
rest at tt, ss_cold and ff_hot) and the difference between the levels held
before the two phases (-0.29, -0.31 and -0.11 mV).

The first pair after power-up was run by `signoff sim` of one bench on
commit 7bee614, whose circuit is that of the run above, on 2026-12-22 from
05:01 UTC (`first_pair`) and 05:03 UTC (`first_pair_at_once` of
`records/records.toml`). VDD, the storage, VREF and IBIAS rise together from
0 V in 5 us with RST_N low, RST_N is released 2 us later, and the code-7
pair runs at the trim code of the accuracy row. The rows start it 250 us
after VDD reaches 1.45 V, the wait that the datasheet requires. The record
starts it in the first REST cycle after RST_N and has no limit. The trim
bench checks that its search still finds the codes that `first_pair` holds
(15, 11 and 20), and `trim_listed` read 0 at every corner in the CI run of
section 3.

| Row or record      | Limit          | tt      | ss_cold | ff_hot  | Unit |
|--------------------|----------------|---------|---------|---------|------|
| first_pair_balance | at most 0.2    | 0.0067  | 0.0125  | 0.0113  | nC   |
| first_pair_wakeup  | at most 10     | 5.70    | 3.82    | 4.16    | us   |
| balance, START at once (record) | none | 0.1105 | 0.2946 | 0.0282 | nC |
| wake-up, START at once (record) | none | 10.05  | 22.16  | 4.18    | us   |

The error model's figures come from the same run. The model is characterised
in situ on the whole macro with the extracted core at each corner, and the
mismatch samples draw their mismatch on that same netlist.

| Row                          | Limit      | Figure                                  | Source |
|------------------------------|------------|-----------------------------------------|--------|
| model_agreement (code 7, worse phase) | at most 3 % | 0.349 / 0.183 / 0.394 % (tt / ss_cold / ff_hot) | model against extracted |
| accuracy_mismatch (20 samples, tt) | -5 to 5 % | -1.664 to +1.500 %                  | model |
| spread_before_trim (20 samples, stretch, reported) | | 3.91 % sigma/mean                | model |
| mirror_ratio_spread_insitu (20 samples) | at most 3 % | 3.99 % sigma/mean, missed (pending) | extracted, in situ |
| comparator_offset_sigma_insitu (20 samples) | at most 3 mV | 1.87 mV                   | extracted, in situ |
| production_trim_error (5 samples each) | -5 to 5 % | ss_cold -2.132 to +1.420, ff_hot -1.201 to +1.299 % | model |
| production_trim_margin (5 samples each) | at least 3 | ss_cold 9, ff_hot 8 codes       | model |

The logic rows come from the same run. The flow is the kit's stock
OpenROAD flow on sky130hd, timed at the slow (ss, -40 C, 1.44 V) and fast
(ff, -40 C, 1.65 V) Liberty corners with a 5% derate.

| Row                          | Limit       | Figure                     |
|------------------------------|-------------|----------------------------|
| logic_bench (20 cases)       | 0 failures  | 0                          |
| logic_reset (unknown outputs after reset) | 0 | 0                     |
| logic_reset_registers (unknown one clock after release) | 0 | 0      |
| flow_violations (routing DRC, antenna, unrouted) | 0 | 0              |
| flow_setup_slack             | at least 0  | 3329.5 ns (slow)           |
| flow_hold_slack              | at least 0  | 0.275 ns (fast)            |

The block rows come from the leaf schematics in the same run. The drawn
core's own row comes from its full extraction.

| Row                      | Limit            | tt      | ss_cold | ff_hot  | Unit |
|--------------------------|------------------|---------|---------|---------|------|
| mirror_ratio (35 uA)     | 15,809 to 17,473 | 16,499  | 16,596  | 16,431  |      |
| mirror_ratio_spread (30 samples) | at most 0.03 | 0.0248 |     |         |      |
| comparator_offset_sigma (30 samples) | at most 3 | 1.68 |    |         | mV   |
| comparator_delay (2.5 mV/us) | at most 1.5  | 0.94    | 1.00    | 0.88    | us   |
| step_loop (2.5 mV/us)    | at most 2.5      | 1.42    | 1.58    | 1.31    | us   |
| one_shot_pulse           | 0.3 to 1         | 0.46    | 0.54    | 0.41    | us   |
| trim_reach_low / high    | -40 / +40        | -58.9 / +55.1 | -60.2 / +56.4 | -57.4 / +53.6 | % |
| bridge on-resistance P / N | at most 1000   | 463 / 393 | 522 / 504 | 481 / 406 | Ohm |
| core_step_code16 (extracted core) | -25 to 25 | 2.7  | 19.2    | -11.2   | %    |

`signoff/monitor_core.toml` also gives zero DRC errors in the kit's KLayout
deck and in Magic, an LVS match, a core area of 68,537 um^2, and catches
both planted layout faults. Its `core_step` bench prints V_m's extracted
coupling, 4.62 fF to the mirror's nets and 1.72 fF to the comparator's
TAIL. `make layout-rules` finds no capm.10 edge under the 83 MIM plates and
no gate over the antenna ratio. `doc/datasheet.rst` gives every row with its
source and run.

`signoff/pending` holds six rows. Two start with 'tool:' and name the kit
rules that the sign-off's decks do not run (capm.10 and antenna ratios),
with the own checks that stand in. Three are unmet and not attempted yet:
the comparator delay over mismatch, the in-situ mirror spread on this draw,
and the sign-off time (section 3). One is not built: the stability of the
follower that boosts the stage-2 gate, which is a feedback amplifier.

## 3. Sign-off

The project needs `signoff`, the group's sign-off command, installed on
every machine. `make test` runs it whole on each configuration in `signoff/`.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, which lists each row, cell and
fault not built or not met yet, with its reason.

Two configurations are judged. `signoff/stimulator.toml` holds the locked
rows of the specification, the project's own rows on the blocks, the whole
macro and the error model, and three planted faults: a P2 body on its drain
(caught by `leakage`), a one-shot timer capacitor of the wrong size (caught
by `one_shot_pulse`, and it moves the model's reset time) and an anodic
watchdog one cycle late (caught by `logic`). Its corners are those of the
locked `signoff/stimulator.limits.toml`: tt (1.55 V, 4.3 V, 27 C), ss_cold
(1.45 V, 3.5 V, 0 C, resistors and capacitors high) and ff_hot (1.65 V,
4.5 V, 70 C, low). `signoff/monitor_core.toml` judges the drawn core: DRC in
the kit's KLayout deck and Magic, LVS, one row on the core alone and two
planted layout faults (a TRIM gate via missing, caught by LVS, and a trim
switch slid under its plate, caught by the capm.10 check), at the same
three corners. Two rules of the kit are not in the sign-off's decks, so
`make layout-rules`, which `make test` runs first, checks every drawn GDS
for MIM plates over nwell, diff, tap, poly, li1 or met1 (capm.10,
`layout/check_capm.py`) and for gates over Magic's antenna ratio
(`layout/check_antenna.py`), and fails on any edge or violation.

The block benches simulate the leaf schematics. Every bench that
instantiates `monitor_core` simulates its extraction, which Magic writes and
`layout/reduce_extraction.py` reduces by merging parallel units (written
`m=N mult=N`, so a merged group draws the mismatch of N units) and dropping
shorted dummies (about 930 devices to 150, with every wire capacitor kept).

The whole sign-off runs near its 30-minute aim. The clean-clone CI run
(`.ci/run`) of commit 451e099, started on 2026-12-22 at 05:12 UTC with the
`first_pair` bench added, took 23.2 minutes on 8 cores (151 CPU minutes)
and gave every figure of section 2 unchanged, and the same figures of
`first_pair` as its own run. The CI run of commit 3f76f63 (2026-12-21,
20:17 UTC) took 28.8 minutes (189 CPU minutes), while `make test` on a
clean clone of commit 56843f7 took 33.7 minutes (222 CPU minutes) for the
same simulations. The
CI runs of commit d43a2a9 and c50a35e had taken 19.7 and 27.8 minutes (136
and 191 CPU minutes). The wake-up rows over mismatch added 32.7 to 44.5 CPU
minutes, and the time stands in `signoff/pending` (`doc/design_notes.rst`,
section 10.7). `make test` runs at most two pairs of
a bench at once (`PAIR_JOBS=2`, which the caller may override), because with
every pair started at once the load reached about 20 on 8 cores and a run
took up to 1.6 times its CPU. The pair decks run at a tolerance under which
no run met the one-shot latch's solver jump, and no run is repeated
(section 2.9 of the same notes).

## 4. Quick Start

On a fresh machine with the tools of section 5, run `make` before any
`signoff sim`: it builds the logic model, the ngspice start-up file, the
core's GDS and its reduced extraction. Two commands are then enough. The
first runs the trim search at the typical corner and prints the code-7
charge of both phases at that code, its error against 16 nC and the CPU
time of its ngspice runs. The second runs the unit tests and the whole
sign-off.

```
make pair
make test
```

The other targets run outside CI.

| Target | Runs |
|--------|------|
| `make bench B=step_loop CORNER=ss_cold` | one bench of `signoff/stimulator.toml` at one corner of the lock |
| `make logic-bench`, `make flow` | the RTL bench and reset test, and the stock OpenROAD flow, alone |
| `make crossings` | each block's shortest bench and a code-7 pair at the crossings of the operating ranges (`crossings/crossings.toml`) |
| `make records` | the model's transfer of codes 0 to 7 across storage voltage, its held trim across temperature, the held trim at 0 C and 70 C over 20 mismatch samples, and the first pair after power-up with START at once (`records/records.toml`) |
| `make worst-sample` | the transistor trim bench on model_mc's worst sample of the last sign-off, checked to be the same chip |
| `make plots` | the datasheet's plots from the last sign-off run (needs matplotlib, which it installs in `build/plot-venv`) |
| `make layout-png` | the picture of the drawn core |

Their results are recorded in `doc/design_notes.rst`.

## 5. Tools

The build and benches use the following tools where they are installed.

| Tool                 | Use                                                     |
|----------------------|---------------------------------------------------------|
| `signoff`            | sign-off of every row, DRC, LVS and extraction (required) |
| ngspice 45           | transistor benches, with d_cosim and Icarus's libvvp    |
| Icarus Verilog 13    | the co-simulated logic, the logic bench, reset test and activity run |
| Yosys with read_slang | synthesis of `stim_fsm` onto sky130_fd_sc_hd           |
| OpenROAD and its flow scripts (`$FLOW_HOME`) | the stock flow of `stim_fsm` on sky130hd |
| OpenSTA              | logic power with the activity of one 50 Hz cycle        |
| Magic and Netgen     | extraction and LVS, run through `signoff`               |
| Python 3 with NumPy, SciPy, pytest and klayout | measurements, error model, trim search, layout script and tests |
| matplotlib           | the datasheet's plots only (`make plots`)               |

The SKY130 PDK is read from `$PDK_ROOT` (default `/opt/pdk`) and the flow
scripts from `$FLOW_HOME` (default `/opt/orfs/flow`). `.ci/run` installs the
Python packages into a virtual environment of its own and checks that each
tool is present.

## 6. Benches

Every whole-macro bench feeds the macro through real source impedances and
edges, recharges the 100 nF storage through 200 kOhm (20 ms), loads it with
a 100 kOhm electrode, and starts each pair from the settled disabled state,
except `first_pair`, which starts from a supply ramp.
The pair is the plain deck `benches/pair.sp`, whose fields (code, trim bits,
conditions, supply waves, RST_N and START, probes and stop) `benches/sim.py`
fills in. The logic runs in
Icarus through d_cosim. STEP passes a sky130_fd_sc_hd buffer at transistor
level on its way in, and every logic output drives the analog through one.
The controller's inputs (clock, reset, start, enable, code and trim bits)
touch no analog block and reach the logic's bridge directly, because a kit
buffer switching at every clock edge took more than half the CPU of a pair
(`doc/design_notes.rst`, section 10.5). Because d_cosim does not survive
an ngspice reset, each pair is one ngspice run, and the benches that need
several pairs are commands that run their pairs side by side, one process
and one folder a pair (`PAIR_JOBS=N` runs at most N at once). Every pair
checks that each STEP follows a comparator decision, and a run that fails
that check fails its bench.
The trim bench reaches the binary search's code in two or three serial
stages: the code-16 charge, then the two codes around the predicted target
beside the held pair at the predicted code.

The table gives each bench with its CPU time on the extracted core, summed
over its corners and samples. For the command benches it is the CPU time that
each bench prints (of its ngspice runs, or of the logic tools for `logic`,
`logic_reset` and `flow`), from the clean-clone CI run of commit 451e099 of
section 3, which ran the same simulations as the run of section 2 and
`first_pair`. For
the decks it is the user time of `signoff sim signoff/stimulator.toml BENCH
-j 1` over the bench's corners, measured on 2026-12-20 on an earlier circuit,
except `power_loss`, which took about 0.5 minutes a corner in `signoff sim`
on 2026-12-21 after the change of `doc/design_notes.rst`, section 7.6.

| Bench              | Kind    | Corners, samples | Content                                           | CPU, all corners |
|--------------------|---------|------------------|---------------------------------------------------|------------------|
| `codes_all`        | command | tt               | codes 0 to 7, both phases, failed codes           | 11.3 min |
| `codes`            | command | every            | codes 1, 2, 4, 7, failed codes, balance and INL   | 18.1 min (ss_cold 6.6) |
| `trim`             | command | every            | search at 27 C, 4.3 V, 1.55 V, code 7 held at the corner | 18.3 min (ss_cold 6.2) |
| `wakeup`           | command | every, and 20 samples at ss_cold and ff_hot | code-1 pair, stage-2 gate and comparator bias net within U_T ln 1.02 of final, start error and held level of both phases | 28.5 min (samples 26.3) |
| `first_pair`       | command | every            | code-7 pair 250 us after both supplies rise in 5 us, balance and wake-up of the first phase | 7.0 min |
| `supply`           | command | tt               | code-7 pair and idle from one transient, bias apart, logic from OpenSTA | 2.4 min |
| `open_electrode`   | command | every            | code-7 pair into 1 GOhm: FAULT, cathodic drive, no anodic phase | 1.2 min |
| `model`            | command | every            | in-situ characterisation, model, production trim on the model, transistor code-7 pair, noise estimates | 10.5 min |
| `model_mc`         | command | tt, 20 samples   | one sample in situ, production trim on the model, error held, ratio and offset | 21.0 min |
| `model_mc_production` | command | ss_cold and ff_hot, 5 samples each | production trim on the model over mismatch | 8.0 min |
| `logic`, `logic_reset` | command | none       | self-checking RTL bench (20 cases), Icarus reset test | under 0.1 min |
| `flow`             | command | none             | stock OpenROAD flow, routing violations, slack at slow and fast | 3.6 min |
| `leakage`          | deck    | ff_hot           | bridge at rest, storage current                   | 0.3 min |
| `power_loss`       | deck    | every            | VDD removed mid-cathodic with the storage charged  | about 1.5 min |
| `power_up`         | deck    | every            | VDD late, storage late, and both from cold        | 2.9 min |
| `mirror_chain`     | deck    | every            | ratio over the tail range, wake-up, idle and active current (schematic) | 0.2 min |
| `mirror_mismatch`  | deck    | tt, 30 samples   | ratio spread (schematic)                          | 0.4 min |
| `hbridge`          | deck    | every            | switch resistance, shifter delays, leakage, VDD drop (schematic) | 1.3 min |
| `comparator_offset`| deck    | tt, 30 samples   | trip point against V_REF (schematic)              | 3.4 min |
| `step_loop`        | deck    | every            | delay, loop and pulse at 2.5 and 10 mV/us (schematic) | 3.1 min |
| `trim_capacitor`   | deck    | every            | node capacitance against code, reach (schematic)  | 0.9 min |
| `reset_switch`     | deck    | every            | residual, leakage and discharge (schematic)       | 0.2 min |
| `level_shifter`    | deck    | every            | delays and static current (schematic)             | 0.2 min |
| `core_step` (`monitor_core.toml`) | deck | every | charge of one step at code 16 and 30 uA, core alone (Magic's full extraction) | 2.0 min |

## 7. Documents

- `doc/datasheet.rst`: the macro's datasheet, with every row of the
  specification, its figure, source and run, and the plots drawn by
  `doc/plots.py` from a sign-off run (`make plots`).
- `doc/design_review.rst`: the reviews of the plan, of the first landing and
  of the signed-off landing, with the failing case, fix and covering run of
  each finding.
- `doc/design_notes.rst`: each design failure met, with its cause and fix,
  the corner crossings and the model's records.
- `doc/monitor_core.png`: the drawn core, rendered from the GDS by
  `make layout-png` (`layout/render.py`).
