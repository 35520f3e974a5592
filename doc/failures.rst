.. ----------------------------------------------------------------------------
.. failures.rst  design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=========================
Nakim design failures
=========================

Each entry gives what failed, its cause and the fix now in the design. All
were seen in simulation: ngspice on the schematic or the extracted core,
and Icarus for the sequencer (section 6).

1 Current copy and error amplifier
==================================

1.1 Copy ratio drifted by 1.4 % over the drain sweep
   The ratio moved by 1.4 % as SNKD went from 1.0 to 3.5 V, at both currents.
   Impact ionisation in the sg13_hv NMOS cascode sends about 1.3 % of the
   drain current to the bulk at 3.2 V of drain, whatever the length, and that
   current leaves SNKD without passing MSNK. MCS and MCC are now isolated NMOS
   with the bulk tied to the source, so the bulk current returns through the
   sink and the copy. The drift is now about 1e-6 %.

1.2 Loop gain of only 49 to 51 dB at 15 uA
   Two stacked diodes in the rcamp bias put the cascode gate at 1.66 V, so the
   folding nodes sat at 0.85 V and the output could not go below them, while
   the cascode gates need 0.80 to 0.84 V. The bias is now one diode and a
   400 kOhm rhigh, and the output keeps 60 dB down to 0.62 V at ss, 0 C.

1.3 Copy loop unstable
   AMP_C crossed unity at 3 to 9 MHz, above the VXC pole at 15 nA, giving 11
   degrees at 15 uA and a negative margin at 150 uA. The input pair is now
   degenerated with 1 MOhm and 0.29 pF sits on the MCC gate, so unity gain is
   0.2 to 0.46 MHz with at least 63 degrees.

1.4 Sink loop margin of 39 degrees at 150 uA
   The DAC's 10 kOhm source impedance with the 50 pF gate of MSNK and its Cgd
   form a pole and zero near 0.1 to 1 MHz, where the loop crossed unity.
   0.49 pF on the MCS gate brings unity gain to 90 to 180 kHz with at least
   63 degrees.

1.5 Phase start set by a drifting amplifier output
   With the compensation capacitor on the amplifier side of the series switch,
   the free amplifier output (1.58 V in simulation, near a rail with a real
   offset) was shared onto the MCS gate at release, and VXS jumped to about
   1 V. The compensation capacitors now sit on the parked gate side, so every
   phase starts from VREFX.

1.6 Sink drain stress at the bridge reversals
   At each reversal of the bench's H-bridge SNKD rose to the rail plus the
   electrode voltage before the sink conducted: 4.3 V balanced and up to 5.9 V
   with the electrode at its steady state under a standing 5 % imbalance, all
   of it across MCS. A single protection cascode with its gate on VDD still
   left 3.5 V across itself at the slow corner. Two isolated protection
   cascodes now sit between SNKD and MCS: MPL with its gate at 0.7 VDD, and
   MPU whose gate is kicked above VDD by a capacitive divider from SNKD. The
   first version tied MPU's isolation ring to SNKD, and its junction coupled
   NQ up with every reversal, so MPL took 3.8 V. The ring is now on MPU's own
   well, and the largest drain-source voltage is 3.0 V (row
   ``snkd_drain_source``).

1.7 Electrode charge through the parked sink
   With the cascode gates parked on VREFX, MCS sat at zero gate-source
   voltage between phases and passed 0.014 % of a 15 uA pulse for each gap
   at 70 C. Both cascode gates now park on VSS, below their clamped sources,
   and the parked charge is at most 0.0002 % (row ``parked_charge``).

