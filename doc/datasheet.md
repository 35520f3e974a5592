# Nakim charge-imbalance meter datasheet

## 1 Description

Nakim is a charge-imbalance meter IP for the output stage of an implantable
biphasic neural stimulator, built in IHP SG13G2 on 3.3 V sg13_hv devices. The
stimulus current flows through the IP's own sink, and a 1:1000 copy of it is
integrated on one 50 pF capacitor for each phase. After every pulse pair a
fully differential switched-capacitor accumulator adds the difference of the
two capacitors. Over a record of four pairs the capacitors swap phases in the
order A, B, B, A and the accumulator's sign follows, so capacitor and follower
mismatch cancel to first order. The differential output is proportional to
the cathodic charge less the anodic charge of the record, and the stimulator
can trim its next pulses from it. No trim is used, so every figure below is
untrimmed.

## 2 Block diagram

The signal path is shown below.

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

## 3 Ports

The top cell `meter` has the ports listed below. Logic levels are VSS and
VDDD.

| port | direction | levels | range | function |
|---|---|---|---|---|
| VDD | supply | | 3.0 to 3.6 V | analog supply of every sg13_hv device |
| VDDD | supply | | 1.08 to 1.32 V | supply of the sequencer (sg13g2_stdcell) and the low side of the level shifters |
| VSS | ground | | 0 V | common ground and substrate |
| SNKD | inout | analog | 1.0 to 3.5 V | drain of the stimulus sink, connected to the H-bridge |
| SNKG | input | analog | set by the DAC, VSS between phases | gate of the sink and of its copy, driven by the stimulator DAC as a mirror input |
| CLK | input | logic | 20 kHz | sequencer clock |
| RSTN | input | logic | active low | asynchronous reset |
| CATH | input | logic | high for the cathodic phase | cathodic phase flag |
| ANOD | input | logic | high for the anodic phase | anodic phase flag |
| OUTP, OUTN | output | analog | VDD/2 ± 0.75 V | differential reading, positive for excess cathodic charge |
| VALID | output | logic | one clock a record | OUTP and OUTN are final while it is high |

## 4 Operating conditions

The meter is specified over the conditions in the table below. The electrode
and the bridge rail are those of the testbenches.

| parameter | value |
|---|---|
| analog supply VDD | 3.0 to 3.6 V |
| logic supply VDDD | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| phase current | 15 to 150 uA |
| phase length | 500 us |
| interphase delay | 50 us |
| pair period | 2 ms |
| clock | 20 kHz |
| electrode | RS = 10 kOhm in series with CW = 100 nF, CW shunted by RW = 1 MOhm |
| H-bridge rail | 3.6 V |
| standing imbalance, sink in regulation | -1 to +1 % at 150 uA |
| supply order | either |

The phase flags change 1 us after a rising CLK edge. A pair is one cathodic
and one anodic phase in either order, and a record is four pairs. Imbalance
is the cathodic charge less the anodic charge of a pair over its cathodic
charge, and the pulse charge is the charge of one phase. A record's reading
in percent is the reading divided by the gain and by four pulse charges.

The sink stays in regulation, with VXS within 2 mV of VREFX, while the
electrode carries a standing imbalance of up to ±1 % at 150 uA, at every
corner (row sink_regulation, clean-clone CI on 8a01150, schematic with the
copy extracted). At +3 % VXS falls more than 2 mV below VREFX at the end of
the cathodic phase at the fast corner (overvoltage bench, signoff sim outside
CI on the design of commit 0f90b45, schematic with the copy extracted). VDD
and VDDD may rise in either order: while VDDD is below about 0.6 V the meter
holds its controls in the reset state (parked, capacitors in reset, routes,
sampling and transfer open), and RSTN must stay low until VDDD is within its
range.

## 5 Record timing

Each pair is timed from clock E, the first falling CLK edge after its second
phase flag falls. A phase is routed to CA or CB while its flag is high and
until clock E or the next flag. The table below gives the schedule at 20 kHz.

| clock | action |
|---|---|
| flag rises | the phase is routed to its capacitor (A or B by the order bit) |
| first falling edge after the flag falls | the route opens and ICPY is parked on VRST |
| E+2 | the follower outputs are sampled onto Cs with the pair's sign, with the OTA autozeroed |
| E+3 | autozero opens, then sampling opens |
| E+4 | transfer to Ci, with the input plates of Cs shorted together |
| E+6 to E+16 | CA and CB are reset to VRST |
| E+6 to E+16 after the fourth pair | the hold: VALID is high for exactly one clock from E+6.5, then the accumulator is preset (reset, autozero and sampling of VOCM) as after RSTN, so every record starts from the same state |

The reading stands on OUTP and OUTN while VALID is high and until the next
falling CLK edge, where CI opens and the reading is lost, so the next stage
must sample it during VALID.

The order bit over a record is 0, 1, 1, 0 and the sign is -, +, +, -.
Routing follows the polarity of the flag, so a pair that starts with its
anodic phase reads with the right sign. The plot below shows the first record
after reset at +1 % imbalance and 150 uA.

