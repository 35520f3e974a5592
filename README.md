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

The datasheet, doc/datasheet.md, gives the ports, operating conditions,
timing, results, error budget and noise estimate with their curves.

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

The table below gives every row of the specification, with the rows that the
design adds for itself. Every figure comes from one run of
`signoff run signoff/nakim.toml` on the design as committed (clean clone,
`.ci/run`, 2026-12-23, commit 8a01150), through the bench named in the last
column. In that run the copy, the integrator switches and the capacitor bank
are simulated from the netlists that Magic extracted from their drawn layout
(section 5), and every other block from its schematic. The view column says
which blocks a row's bench holds: "core extracted" for the whole meter with all
three drawn cells extracted, "copy extracted" for a bench of the sink stage or
the loops that holds the drawn copy, and "schematic" for a bench with no drawn
cell. The model rows compare the model with a record on the extracted core
(section 3), the logic rows come from the RTL in Icarus and the flow rows from
the routed sequencer (section 4). signoff's own table says "met on the
schematic" for every analog row, as each bench also holds schematic cells.
The start-up row gives the supply ramps of 1 us, 10 us and 1 ms in that
order, the overvoltage rows the standing imbalances -5, -1, +1 and +5 %, and
the regulation row -1 and +1 %. The chain bench simulates each distinct
record of the transfer rows once a corner: +1 % and -1 % at 150 uA (the
gain), then -0.5, 0 and +0.5 % at 150 uA (with the first two, the line and
the balanced record), then +1 % and -1 % at 15 uA (the flatness). Every row
was met, and the run ended `SIGNOFF PASS` with its three planted faults
caught: a ring on the sink's drain (`sink_ring_on_drain`, row
snkd_drain_source), the follower outputs crossed at the accumulator
(`meter_followers_crossed`, row model_agreement) and an ABAB order in the
sequencer (`sequencer_abab_order`, row logic_failures). The layout's planted
fault is caught in signoff/capbank.toml, which also passed. The stretch row
resolution_0p01pct, which gates nothing, was met at every corner.

At typical the first record after reset (+1 % at 150 uA) reads +471.8 mV, the
next record (-1 %) reads -486.9 mV, and the gain is 163.2 mV/nC. A limit in
percent gives a figure in percent, and a phase margin is in degrees. The
figures of residual_15u are in % of four pulse charges, as a record's reading
in percent is.