1.8 Copy 1/f noise above the stretch row
   With sink and copy units of 10 um / 1 um, the copy's flicker noise set
   the estimated sigma of a record at 150 uA to 0.0151 % of four pulse
   charges at typical, against 0.0020 % from every other source, and a
   0.01 % imbalance read 0.65 times the noise (stretch row
   ``resolution_0p01pct``). Three units of four times the gate area were
   compared in the model's block deck at typical (benches/model_blocks.sp,
   the copy from its schematic, where the 10 um / 1 um unit read 0.66):
   20 um / 2 um read 1.18, four parallel copy units against 4000 sink units
   1.14, and 10 um / 4 um 1.33. The sink, the copy and the DAC stand-in of
   the benches now use 10 um / 4 um units, and the drawn copy follows.

   That unit has a cost that stays open. ``make mismatch`` found the copy
   ratio's change between 15 and 150 uA at -2.12 % at three sigma over 30
   samples (sigma 0.64 %, row ``copy_ratio_change``, at most 1 %), against
   0.79 % with the 10 um / 1 um unit: the longer unit runs nearer moderate
   inversion at 150 uA, so the same threshold mismatch moves its current
   differently at the two ends. On the schematic copy the same bench read
   1.78 % for 10 um / 4 um, 0.96 % for 10 um / 1 um and 0.58 % for
   20 um / 2 um, which keeps the unit's W/L and has four times the area.
   The 20 um / 2 um unit, drawn and simulated as two fingers of 10 um (the
   widest finger of the kit's model), read -0.46 % with the copy extracted,
   but its first clean-clone run (1e4e37e) stopped the chain bench at slow
   at 11.15 ms and the supply-order bench at fast at 7.0 us, each with a
   timestep too small in the inner diode of the MCS well (4.5, 4.12), and
   ``make budget-check`` held the transistors within a factor of 2 at only
   two of six points. The design keeps 10 um / 4 um, and the ratio's change
   stands in ``signoff/pending`` (``copy-ratio-change``).

2 Reference, bias, level shifters and sequencer
================================================

2.1 d_cosim missed a reset held from time zero
   Icarus received the starting level of RSTN without an event, so the
   falling-edge flops stayed unknown until the first falling CLK edge, and
   PARK and RST were low for 25 us. The d_cosim wrapper delays RSTN by 1 ns so
   that its step from X to 0 is an edge. The synthesised RTL has no delay.

2.2 Timestep too small at 2 ns
   dac_bridge edges of 0.1 ns drove the stdcells and level shifters too hard
   for the solver. The bridges now have 1 ns edges.

2.3 Break-before-make gap of 1 ns
   Two sg13g2_dlygate4sd3_1 give about 0.3 ns each at 1.2 V. Eight in each
   feedback line gave 2.5 to 4.3 ns over the corners. That chain was later
   replaced by an RC delay (entry 4.3).

2.4 Reference and mirrors over budget
   The first cut drew 8.4 uA at typical. A longer resistor (220 um instead of
   180 um) and a narrower start-up sink give 6.6 uA.

2.5 Start-up that collapsed at low supply
   A start-up sink built from reference mirrors left its sense node high after
   a start collapsed at low VDD. The sink is now an always-on chain of four
   0.15 um / 100 um sg13_hv NMOS, about 0.19 uA.

2.6 Operating point lost with a long start-up sink
   The reference's start-up sink was rebuilt from devices inside the models'
   valid range. With 40 or 30 of them in series the stability bench's
   operating point failed and fell back silently to a transient one, which
   left the 15 uA copy loops half settled at the slow corner (AMP_C output at
   64 mV, loop gain read as -133 dB). Twenty 0.3 um / 10 um devices in
   series with the sensing mirror doubled converge at every corner, and the
   bench's post step now fails any run whose log shows a transient
   operating point.

2.7 Break-before-make figure coarser than its limit
   The gaps were differences of measured instants printed to seven
   significant digits, 1 ns at the 1.175 ms hand-over against a 1 ns limit.
   The bench now writes the gate waveforms with 15 digits and nakim takes
   the gaps as differences, to 10 ps on a known-answer case.

2.8 Capacitor reset of one clock after reset or a discard
   The sequencer armed a route at the first falling edge with both flags low
   after RSTN or a discard, so CA and CB reached the first phase 15 mV
   (typical) to 89 mV (slow) short of VRST. The hold now lasts ten falling
   edges with both flags low, as a normal reset does, and the benches' first
   flag moved from 101 us to 601 us to leave room for it. CA and CB now start
   within 0.26 mV of VRST (row ``reset_before_record``).

3 Readout path
==============

3.1 A failed operating point drained CA by about 40 pA
   The summing nodes and VCMC have no DC path, so the operating point fell
   back to a transient one and left a gmin shunt on every node, the inner
   nodes of the cap_cmim units included. The readout bench, since
   withdrawn, gave the floating nodes starting values; the whole-chain
   benches start from power-up with no operating point at all.

3.2 Gain 14 % low (144 mV/nC)
   ICPY floated through the interphase at the first capacitor's end voltage
   and shared that charge onto the second capacitor. ICPY is now parked on
   VRST between the two phases of a pair, and the gain is 167 mV/nC.

3.3 Output common mode 37 mV off and slow to settle
   The refresh capacitor was equal to the CMFB capacitor, so each refresh
   only halved the error; it is now four times larger. The fixed sinks and
   the VCMR diode sat at different drain voltages; a cascoded replica now
   sets VCMR and drives the fixed sinks. Channel charge of the VCMC switch
   moved the common mode by 21 mV a pair; the switches are half size with a
   dummy on AZB.

3.4 Open-loop OTA railing between CI and AZ
   The OTA rails while Ci floats, and closing the loop kicked the summing
   nodes and the floating Cs plates by about 1 V, enough to forward-bias
   junctions. A 4 pF ballast on each summing node divides the kick.

3.5 Stability bench lost its operating point at the fast corner
   The 1 TOhm DC paths across Ci lost to pA leakage at 70 C. The bench uses
   10 GOhm (a pole near 16 Hz, far below the 130 kHz crossover) and nodesets.

3.6 Small reset switches broke the slow corner
   1 um / 1 um reset PMOS, chosen for low leakage, gave a 21 mV balanced
   residual and 5.3 % flatness at the slow corner, with CA sagging while CB
   discharged. The cause was not found; it moved with the simulator's
   tolerances and was not DC leakage. The switches are back at
   2 um / 0.5 um, and the leakage on CA at 70 C stays above its 1.4 pA
   budget (1.7 pA at 1.54 V, 4.2 pA at 1.0 V, about 0.003 % of pulse charge
   at 150 uA).

3.7 Timestep too small in the isolbox diodes
   The n = 100 reverse-leakage diodes of isolbox stopped the solver at the
   first autozero after a railed start. Starting values on the outputs and Cs
   plates avoided it in the readout bench, since withdrawn.

3.8 Output common mode 150 mV low at the first transfer
   The CMFB capacitors kept their power-up charge through the hold, and the
   common mode at the first transfer was 0.57 to 0.70 V. A first preset,
   switched by ARS, set CC and CR to VOCM - VCMR, but it was still closed at
   the record's first sampling, whose kick dragged the VOCM divider by 0.3 V,
   and the preset stored that. The preset now needs RST and ARS together, so
   it acts in the hold alone, and the sampling capacitors track the followers
   through the hold, so the first sampling kicks no more than later ones. The
   worst transfer of the first record is now 8.6 mV from VDD/2 (row
   ``transfer_common_mode``).

3.9 Autozero loop shorted by the preset
   While the preset was switched by ARS alone, it tied the outputs to VOCM
   during each record's first autozero, and the autozero loop read -21 dB,
   flat. The series switch on RST removed it, and the loop now has 100
   degrees of margin.

4 Whole chain
=============

4.1 No operating point for the whole meter
   ngspice's operating point of the whole meter failed with a timestep too
   small, even after gmin and source stepping. Every whole-chain run now
   starts from power-up (tran uic) with a 5 us supply ramp, and RSTN is held
   low for 60 us.

4.2 Second run of a deck lost the sequencer
   After ``reset`` and a second ``tran`` in one deck, d_cosim started with no
   inputs or outputs (mismatched co-simulator counts 4/0 and 11/0), and the
   run stopped. Each deck now runs one transient with its records back to
   back, the DAC current and imbalance stepped between records.

4.3 Sign-off too slow for CI
   One CI run of ``.ci/run`` failed its spec check after 101 min, while the
   same commit passed in 34 min on an idle machine with 8 cores. Only the end
   of that log was kept, so the rows that failed are not known. Its length
   fits every whole-chain run reaching its time-out on a machine about three
   times slower or busier. A record took 200 to 260 s of CPU. More than half
   of it went to the 24 delay cells of the route non-overlap, whose edges
   rippled through eight cells in series at steps of a few picoseconds. Each
   delay line is now one rhigh resistor and one cap_cmim between two
   inverters (2.7 to 6.5 ns, row ``break_before_make``), and the whole-chain
   decks let the step grow to 5 us between events. A record now takes 82 s
   of CPU and the readings moved by less than 0.001 % of pulse charge.

4.4 Record time not reproduced
   A record took 82 s of CPU in the study of the previous landing. On this
   machine the same commit takes 197 s a record (residual bench at typical,
   two records, 394 s), and the present design 224 s for its one balanced
   record. The run table in the README gives the figures measured now.

4.5 Timestep too small in an isolated well
   With the truncation tolerance of the XSPICE devices at 7 (ngspice's
   default for analog devices), the linearity and scale benches at typical
   stopped with a timestep too small at 34.6 ms and 17.8 ms, in the diodes of
   the MCS well (XWS) and, at 5, of the MPU well (XWU), at a phase start.
   Raising itl4 to 100 did not help. At 4 both benches passed at all three
   corners, but the whole ``signoff run`` at 4 (clean clone, 1286 s wall,
   141 min of CPU on 8 cores) stopped the chain bench at fast (1.79 ms) and
   two of the 16 residual samples (sample 1 at 2.3 us, in the supply ramp),
   each in the inner diode of the MCS well (XWS, dpwdnw).

   Cause: the stop is a Newton iteration that does not settle, and the
   well's diodes are only the first devices that report it. The saved
   waveforms put the inner diode at 3.24 V of reverse bias (chain, fast) and
   at 1.45 V (residual sample 1, VDD at 1.5 V), and ``show`` of it gave a
   conductance of gmin alone, 1 pS. In debug copies of the residual deck (the
   kit left as installed, each with one change to a private copy of the diode
   file) the stop stayed at 2.316 us with the breakdown terms removed, and
   the deck ran through its 8.15 ms with the series resistance, the leakage
   diodes, the edge diode or the inner diode removed; in the chain deck at
   fast the stop stayed at 1.790 ms with the series resistance removed or
   with gear held at order 2. The chain stop came 15 us after the sampling
   switch SMPX closed, while the accumulator OTA recovered: the sampling kick
   had driven VCMC to 0.08 V, the fixed half of each folding sink (0.75 uA)
   could not take the input pair's 1 uA, and both folding nodes had risen to
   3.2 V, near the tail, with the pair and the cascodes off. A ``signoff run``
   with abstol at 10 fA (2228 s wall, 251 min of CPU) passed the chain at
   fast but stopped linearity at fast at 1.7905 ms, the same recovery, and
   residual sample 13 at 3.675 ms, the second pair's SMPX edge.

   Fix: the OTA's fixed folding sink carries 1.25 uA and the CMFB part
   0.25 uA (cells/fdota.sp), so a folding node stays held whatever VCMC does.
   In the chain deck at fast the folding nodes now stay under 0.39 V through
   the sampling and the tail under 2.7 V, and the deck ran through 16.15 ms;
   the residual sample 1 deck ran through 8.15 ms. At typical the readings
   moved from 458.26 to 458.11 mV and from -472.33 to -472.12 mV, while the
   output common mode dips to 1.01 V at the sampling (1.20 V before) and is
   back at 1.646 V by VALID. abstol stays at ngspice's 1 pA. A ``signoff
   run`` with the OTA mended, the supply order of 4.6 and the truncation
   tolerance back at 7 stopped linearity at typical at 34.601 ms again, the
   first stop of this entry, so that stop is not the OTA's and the tolerance
   stays at 4. Its cause is not found.

4.6 Level shifters resolved in the supply ramp
   With the OTA mended (4.5), the whole ``signoff run`` (clean clone, xtrtol
   4, 2339 s wall, 255 min of CPU on 8 cores) stopped residual sample 6 at
   2.30 us with a timestep too small, again reported in the MCS well's inner
   diode. Every other row was met. VDD and VDDD both ramped from 0 V in 5 us;
   at 2.3 us VDDD was at 0.6 V, under the thresholds of the sequencer's
   buffers, and the latches of the level shifters were still resolving, their
   internal nodes swinging by 0.2 V in 120 ns, at a point of the ramp set by
   the mismatch draw. Cause: the bench brought both supplies up together, so
   the shifters had no defined input while VDD rose. Fix: VDDD ramps in the
   first 5 us and VDD in the next 5 us (benches/stimulator.inc; the sources
   of the overvoltage bench follow VDD), so each shifter follows a defined
   input as VDD rises. The deck of sample 6 then ran through its 8.15 ms, as
   did the deck of sample 1 of the earlier run, and the whole ``signoff run``
   with xtrtol 4 (clean clone, commit 625dd3a) met every built row. Later
   the shifters gained a hold: while VDDD is under about 0.6 V the VDD-domain
   detector ``por`` holds every shifter at its line's level in the
   sequencer's reset. The supply-order bench (VDD up at 10 us, VDDD from 50
   to 55 us) read a largest distance from the reset state of 3.30 V before
   the hold and 0.19 to 0.34 mV after it at the three corners (schematic).

