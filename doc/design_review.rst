Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked rows, and who worked concrete cases through it. A second review of the plan added case C1. Each finding below gives the failing case, its severity, the fix that was taken and the bench or run that covers it. "Run" means the named run was made on the schematic at the corners given; "not yet run" means the covering bench or case does not exist yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With both shaping time constants at 1.0 us, the stage delays put the peak at 1.12 to 1.15 us at tt, past the 1.1 us row.
     - blocking
     - Shaping at 0.9 us and 0.76 us, with the S2 gain re-solved to 7.64. The delays are budgeted at 60 ns for the CSA, 30 ns for S1 and 100 ns for S2.
     - pulse bench, which prints the half-amplitude times of CSAOUT, S1OUT and OUT (40, 74 and 386 ns after the charge at tt). Run at tt, ss and ff: the peak is at 1.045 us at tt.
   * - R2
     - A current difference between Mf at IN and its copies at SUM moves the gain between the leakage ends. The drains differ by 0.25 to 0.56 V.
     - major
     - Split-length feedback unit (w=1, l=8 below w=4, l=0.5). The systematic error is budgeted at 1.5 %.
     - unit bench (feedback_unit row), run at tt, ss and ff: 0.86, 0.52 and 1.22 %. leakage bench, run at tt, ss and ff: 2.50, 2.23 and 2.63 %. Of its 8 mismatch samples at tt, 2 exceed 3 % and 2 give no figure, which is open.
   * - R3
     - VRA as a filtered tap feeds Ra's DC and pulse current through the filter resistor, which lifts and bends the baseline and steps OUT when the bypass opens.
     - blocking
     - VRA reaches Ra through a unity-gain buffer after the filter, and is pulled to VSS in power-down.
     - wakeup bench. The buffer misses its 1 mV error at ss (2.1 mV at the -6 uA peak in the bias block's own runs), which is open.
   * - R4
     - Noise added at S2 and Rp's kT/C reach OUT over S2's whole band.
     - major
     - Rb = 200 kohm, Cp = 5 pF and a 0.15 pF band-limit capacitor across Rb.
     - enc bench, run at tt: 1725 e against 350 e. The contribution of each element is not yet listed. Open.
   * - R5
     - VGF charged by the 0.3 nA replica alone takes milliseconds, so CSAOUT reaches its floor after READY.
     - blocking
     - The VGF buffer is placed inside the replica loop and drives the 21 gates.
     - startup bench, run at tt, ss and ff (bias start-up under 1.4 us). wakeup bench, run at tt, ss and ff at 0.1 nA, with CSAOUT no lower than 0.51 V. The 1 nA wake-up run is not yet made.
   * - R6
     - After FRST, CSAOUT takes up to 0.6 ms to reach its working point, so pulses taken soon after READY hide the copy error.
     - major
     - The wakeup and pulse benches take their final baseline and reference pulse at 1 ms.
     - pulse bench (pulses at 300 us and 1 ms) and wakeup bench. Run at tt.
   * - R7
     - CSAOUT falls to 0.40 V at the fast, hot, low-supply crossing and drives the sink and cascode into triode.
     - major
     - Sink and cascode biased for a saturation voltage under 0.12 V at every corner.
     - The charge amplifier's block runs at ff with 1.7 V and 15 fC kept 90 mV of margin. inl bench run at ff (0.62 % at 1 nA). The project's bench for the crossing is not yet run.
   * - R8
     - A supply ramp with EN high powers the flops up in any state.
     - major
     - BIASOK from the bias block holds the sequencer in reset.
     - seq_tb bench with BIASOK low at time zero, run (no unknown output). The whole-circuit supply-ramp bench is not yet built.
   * - R9
     - A full 16-code trim scan on every trim run costs 12 to 24 minutes of CI.
     - major
     - Bisection with the nearer bracketing code, in one ngspice session for each run.
     - tests/test_trim.py (bisection against a full scan, ties in both orders), run. A whole signoff run takes about an hour on 8 cores; the time of each bench is not yet recorded.
   * - C1
     - A supply ramp with EN high (or a 100 mV upward supply step) after FRST has fallen pushes CSAOUT to VDD, so IN recovers only through the leakage, over milliseconds, while READY is high.
     - major
     - The bias block holds BIASOK low while CSAOUT is above 0.86 VDD, so the sequencer restarts and FRST ties IN to CSAOUT again.
     - Shown in block runs outside the project's benches with an ideal stand-in for the sequencer. The whole-circuit supply ramp and step are not yet built.