![One record at +1 % and 150 uA](datasheet/record.png)

## 6 Interface rule

The meter measures the charge of the sink within each phase flag and until
the next falling clock edge. The stimulator must bring SNKG to VSS within
1 us of the flag's fall, or open the H-bridge outside phases. Charge that
flows later is not seen.

## 7 Protocol errors

Any of the following discards the record:

- both flags high at once,
- a second phase of the same polarity in one pair,
- an interphase longer than 2 clocks,
- a phase longer than 10 clocks,
- a new phase before E+17 after the first, second or third pair, or before E+6
  after the fourth.

No VALID is given for a discarded record. CA, CB and the accumulator are reset
and held in reset until both flags have been low for ten clocks, as after
RSTN, and the next pair then starts a new record. A phase that starts from E+6
to E+17 after a record's fourth pair falls into that record's hold: the record
keeps its full clock of VALID, the phase is not routed, and the hold waits for
ten quiet clocks again. A phase longer than 10 clocks at 150 uA would drive CA
below the range of its follower.

## 8 Results

<!-- BEGIN results: generated by doc/datasheet.py from the run clean-clone CI on 8a01150; edit the generator, not this part -->
The table below gives every row of the sign-off configuration with its figure
at each corner. Every figure comes from the run clean-clone CI on 8a01150,
through the bench named in the last column. The view says which blocks that
bench simulates from their extracted layout. "extracted core" holds the copy,
the integrator switches and the capacitor bank as extracted, "extracted copy"
holds the copy alone as extracted, and every other block is a schematic. A row
with several figures at a corner lists them in the order of its sweep. The
figures of residual_15u are in % of four pulse charges, as a record's reading
in percent is (section 4).

| row | limit | unit | typical | slow | fast | view | bench |
|---|---|---|---|---|---|---|---|
| copy_ratio_15u | at most 0.1 | % | 6.68e-05 | 4.58e-05 | 8.87e-05 | extracted copy | ratio |
| copy_ratio_150u | at most 0.1 | % | 5.44e-06 | 3.56e-06 | 7.46e-06 | extracted copy | ratio |
| linearity_150u | at most 2 | % of the 1% reading | 0.0468 | 0.00426 | 0.0259 | extracted core | chain |
| gain_flatness | at most 5 | % | 0.225 | 0.0382 | 0.214 | extracted core | chain |
| residual_15u | -0.1 to 0.1 | % of pulse charge | mean 0.00206, sigma 0.00207, mean and three sigma from -0.00414 to 0.00825 (16 samples) |  |  | extracted core | residual |
| pm_sink_15u | at least 50 | degree | 83.4 | 83.8 | 82.9 | extracted copy | stability |
| pm_sink_150u | at least 50 | degree | 76.7 | 79.6 | 75.8 | extracted copy | stability |
| pm_copy_15u | at least 50 | degree | 81.3 | 84.4 | 75.5 | extracted copy | stability |
| pm_copy_150u | at least 50 | degree | 87.4 | 88.5 | 85.1 | extracted copy | stability |
| pm_accumulator | at least 50 | degree | 90.5 | 90.6 | 90.6 | extracted copy | stability |
| pm_common_mode | at least 50 | degree | 95 | 94.4 | 95.7 | extracted copy | stability |
| reference_startup | at most 50 | us | 0.482, 0.023, 0 | 0.463, 0.0552, 0 | 0.496, 0, 0 | schematic | startup |
| supply_power | at most 130 | uW | 71.2 |  |  | extracted core | power |
| function_typical | 140 to 195 | mV/nC | 163 |  |  | extracted core | chain |
| function_corners | 110 to 230 | mV/nC | 163 | 148 | 181 | extracted core | chain |
| output_common_mode | at most 50 | mV | 1.82 | 1.86 | 2.25 | extracted core | chain |
| valid_strobe | 7 | strobes | 7 | 7 | 7 | extracted core | chain |
| model_agreement | at most 5 | % | 0.0629 | 0.0379 | 0.0773 | model against extracted core | model |
| resolution_0p01pct | at least 1 (stretch) | ratio | 1.33 | 1.28 | 1.39 | model against extracted core | model |
| logic_failures | at most 0 | checks | 0 |  |  | RTL in Icarus | logic |
| logic_checks | at least 100 | checks | 4.71e+05 |  |  | RTL in Icarus | logic |
| logic_unknown_after_reset | at most 0 | outputs | 0 |  |  | RTL in Icarus | logic |
| flow_setup_slow | at least 0 | ns | 2.35e+04 |  |  | routed netlist | flow |
| flow_hold_slow | at least 0 | ns | 0.402 |  |  | routed netlist | flow |
| flow_setup_fast | at least 0 | ns | 2.35e+04 |  |  | routed netlist | flow |
| flow_hold_fast | at least 0 | ns | 0.138 |  |  | routed netlist | flow |
| flow_routing | at most 0 | violations | 0 |  |  | routed netlist | flow |
| clamp_offset_charge | at most 0.01 | % of pulse charge | -1.9e-10 | -7.68e-11 | 1.32e-10 | extracted copy | clamp_offset |
| park_before_phase | at most 10 | mV | 1e-07 | 1e-07 | 2e-07 | extracted core | chain |
| break_before_make | at least 1 | ns | 3.91 | 6.05 | 2.35 | extracted core | nonoverlap |
| snkd_drain_source | at most 3.3 | V | 2.52, 2.15, 2.15, 2.74 | 2.88, 1.86, 1.98, 3.09 | 2.29, 2.47, 2.48, 2.4 | extracted copy | overvoltage |
| snkd_drain_gate | at most 3.3 | V | 2.01, 2.14, 2.14, 2.14 | 2.19, 1.81, 1.81, 2.41 | 2.36, 2.51, 2.52, 2.52 | extracted copy | overvoltage |
| parked_charge | at most 0.001 | % of pulse charge | 0.000158 | 0.000136 | 0.000192 | extracted copy | clamp_offset |
| balanced_150u | -0.01 to 0.01 | % of four pulse charges | 0.000492 | 0.0019 | 0.000593 | extracted core | chain |
| transfer_common_mode | at most 50 | mV | 8.7 | 11.1 | 5.35 | extracted core | chain |
| reset_before_record | at most 1 | mV | 0.189 | 0.142 | 0.25 | extracted core | chain |
| pm_autozero | at least 50 | degree | 101 | 101 | 100 | extracted copy | stability |
| sink_regulation | at least -100 | mV | 0.0455, -0.151 | -0.005, -0.167 | 0.0818, 0.0407 | extracted copy | overvoltage |
| supply_order | at most 0.3 | V | 0.000245 | 0.000345 | 0.000184 | extracted core | supply_order |