| row | limit | typical | slow | fast | view | bench |
|---|---|---|---|---|---|---|
| copy_ratio_15u | at most 0.1 % | 6.68e-05 | 4.58e-05 | 8.87e-05 | copy extracted | ratio |
| copy_ratio_150u | at most 0.1 % | 5.44e-06 | 3.56e-06 | 7.46e-06 | copy extracted | ratio |
| linearity_150u | at most 2 % of the 1% reading | 0.0468 | 0.00426 | 0.0259 | core extracted | chain |
| gain_flatness | at most 5 % | 0.225 | 0.0382 | 0.214 | core extracted | chain |
| residual_15u | -0.1 to 0.1 % of pulse charge | mean 0.0021, sigma 0.0021, mean and three sigma from -0.0041 to 0.0083 (16 samples) |  |  | core extracted | residual |
| pm_sink_15u | at least 50 degree | 83.4 | 83.8 | 82.9 | copy extracted | stability |
| pm_sink_150u | at least 50 degree | 76.7 | 79.6 | 75.8 | copy extracted | stability |
| pm_copy_15u | at least 50 degree | 81.3 | 84.4 | 75.5 | copy extracted | stability |
| pm_copy_150u | at least 50 degree | 87.4 | 88.5 | 85.1 | copy extracted | stability |
| pm_accumulator | at least 50 degree | 90.5 | 90.6 | 90.6 | copy extracted | stability |
| pm_common_mode | at least 50 degree | 95 | 94.4 | 95.7 | copy extracted | stability |
| reference_startup | at most 50 us | 0.482, 0.023, 0 | 0.463, 0.0552, 0 | 0.496, 0, 0 | schematic | startup |
| supply_power | at most 130 uW | 71.2 |  |  | core extracted | power |
| function_typical | 140 to 195 mV/nC | 163 |  |  | core extracted | chain |
| function_corners | 110 to 230 mV/nC | 163 | 148 | 181 | core extracted | chain |
| output_common_mode | at most 50 mV | 1.82 | 1.86 | 2.25 | core extracted | chain |
| valid_strobe | 7 to 7 strobes | 7 | 7 | 7 | core extracted | chain |
| model_agreement | at most 5 % | 0.0629 | 0.0379 | 0.0773 | model against core extracted | model |
| resolution_0p01pct (stretch) | at least 1 | 1.33 | 1.28 | 1.39 | model | model |
| logic_failures | at most 0 checks | 0 |  |  | RTL in Icarus | logic |
| logic_checks | at least 100 checks | 471449 |  |  | RTL in Icarus | logic |
| logic_unknown_after_reset | at most 0 outputs | 0 |  |  | RTL in Icarus | logic |
| flow_setup_slow | at least 0 ns | 23498 |  |  | routed sequencer | flow |
| flow_hold_slow | at least 0 ns | 0.402 |  |  | routed sequencer | flow |
| flow_setup_fast | at least 0 ns | 23499 |  |  | routed sequencer | flow |
| flow_hold_fast | at least 0 ns | 0.138 |  |  | routed sequencer | flow |
| flow_routing | at most 0 violations | 0 |  |  | routed sequencer | flow |
| clamp_offset_charge | at most 0.01 % of pulse charge | -1.9e-10 | -7.68e-11 | 1.32e-10 | copy extracted | clamp_offset |
| park_before_phase | at most 10 mV | 1e-07 | 1e-07 | 2e-07 | core extracted | chain |
| break_before_make | at least 1 ns | 3.91 | 6.05 | 2.35 | core extracted | nonoverlap |
| snkd_drain_source | at most 3.3 V | 2.52, 2.15, 2.15, 2.74 | 2.88, 1.86, 1.98, 3.09 | 2.29, 2.47, 2.48, 2.4 | copy extracted | overvoltage |
| snkd_drain_gate | at most 3.3 V | 2.01, 2.14, 2.14, 2.14 | 2.19, 1.81, 1.81, 2.41 | 2.36, 2.51, 2.52, 2.52 | copy extracted | overvoltage |
| parked_charge | at most 0.001 % of pulse charge | 0.000158 | 0.000136 | 0.000192 | copy extracted | clamp_offset |
| balanced_150u | -0.01 to 0.01 % of four pulse charges | 0.000492 | 0.0019 | 0.000593 | core extracted | chain |
| transfer_common_mode | at most 50 mV | 8.7 | 11.1 | 5.35 | core extracted | chain |
| reset_before_record | at most 1 mV | 0.189 | 0.142 | 0.25 | core extracted | chain |
| pm_autozero | at least 50 degree | 101 | 101 | 100 | copy extracted | stability |
| sink_regulation | at least -100 mV | 0.0455, -0.151 | -0.005, -0.167 | 0.0818, 0.0407 | copy extracted | overvoltage |
| supply_order | at most 0.3 V | 0.000245 | 0.000345 | 0.000184 | core extracted | supply_order |

The stability rows give the worse of the two drain levels, SNKD at 1.0 V and
at 3.5 V. In that run the sink loops were 1 to 8 degrees worse at 1.0 V,
and the copy loops' margins at the two levels differed by less than
0.02 degree.

The plot below shows the first record of the chain bench at typical from the
same run (copy, integrator and capacitor bank extracted, others schematic),
drawn by doc/plot_record.py. CA takes the cathodic phase of pairs 1 and 4 and
CB that of pairs 2 and 3, so the order is 0, 1, 1, 0, and the reading grows
by one pair's share after each transfer. At each reversal of the bench's
H-bridge SNKD rises to the rail plus the electrode's stored voltage for about
1 us, until the sink conducts.

