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
       sequencer, with stdcell non-overlap logic between the routes and the
       park.
     - ``chain`` and ``scale`` benches at every corner (now). The logic
       bench's check on conflicting controls is *later*.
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
     - README run table (CPU time of one record and CI wall time).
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
