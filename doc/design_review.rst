Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked rows, and who worked concrete cases through it. A second review of the plan added case C1, a review of the first circuit and the revised plan added F1 to F11, the drawing of the core added L1 to L7, the first whole-circuit supply runs added S1 and their runs after its fix S2 and C2, and the model's runs after the fixes for S1 and C1 added M3. Each finding below gives the failing case, its severity, the fix that was taken and the bench or run that covers it. "Run" means the named run was made at the corners given; its figures are from the schematic unless the row says "extracted core", and every bench has since run again on the extracted core in the clean-clone run that the README names; "not yet run" means the covering bench or case does not exist yet, and the item stands in ``signoff/pending``.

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
     - Split-length feedback unit, first w=1 l=8 below w=4 l=0.5, now four w=2 l=8 in series below w=20 l=0.5 (F3, L6). The systematic error is budgeted at 1.5 %.
     - unit bench (feedback_unit row), run at tt, ss and ff: 0.14, 0.08 and 0.42 % with the unit of F3. leakage bench, run at tt, ss and ff: 0.75, 1.05 and 0.49 %, and every one of its 8 mismatch samples at tt gives a figure, at most 1.68 %. The copy error under mismatch (feedback_unit_mismatch, 1.8 %) was 3.3 % with the first lower half; with the lower half of L6 it is 1.39, 1.51 and 1.23 % at tt, ss and ff on the schematic and 0.99 % at tt on the extracted core (unit bench, 8 samples, run).
   * - R3
     - VRA as a filtered tap feeds Ra's DC and pulse current through the filter resistor, which lifts and bends the baseline and steps OUT when the bypass opens.
     - blocking
     - VRA reaches Ra through a unity-gain buffer after the filter, and is pulled to VSS in power-down.
     - wakeup bench, run at tt, ss and ff. The buffer's loop has 63 to 68 degrees of margin (vra_stability row, run). Its error under the pulse current is +4.6 mV at ss and 15 fC on the extracted core, against 1 mV; three larger buffers in its own run reached 0.6 to 1.0 mV but not the 60 deg margin at ff (design notes, VRA buffer under the pulse current), so it is open.
   * - R4
     - Noise added at S2 and Rp's kT/C reach OUT over S2's whole band.
     - major
     - Rb = 200 kohm, Cp = 5 pF and a 0.15 pF band-limit capacitor across Rb.
     - enc bench, run at tt, ss and ff with the ENC of each block printed: 229, 233 and 239 e. Rp and Ra with Rb add 21 and 29 e at tt, within their lines.
   * - R5
     - VGF charged by the 0.3 nA replica alone takes milliseconds, so CSAOUT reaches its floor after READY.
     - blocking
     - The VGF buffer is placed inside the replica loop and drives the 21 gates.
     - startup bench, run at tt, ss and ff (bias start-up 1.3 to 2.0 us). wakeup bench, run at tt, ss and ff at 0.1 nA, which prints VGF's error at FRST's release and CSAOUT's minimum during SETTLE. The wake-up at 1 nA is not run.
   * - R6
     - After FRST, CSAOUT takes up to 0.6 ms to reach its working point, so pulses taken soon after READY hide the copy error.
     - major
     - The SETTLE phase of F4 brings CSAOUT to its working point before READY, and the wakeup bench takes its settled reference pulse last, 400 us after the first.
     - wakeup bench, run at tt, ss and ff: 208 us at each, the first pulse after READY already within 1 % of the reference.
   * - R7
     - CSAOUT falls to 0.40 V at the fast, hot, low-supply crossing and drives the sink and cascode into triode.
     - major
     - Sink and cascode biased for a saturation voltage under 0.12 V at every corner.
     - The charge amplifier's block runs at ff with 1.7 V and 15 fC kept 90 mV of margin. inl bench, run at ff (0.24 % at 1 nA). ``make crossings`` ran the unit, startup, stability and leakage benches at ff, 1.7 V and 70 C: every block works there, and the inl bench was not run at that crossing.
   * - R8
     - A supply ramp with EN high powers the flops up in any state.
     - major
     - BIASOK from the bias block holds the sequencer in reset.
     - seq_tb bench with BIASOK low at time zero, run (no unknown output). The whole-circuit supply bench (``make supply``, outside CI), run at tt, ss and ff with the fixes for S1 and C1: READY 101, 122 and 133 us after the 2 ms ramp's end, and a settled 10 fC pulse 210 us after it (supply_ramp, 210.01 us at each corner against 250). The first runs, before those fixes, had READY never rising at tt.
   * - R9
     - A full 16-code trim scan on every trim run costs 12 to 24 minutes of CI.
     - major
     - Bisection with the nearer bracketing code, in one ngspice session for each run.
     - tests/test_trim.py (bisection against a full scan, ties in both orders, and the train's codes and measures), run. A trim run takes 64 to 70 s of CPU on the extracted core; the time of each bench is recorded in the design notes.
   * - C1
     - A supply ramp with EN high (or a 100 mV upward supply step) after FRST has fallen pushes CSAOUT to VDD, so IN recovers only through the leakage, over milliseconds, while READY is high.
     - major
     - The bias block holds BIASOK low while CSAOUT is above 0.86 VDD, so the sequencer restarts and FRST ties IN to CSAOUT again. Since that detector acts only after CSAOUT has crossed, by its delay, a fast sense on FOLD (which rises within 10 ns of a step, before CSAOUT reaches the threshold) pulls BIASOK low as well.
     - The whole-circuit supply bench (``make supply``), run at tt, ss and ff: READY falls 10 ns after a 100 mV step begins, and is high for 0 us while CSAOUT is above 0.86 VDD; READY is back 192, 193 and 96 us after the step, with a settled pulse 210 us after it (supply_step, 210.01 us). Before the fast sense, READY stayed high for 81, 112 and 58 ns over the threshold in the shortened copies named in the design notes.
   * - F1
     - ENC of 1705, 1607 and 1865 e at tt, ss and ff against 350 e. The reference chain, mirrored 28:1 into the sink and 5:1 into the load without a filter, gave 1720 e at tt.
     - blocking
     - Sink, load and cascode gates behind 25 Mohm and 10 to 20 pF, bypassed while FRST is high. Sink w=224 l=4 and load l=4 for their 1/f noise.
     - enc bench with the breakdown by block, run at tt, ss and ff on the extracted core: 233, 238 and 241 e. The CSA amplifier (85 e at tt), the VRA buffer (54 e), S1 (63 e) and S2 (51 e) stay over their budget lines, so the 200 e stretch is missed; the plan's own budget gives 211 e at ss, and two further changes run for their noise (design notes, noise against the 200 e stretch) came to 229.7 and 232.6 e at tt.
   * - F2
     - .noise leaves every res_xhigh_po silent, so the ENC misses about 54 e.
     - major
     - A 4kT/R companion across the body of each poly resistor, written by scripts/make_companions.py and rebuilt with the netlists.
     - tests/test_enc.py, run: one 1 Mohm kit resistor gives 128.7 nV/sqrt(Hz) with its companion. The enc bench lists R1, Rp, Ra with Rb, the zero resistors, the divider and the filters (36, 21, 29, 13, 19 and 21 e at tt).
   * - F3
     - The gain moved 2.50 % between 0.1 and 1 nA at tt, 2 of 8 samples exceeded 3 %, and the charge into SUM lagged at 0.1 nA and overshot at 1 nA.
     - blocking
     - Both halves of every unit saturated (upper half w=20, two lower halves in series, VR1 at 0.575 VDD). The cause left after that was IN moving by I/Gm while M1 supplied the units' current, so a source follower now drives the units and Cf from CSAOUT, and the output cascode is regulated.
     - leakage bench, run at tt, ss and ff and in 8 samples at tt: 0.75, 1.05 and 0.49 % at the corners, worst sample 1.68 %. branch bench, run at tt, ss and ff: 2.18, 2.38 and 1.85 % against the 0.5 % row, from SUM moving 1.7 mV. unit bench with 8 samples at tt: sigma of 3.3 % against 1.8 % with the first lower half, 0.99 % on the extracted core with that of L6. The branch row is open.
   * - F4
     - After FRST, CSAOUT fell from the IN level at IL/Cf, so READY rose with Mf off.
     - major
     - SETTLE from the sequencer for 20 cycles after FRST, with about 4.5 nA switched into IN. READY at 190 cycles.
     - wakeup bench, run at tt, ss and ff: 208 us at each, READY 199, 201 and 197 cycles after EN, CSAOUT no lower than 1.00, 0.89 and 0.90 V during SETTLE.
   * - F5
     - The wake-up bench injected a mean of 1 nA, ten times the leakage, with its reference pulse far behind.
     - major
     - 10 fC pulses 200 us apart from READY on, the reference last, in one run of about 0.6 ms.
     - wakeup bench, run at tt, ss and ff, with pulses at 210, 410 and 610 us in a run of 616 us.
   * - F6
     - 3 of 8 trim samples, 2 of 8 leakage samples and one trim-sweep code gave no figure.
     - major
     - Every transient bench wakes the channel from power-down. The cause of the false solutions was the R1 trim chain, whose inner nodes lay between two poly segments, and NEG2. Each trim bit is now one resistor and NEG2 and CP carry junctions. A sample with no figure fails its row.
     - trim bench at tt, ss and ff and with 8 samples at each of the four supply and temperature ends at tt, run: every one of the 44 runs trims, the samples to 59.32 to 60.71 mV/fC. One sample had still ended on a false solution of the bias divider, which the power-down node sets now avoid (design notes). trimsweep at tt, ss and ff, run: every code. leakage with 8 samples at tt, run: every sample.
   * - F7
     - CI took 56 minutes on 8 cores, the whole-circuit benches costing about 0.4 s a clock cycle with trtol=1.
     - major
     - ngspice drops the breakpoints of a repeating pulse source after some periods and steps across a clock edge, which trtol=1 did not cure. The bench clock is a pwl with every edge written out, the sequencer nets carry estimated wire loads, the sequencer gates its clock off after READY, and the whole-circuit benches stop soon after their figures. Every bench prints its CPU seconds.
     - A timed clean-clone ``.ci/run``, run: 26 minutes on 8 cores, and 28 minutes once the drawn core's own configuration was added, with each bench's CPU time in the design notes.
   * - F8
     - .noise and .ac could run on a false operating point and pass.
     - major
     - The enc and stability benches wake the channel from power-down and compare IN, CSAOUT, SUM, S1OUT, OUT and VGF with the operating point.
     - enc bench (0.64 mV at tt) and the stability_operating_point row, run at tt, ss and ff.
   * - F9
     - SETTLE started before VGF had settled, or with too large a current, would rail the CSA.
     - major
     - FRST is held for 96 cycles and SETTLE is about 4.5 nA.
     - wakeup bench, run at tt, ss and ff, printing VGF's error at FRST's release (2.2, 3.5 and 0.7 mV below its final value) and CSAOUT's minimum during SETTLE (0.89 V at ss, far above the cascode's floor).
   * - F10
     - The ENC budget summed to 201 e and at ss the parallel terms grow by the square root of 1.28.
     - minor
     - The budget is stated at tt and ss with each resistor on its own line.
     - enc bench at ss, run: 236 e before the output follower.
   * - F11
     - The VGF replica loop and the VRA buffer had no stability row, and the CSA loop was opened at 0.1 nA only.
     - major
     - The stability bench opens both loops and the CSA loop at 1 nA. The VRA buffer's compensation went from 200 fF to 1.35 pF (38 to 66 degrees at tt). The VGF loop keeps 128 fF on the replica drain and 33 to 39 degrees, since a larger capacitor left VGF unsettled at FRST's release; with the larger units of L6 and the buffer's 4 uA tail it has 39, 54 and 36 degrees on the extracted core, which stays open.
     - stability bench, run at tt, ss and ff.
   * - L1
     - The drawn core with each unit's upper half in eight fingers of w=2.5 gave a copy error of 2.90 % at ff against the 1.5 % row.
     - major
     - Two fingers of w=10 beside the lower half (on a 12.6 um unit pitch then, 16.12 um since L6). The kit's model gives narrow fingers a larger threshold shift, which moves the copies' lower halves toward the edge of saturation.
     - ``signoff/citrel_core.toml`` unit row on the extracted core, run at tt, ss and ff: 0.26, 0.14 and 0.79 %.
   * - L2
     - With the extracted core, the stability bench's operating point at 1 nA fell on a false solution (NEG2 at 230 V).
     - major
     - Node sets on Ra's and Rb's inner nodes near the working point.
     - stability_operating_point row on the extracted core, run at tt, ss and ff in the clean-clone run (0.61 to 0.73 mV).
   * - L3
     - A clean-clone run with the channel benches on the extracted core took 42 minutes, against 28 on the schematic and CI's 30, and its stability bench at ss gave no figure.
     - major
     - The channel benches now simulate the extracted core (without its tied-off dummies). The clocked benches use KLU (18 % faster on the pulse bench at tt, with the same gain and peaking time) and the wake-up run ends at its second pulse. The trim search, the trim sweep and the INL bench charge the channel with a train of pulses from one wake-up, and the pulse bench forces fine time points only around its pulse. See L4 and L5 for the stability bench.
     - Clean-clone ``.ci/run`` on the extracted core (README): 34 and 39 minutes before the trains, 29 minutes (1722 s) with them, 43 minutes (2559 s) with the model while three supply runs shared the machine, and 29 minutes (1720 s) alone with the four-segment units and the model.
   * - L4
     - On the extracted core the charge amplifier's phase margin at ss fell to 58 deg against 60: FB's wiring under the capacitors adds to the follower's pole, and the 8.5 um pole capacitor had leaned on an estimated 100 fF of wire on CSAOUT.
     - major
     - XCX grown to 11 um (about 240 fF); the wire estimates kept only for the routes between blocks (30 fF each on CSAOUT, SUM and VGF).
     - csa_stability row on the extracted core, run at tt, ss and ff: 67 to 69 deg, and 62 to 66 deg at the 16.12 um pitch of L6, whose FB plane carries 765 fF.
   * - L5
     - The stability bench at ss and 0.1 nA reached a false operating point on the extracted core (IN at 1.91 V, CSAOUT at 10 mV), so no crossing was measured.
     - major
     - Node sets on IN and CSAOUT near the working point.
     - stability_operating_point row on the extracted core, run at tt, ss and ff: 0.61 to 0.73 mV.
   * - L6
     - With two w=1 l=8 segments in each unit's lower half, the copy error's sigma under mismatch was 3.50 % on the extracted core at tt against 1.8 %.
     - major
     - Four w=2 l=8 segments (64 um2, W/L 1/16 as in the replica units), the VGF buffer's tail raised from 1 to 4 uA for the units' 11 pF of gate on VGF, and the unit pitch grown from 12.6 to 16.12 um to hold the taller stack.
     - unit bench (feedback_unit_mismatch row) on the extracted core at tt, run: 0.99 %; on the schematic at tt, ss and ff: 1.39, 1.51 and 1.23 %. DRC and LVS through ``make core``, run.
   * - L7
     - At the 16.12 um pitch the copies' SUM lines run longer under the FB plane: SUM to FB rose to 160.8 fF while IN to FB fell to 5.70 fF, and the branch's charge error on the extracted core at tt rose from 2.36 to 4.38 %.
     - major
     - A met2 tail of the IN line, 9 x 2.44 um, under the FB plane in IN's own unit brings IN to FB to 8.03 fF, a twentieth of SUM's.
     - branch bench on the extracted core at tt, run: 2.14 % (1.84 % on the schematic); the row stays open (F3).
   * - S1
     - After a supply step (and in the later restarts of a supply ramp) the charge amplifier oscillates at about 8 MHz while FRST holds IN to CSAOUT, with FOLD swinging from 0.007 to 1.73 V at ss; the detector trips again at FRST's release, and at tt READY never rose after the ramp.
     - blocking
     - The booster's loop crossed at 43 to 61 MHz with 23 to 34 deg; 2 pF of gate on the cascode's gate (XCBOOST) puts it at 2 to 3 MHz with 87 to 88 deg.
     - stability bench with the booster's loop opened (row booster_stability, at least 60 deg), run at tt, ss and ff on the extracted core: 87.4, 87.8 and 86.7 deg. Supply bench, run at tt, ss and ff: every restart's reset steady. The diagnostic decks named in the design notes, run.
   * - S2
     - At ff, after the 100 mV step takes VDD to 2.0 V, the sequencer's flops change at both edges of the gated clock, so the restart's FRST and SETTLE last 49 and 10 us instead of 96 and 20 cycles.
     - minor
     - Not fixed: 2.0 V is above the specification's supply range, and the step's figures meet their limits there. The cause inside the flops is open; it is not the KLU solver, and at 1.95 V the flops count one edge a cycle.
     - supply bench at ff and shortened copies with the sequencer's nodes written out (100 mV with KLU and with Sparse, 50 mV with KLU), run (design notes, supply runs with the fixes).
   * - C2
     - A 50 mV upward step at ff moves FOLD by only 0.13 V, below the fast sense's trip, while CSAOUT still rails: READY stays high for 66 ns over 0.86 VDD, the slow detector's delay.
     - minor
     - Not fixed. The project's row uses the 100 mV step of design review case C1, where READY's time over the threshold is 0; a step between the two is not covered.
     - shortened copy of the supply bench at ff with a 50 mV step, run (design notes, supply runs with the fixes).
   * - M1
     - A model fitted only to the channel's own output would agree with the transistors by construction, and a slip in a block could leave it agreeing with a wrong circuit.
     - major
     - The model is fitted from block responses (CSAOUT, S1OUT after charges drawn out of SUM, OUT against S1OUT, the input-referred noise) and compared with OUT after a charge at IN, which no fit uses. A project row holds the model's gain at tt to 57 to 63 mV/fC, and a planted C1 of the wrong size fails it.
     - model bench, run at tt, ss and ff (peak within 0.04 to 0.50 %); fault shaper_c1_size, run with ``signoff run signoff/citrel.toml --only faults``.
   * - M2
     - With a capacitor on SUM in the noise run's netlist, the working operating point at tt fell on a false solution (OUT at 2.60 V, NEG2 at 53 V).
     - major
     - The noise run is a deck of its own, without the capacitor, and its operating point is checked against the transient's within 5 mV.
     - model bench, run at tt, ss and ff (0.59 to 0.74 mV).
   * - M3
     - The discharges of CSAOUT at 0.1 and 1 nA fix Mf's n and the inner node only as a pair: at ff the least error stays within 1 % from n = 1.0 to 1.5. A change of under 0.3 mV in CSAOUT moved the fit at ff to the end of its search, and the model row had no figure at ff.
     - major
     - Mf's halves are driven from their sources, so n is the inverse of the follower's gain: the bench takes it as CSAOUT's step over FB's after the 10 fC charge, and searches the inner node alone.
     - model bench, run at tt, ss and ff on the extracted core (n 1.19 to 1.20, peak within 0.04 to 0.25 %); tests/test_model.py (the inner node at a given n, the end of its search, the follower's slope and the steps no follower gives), run.