4.7 Stability bench without an operating point at ss, 0 C, 3.6 V
   ``make crossings`` on the design with the OTA and supply fixes stopped the
   stability bench at ss, 0 C, 3.6 V. With the swing at 0, gmin and source
   stepping found no operating point, and ngspice fell back to a transient
   one with the outputs of the accumulator copies at 0.32 V instead of
   1.80 V, which the post step refused. With the swing at -0.25 V the
   operating point converged. Cause: the summing nodes sit behind 10 GOhm
   and open switches and had no starting guess, while the outputs and the
   plates of CS had one. Fix: the summing nodes start at VDD/2 as well
   (benches/stability.sp). The operating point then converged at the five
   crossings and the three corners, and the phase margins at the corners did
   not move.

4.8 Common-mode loop without reach under mismatch
   The crossing run of case C2 on the OTA of 4.5 (``make crossings``, commit
   9d8a013: ss, 0 C, 3.0 V, MIM and resistors at their low case, +5 % at
   150 uA, 16 mismatch samples) met the capacitor and follower rows, but in
   sample 16 OUTN sat on VSS from the first sampling to the end of the
   record. The output common mode reached only 1.14 V by VALID against
   1.50 V, and the reading lost 0.82 % of four pulse charges. The same deck
   with Sparse 1.3 in place of KLU did the same. Cause: with VCMC at its low
   end each folding sink still took 1.25 uA against the 1.5 uA of the pair's
   half and the top source, a reach of 0.25 uA that the sample's mismatch
   used up, so the loop could not raise the outputs. Fix: the CMFB part of
   each folding sink carries 0.5 uA and the top sources 0.75 uA
   (cells/fdota.sp). That doubles the reach and keeps the fixed part above
   the pair's 1 uA (4.5). In the crossing run on commit fa17c29 sample 16
   has its lowest output at 0.17 V and an error of -0.04 %, and the new row
   ``headroom_output`` (lowest output at least 0.1 V) is met by all 16
   samples. At typical the OTA's gain fell from 80.5 to 79.0 dB and the
   common-mode phase margin rose from 92 to 95 degrees (``signoff sim``,
   stability bench).

