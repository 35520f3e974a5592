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
part stands in ``signoff/pending``.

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
       with a deliberate 10 mV OTA offset is *later*.
   * - R2
     - Sampling and transfer sharing a clock edge short FA to FB and lose up
       to 10 % of the reading.
     - high
     - Every hand-over is break-before-make by at least half a clock in the
       sequencer, with stdcell non-overlap logic and RC delays between the
       routes and the park.
     - ``chain`` and ``scale`` benches, and the ``nonoverlap`` bench with row
       ``break_before_make`` at the switch gates, at every corner (now). The
       logic bench's check on conflicting controls is *later*.
   * - R3
     - After RSTN or a discard the first record integrates from undefined CA
       and CB and reads about 25 % low.
     - high
     - Reset, park and clamps are held while RSTN is low and after any
       discard, and a route arms only on a flag seen low and then high.
     - ``chain`` bench judges the first record after reset (now). Logic bench
       cases for reset during a phase and for a discard are *later*.
   * - R4
     - At ss, 0 C, 3.0 V with MIM 10 % low and 5 % imbalance at 150 uA the
       follower's sink leaves saturation.
     - medium
     - VRST = 0.92 VDD, wide iNMOS followers with bulk on source, follower
       sink Vdsat of at most 0.1 V.
     - Crossing run of the scale and linearity benches at ss, 0 C, 3.0 V with
       cap wcs is *later* (listed).
   * - R5
     - A 2 um by 2 um copy unit moves the reading per nC by 6.7 % at three
       sigma between 15 and 150 uA.
     - medium
     - Units of 10 um / 1 um in weak inversion at both ends of the range.
     - ``ratio`` bench (now); the fixed-seed ratio run in the model's fits is
       *later*.
   * - R6
     - VXC relaxes through the copy's leakage between phases at 70 C and the
       two phases start from different states.
     - medium
     - Matched switches clamp VXS and VXC to VREFX whenever no route is
       closed.
     - Residual run at 70 C outside CI and the model's leakage term are
       *later*.
   * - R7
     - Protocol errors (flags together, repeated polarity, long phases, early
       pairs) still give VALID.
     - medium
     - The sequencer discards the record on each error of architecture
       section 4.
     - Logic bench case for each error is *later*.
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
     - The model's noise estimate is *later*.
   * - R10
     - About 70 records may not fit CI's time.
     - medium
     - Records spread over separate runs; faults on short benches; the CPU
       time of a record is measured.
     - README run table: 82 s of CPU a record at reltol = 1e-4, where
       halving reltol moves a balanced 15 uA record by 0.0004 % of the pulse
       charge, and 13 min of ``signoff run`` on 8 cores (now). The record took
       200 s before the route non-overlap lost its delay cells
       (Nakim design failures, entry 4.3).
   * - R11
     - Charge that flows after the route opens is not seen.
     - medium
     - Interface rule: SNKG at VSS within 1 us of the flag's fall, or the
       H-bridge open outside phases. The bench's DAC stand-in obeys it.
     - The datasheet states the rule. The chain case with the gate released
       5 us late is *later*.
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
     - Still open. The fix (about 1200 sink units a copy unit with Ci
       rescaled, or more headroom) changes the sink and the gain, and waits
       for the corner work.
     - Listed in ``signoff/pending`` as ``case-copy-ratio-headroom``, with the
       150 uA crossing run that must show it.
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
     - Not built yet. The drawn core gets its own configuration of kind
       analog, and its ``layout`` key makes the ratio, linearity and scale
       benches simulate the extracted netlist.
     - Listed in ``signoff/pending`` under ``drawn-core`` and the rows'
       extracted items.
