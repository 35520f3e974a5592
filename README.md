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

The table below gives every row of the specification that has a bench now,
with the rows that the design adds for itself (`park_before_phase`,
`clamp_offset_charge`, `break_before_make`). Every figure comes from the
schematic, because no block is drawn yet, and from one run of `signoff run
signoff/nakim.toml` on the design as committed, through the bench named in the
last column. The rows that the specification holds on the extracted netlist
(copy ratio, linearity, gain flatness) are therefore met on the schematic only.
Rows that are not met or not built yet are listed in `signoff/pending`.

At typical the first record after reset (+1 % at 150 uA, 2.80 nC of net
imbalance measured at the electrode) reads +472.5 mV, the next record (-1 %,
-2.90 nC) reads -475.6 mV, and the gain is 166.3 mV/nC. A limit in percent
gives a figure in percent, and a phase margin is in degrees.

| row | figure | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|---|
| copy_ratio_15u | ratio drift, 15 uA, SNKD 1.0 to 3.5 V | at most 0.1 % | 8.6e-07 | 1.1e-06 | 6.3e-07 | ratio |
| copy_ratio_150u | ratio drift, 150 uA, SNKD 1.0 to 3.5 V | at most 0.1 % | 1.2e-07 | 1.5e-07 | 7.7e-08 | ratio |
| linearity_150u | deviation from a line, -1 to +1 % at 150 uA | at most 2 % of the 1 % reading | 0.0361 | 0.0102 | 0.0736 | linearity |
| gain_flatness | change of reading per nC, 15 to 150 uA | at most 5 % | 0.155 | 0.165 | 0.150 | scale |
| pm_sink_15u | sink loop phase margin, 15 uA | at least 50 degrees | 77.1 | 79.9 | 74.9 | stability |
| pm_sink_150u | sink loop phase margin, 150 uA | at least 50 degrees | 68.9 | 74 | 63.3 | stability |
| pm_copy_15u | copy loop phase margin, 15 uA | at least 50 degrees | 73 | 78.7 | 63.5 | stability |
| pm_copy_150u | copy loop phase margin, 150 uA | at least 50 degrees | 86.4 | 88.2 | 82.8 | stability |
| pm_accumulator | accumulator differential loop phase margin | at least 50 degrees | 90.5 | 90.4 | 90.6 | stability |
| pm_common_mode | accumulator common-mode loop phase margin | at least 50 degrees | 98.1 | 97.6 | 98.9 | stability |
| function_corners | gain, +1 and -1 % records at 150 uA (mV/nC) | 110 to 230 (140 to 195 at typical) | 166 | 151 | 185 | chain |
| output_common_mode | output common mode from VDD/2 (mV) | at most 50 | 6.25 | 5.45 | 11 | chain |
| valid_strobe | VALID strobes in two records | exactly 2 | 2 | 2 | 2 | chain |
| park_before_phase | ICPY from VRST before each phase (mV) | at most 10 | 3e-07 | 1.8e-07 | 1.4e-05 | chain |
| clamp_offset_charge | charge drawn by a 3 mV AMP_S offset while clamped | at most 0.01 % of pulse charge | 0 | 0 | 0 | clamp_offset |
| break_before_make | route and park hand-over gap at the switch gates (ns) | at least 1 | 4.3 | 6.5 | 2.7 | nonoverlap |
| reference_startup | reference start-up after 1 us, 10 us and 1 ms ramps (us) | at most 50 | 0.71, 0.019, 0 | 0.72, 0.047, 0 | 0.75, 0, 0 | startup |
| supply_power | supply power over a pair at 150 uA (uW) | at most 130 | 64.9 | | | power |
| residual_15u | balanced record at 15 uA, 16 mismatch samples | within 0.1 % of pulse charge | mean -0.0033 %, sigma 0.0142 %, mean and three sigma from -0.046 to 0.039 % | | | residual |

The plot below shows the first record of the chain bench at typical
(schematic, `signoff sim signoff/nakim.toml chain --corner typical`, drawn by
`make record-plot` with doc/plot_record.py). CA takes the cathodic phase of
pairs 1 and 4 and CB that of pairs 2 and 3, so the order is 0, 1, 1, 0, and the
reading grows by one pair's share after each transfer. At each reversal of the
bench's H-bridge SNKD rises to the rail plus the electrode's stored voltage
(about 4.3 V at 150 uA) for about 1 us, until the sink conducts.

![One record at +1 % and 150 uA](doc/record.png)

## 3 Getting started

Two commands on a fresh machine of this kind, from the project's root. The
first runs the main job, the whole chain at the typical corner, and prints the
+1 % and -1 % readings (`reading_pos_mv`, `reading_neg_mv`) and the gain
(`gain_mv_per_nc`). The second installs what the tests use and passes them.

```
make chain
make test
```

`make test` runs the project's own tests and then `signoff run
signoff/nakim.toml`, every check of the configuration. Continuous integration
runs `.ci/run`, which installs its Debian and Python packages and then calls
`make test`.

## 4 Sign-off

The project needs the `signoff` command, the sign-off tool of this design
flow, together with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog and
the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
in `signoff/pending` with its reason and best figure.

The table below gives the run time. A record is 8 ms of the whole chain, and
its CPU time was measured by `make tolerance` (benches/tolerance.sh), which
runs the residual deck at typical with no mismatch (a balanced and a +1 %
record at 15 uA) three times side by side: as configured (reltol = 1e-4, gear,
largest step 5 us), with reltol halved, and with the largest step cut to
0.5 us. Halving reltol moved the balanced reading from 0.2262 mV to 0.2211 mV,
which is 30 fC at the measured 167.1 mV/nC, or 0.0004 % of the 7.5 nC pulse
charge, inside the 0.005 % that the tolerance must hold. The shorter step
moved it to 0.2173 mV (0.0007 %). The wall times come from one `signoff run
signoff/nakim.toml` on this machine's 8 cores. Its runs add up to 97 min of
one core each, so on 2 cores the same run needs about 50 min.

| run | time |
|---|---|
| one record as configured, CPU | 82 s |
| one record at reltol = 5e-5, CPU | 98 s |
| one record with a 0.5 us largest step, CPU | 107 s |
| `signoff run` (ten benches at up to three corners, 16 mismatch samples), wall | 13.2 min |
| longest single run (linearity, 5 records, typical corner), wall | 7.3 min |
| one residual sample (2 records), wall | 3.0 min |

## 5 Interface rule

The meter measures the sink's charge within each phase flag and its extension
to the next falling clock edge. The stimulator must bring SNKG to VSS within
1 us of the flag's fall, or open the H-bridge outside phases. Charge that flows
later is not seen. The benches' DAC stand-in obeys the rule.

## 6 Contents

The repository is laid out as below.

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the top cell `meter.sp` and the sequencer's ngspice view |
| `rtl/` | the sequencer in SystemVerilog, its d_cosim wrapper and a short demonstration bench |
| `benches/` | plain ngspice decks, the stimulator, the DAC stand-in and the reltol study |
| `nakim/` | measurement code that turns the whole-chain tables into figures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review's result, the design failures, and the record plot with its generator |

`make seq-demo` runs the sequencer alone in Icarus and prints its controls
over one record.