![One record at +1 % and 150 uA](doc/record.png)

## 3 Model

nakim/model.py gives a record's reading from the charge of each of its
phases. The reading is the accumulator gain Cs/Ci times the signed sum, over
the order A, B, B, A, of the difference of the two follower outputs after
each pair, and each phase lowers its capacitor by its copied charge over the
capacitance. Its terms are fitted at each corner by the `model` bench
(nakim/modelbench.py, decks benches/model_*.sp) on the same cells as the
whole chain, with the copy, integrator and capacitor bank extracted. The
table below gives each term with the block simulation that sets it.

| term | block simulation |
|---|---|
| copy ratio against SNKD | DC sweep of SNKD from 1.0 to 3.5 V at 15 and 150 uA (sink, copy and loop amplifiers on the reference and bias cells) |
| copy output impedance | DC sweep of the ICPY level at SNKD = 2.25 V |
| CA and CB | AC weighing of each plate with its switches, followers and wire load |
| Cs and Ci | AC weighing of the accumulator's capacitors at their sizes in the netlist |
| follower transfer | DC sweep of a follower on its bias mirror |
| route and reset charge, CA to CB coupling | transient of one phase into CA from an ideal copy stand-in of 150 nA and of 15 nA |
| leakage of CA and CB | DC sweep of the held plates with the integrator's switches open |
| parked sink | operating point of the parked sink and copy with SNKD on the 3.6 V rail |
| settling at the phase edges | transient of one balanced pair through the sink and copy, parked and released by the sequencer, with ICPY held in the middle of its ramp, at 15 and at 150 uA (benches/model_edges.sp) |
| readout residue | a record on the readout alone with both plates held at the level a balanced pair leaves them, at 15 and at 150 uA (benches/model_readout.sp; `make budget-check` only) |
| noise | `.noise` of the copy's error current (copy less a thousandth of the sink, 1/f included) and of a follower on Cs, with kT/C of the resets and transfers |

The bench then simulates the +1 % record at 150 uA on the whole meter and
compares the model's reading, given the phase charges of that record, with
the transistors'. In the run of section 2 they read 471.5 and 471.8 mV at
typical, 420.7 and 420.6 mV at slow and 533.7 and 534.1 mV at fast, within
0.08 % (row model_agreement, at most 5 %).

The extracted bank couples CA and CB: in the run of section 2 the plate that
is not routed follows the other one's fall by 0.68 % at typical (0.61 to
0.75 % over the corners, from the switch transient). This lowers the gain by that
share and cancels in a balanced record. In a balanced record at typical, every
term of the model that the sign-off run fits leaves +0.0020 % of four pulse
charges at 15 uA and +0.0009 % at 150 uA: the settling at the phase edges
+0.0012 and +0.0002 %, the route charge at the coupled start of each pair's
second phase about +0.0006 %, and charge that the parked sink draws between
phases and the meter never sees +0.00016 and +0.000016 %. Alone, the terms of
capacitor and follower mismatch, injection, coupling and output impedance
cancel over the alternated order.

Noise is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The copy's error current from `.noise` is
integrated against the record's phase windows on a fine linear grid, and the
noise of FA - FB, tracked on Cs through the sampling switches with the
followers on their bias mirrors, is taken at the four sampling instants with
the record's signs. That density already holds the switches' kT/Cs, so only
the transfer's 2 kT/Cs a pair is added, with the kT/C of the capacitor
resets. In the run of section 2 the estimated sigma of a record at typical
is 0.024 % of four pulse charges at 15 uA and 0.0075 % at 150 uA, and a
0.01 % imbalance at 150 uA reads 1.33 (typical), 1.28 (slow) and 1.39 (fast)
times the noise, so the stretch row is met. At 150 uA the copy's 1/f noise
is still the largest source, 0.0072 % at typical, and it set the sink and
copy units at 10 um / 4 um: with 10 um / 1 um units the same imbalance read
0.65 to 0.70 times the noise (Nakim design failures, 1.8). The OTA's own
noise is not in the estimate.