4.9 Whole run above CI's time
   The clean-clone ``.ci/run`` on commit 625dd3a took 36.7 min on 8 cores and
   253 min of CPU, above the 30 minutes that CI should take and, halved, above
   CI's 120 minutes on 2 cores. Cause: the whole-chain records on transistors;
   a perf profile of one residual record put about 60 % of its CPU in the PSP
   model's evaluation, and the clock edges gave about 30 % of its time points.
   Fix: the decks on the bench stimulator solved with KLU
   (benches/stimulator.inc, until 4.11); on residual sample 1 alone KLU took
   200 s of CPU against 232 s for Sparse 1.3. At xtrtol 7 it took 209 s, but
   that setting stops the linearity bench (4.5). Clock edges of 1 us in place
   of 10 ns saved 6.5 % and were not taken. The run on commit b99b075 took
   28.2 min and 194 min of CPU. That fall is larger than the solver's share;
   the run on 625dd3a shared its last 8 minutes with ``make tolerance``, and
   the rest of the difference was not traced. A second clean-clone run of the
   same design (commit d6ef563) took 34.2 min and 238 min of CPU with the same
   figures, so the machine's speed alone moves the cost by a fifth, and the
   2-core estimate ranges from 97 to 119 min. With the model, logic and flow
   benches and their two faults (commit b90ea9b) the run took 42.6 min and 268
   min of CPU (46.5 min and 296 min on commit 3d2e73d, with the same figures),
   so it misses both limits again and stands in ``signoff/pending`` as
   ``ci-time``. The model bench's own record and its fault's second simulation
   of it at every corner are most of the rise; a record's time points follow
   the clock edges and its CPU is spent in the devices, and no further fix was
   found until 4.11, where Sparse 1.3 halved every record.

