# Nakim charge-imbalance meter

Nakim is a charge-imbalance meter IP for the output stage of an implantable
biphasic neural stimulator, built in IHP SG13G2 on 3.3 V sg13_hv devices. It
reads the net charge left by each cathodic and anodic pulse pair, so that the
stimulator can trim its next pulses. The stimulus flows through the IP's own
sink, a 1:1000 copy of that current integrates each phase on its own 50 pF
capacitor, and a fully differential switched-capacitor accumulator adds the
difference of the two capacitors over four pairs. The capacitors swap phases
in the order A, B, B, A and the accumulator's sign follows, so capacitor and
follower mismatch cancel to first order.

## 1 Block diagram

The signal path is shown below. Every block is a hand-written SPICE cell in
`cells/`, on the kit's devices only.

```
 stimulator DAC ──► SNKG ────────┬──────────────────────────┐
 H-bridge ──► SNKD ─ MCS ─ VXS ─ MSNK (1000 units)     MCPY (1 unit) ─ VXC ─ MCC ─ ICPY ─┬─ route A ─► CA ─ FA ─┐
                      ▲     │                                    ▲                      ├─ route B ─► CB ─ FB ─┤
                    AMP_S ◄─┴─ VREFX                  AMP_C ◄────┴─ VXS                 └─ park ───► VRST      │
                                                                                                               │
                               accumulator: Cs with sign swap, autozeroed fdota, Ci, CMFB ◄────────────────────┘
                                      │
                               OUTP, OUTN, VALID

 reference ─► bias (mirrors, VREFX, VOCM, VRST)       sequencer (VDDD) ─► level shifters (VDDD to VDD) ─► switches
```

## 2 Results

The table below gives every row of the specification that has a bench now, with
the rows that the design adds for itself. Every figure comes from one run of
`signoff run signoff/nakim.toml` on the design as committed (clean clone,
`.ci/run`, 2026-12-23, commit b99b075), through the bench named in the last
column. In that run the copy, the integrator switches and the capacitor bank
are simulated from the netlists that Magic extracted from their drawn layout
(section 3), and every other block from its schematic; the view column says
which blocks a row's bench holds: "core extracted" for the whole meter with all
three drawn cells extracted, "copy extracted" for a bench of the sink stage or
the loops that holds the drawn copy, and "schematic" for a bench with no drawn
cell. signoff's own table says "met on the schematic" for every row, as each
bench also holds schematic cells. The start-up row gives the supply ramps of
1 us, 10 us and 1 ms in that order, and the overvoltage rows the standing
imbalances -5, -1, +1 and +5 %. Rows that are not met or not built yet are
listed in `signoff/pending`; every built row was met.

At typical the first record after reset (+1 % at 150 uA) reads
+457.8 mV, the next record (-1 %) reads -471.9 mV, and the gain is
163.2 mV/nC. A limit in percent gives a figure in percent, and a phase
margin is in degrees.

