.. ----------------------------------------------------------------------------
.. design_review.rst  design review findings and their coverage
.. ----------------------------------------------------------------------------

=====================
Nakim design review
=====================

1 Findings of the first review
==============================

The plan was reviewed against the specification before any circuit was
designed, by reviewers who worked concrete cases through it. The table below
gives each finding with its severity, the fix that the design carries, and the
test or run that covers it. A test marked *later* does not exist yet and its
part stands in ``signoff/pending``. The figures quoted from ``make mismatch``
(doc/mismatch.md) and ``make crossings`` (doc/crossings.md) come from their
runs on 3423207 and fa17c29, with 10 um / 1 um sink and copy units and KLU.
Neither was repeated on the 10 um / 4 um units, except the copy ratio's
change with current (Nakim design failures, 1.8).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The OTA offset reaches the output once a record when a reset empties Ci
       (5 to 15 mV against 5 mV of residual limit at 15 uA).
     - high
     - Ci is reset with its output plates on VOCM and its input plates on the
       autozeroed summing nodes, so it stores the offset.
     - ``residual`` bench over 16 mismatch samples (now). The chain record
       with a deliberate 10 mV OTA offset moves the +1 % record by
       -0.00019 % of four pulse charges against 0.02 % (``make mismatch``,
       doc/mismatch.md, now).
   * - R2
     - Sampling and transfer sharing a clock edge short FA to FB and lose up
       to 10 % of the reading.
     - high
     - Every hand-over is break-before-make by at least half a clock in the
       sequencer, with stdcell non-overlap logic and RC delays between the
       routes and the park.
     - ``chain`` bench, and the ``nonoverlap`` bench with row
       ``break_before_make`` at the switch gates, at every corner (now). The
       ``logic`` bench checks at every clock that exactly one of RTA, RTB
       and PARK is high and that autozero, sampling and transfer never
       overlap or share an edge, discards included (now, E5 of section 4).
   * - R3
     - After RSTN or a discard the first record integrates from undefined CA
       and CB and reads about 25 % low.
     - high
     - Reset, park and clamps are held while RSTN is low and after any
       discard, and a route arms only on a flag seen low and then high.
     - ``chain`` bench: the gain uses the first record after reset, and row
       ``reset_before_record`` reads CA and CB before its first phase (now).
       The ``logic`` bench runs RSTN during a phase and every discard, each
       followed by a good record, and counts X or Z outputs after reset
       (rows ``logic_failures`` and ``logic_unknown_after_reset``, now).
   * - R4
     - At ss, 0 C, 3.0 V with MIM 10 % low and 5 % imbalance at 150 uA the
       follower's sink leaves saturation.
     - medium
     - VRST = 0.92 VDD, wide iNMOS followers with bulk on source, follower
       sink Vdsat of at most 0.1 V.
     - ``make crossings``: the chain bench at five crossings, and case C2
       (rows ``headroom_capacitor``, ``headroom_follower`` and
       ``headroom_output``) at ss, 0 C, 3.0 V with MIM and resistors at
       their low case (cap bcs) over 16 mismatch samples, all met
       (doc/crossings.md, now).
   * - R5
     - A 2 um by 2 um copy unit moves the reading per nC by 6.7 % at three
       sigma between 15 and 150 uA.
     - medium
     - Units of 10 um / 1 um in weak inversion at both ends of the range,
       since 10 um / 4 um against the copy's 1/f noise (D2).
     - ``ratio`` bench (now). ``make mismatch`` runs one copy stage at 15 and
       then 150 uA over 30 mismatch samples: the ratio changes by -0.066 %
       mean and 0.72 % at three sigma (doc/mismatch.md, 10 um / 1 um
       units). On the 10 um / 4 um units its first bench alone read
       -2.12 % at three sigma, sigma 0.64 % (run of ``make mismatch`` on the
       design of 8a01150, stopped after that bench), over the 1 % of row
       ``copy_ratio_change``: open in ``signoff/pending``. The
       ``model`` bench fits the ratio against SNKD at 15 and 150 uA at each
       corner, and ``make model-records`` draws the gain against amplitude
       in ten steps (doc/model_records.md, now).
   * - R6
     - VXC relaxes through the copy's leakage between phases at 70 C and the
       two phases start from different states.
     - medium
     - Matched switches clamp VXS and VXC to VREFX whenever no route is
       closed.
     - ``make mismatch``: the balanced 15 uA record reads 0.0011 % at the
       fast corner and 0.0030 % at ff, 70 C, 3.0 V (doc/mismatch.md, now).
       The ``model`` bench's leakage term takes the current that holds CA
       and CB at each level with every switch open, at the corner's
       temperature, and prints its share of the balanced record (now).
   * - R7
     - Protocol errors (flags together, repeated polarity, long phases, early
       pairs) still give VALID.
     - medium
     - The sequencer discards the record on each error of architecture
       section 4.
     - ``logic`` bench: each error of architecture section 4, followed by
       no VALID and then a good record with VALID (row ``logic_failures``,
       now). A discard seen while VALID is high now ends VALID at that
       falling edge; an error after E+8 comes once VALID is over and
       discards the next record only.
   * - R8
     - A mirror-load error amplifier saturates below the cascode gate voltage.
     - medium
     - rcamp is a folded cascode; AMP_C's unity gain stays below the copy's
       pole.
     - ``stability`` bench (both loops at 15 and 150 uA) and ``ratio`` bench,
       every corner (now).
   * - R9
     - Noise is missing from the budget; kT/Cs at 1 pF reaches 0.043 %.
     - medium
     - Cs of about 8 pF; noise is carried by the model from ``.noise``.
     - ``model`` bench: the noise of a record estimated from ``.noise`` of
       the copy and follower and from kT/C, printed at 15 and 150 uA, and
       the stretch row ``resolution_0p01pct`` (now; not met, listed in
       ``signoff/pending``).
   * - R10
     - About 70 records may not fit CI's time.
     - medium
     - Records spread over separate runs; faults on short benches where
       they can be; the CPU time of a record is measured.
     - README run table. The chain bench holds each distinct record once a
       corner and CI holds 43 records, counted by ``make records``. With
       the stimulator's decks on KLU the clean-clone ``.ci/run`` took 28 to
       55 min on 8 cores and 194 to 296 min of CPU as the benches grew,
       above the aim of about 30 min once the model bench was in. On Sparse 1.3 (commit 8a01150) it took 25.6 min and 126 min
       of CPU, about 63 min on 2 cores by the CPU time halved (Nakim design
       failures, entries 4.9 and 4.11).
   * - R11
     - Charge that flows after the route opens is not seen.
     - medium
     - Interface rule: SNKG at VSS within 1 us of the flag's fall, or the
       H-bridge open outside phases. The bench's DAC stand-in obeys it.
     - The README and the datasheet (doc/datasheet.md) state the rule. ``make
       mismatch`` runs a +1 % record with the gate released 5 us late: it
       moves by 0.00016 % of four pulse charges, because the route is still
       closed until the first falling clock edge after the flag
       (doc/mismatch.md, now). A release later than that edge is not run.
   * - R12
     - Start-up tested on one ramp can miss a kick that expires during a slow
       ramp.
     - low
     - The start-up circuit senses the reference current.
     - ``startup`` bench with 1 us, 10 us and 1 ms ramps, every corner (now).