4.10 Looser reltol stopped a record
   ``make tolerance`` ran the residual deck at reltol 2e-4, which moved the
   balanced record by 0.00014 % of four pulse charges and took 0.90 of the
   CPU, and the chain bench's seven records ran through at it at the three
   corners (``signoff sim``, 21.6 min a corner). With the level shifters'
   power-on hold added (4.6), the model bench's +1 % record at typical
   stopped at 7.151 ms, the anodic start of its fourth pair, with a timestep
   too small in the inner diode of the sink's well. The same folder run
   again stopped at the same point, so the stop is not chance. The same deck
   ran through at reltol 1e-4, and at 2e-4 with the hold's input tied to
   VSS. Cause: the sink well's diode at the bridge reversal sits at the edge
   of what the step control resolves (4.5), and the looser tolerance with
   the hold's small change of loading tipped it over. Fix: reltol stays at
   1e-4, under which every record of the sign-off has run; the record count
   fell from 55 to 43 through the chain bench alone.

4.11 KLU slowed by the order of the copy's devices
   Once the copy was drawn with the 10 um / 4 um unit (1.8), every deck on
   the bench stimulator ran many times slower: the power bench had not
   finished after 15 minutes against 48 s before, and the model bench's
   record passed its 20 minutes. Over the first 2 us of the power bench KLU
   took 4530 Newton iterations against 688. The new device was not the
   cause: the former extracted copy with only its unit's length changed took
   688, and so did the new netlist with its devices put back in the former
   order, while the new order with the former wiring capacitance took 3982.
   Under Sparse 1.3 both orders took 688 iterations, and the whole power
   bench took 44 s on the new copy and 45 s on the former one. Fix: the
   decks on the bench stimulator and the supply-order bench solve with
   Sparse 1.3. Every record then took half its time: the clean-clone
   ``.ci/run`` on 8a01150 took 25.6 min and 126 min of CPU, against 46.0 min
   and 246 min on a775aab.