The settling term is the share of a phase's charge that the copy gains or
loses against the sink while the loops start and stop, beyond what the DC
ratio and the output factor over the phase's ramp give. In the edges
transient at typical (run of section 2) the copy gains 0.07 % of a phase at
15 uA and loses 0.35 % at 150 uA, nearly alike in both phases: the cathodic
phase keeps 12 ppm (15 uA) and 2 ppm (150 uA) more than the anodic one,
which is what a balanced record reads. At slow the copy loses 0.20 % at
15 uA and 0.54 % at 150 uA. The common part lowers the gain at 150 uA more
than at 15 uA. With the term, the model's gain (doc/model_records.md,
section 2, on the fits of the run of section 2) is 163.69 mV/nC at 15 uA and
163.15 at 150 uA at typical, 148.84 and 148.41 at slow and 181.19 and 181.06
at fast, against 163.56 and 163.20, 148.35 and 148.30, and 181.60 and 181.22
from the chain bench's records of the same run: within 0.1 % at 150 uA and
0.33 % at 15 uA. Both fall from 15 to 150 uA, the model by 0.07 to 0.33 %
and the transistors by 0.04 to 0.23 %. On the 10 um / 1 um units the model
without the term gave a change with amplitude of the wrong sign at every
corner.

The injection of the route and park switches is now taken at the plate's own
end level. The extracted bank couples the pair's first phase into the other
plate (0.68 % at typical), so the second phase's plate starts about 9 mV
under VRST at 150 uA; ICPY, parked at VRST, gives up its 49 fF's share of
that as the route closes, which reads as about 6 ppm of the phase more
imbalance. The model first took that level from VRST, and missed it.

`make budget-check` (outside CI) runs the model bench with the readout
residue fitted too, and two balanced transistor records (150 uA, then 15 uA,
benches/model_balanced.sp) at each sign-off corner, and sets the budget's
total beside the transistors'. Both are turned into charge at the gain of the
ideal equation. doc/model_records.md, section 5, records the run on the
design of 62a21b2, from the schematic with the drawn cells extracted; the
table below gives its figures in % of four pulse charges. Other terms is the
total less the settling and readout shares; at a corner it is the route
charge taken at the coupled start, the parked sink and the leakage of the
held plate.

| corner | amplitude | settling | readout | other terms | total | transistors | ratio |
|---|---|---|---|---|---|---|---|
| typical | 15 uA | 0.0012 | -0.0000002 | 0.00081 | 0.0020 | 0.0020 | 1.04 |
| typical | 150 uA | 0.0002 | 0.00000002 | 0.00066 | 0.00086 | 0.0012 | 0.74 |
| slow | 15 uA | -0.0020 | 0.00000007 | 0.00070 | -0.0013 | -0.0020 | 0.64 |
| slow | 150 uA | 0.0009 | 0.00000003 | 0.00055 | 0.0015 | 0.0017 | 0.84 |
| fast | 15 uA | 0.0022 | -0.0000001 | 0.00045 | 0.0026 | 0.0025 | 1.07 |
| fast | 150 uA | 0.0006 | 0.00000004 | 0.00042 | 0.0010 | 0.0010 | 0.99 |

The budget holds the transistors within a factor of 2 at all six points, and
with the right sign at slow and 15 uA, where both are negative. The run on
058f3af, with 10 um / 1 um units and the stimulator's decks on KLU, missed
the factor at two points: at slow and 150 uA the transistors read 0.0057 %
against a budget of 0.0028 %, and at fast and 15 uA 0.0007 % against
0.0018 %. Both the units and the solver changed between the two runs, and
which of them closed the misses was not separated. The readout residue
(switch charge and autozero residue of the accumulator, plates on an ideal
source) is below 0.000001 % at every corner and current.