| row | limit | typical | slow | fast | view | bench |
|---|---|---|---|---|---|---|
| copy_ratio_15u | at most 0.1 % | 6.8e-05 | 4.76e-05 | 8.84e-05 | copy extracted | ratio |
| copy_ratio_150u | at most 0.1 % | 5.62e-06 | 3.78e-06 | 7.59e-06 | copy extracted | ratio |
| linearity_150u | at most 2 % of the 1% reading | 0.0245 | 0.0577 | 0.0195 | core extracted | linearity |
| gain_flatness | at most 5 % | 0.0928 | 0.212 | 0.0359 | core extracted | scale |
| residual_15u | -0.1 to 0.1 % of pulse charge | mean 0.0040, sigma 0.0021, mean and three sigma from -0.0022 to 0.0102 (16 samples) |  |  | core extracted | residual |
| pm_sink_15u | at least 50 degree | 79 | 81.6 | 76.8 | copy extracted | stability |
| pm_sink_150u | at least 50 degree | 80.2 | 83.7 | 67.8 | copy extracted | stability |
| pm_copy_15u | at least 50 degree | 81.3 | 84.3 | 75.7 | copy extracted | stability |
| pm_copy_150u | at least 50 degree | 87.4 | 88.5 | 85.2 | copy extracted | stability |
| pm_accumulator | at least 50 degree | 90.5 | 90.6 | 90.6 | copy extracted | stability |
| pm_common_mode | at least 50 degree | 95 | 94.4 | 95.7 | copy extracted | stability |
| reference_startup | at most 50 us | 0.482, 0.023, 0 | 0.463, 0.0552, 0 | 0.496, 0, 0 | schematic | startup |
| supply_power | at most 130 uW | 69.6 |  |  | core extracted | power |
| function_typical | 140 to 195 mV/nC | 163 |  |  | core extracted | chain |
| function_corners | 110 to 230 mV/nC | 163 | 148 | 181 | core extracted | chain |
| output_common_mode | at most 50 mV | 1.84 | 1.83 | 2.23 | core extracted | chain |
| valid_strobe | 2 to 2 strobes | 2 | 2 | 2 | core extracted | chain |
| clamp_offset_charge | at most 0.01 % of pulse charge | -4.5e-12 | 5.82e-11 | -9.48e-11 | copy extracted | clamp_offset |
| park_before_phase | at most 10 mV | 1e-07 | 1e-07 | 2e-07 | core extracted | chain |
| break_before_make | at least 1 ns | 3.9 | 6.02 | 2.34 | core extracted | nonoverlap |
| snkd_drain_source | at most 3.3 V | 2.43, 2.15, 2.15, 2.62 | 2.81, 1.86, 1.93, 2.99 | 2.3, 2.47, 2.48, 2.27 | copy extracted | overvoltage |
| snkd_drain_gate | at most 3.3 V | 2.01, 2.14, 2.14, 2.14 | 2.11, 1.81, 1.81, 2.3 | 2.36, 2.51, 2.52, 2.52 | copy extracted | overvoltage |
| parked_charge | at most 0.001 % of pulse charge | 0.000158 | 0.000136 | 0.000192 | copy extracted | clamp_offset |
| balanced_150u | -0.01 to 0.01 % of four pulse charges | 0.00327 | 0.00514 | 0.00295 | core extracted | linearity |
| transfer_common_mode | at most 50 mV | 8.75 | 11 | 5.37 | core extracted | chain |
| reset_before_record | at most 1 mV | 0.188 | 0.142 | 0.249 | core extracted | chain |
| pm_autozero | at least 50 degree | 101 | 101 | 100 | copy extracted | stability |

The residual's spread is a tenth of the 0.0194 % sigma that the run on commit
625dd3a gave. Between the two runs the cells changed only in the OTA's
common-mode reach (Nakim design failures, 4.8), and the whole-chain decks
moved to KLU; that run's per-sample figures were not kept, so which change
narrowed the spread is not known.

The plot below shows the first record of the chain bench at typical from the
same run (copy, integrator and capacitor bank extracted, others schematic),
drawn by doc/plot_record.py. CA takes the cathodic phase of pairs 1 and 4 and
CB that of pairs 2 and 3, so the order is 0, 1, 1, 0, and the reading grows
by one pair's share after each transfer. At each reversal of the bench's
H-bridge SNKD rises to the rail plus the electrode's stored voltage for about
1 us, until the sink conducts.

![One record at +1 % and 150 uA](doc/record.png)

## 3 Drawn core

The copy, the integrator's route, park and reset switches and the capacitor
bank are drawn by one klayout.db script, layout/core.py, on the kit's PCells
(`make layout`; no GDS is committed). signoff checks each of them with the
kit's DRC decks, compares it with its schematic and extracts it
(signoff/copy.toml, signoff/integrator.toml, signoff/capbank.toml, all
`SIGNOFF PASS` in the run above), and the whole-chain benches then use the
extracted netlists. The copy's isolated well cannot be compared by signoff's
LVS; its diode stays in the schematic-only cell `copywell`, and `make
lvs-copy` runs the kit's own KLayout LVS on the copy with its well instead
(see `signoff/pending`, row `copy-isolbox-lvs`). The plot below is drawn by
`make layout-plot` (layout/plot.py).

![The drawn core](doc/layout.png)

## 4 Getting started

Two commands on a fresh machine of this kind, from the project's root. The
first runs the main job, the whole chain at the typical corner, and prints the
+1 % and -1 % readings (`reading_pos_mv`, `reading_neg_mv`) and the gain
(`gain_mv_per_nc`). The second installs what the tests use and passes them.

```
make chain
make test
```

`make test` runs the project's own tests, the kit's LVS of the drawn copy,
and then `signoff run` on every configuration in `signoff/`: the meter
(`signoff/nakim.toml`) and its three drawn cells. Continuous integration
runs `.ci/run`, which installs its Debian and Python packages and then calls
`make test`.

## 5 Sign-off

The project needs the `signoff` command, the sign-off tool of this design
flow, together with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog,
Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure stands in `signoff/pending` with its reason and best
figure.