2 Cases of the second review
============================

A second reading of the plan and the specification gave four more cases. The
table below gives how each stands in the design and which run covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 32 30

   * - No.
     - Case
     - Fix or status
     - Covered by
   * - C1
     - With the clamps closed between phases, an AMP_S offset of 3 mV turns
       MCS on until the clamp switch drops the offset, so about 0.3 uA flows
       from the electrode into VREFX, unseen (3.8 % of a 15 uA pulse).
     - Fixed. While PARK is high the gates of MCS and MCC are cut from their
       amplifiers by transmission gates and tied to VREFX, and their
       compensation capacitors park with them.
     - ``clamp_offset`` bench and the row ``clamp_offset_charge`` (at most
       0.01 % of a 15 uA pulse), every corner.
   * - C2
     - The lowest capacitor level leaves out the copy ratio's own 6 % sigma.
       A +3 sigma copy at 150 uA, ss, 0 C, 3.0 V with capacitors 10 % low and
       5 % imbalance drives CA to about 0.67 V, below the follower's range.
     - Run. Over 16 mismatch samples at that crossing the copy ratio spreads
       by 6.1 % sigma, and the sample with the largest ratio (1.079/1000)
       keeps CA at 1.12 V, its follower output at 0.56 V and the lowest
       accumulator output at 0.17 V. The lowest levels of any sample are
       1.110 V on CA against the 0.99 V bound and 0.164 V at the outputs
       against 0.1 V. The run found one sample whose output sat on VSS, and
       the OTA was mended (Nakim design failures, 4.8). A straight line
       through the samples reaches 0.96 V on CA and 0.04 V at the outputs at
       three sigma of the measured spread (1.173/1000), below both bounds.
       That estimate lies beyond the samples drawn, and the case at three
       sigma is not met by it.
     - ``make crossings``, rows ``headroom_capacitor``,
       ``headroom_follower`` and ``headroom_output`` (doc/crossings.md,
       now).
   * - C3
     - A route that opens on the rising edge after the flag leaves no time to
       park ICPY in the 50 us interphase, so the second phase starts from the
       first capacitor's voltage (0.1 % of pulse charge, not cancelled).
     - Fixed. The route opens on the falling clock edge after the flag falls,
       and stdcell non-overlap logic closes the park and the clamps right
       after it, held until the next flag rises.
     - ``chain`` bench and the row ``park_before_phase`` (ICPY within 10 mV of
       VRST before every phase), every corner.
   * - C4
     - Rows required on the extracted netlist could pass on the schematic, and
       the drawn core would have no DRC or LVS.
     - Built. The copy, the integrator and the capacitor bank are drawn by
       layout/core.py, each with a configuration of kind analog (DRC in both
       of the kit's decks, LVS, extraction and one row), and their
       ``layout`` keys make every bench of ``signoff/nakim.toml`` simulate
       their extracted netlists.
     - ``signoff/copy.toml``, ``signoff/integrator.toml``,
       ``signoff/capbank.toml`` and the rows of ``signoff/nakim.toml`` (now).
       The copy's isolated well is held by the kit's own LVS
       (``make lvs-copy``), a 'tool:' row of ``signoff/pending``.

3 Findings of the review of the first circuit
=============================================

The whole-chain schematic of the first landing was reviewed cell by cell,
with its benches and runs at five crossings of the specification's ranges.
The table below gives each finding with its severity, the repair now in the
design, and the test or run that covers it. *Now* marks a row, test or run
that exists and runs; *later* marks an item that stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - SNKD rises to the rail plus the electrode voltage at each bridge
       reversal (4.3 V balanced, 5.9 V with a standing 5 % imbalance), all of
       it across MCS, against the kit's 3.3 V rating.
     - high
     - Two isolated protection cascodes between SNKD and MCS: MPL with its
       gate at 0.7 VDD, and MPU whose gate is kicked above VDD by a
       capacitive divider from SNKD. The 1.0 V compliance is kept, as both
       conduct in triode during a phase.
     - ``overvoltage`` bench (the sink, copy and amplifiers, electrode started
       at its steady state for -5, -1, +1 and +5 %), rows
       ``snkd_drain_source`` and ``snkd_drain_gate``, every corner (now).
       The planted fault ``sink_ring_on_drain`` must fail the first (now).
   * - D2
     - The copy's 1/f noise is missing from the noise budget, and one
       10 um / 1 um unit adds about 0.015 % of pulse charge a record.
     - medium-high
     - The sink, copy and DAC stand-in units are 10 um / 4 um, four times
       the gate area, chosen from three units of that area by the model's
       block deck and the copy ratio's change with current over mismatch
       (Nakim design failures, 1.8). The model carries the 1/f
       term from ``.noise``.
     - ``model`` bench: the copy's error current from ``.noise`` (1/f
       included) weighted by the record's phase windows, printed at every
       corner with the stretch row (now). With the longer units the stretch
       row is met at every corner (README section 2).
   * - D3
     - With both cascode gates and sources on VREFX between phases, the
       parked sink passes 0.014 % of a 15 uA pulse for each gap at 70 C,
       unseen.
     - medium
     - Both cascode gates park on VSS, below their clamped sources.
     - ``clamp_offset`` bench, row ``parked_charge`` (at most 0.001 %), every
       corner (now).
   * - D4
     - The anodic phase start (SNKD from 4.3 V) recovers differently from the
       cathodic start, and a balanced 150 uA record misses 0.011 to 0.014 %
       of four pulse charges.
     - medium
     - The protection cascodes of D1 keep the SNKD step off MCS, and both
       phase starts now begin from the same parked state.
     - ``chain`` bench's balanced record at 150 uA, row ``balanced_150u``
       (within 0.01 %), every corner (now).
   * - D5
     - After RSTN or a discard the capacitor reset lasts one clock, and CA and
       CB start the first phase 15 to 89 mV short of VRST.
     - medium
     - The sequencer holds the reset for ten falling edges with both flags
       low before it arms a route, as long as a normal reset.
     - ``chain`` bench, row ``reset_before_record`` (within 1 mV), every
       corner (now). The ``logic`` bench checks that every capacitor reset,
       after RSTN, after a discard and in a normal pair, lasts ten falling
       edges (now).
   * - D6
     - The CMFB starts from its power-up charge, and the output common mode
       is 0.57 to 0.70 V at the first transfer.
     - medium-low
     - Through the hold after reset or a discard, CC and CR are preset to
       VOCM - VCMR by switches that need RST and ARS together, and the
       sampling capacitors track the followers.
     - ``chain`` bench, row ``transfer_common_mode`` (within 50 mV at every
       transfer of the first record), every corner (now).
   * - D7
     - The stability bench biases the amplifiers ideally, has no autozero
       loop, replaces the CMFB without a word, and loads no output; the
       readout bench feeds no row.
     - medium
     - The stability bench takes its bias from a reference and bias cell for
       every stage, runs the autozero loop, states the continuous equivalent
       of the CMFB, and loads OUTP and OUTN with 2 pF. The readout bench,
       which fed no row and drove the switches by hand, is withdrawn; the
       whole-chain benches drive the readout path from the sequencer.
     - ``stability`` rows at every corner, and row ``pm_autozero`` (now).
   * - D8
     - The break-before-make gap comes from instants printed to seven
       digits, 1 ns at the 1.175 ms hand-over against a 1 ns limit.
     - high for the row
     - The bench writes the gate waveforms with 15 digits, and nakim takes
       each gap as a difference.
     - Known-answer tests in ``tests/test_gates.py`` (a 1.5 ns gap at
       1.175 ms read within 10 ps) and row ``break_before_make`` (now).
   * - D9
     - Phase margin, start-up time, gap algebra and ratio drift are computed
       in decks with no test; the chain tests hold the outputs constant.
     - medium
     - Every figure of the benches is computed in nakim from a table the
       deck writes, or in a deck with a known-answer deck test
       (``tests/test_block_benches.py``).
     - The project's tests under ``tests/`` (now).
   * - D10
     - The route non-overlap exists only inside the sequencer's ngspice
       view.
     - medium
     - It is the cell ``nonoverlap`` between the sequencer's requests and
       the level shifters.
     - Row ``break_before_make`` on that cell (now). The RTL alone goes
       through the kit's stock OpenROAD flow at its slow and fast corners
       with a 5 % derate (``flow`` bench, rows ``flow_*``, now).
   * - D11
     - The top cell joins the shifters, followers, references and bias lines
       with no estimated load.
     - medium
     - ``cells/meter.sp`` carries estimated wire loads on its lines between
       cells. Inside the drawn cells the extraction replaces them.
     - Whole-chain benches (now).
   * - D12
     - The reference's start-up sink and the fdota's bias diodes lie outside
       the models' valid range.
     - medium
     - Series stacks of in-range devices and fingered wide devices.
     - ``tests/test_cells.py`` checks every cell's devices against the range,
       and the ``startup`` and ``stability`` rows (now).
   * - D13
     - Documents that overstate, and a CI script that installs too little.
     - low
     - The review table, the pending list and the README say what was run;
       ``.ci/run`` installs what it uses; ``make chain`` builds what it needs.
     - This table, ``signoff/pending`` and the README's run table (now).

