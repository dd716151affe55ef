Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked rows, and who worked concrete cases through it. A second review of the plan added case C1, a review of the first circuit and the revised plan added F1 to F11, the drawing of the core added L1 to L7, the first whole-circuit supply runs added S1 and their runs after its fix S2 and C2, the model's runs after the fixes for S1 and C1 added M3, the runs of the signed-off channel at every corner with mismatch added G1 to G13, a review of the revised plan (the trim's reach, the mismatch budgets, the poly-resistor rule, two channels on one bias) added H1 to H5, and a reading of the documents against whole-circuit runs added D1. Each finding below gives the failing case, its severity, the fix that was taken and the bench or run that covers it. "Run" means the named run was made at the corners given; its figures are from the schematic unless the row says "extracted core", and every bench has since run again on the extracted core in the whole sign-off run that the README names; "not yet run" means the covering bench or case does not exist yet, and the item stands in ``signoff/pending``.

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
     - wakeup bench, run at tt, ss and ff. The buffer's loop has 71 to 76 degrees of margin with the larger mirror and pair of G3 (vra_stability row, run; 63 to 68 before). Its error under the pulse current is +4.37 mV at ss, 1 nA and 15 fC at the trimmed code on the extracted core (+3.57 to +5.02 mV in 8 mismatch samples, from the INL command's print), against 1 mV; three larger buffers in its own run reached 0.6 to 1.0 mV but not the 60 deg margin at ff (design notes, VRA buffer under the pulse current), so it is open.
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
     - enc bench with the breakdown by block, run at tt, ss and ff on the extracted core: 236.4, 243.8 and 241.8 e with the poly resistors at the run's temperature and the larger devices of G3 (233, 238 and 241 e before). The CSA amplifier (86 e at tt), the VRA buffer (57 e), S1 (52 e) and S2 (50 e) stay over their budget lines, so the 200 e stretch is missed; the plan's own budget gives 211 e at ss, and two further changes run for their noise (design notes, noise against the 200 e stretch) came to 229.7 and 232.6 e at tt.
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
   * - G1
     - At ss with mismatch (27 C, 1.8 V), 4 of 8 trim samples never woke: the bias detector's pull-up node good_n sat at 3.4e5 V from the power-down operating point on (a false solution of its 4 Mohm poly pull-up, whose only junction faced VSS), so OUT stayed at VSS and the trim read a baseline of -5 mV. The sign-off sampled mismatch at tt only.
     - blocking
     - An off PMOS drain on good_n (XDT3); every net at a poly terminal without a diffusion toward each rail found from the netlists (``citrel.netlist.unclamped_poly_nets``) and clamped (Z1, Z2, B2, vra_zero, degen, the divider's top, the shaper's resistor units); every transient bench, the trim, the INL and the model bench fail a run whose initial transient solution has a node more than 0.3 V outside the rails. FB in the drawn core is the one net left, started by node sets (``signoff/pending``, core_fb_junction).
     - tests/test_poly_nodes.py and tests/test_logs_and_post.py (a log with a node at 3.4e5 V, a clean log, a log without the table), run. Trim and leakage rows with 8 samples at tt, ss and ff in the whole sign-off run of 25 December 2026, run on the extracted core: every one of the 96 trim runs and 24 leakage samples gave a figure.
   * - G2
     - The untrimmed gain's sigma from mismatch was 3.9 % of its mean (8 samples at tt, 55.3 to 62.2 mV/fC), which left the trim 1.1 to 1.4 sigma of reach beyond the process at ss and ff; S2's Ra (w=0.35) carried 3.8 % of mismatch and Rb 1.5 %.
     - blocking
     - Ra and Rb from one w=2.85 l=87.3 unit (Ra two in parallel, Rb three in series with five in parallel); R1, its trim bits and Rp from one w=1.41 unit and the divider at w=2.85, each multi-unit resistor given as one resistor of the same width and resistance. A row of the project's own, untrimmed_gain_spread, holds sigma over mean to 0.01 at every corner and the trim's four ends.
     - trim bench with 8 samples at tt, ss and ff at 0 and 70 C and 1.7 and 1.9 V, run on the extracted core: sigma over mean 0.32 to 0.45 %; trimmed gain 59.15 to 60.92 mV/fC in the 96 runs (58.2 to 61.8).
   * - G3
     - OUT's baseline had a sigma of 68 to 70 mV at ss and ff (8 samples at 0.1 nA) against the plan's 40 mV for three sigma; a +3 sigma part would clip at ss, 1 nA and 15 fC.
     - major
     - S1's and S2's input pairs w=40 l=1.6 with mirrors w=6 l=3 and w=20 l=2.5, the VRA buffer's mirror w=32 l=2 and pair w=48 l=3 (offset 0.75 to 0.80 mV), the divider at w=2.85. A row of the project's own, baseline_spread, holds the sigma to 13.33 mV at every corner.
     - leakage bench with 8 samples at tt, ss and ff and the split printed, run on the extracted core: sigma 11.20, 11.39 and 11.16 mV (three sigma 33.5 to 34.2 mV).
   * - G4
     - The model's Cf, N and epsilon are fitted from CSAOUT and S1OUT of the same 10 fC pulse whose OUT peak is the transistors' figure in model_peak, and S2 from a charge drawn out of SUM at the same code; only S2's shape is compared.
     - major
     - Parameters from block runs and the comparison against a whole-channel run at a charge and leakage that no fit reads.
     - not yet run.
   * - G5
     - The VGF replica loop has 36 to 51 deg (row pending after three attempts), and the stability bench opens it at 1 nA only although its row names 0.1 and 1 nA; two channels double the gate load that it drives.
     - major
     - A compensation with one dominant pole at every corner, with the second channel's buffer in place, opened at both leakages.
     - not yet run; vgf_stability stands in ``signoff/pending`` (39.1, 51.0 and 35.5 deg at tt, ss and ff in the whole sign-off run of 25 December 2026).
   * - G6
     - The drawn core has no fill-blocking layers and no boundary; chip fill in the array's gaps and over IN would upset the FB coupling that is matched to the copies' within 0.01 fF.
     - major
     - Fill blocks over the array, M1 and XCX, a boundary, a tap row between M1 and the array, M1's gate contacted at both ends, port labels on the label datatype.
     - not yet run.
   * - G7
     - The wake-up figure can only take the time of the bench's first pulse or a later baseline time (208 us at tt and ff, 239.25 us at ss with the poly resistors at 0 C), so it shows the row met but not its margin.
     - minor
     - The baseline's settling time and the first pulse's error printed as figures; a pulse just after READY.
     - not yet run.
   * - G8
     - The trim took a run as failed only on a line with "error"; a transient that aborts ("timestep too small") could leave a measure over a truncated window and become a gain.
     - major
     - Each trim transient fails on ngspice's abort words, a start outside the rails, and a last time point short of its stop time (``citrel.trim.check_transient``). The bisection sets the trim bits at the train's own code-change times, after a change 2 us after the stop had ended one ss sample's run with "Timestep too small".
     - tests/test_trim.py (a truncated log, an aborted log, the search against a full scan over 200 random gain tables), run; trim bench with samples at every corner, run.
   * - G9
     - Power-down is measured only from a start with EN never high, and the start-up bench ramps the supply in 20 us only.
     - minor
     - Power-down after a wake-up; start-up on a 1 us and a 10 ms ramp.
     - not yet run.
   * - G10
     - The poly noise companions left out the body's temperature coefficient, so the resistor noise read about 6 % low at 70 C and 3 % high at 0 C.
     - minor
     - The companions take the body's tc1 and tc2 through a resistor model with the kit's tnom.
     - tests/test_poly_temperature.py (a companion's noise against 4kTR at 0, 27 and 70 C), run; enc bench at tt, ss and ff, run on the extracted core: 236.4, 243.8 and 241.8 e.
   * - G11
     - The datasheet's pulse plot at 0.5, 5 and 15 fC is the model's curves with one transistor point.
     - minor
     - The transistors' pulses, with the model's drawn over them.
     - not yet run.
   * - G12
     - In ngspice the kit's res_xhigh_po body dropped the model's temperature coefficients, so every figure at 0 and 70 C had its poly resistors at 27 C (a 737.4 kohm resistor read the same at 0, 27 and 70 C).
     - major
     - ``scripts/make_companions.py`` writes ``benches/poly_bodies.sp`` (the coefficients at the run's res corner and every body, one list a cell) with the netlists; ``benches/poly_channel.ctl`` sets tc1, tc2 and dtemp on every body before any analysis and after every reset.
     - tests/test_poly_temperature.py (one kit resistor at 0, 27 and 70 C at each res corner against the kit's coefficients within 0.1 %), run; every row at ss and ff before and after, run (design notes, poly resistors at temperature): the peaking time moved 7 % at ss and 10 % at ff, the wake-up at ss from 208 to 237.3 us.
   * - G13
     - The INL at ss and 1 nA over 8 samples ran from 0.03 to 0.80 % at code 7, while a part at ss runs at the code that the trim picks there; the largest was not the sample with the highest baseline.
     - major
     - The INL is a command that trims each sample first and runs its nine charges at that code, and prints each stage's INL, the baselines and VRA's excursion. A row of the project's own, inl_mismatch, holds the INL at ss and 1 nA in 8 samples to 1 %.
     - inl bench with 8 samples at ss and 1 nA, run on the extracted core: 0.07 to 0.81 % at codes 1 and 2. The stage split and the waveforms place the spread in the branch's residual while Mf returns the 15 fC charge, which grows with the copies' mismatch, not in the baseline; a 10 ns time step gives 0.08 to 0.93 % (design notes, INL in the mismatch samples).
   * - H1
     - The trim switches park C1's unused segments on VR1, so a 15 fC charge puts 8 to 16 fC on a shared VR1, 1 to 2 mV at the other channel's OUT, and an overload 30 to 80 mV.
     - major
     - VR1's and VRA's filters per channel, from the shared divider; the crosstalk bench adds 60 fC in one channel at codes 0 and 15.
     - not yet run; the pair stands in ``signoff/pending`` (citrel2).
   * - H2
     - Each of three crosstalk paths had 2 mV while the row is one 2 mV in all; the supply path (1 mV of supply reads as 1 fC) and the wiring path (37 aF from one OUT to the other's IN uses the whole budget) were missing.
     - major
     - One 2 mV split over the VGF, reference, supply and wiring paths, with floorplan spacing and estimated couplings in the pair's wiring cell; the channel's supply rejection reported.
     - not yet run; the pair stands in ``signoff/pending`` (citrel2).
   * - H3
     - The plan's review took the poly body mismatch as 3.47 %/sqrt(W L), which leaves a third of the measured 3.9 % unexplained; the simulated models use 4.64 %/sqrt(W L).
     - minor
     - Each sample's gain split into S2's gain, CSAOUT's, S1OUT's and CP's steps before the resistors were redrawn.
     - leakage bench with 8 samples and the split printed, run at tt, ss and ff before the redraw: S2's gain carried 2.36 % of sigma at every corner, S1OUT's step 0.79 % and CP's 1.04 % (design notes, untrimmed gain's spread).
   * - H4
     - The plan's causes of the baseline spread left out Rb/Ra's mismatch, which moves the baseline by the change of g times CP - VRA (about 28 mV by estimate).
     - major
     - Ra and Rb in the list, each sample split by node before resizing; Ra, Rb and the divider's VRA - VR1 segment at w = 2.85.
     - leakage bench with 8 samples and the split printed, run at tt, ss and ff before and after the redraw: Rb and Ra's share 17.5 to 19.9 mV before, 2.1 to 2.4 mV after.
   * - H5
     - ENC with the other channel pulsing cannot be measured by .noise, and 600 uW is met by two unshared channels while only about 4 uA is shared.
     - minor
     - The pair's ENC from .noise of the whole pair at its working point; the pair's power held to twice the channel's less the shared bias's, both from runs of the same commit.
     - not yet run; the pair stands in ``signoff/pending`` (citrel2).
   * - S3
     - With the circuits changed for mismatch and temperature (G1 to G3, G12), the whole-circuit supply ramp gives no figure at tt (ngspice stops at 1.906 ms with "Timestep too small" at the VRA buffer's output just after FRST's first fall) or at ff (at 0.464 ms into the ramp S1OUT steps to -1.39 V and VR1 and the divider's nodes to 0.19 to 0.75 V below VSS and stay there; BIASOK falls at 1.66 ms and never rises).
     - major
     - Not fixed. The ff step repeats in a copy run to 0.52 ms, and any one of three unrelated changes to the bias cell (the old divider, the old VRA buffer, the new clamps left out) removes it, which points to a false step of the solver rather than a latch; not yet shown, and the cause at tt is open.
     - ``make supply`` at tt, ss and ff, run: met at ss (210.01 us after the ramp and after the step); copies of the deck at ff with more nodes written out, with the old bias cell, and run to 0.52 ms with each of three changes to the bias cell, run (design notes, supply runs after the changes for mismatch). Stands in ``signoff/pending`` (supply_runs).
   * - D1
     - The documents read READY as a settled output, and the train's INL in 8 samples as a bound for isolated charges and every part.
     - minor
     - Documents narrowed to what the runs measure.
     - documents only; no bench runs isolated charges.