At typical the +1 % record at 150 uA reads 472 mV, the -1 % record reads -487
mV, and the gain is 163 mV/nC.
<!-- END results -->

The transfer of a four-pair record is plotted below against the imbalance.

![Transfer](datasheet/transfer.png)

The gain against the phase current is plotted below.

![Gain against amplitude](datasheet/gain.png)

The residual of a balanced record over mismatch is plotted below.

![Residual over mismatch](datasheet/residual.png)

## 9 Error budget

<!-- BEGIN budget: generated by doc/datasheet.py from the run clean-clone CI on 8a01150; edit the generator, not this part -->
The table below gives the error terms of the model at typical from the run
clean-clone CI on 8a01150, each as a signed share of the record's four pulse
charges in percent, for a balanced record at 15 uA and at 150 uA. A term that
the alternated order cancels reads zero. The two sides match at a corner, so
the mismatch terms read zero there as well; the model's records draw them over
mismatch (doc/model_records.md, section 3). The settling of the sink and copy
loops at the phase edges is fitted from a transient of one balanced pair at
each corner. The accumulator's readout residue is fitted only by make
budget-check, whose run sets the budget beside balanced transistor records
(doc/model_records.md, section 5), so it is not in this table. The figures are
the model's, not the transistors'.

| term | 15 uA (%) | 150 uA (%) |
|---|---|---|
| copy_ratio | +2.6e-08 | +1.7e-06 |
| output_impedance | +0 | +0 |
| capacitor_mismatch | +0 | +0 |
| follower_mismatch | +0 | +0 |
| injection | +0 | +0 |
| coupling | +0 | +0 |
| leakage | +8.1e-06 | -4.6e-06 |
| parked_sink | +0.00016 | +1.6e-05 |
| settling | +0.0012 | +0.0002 |
| every term at once | +0.002 | +0.00086 |

![Error budget from the model](datasheet/budget.png)
<!-- END budget -->

## 10 Noise

<!-- BEGIN noise: generated by doc/datasheet.py from the run clean-clone CI on 8a01150; edit the generator, not this part -->
The noise figures below are estimates from ngspice .noise analyses of the
blocks, which the model adds up over a record (run clean-clone CI on 8a01150).
They are not measured in transient, because ngspice devices are silent there.
The last column is a 0.01 % imbalance at 150 uA over that noise.

| corner | sigma at 15 uA (% of four pulse charges) | sigma at 150 uA (% of four pulse charges) | 0.01 % at 150 uA over noise |
|---|---|---|---|
| typical | 0.024 | 0.00754 | 1.33 |
| slow | 0.0243 | 0.00781 | 1.28 |
| fast | 0.024 | 0.00718 | 1.39 |
<!-- END noise -->

## 11 Drawn core

The copy with its cascode, the integrator's route, park and reset switches
and the capacitor bank are drawn on the PDK's PCells. Every other block is a
schematic.

<!-- BEGIN area: generated by doc/datasheet.py from the run clean-clone CI on 8a01150; edit the generator, not this part -->
The table below gives the bounding box of each drawn cell as layout/core.py
writes it (build/layout). The cells are drawn apart, so the total of 0.139 mm2
is the sum of the three boxes.

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| copy | 48.8 | 17.6 | 861 |
| integrator | 13.0 | 17.6 | 229 |
| capbank | 412.2 | 334.2 | 137757 |
| total |  |  | 138847 |
<!-- END area -->

![The drawn core](datasheet/layout.png)