4 Findings of the review of the drawn core, the model and the logic
===================================================================

The signed-off design with its drawn copy, integrator and capacitor bank, its
model, sequencer bench and flow was reviewed with a clean-clone run of the
whole CI, chain runs at five crossings and reruns of the layout, logic, flow
and model benches. The table below gives each finding with its severity, the
repair now in the design, and the test or run that covers it, in the same
terms as section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Only the first record after reset starts from the hold's preset of
       the accumulator, so the residual row judges no later record.
     - medium
     - After its fourth pair every record enters the hold at E+6, so every
       record starts from the same preset, released at E+16.
     - The ``logic`` bench checks the preset before every record (now).
       ``make record-pair`` read the second balanced record at 15 uA within
       0.00038 % of four pulse charges of the first at every corner (core
       extracted, now).
   * - E2
     - The model's noise integral samples the record's window at ten points
       a decade and reads a flat density 1.47 times too high.
     - medium
     - The densities are integrated against the record's weighting on a
       2 Hz linear grid to 100 kHz with the density interpolated in log-log,
       and a band average above. A ``.noise`` of FA - FB on the real bias
       showed the follower noise counted twice (its density already holds
       the switches' kT/Cs), so the sampling term is now that density at the
       four signed sampling instants, with 2 kT/Cs a pair for the transfer.
     - ``tests/test_model.py``: a white density S gives S times 2 ms, a 1/f
       density its time-domain closed form, each within 1 % (now). The
       stretch row's figure moved from 0.57 to 0.66 at typical (model).
   * - E3
     - The model's error budget holds almost none of the transistors'
       balanced readings.
     - medium
     - The model bench fits the settling of the sink and copy loops at the
       phase edges from a transient of one balanced pair at each corner and
       current (benches/model_edges.sp). The readout residue is fitted from
       a record on the readout alone (benches/model_readout.sp), by
       ``make budget-check`` only, since CI's count of records has no room
       for it; it reads below 0.0001 %. The route charge is taken at the
       plate's own end, which a plate coupled down by the pair's first
       phase lowers. The 1000 mismatch draws of
       ``make model-records`` now draw the settling difference of the two
       phases.
     - ``make budget-check``: the budget's total against balanced
       transistor records at 15 and 150 uA at each corner. On 058f3af it
       was within a factor of 2 at four of six points and missed at slow
       150 uA (0.48) and fast 15 uA (2.61). On the design of 62a21b2, with
       10 um / 4 um units and Sparse 1.3, all six lie from 0.64 to 1.07.
       Schematic with the drawn cells extracted; doc/model_records.md,
       section 5, and README section 3. ``tests/test_model.py`` and
       ``tests/test_longrecords.py`` hold the fits' known answers (now).
   * - E4
     - The hold release with a flag already high is never exercised.
     - medium
     - Directed cases with a flag rising after 8, 9 and 10 quiet clocks,
       after RSTN, after a discard and after a record.
     - ``logic`` bench (now); mutant ``release_with_flag`` of ``make
       mutants`` is killed (doc/mutants.md, now).
   * - E5
     - On a discard SMPD rises and CI opens while TRF is still high.
     - medium
     - The hold is entered in a fixed order: TRF falls first, CI opens at
       the next falling edge, AZ and ARS rise after it and SMPD last. The
       testbench's exemptions after a discard are gone.
     - ``logic`` bench at every edge (now); mutants ``ci_opens_in_transfer``
       and ``smpd_at_discard`` are killed (now).
   * - E6
     - A phase at E+7 cuts VALID to 24 us.
     - low
     - A finished record gets exactly one clock of VALID, and the hold does
       not cut it.
     - ``logic`` bench at every strobe (now).
   * - E7
     - The 1:1000 match of sink and copy exists only in the schematic.
     - medium-high
     - The sink array with the copy unit at its centre is to be drawn.
     - Later (``signoff/pending``, ``sink-copy-array``).
   * - E8
     - The copy well's ring tie is checked by nothing.
     - medium
     - The ring is to be tied at several points and the kit-LVS stand-in to
       check its net.
     - Later (``signoff/pending``, ``copy-ring-check``).
   * - E9
     - The lines from the bank to the integrator are not drawn.
     - medium
     - The assembled core is to be drawn.
     - Later (``signoff/pending``, ``assembled-core``).
   * - E10
     - The matching rows check only the symmetry of the drawing.
     - low
     - The rows ``capacitor_match`` and ``route_injection_match`` say so in
       their text. The straps' coupling of CA to CB is not changed yet.
     - Row texts (now); strap feed later (``signoff/pending``,
       ``assembled-core``).
   * - E11
     - The sink's compliance is not watched.
     - medium
     - The overvoltage bench prints the lowest VXS - VREFX in each phase.
     - Row ``sink_regulation`` at standing ±1 %, every corner (now). At
       +3 % VXS falls more than 2 mV below VREFX at the end of the cathodic
       phase at the fast corner (overvoltage bench on 0f90b45, schematic
       with the copy extracted). No chain record runs from the ±1 % steady
       state (``signoff/pending``, ``steady-state-record``).
   * - E12
     - The sink loop's margin is taken at one drain level.
     - low
     - Each sink and copy loop is taken at SNKD 1.0 and 3.5 V, and each row
       reads the worse.
     - Rows ``pm_sink_*`` and ``pm_copy_*`` (now).
   * - E13
     - The level shifters have no defined state while VDDD is low.
     - low-medium
     - The VDD-domain detector ``por`` holds every shifter at its line's
       reset level while VDDD is under about 0.6 V.
     - Row ``supply_order``, VDD before VDDD, every corner (now).
   * - E14
     - The datasheet names a machine path, and the layout plot has no scale
       bar and does not tell CA from CB.
     - low
     - The datasheet's generator names its run by label only. The layout
       plot draws every cell at one scale with a 100 um bar, insets of the
       copy and the integrator at 12 times with 10 um bars, and CA's units
       apart from CB's, found from their top-plate nets.
     - ``tests/test_datasheet.py`` (now); doc/layout.png (now).
   * - E15
     - CI's 55 records do not fit 120 minutes on a slow 2-core machine.
     - medium
     - The chain bench simulates each distinct record once a corner, seven
       in all, and gives the linearity, flatness and balanced rows; the
       linearity and scale benches are withdrawn. ``make tolerance`` also
       runs looser settings; the cheapest within 0.0005 % of four pulse
       charges, reltol 2e-4, stopped a record with a timestep too small
       (Nakim design failures, 4.10), so reltol stays at 1e-4.
     - ``make records`` counts 43 records from the configuration, and a test
       holds the count at 45 or fewer (now). README run table (now).
