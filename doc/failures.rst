.. ----------------------------------------------------------------------------
.. failures.rst  design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=========================
Nakim design failures
=========================

Each entry gives what failed, its cause and the fix now in the design. All
were seen in schematic simulations.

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
   feedback line give 2.5 to 4.3 ns over the corners.

2.4 Reference and mirrors over budget
   The first cut drew 8.4 uA at typical. A longer resistor (220 um instead of
   180 um) and a narrower start-up sink give 6.6 uA.

2.5 Start-up that collapsed at low supply
   A start-up sink built from reference mirrors left its sense node high after
   a start collapsed at low VDD. The sink is now an always-on chain of four
   0.15 um / 100 um sg13_hv NMOS, about 0.19 uA.

3 Whole chain
=============

3.1 No operating point for the whole meter
   ngspice's operating point of the whole meter failed with a timestep too
   small, even after gmin and source stepping. Every whole-chain run now
   starts from power-up (tran uic) with a 5 us supply ramp, and RSTN is held
   low for 60 us.

3.2 Second run of a deck lost the sequencer
   After ``reset`` and a second ``tran`` in one deck, d_cosim started with no
   inputs or outputs (mismatched co-simulator counts 4/0 and 11/0), and the
   run stopped. Each deck now runs one transient with its records back to
   back, the DAC current and imbalance stepped between records.