4.12 Supply-order bench stopped in the VDD ramp
   The first clean-clone run with the 10 um / 4 um units and Sparse 1.3
   stopped the supply-order bench at slow at 7.59 us, in the VDD ramp, with
   a timestep too small in the inner diode of the MCS well (XWS). The same
   deck under KLU stopped at the same point, and the former 10 um / 1 um
   units under Sparse 1.3 stopped at 50.9 us, in the VDDD ramp, so neither
   change alone is the cause; like 4.5, the step control loses the well's
   diode while the supplies ramp. The deck ran through with abstol at
   0.1 pA and with steps of at most 0.1 us. Fix: the bench takes steps of at
   most 0.1 us (48 s of CPU against 20 s), because it resolves a 5 us ramp
   in 50 steps whatever the well does; the three corners read 0.18 to
   0.35 mV of state error against 0.3 V.

5 Drawn core
============

5.1 Thick oxide over the ties
   One ThickGateOx region over the whole copy gave 15 NW.e1 errors, because
   the isolation ring and the PMOS well tie had N+ active inside thick oxide.
   Thick oxide now covers the device groups only.

5.2 Least metal area
   Tracks with a single via and the Metal3 and Metal4 pads of via stacks were
   under 0.144 um2 (M2.d, M3.d, M4.d). Tracks are now at least 0.6 um long,
   with 0.3 um by 0.6 um pads at each stack.