The simulator runs with gear integration, reltol = 1e-4 and xtrtol = 4
(signoff/nakim.toml); ngspice's log reports the last as an override of trtol
once XSPICE devices are present. At 7 the linearity bench stops at a phase
start with a timestep too small (Nakim design failures, 4.5). Every deck on
the bench stimulator (benches/stimulator.inc) solves with KLU, which took
227 s of CPU on a residual record against 246 s for Sparse 1.3 (below). The
stability bench stays on Sparse 1.3, because its operating point does not
converge with KLU.

The record figures come from `make tolerance` (benches/tolerance.sh), which
runs the residual deck at typical with no mismatch (a balanced record at
15 uA, copy, integrator and capacitor bank extracted) five times side by
side: as configured, with reltol halved, with the truncation tolerance at
ngspice's own 1, with the largest step cut to 0.5 us, and with Sparse 1.3 in
place of KLU. The table below gives what each read and its CPU time.

| run | residual of the balanced record, % of pulse charge | CPU |
|---|---|---|
| as configured | 0.00234 | 227 s |
| reltol = 5e-5 | 0.00243 | 267 s |
| xtrtol = 1 | 0.00243 | 302 s |
| 0.5 us largest step | 0.00207 | 312 s |
| Sparse 1.3 | 0.00366 | 246 s |

The tighter settings move the figure by at most 0.00027 %, and the solver by
0.00132 %, both inside the 0.005 % that the tolerance must hold. The
whole-run figures below come from two clean-clone runs on this machine's 8
cores with nothing else running: the run of section 2 (commit b99b075) and a
second run on commit d6ef563, which differs from it in documents only and
gave the same figures. The run times of single runs are the spans between a
run folder's deck and its log.

| run | b99b075 | d6ef563 |
|---|---|---|
| whole `.ci/run` on a clean clone with an empty HOME (tests, kit LVS of the copy, the three drawn cells' configurations and `signoff run signoff/nakim.toml`: eleven benches at up to three corners, 16 mismatch samples), wall | 28.2 min | 34.2 min |
| the same, CPU of all its processes | 194 core-min | 238 core-min |
| the same on 2 cores, estimated as the CPU time halved | 97 min | 119 min |
| `signoff run signoff/nakim.toml` alone, wall | 27.0 min | 33.0 min |
| longest single run (linearity, 5 records), wall | 19.0 min (slow) | 23.9 min (fast) |
| scale (4 records), per corner, wall | 14.5 to 14.9 min | 17.2 to 19.1 min |
| chain (2 records), per corner, wall | 6.3 to 6.5 min | 6.9 to 7.4 min |
| one residual sample (1 record), wall | 3.6 to 4.2 min | 4.2 to 5.2 min |

The same work took 23 % more CPU in the second run; the machine's speed, not
the design, moved it. No run on 2 cores was made, and by the second run's
CPU time it would end within a minute of CI's 120-minute limit there. The
records at +1 % and -1 % and 150 uA are simulated by three benches at each
corner (chain, scale and linearity, two records each), because benches share
no results; that repetition is the largest saving left (Nakim design review,
R10).

## 6 Interface rule

The meter measures the sink's charge within each phase flag and its extension
to the next falling clock edge. The stimulator must bring SNKG to VSS within 1
us of the flag's fall, or open the H-bridge outside phases. Charge that flows
later is not seen. The benches' DAC stand-in obeys the rule. `make mismatch`
runs the same +1 % record at 150 uA with the gate released 5 us late: the
reading's error moved by 0.00016 % of four pulse charges, because the route
stays closed until the first falling clock edge after the flag, about 24 us
later (doc/mismatch.md, section 4, schematic with the core extracted).

## 7 Contents

The repository is laid out as below.

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the top cell `meter.sp` and the sequencer's ngspice view |
| `layout/` | the drawn core's klayout.db script, its plot and the kit LVS of the copy |
| `rtl/` | the sequencer in SystemVerilog, its d_cosim wrapper and a short demonstration bench |
| `benches/` | plain ngspice decks, the stimulator, the DAC stand-in and the tolerance study |
| `crossings/` | the configuration and table writers of the crossing and mismatch runs |
| `nakim/` | measurement code that turns the benches' tables into figures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review, the design failures, the crossing and mismatch records, and the plots with their generators |

`make seq-demo` runs the sequencer alone in Icarus and prints its controls
over one record. `make crossings` and `make mismatch` run the longer sweeps
outside CI and write doc/crossings.md and doc/mismatch.md, both from the
design as committed.