Records too long for CI run through the model. `make model-spread` runs the
model's block decks over 30 mismatch samples at typical, and `make
model-records` then gives the linearity from -5 to +5 % at 15, 47 and 150 uA,
the gain against amplitude in ten steps, the balanced residual over 1000
mismatch draws at 15 and 150 uA, 1000 pairs with the electrode carried to
its steady state and the budget check's table, in doc/model_records.md
(model; fits of the run of section 2, the spread of `make model-spread` and
the budget check's run, both on the design of 62a21b2). Over the ten
amplitudes the gain falls by 0.07 to 0.33 % from 15 to 150 uA, and the
deviation from a line over -5 to +5 % at 150 uA is at most 0.0027 % of the
5 % reading. The 1000 draws spread with the settling difference of the two
phases over the mismatch samples (12 ppm at 15 uA, 33 ppm at 150 uA): the
residual at 15 uA has a mean of 0.0021 % and a sigma of 0.0012 %, against a
mean of 0.0021 % and a sigma of 0.0021 % over the transistor residual
bench's 16 samples in the run of section 2.

## 4 Sequencer

rtl/sequencer.sv is checked by the `logic` bench (benches/logic.sh), a
self-checking Icarus testbench (rtl/sequencer_tb.sv) around a model of the
schedule that it holds itself. It compares every output 5 us after every clock
edge, and checks the order A, B, B, A and the sampling sign at each VALID,
that exactly one of RTA, RTB and PARK is high, that autozero, sampling and
transfer never overlap or share an edge (discards included), that TRF is
never high with CI open, that every capacitor reset lasts ten falling edges,
and that VALID lasts exactly one clock. Its records cover both orders of the
phases, the limits of the protocol, every protocol error of the architecture
with no VALID and then a good record, RSTN during a phase, a flag rising after
8, 9 and 10 quiet clocks after RSTN, a discard and a record, a new phase at
every clock from E+1 to E+16 after a record's fourth pair, and 60 records
from fixed-seed random flags. The reset test counts X and Z outputs after
RSTN.

After its fourth pair a record enters the hold at E+6, so every record starts
from the preset that the first after reset has: the capacitors in reset and
the accumulator's common mode and outputs preset with AZ, ARS and SMPD on,
for at least seven clocks, released at E+16. VALID lasts exactly one clock,
and CI stays closed until it ends. On entering the hold TRF falls first, CI
opens at the next falling edge, AZ and ARS rise on the rising edge after, and
SMPD on the falling edge after that. The testbench checks the preset before
every record. The planted fault `sequencer_abab_order`
(tests/faults/sequencer_order.patch, an order bit that follows the pair
count's low bit) fails it, and `make mutants` runs 22 further slips of the
RTL against it (doc/mutants.md, generated by benches/mutants.sh; every one
was killed). `make record-pair` runs two balanced records at 15 uA in one
transient at the three corners (bench `record_pair` of
crossings/crossings.toml). In its run on the RTL of commit 76225ab, before
the shifters' power-on hold of commit 16552c5, with the copy, integrator and
capacitor bank extracted, the second record read within 0.00038 % of four pulse charges of the first
(typical 0.00231 and 0.00229 %, slow 0.00363 and 0.00326 %, fast 0.00108 and
0.00094 %).

The `flow` bench (flow/run.sh) takes the RTL through the kit's stock OpenROAD
flow ($FLOW_HOME, platform ihp-sg13g2) to a routed block, with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 % derate in
every stage's SDC, and reads the worst slacks after the final extraction and
the detailed router's violations. In the run of section 2 the routed block has
321 cells on a core of 97 um by 94.5 um. The flow's own `make lvs` fails as installed and is not
used, and no GDS of the sequencer is written.

## 5 Drawn core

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
`make layout-plot` (layout/plot.py). It shows the capacitor bank, the copy
and the integrator at one scale with a 100 um bar, repeats the copy and the
integrator enlarged 12 times in insets with 10 um bars, and colours the
bank's MIM units by their top-plate net (CA magenta, CB cyan, dummies in the
kit's MIM pattern).

![The drawn core](doc/layout.png)

## 6 Getting started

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

## 7 Sign-off

The project needs the `signoff` command, the sign-off tool of this design
flow, together with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog,
Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure stands in `signoff/pending` with its reason and best
figure.

The simulator runs with gear integration, reltol = 1e-4 and xtrtol = 4
(signoff/nakim.toml); ngspice's log reports the last as an override of trtol
once XSPICE devices are present. At 7 a five-record deck stopped at a phase
start with a timestep too small (Nakim design failures, 4.5). Every deck
solves with Sparse 1.3, ngspice's default. The decks on the bench stimulator
(benches/stimulator.inc) once used KLU, which took 0.92 of the CPU in the
table below, but its Newton iterations depend on the order of the netlist's
instances: once the copy was drawn with a 10 um / 4 um unit, Magic's new
order made KLU take 6.6 times as many over the start of the power bench,
while Sparse 1.3 took the same number in either order (Nakim design
failures, 4.11).

The settings come from `make tolerance` (benches/tolerance.sh), which runs
the residual deck at typical with no mismatch (a balanced record at 15 uA,
copy, integrator and capacitor bank extracted) side by side under each
setting of the table below. The run that chose reltol was made while the
configuration held reltol = 1e-4 and KLU, on the design before the power-on
hold and the sequencer's hold after every record, with eight other processes
on the machine's 8 cores. The table gives what each read and its CPU time as
a ratio to the configuration of that run. Since then the script runs KLU as
its variant, as Sparse 1.3 is configured.

| run | residual of the balanced record, % of four pulse charges | change | CPU | CPU ratio |
|---|---|---|---|---|
| reltol = 1e-4 (configured then) | 0.002309 | | 241 s | 1 |
| reltol = 5e-5 | 0.002550 | +0.00024 | 284 s | 1.18 |
| xtrtol = 1 | 0.001947 | -0.00036 | 320 s | 1.33 |
| 0.5 us largest step | 0.002181 | -0.00013 | 326 s | 1.35 |
| Sparse 1.3 | 0.003681 | +0.00137 | 262 s | 1.09 |
| reltol = 2e-4 | 0.002173 | -0.00014 | 217 s | 0.90 |
| reltol = 5e-4 | -0.001243 | -0.00355 | 183 s | 0.76 |
| 10 us largest step | 0.004422 | +0.00211 | 239 s | 0.99 |
| 20 us largest step | 0.001364 | -0.00095 | 237 s | 0.98 |

The cheapest setting that moves the figure by at most 0.0005 % of four pulse
charges is reltol = 2e-4, at 0.90 of the CPU. The chain bench's seven records
ran at it at the three corners (`signoff sim`, 21.6 min a corner), but once
the shifters' power-on hold was in, the model bench's record at typical
stopped at 7.151 ms, the anodic start of its fourth pair, with a timestep too
small in the sink well's diode, while the same deck ran through at 1e-4
(Nakim design failures, 4.10). The configuration therefore keeps
reltol = 1e-4. A longer largest step saves no CPU, because the error control
of the devices, not the step limit, sets the steps between the clock edges,
and it moves the figure by up to 0.0021 %.

Nearly all of a run's CPU goes into its four-pair records, so CI holds at
most 45 of them, counted from the configuration by `make records`
(nakim/cirecords.py), which `make test` prints first. The table below gives
the count of the configuration as committed.

| bench | records |
|---|---|
| chain, seven records at each of three corners | 21 |
| residual, one record for each of 16 mismatch samples at typical | 16 |
| model, one record at each corner | 3 |
| planted fault `meter_followers_crossed`, the model bench again at each corner | 3 |
| all | 43 |

The table below gives the times of the clean-clone `.ci/run` of section 2
(commit 8a01150, empty HOME, CI=true, this machine's 8 cores, alone on the
machine) beside two runs with the 10 um / 1 um units and the stimulator's
decks on KLU: 058f3af (two ngspice runs outside CI shared its first five
minutes) and a775aab (alone). The times of single runs are the spans between
a run folder's deck or command and its log.

| run | 058f3af (KLU) | a775aab (KLU) | 8a01150 (Sparse 1.3) |
|---|---|---|---|
| whole `.ci/run`, wall | 55.2 min | 46.0 min | 25.6 min |
| the same, CPU of all its processes | 271 core-min | 246 core-min | 126 core-min |
| the same on 2 cores, estimated as the CPU time halved | 135 min | 123 min | 63 min |
| `signoff run signoff/nakim.toml`, its spec check, wall | 36.9 min | 33.0 min | 17.2 min |
| its faults, after the spec check, wall | 16.2 min | 11.0 min | 7.4 min |
| chain, per corner, wall | 35.8 to 36.8 min | 32.0 to 32.9 min | 16.9 to 17.2 min |
| model (block decks, edges and 1 record), per corner, wall | 8.6 to 8.9 min | 7.1 to 7.6 min | 3.5 min |
| one residual sample (1 record), wall | 5.0 to 5.6 min | 4.6 to 5.8 min | 2.3 to 2.7 min |

Sparse 1.3 halved the time of every record. The chain bench at typical on
the design of a775aab under Sparse 1.3 (`signoff sim`) took 20.4 min of CPU,
as did the same bench on the 10 um / 4 um units run beside it, and gave the
same verdicts as under KLU (linearity 0.012 against 0.011 %, balanced record
0.0039 against 0.0037 %), so the gain is the solver's and not the units'. The solver study of the table above had found KLU 8 % cheaper on
one residual record, on an earlier design. By its CPU time halved, a run on
2 cores would now take about 63 minutes. No run on 2 cores was made, and
machines here differ by up to 2.6 times in CPU time.

## 8 Interface rule

The meter measures the sink's charge within each phase flag and its extension
to the next falling clock edge. The stimulator must bring SNKG to VSS within 1
us of the flag's fall, or open the H-bridge outside phases. Charge that flows
later is not seen. The benches' DAC stand-in obeys the rule. `make mismatch`
runs the same +1 % record at 150 uA with the gate released 5 us late: the
reading's error moved by 0.00016 % of four pulse charges, because the route
stays closed until the first falling clock edge after the flag, about 24 us
later (doc/mismatch.md, section 4, schematic with the core extracted).

## 9 Contents

The repository is laid out as below.

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the top cell `meter.sp` and the sequencer's ngspice view |
| `layout/` | the drawn core's klayout.db script, its plot and the kit LVS of the copy |
| `rtl/` | the sequencer in SystemVerilog, its d_cosim wrapper, its self-checking testbench and a short demonstration bench |
| `benches/` | plain ngspice decks, the model's block decks, the stimulator, the DAC stand-in, the logic bench's script and the tolerance study |
| `flow/` | the sequencer's stock OpenROAD flow: script, settings, SDC and report hooks |
| `crossings/` | the configuration and table writers of the crossing and mismatch runs |
| `nakim/` | measurement code that turns the benches' tables into figures, the model, its bench and its long records |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its curves and generator, the design review, the design failures, the crossing, mismatch and model records, and the plots with their generators |

`make seq-demo` runs the sequencer alone in Icarus and prints its controls
over one record, `make logic` runs its testbench and `make flow` its stock
flow. `make crossings` and `make mismatch` run the longer sweeps outside CI
and write doc/crossings.md and doc/mismatch.md. They hold the runs on
fa17c29 and 3423207, with 10 um / 1 um sink and copy units and the
stimulator's decks on KLU, and have not been rerun on the present units,
except the copy ratio's change (`signoff/pending`, `copy-ratio-change`). `make
model-spread`, `make budget-check` and then `make
model-records` write doc/model_records.md (section 3). `make datasheet RUN=...
LABEL=...` draws doc/datasheet.md's generated sections and its curves from a
named sign-off run and the model records in build/model; it needs matplotlib,
which CI does not install. The datasheet now comes from the clean-clone run of
section 2 on 8a01150, with the model records of `make budget-check` and `make
model-spread` on the design of 62a21b2, the same cells and model decks.