5.3 Kit LVS read an empty schematic
   The kit's KLayout LVS reader parses neither ngspice's inline comments nor
   X lines for kit devices. layout/lvs_copy.sh strips the comments and writes
   M, C and D element lines for it.

5.4 Tap PCells in the kit's LVS
   The ptap1 and ntap1 PCells were extracted by the kit's LVS as tap devices
   that no schematic holds, and the ntap1 PCell could not tie the isolation
   ring without its own nBuLay breaking NBL.b. The copy's ties are drawn by
   hand.

5.5 Magic extraction hung
   Extraction of the copy did not finish within three minutes while the
   Metal1 of three hand-drawn ties stopped 0.05 um short of their risers,
   which DRC also showed as M1.b notches. With the risers starting inside the
   tie metal it takes under a second.

5.6 Injection window read leakage as charge
   The integrator bench's first window (1.5 to 4 us) included the steady
   leakage of the off switches, and a known-answer case with a 1 GOhm leak
   read -5.8 fC for -3.3 fC. The window is now 0.5 us after settling, less
   the current at its start.


6 Model and sequencer
=====================

6.1 Follower table ended below VRST
   The model bench swept the follower input and the ICPY level to 3.0 V,
   while VRST is 0.92 VDD (3.04 V at typical, 3.31 V at fast). Reading the
   table above its end returned its last value, so at fast the follower
   slope over a 15 uA swing came to zero and the error budget divided by it
   (not finite), and at typical the printed follower gain read 0.968. The
   sweeps now reach 3.6 V, and the model refuses a level outside a fitted
   table.

6.2 Noise spectrum written from the wrong plot
   ngspice numbers the plots of every analysis with one counter, so the
   first ``.noise`` spectrum of the block deck was not plot noise1, and the
   file named for 150 uA held the 15 uA spectrum. Each spectrum is now
   written after ``setplot previous``, right after its own analysis.

6.3 VALID kept after a discard
   A new phase flag rising while VALID was high (a pair too early, seven
   clocks after E of the fourth pair) discarded the next record but left
   VALID high for its whole clock. VALID is now the AND of its rising-edge
   flop and the inverted hold state, which falls at the falling edge that
   registers the discard; the two inputs change on opposite edges, so VALID
   cannot glitch. An error that comes after VALID has fallen discards only
   the next record.

6.4 Leakage read as rounding
   The first hold deck held CA and CB with the capacitor bank in place, and
   the holding current read about 0.4 pA of either sign at 27 C, moving in
   steps of 14 fA and unchanged by abstol. The bank's MIM devices alone gave
   that pattern, while the switches alone gave a smooth few fA. The hold deck
   (benches/model_hold.sp) now holds the integrator's switches alone with
   abstol at 1e-17, and the leakage at 70 C reads 1 to 3.6 pA below 1.4 V.

6.5 Model read a kink at zero imbalance
   The route charge was read from its two fitted levels with clamping, so a
   phase whose end level lay past either level took the end value. At 15
   and 150 uA the imbalance moved the level across that end, and the model's
   linearity from -1 to +1 % read 0.026 to 0.028 % of the full reading at both
   currents and almost nothing at 47 uA. The charge is now taken on the line
   through the two levels, and the same records read 0.0004 % or less.

6.6 Budget without the phase edges
   The model's budget of a balanced record held +0.00017 % of four pulse
   charges at 15 uA against about 0.002 to 0.004 % on transistors. The
   copy's charge of a phase, taken through one pair with an ideal source on
   ICPY, showed the loops losing 0.11 % of a phase at 15 uA and 0.34 % at
   150 uA at typical, with the cathodic phase keeping 18 to 19 ppm more
   than the anodic one; the model had no such term. With it, the budget at
   150 uA still held only half of the transistors, and a record that saved
   the plates showed the second phase's plate starting about 9 mV under
   VRST, pulled there by the bank's CA-to-CB coupling, while the model took
   the route charge at an end level counted from VRST. The settling term is
   now fitted at each corner (benches/model_edges.sp, with ICPY moved down
   the plate's ramp), and the route charge is taken at the plate's own end.
   Two points of ``make budget-check`` still missed the factor of 2. They
   closed with 10 um / 4 um units and the decks on Sparse 1.3 (1.8 and
   4.11).
