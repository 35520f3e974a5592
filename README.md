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
with the rows that the design adds for itself. Every figure comes from one run
of `signoff run signoff/nakim.toml` on the design as committed (clean clone,
`.ci/run`, {{RUNDATE}}), through the bench named in the last column. In that
run the copy, the integrator switches and the capacitor bank are simulated
from the netlists that Magic extracted from their drawn layout (section 3),
and every other block from its schematic; the view column says which blocks
a row's bench holds. Rows that are not met or not built yet are listed in
`signoff/pending`.

At typical the first record after reset (+1 % at 150 uA) reads
{{POS}} mV, the next record (-1 %) reads {{NEG}} mV, and the gain is
{{GAIN}} mV/nC. A limit in percent gives a figure in percent, and a phase
margin is in degrees.

{{RESULTS}}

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

`make test` runs the project's own tests and then `signoff run
signoff/nakim.toml`, every check of the configuration. Continuous integration
runs `.ci/run`, which installs its Debian and Python packages and then calls
`make test`.

## 5 Sign-off

The project needs the `signoff` command, the sign-off tool of this design
flow, together with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog,
Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure stands in `signoff/pending` with its reason and best
figure.

The simulator runs with gear integration, reltol = 1e-4 and the XSPICE
truncation tolerance at 7 (signoff/nakim.toml). The table below gives the run
times. The record figures come from `make tolerance` (benches/tolerance.sh),
which runs the residual deck at typical with no mismatch (a balanced and a
+1 % record at 15 uA, copy, integrator and capacitor bank extracted) four
times side by side: as configured, with reltol halved, with the truncation
tolerance at ngspice's own 1, and with the largest step cut to 0.5 us.
{{TOLTEXT}} The whole-run figures come from the run of section 2 on this
machine's 8 cores.

{{RUNTABLE}}

## 6 Interface rule

The meter measures the sink's charge within each phase flag and its extension
to the next falling clock edge. The stimulator must bring SNKG to VSS within
1 us of the flag's fall, or open the H-bridge outside phases. Charge that flows
later is not seen. The benches' DAC stand-in obeys the rule. {{LATE}}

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
outside CI and write doc/crossings.md and doc/mismatch.md.
