Design notes
============

Each entry is a failure met while the channel was designed, with its cause and the fix that was kept. Figures name the run that made them and come from schematic simulations.

Feedback unit did not match its copies
--------------------------------------

A single nfet_01v8 feedback transistor carried 7 to 15 % more current with its drain at IN (about 1.3 V) than a copy with its drain at SUM (0.82 V), at every corner, and the difference did not fall as the length grew from 2 to 15 um. The kit's model gives this device a strong drain dependence in weak inversion. The unit is now a split-length device: a long lower half (w=1, l=8) that sets the current and a wide upper half (w=4, l=0.5) that takes the drain swing. The unit bench (``signoff sim signoff/citrel.toml unit``) gives 0.86 % at tt, 0.52 % at ss and 1.22 % at ff, within the 1.5 % budget of the feedback_unit row.

Input level too low for the feedback transistor
-----------------------------------------------

With M1 at l=0.5 the PMOS threshold is close to 1 V, so IN sat at 0.63 V at ss, below the CSAOUT working point. M1 is now w=400, l=0.18, which puts IN at 0.93 V (ss), 1.14 V (tt) and 1.42 V (ff), as the unit bench finds for a 40 uA drain current.

Sequencer miscounted in ngspice
-------------------------------

The synthesised sequencer at transistor level counted 3, 6, 7, 10 with a 5 ns clock edge: ngspice stepped across the clock edge and the flops' clock-to-Q window in one step, so a flop saw its neighbour's new value. With 1 ns clock edges the count was still wrong once in 150 cycles. The whole-circuit fixture drives CLK with 1 ns edges and sets ``trtol=1``, with which the counter released FRST after 64 cycles and READY 64 cycles later in a 150 us run. The fix costs run time, about 0.4 s of CPU for each clock cycle.

False operating points from the poly resistors
----------------------------------------------

res_xhigh_po is a behavioural resistor whose voltage coefficient turns its resistance negative at tens of volts across a short segment. Plain gmin stepping found operating points with S2's inverting input at -203 V, and source stepping at ss overflowed a segment's voltage term ("out of range for ^"), which ngspice reports as an error although it recovers. Switching to the KLU solver cured one ss case and not the next. Every bench now steps the sources (``gminsteps=0``) from node sets near the working point with 1 Tohm from every node to ground (``rshunt=1e12``), which gives the trim segments' inner nodes a path and removed the overflow in the ss INL run. 10 Gohm was tried first and loaded the high-impedance nodes enough to stop the channel. The shunt draws 1.2 pA from IN, about 1 % of the least leakage. The channel benches also check that the OUT baseline lies between 0.1 and 0.8 V, and reset and repeat a run once when it does not. The bias block clamps its divider taps with off transistors for the same reason.

Whole-circuit run stalled at ff
-------------------------------

At ff and 70 C the whole-circuit benches stopped with "timestep too small" at an inner node of a standard cell, 5 ns after EN rose. The kit's cell netlists carry no junction areas, so a node between two off transistors of a stack has almost no capacitance and no DC path. The 1 Tohm shunt above cured it; a 0.1 fF shunt capacitance and the Gear method did not.

Noise analysis after a transient
--------------------------------

The .noise operating point failed to converge when it followed a transient in the same run. The noise bench runs .noise first.

Amplifier input pairs and the class-AB output at 1.7 V
------------------------------------------------------

The PMOS threshold is about 1 V at ss, so a PMOS input pair cannot sit at VR1 (0.755 V) on a 1.7 V supply, and a translinear class-AB level shifter has no room. S1 and S2 use NMOS input pairs, and the NMOS output device of S2 is driven through a 1 pF coupling capacitor from the PMOS gate and held at its bias through 1 Mohm. The output stage is push-pull for fast signals and class A at DC.

Peaking time and the output baseline
------------------------------------

With both shaping time constants at 0.9 us the shaper alone peaked 1.07 us after the step, because the stage delays add almost one for one. The second time constant is 0.76 us (Rp = 152 kohm, Cp = 5 pF) and the S2 gain is 7.36, which also puts the baseline, g VR1 - (g - 1) VRA, at 0.30 V rather than the 0.24 V that a gain of 8.15 gives.

VGF could not follow from the replica alone
-------------------------------------------

A diode-connected replica charges its own gates at about 10 mV/us and the 21 feedback gates far more slowly. The VGF buffer now sits inside the replica loop, with the replica's gate on VGF and its drain at the buffer input. The cascode node of the split-length unit made that loop oscillate near 200 kHz, and 130 fF on the replica drain slows the loop enough to keep it stable. VGF settles within 2 mV 46 to 65 us after EN in the bias block's own runs.

BIASOK glitched during a supply ramp
------------------------------------

A PMOS pull-up in the current detector lost to NMOS leakage below 1 V and let BIASOK rise during the ramp. The detector now pulls up through a 4 Mohm poly resistor, and the output NOR has wider pull-downs against the ramp coupled through the n-well.

Power-down leakage of the shaper's drivers
------------------------------------------

Inverters with l=0.15 leaked 126 nA in power-down at ff and 70 C. Every driver in the shaper has l=0.5 and the shaper draws 0.48 nA.

Long NMOS at the slow corner
----------------------------

nfet_01v8 with l of 19.5 um or more gave NaN operating points at ss when its source was away from VSS. Every NMOS is kept at l of 15 um or less.

Noise far above the budget
--------------------------

The enc bench gives 1725 e at tt and 1 nA against the 350 e row. The charge amplifier's own runs show its sink mirror dominating: the 28 to 1 mirror multiplies the noise of its 2 uA diode, and CSAOUT carries 1.44 mV rms over 50 kHz to 1 MHz, falling to 0.34 mV with the mirror gate grounded for AC. The VRA buffer adds about 60 nV/sqrt(Hz) that reaches OUT times 7.15. Filtering the sink and load mirror gates and a quieter VRA buffer are the next steps. Note also that the kit's res_xhigh_po makes no thermal noise in .noise, so the figure omits the noise of R1, Rp, Ra, Rb and the divider.

Early pulses larger than settled ones
-------------------------------------

In the pulse bench at tt the pulse at 300 us, while CSAOUT still slews down from the reset level with the feedback transistors off, is 1.7 % larger than the settled pulse at 1 ms (60.92 against 59.91 mV/fC), and in the wakeup bench every pulse from 100 to 400 us lies 1.0 % above the reference. The charge amplifier's output is loaded by the conductance of the 21 feedback units once they conduct, which lowers its loop gain and raises its charge loss. The wake-up row, which asks for a pulse within 1 % of its settled peak, fails on this. A cascoded load in the charge amplifier, which raises its output resistance, is the intended fix.

CSAOUT saturated by a rising supply
-----------------------------------

When VDD rises after FRST has fallen, IN must follow it and the charge amplifier pushes about ten times the supply change onto CSAOUT. A 100 mV step at tt drove CSAOUT from 0.63 V to 1.78 V with VDD at 1.9 V, and it was still at 1.63 V 270 us later, since only the leakage recharges IN once the feedback transistor is off. The bias block now compares CSAOUT with a divider tap at 0.86 VDD and holds BIASOK low while CSAOUT is above it, with 28 to 39 mV of hysteresis and a 0.24 us minimum low time, so the sequencer restarts and FRST ties IN to CSAOUT again. In block runs with an ideal stand-in for the sequencer, BIASOK fell 92 to 233 ns after the crossing at every corner and CSAOUT returned to the IN level, with no trip at FRST release or on a 15 fC pulse. The threshold sits only 96 mV below the railed CSAOUT at ss, so a step of less than about 90 mV is not caught there. These runs are not part of the project's benches; the whole-circuit supply bench below runs the ramp and the step.

Noise of the charge amplifier's reference chain
-----------------------------------------------

The per-device .noise breakdown at tt, 1 nA and code 7 gave 1720 of the 1740 e to the bias generator and the CSA's reference devices, seen through the 28:1 sink mirror and the 5:1 load mirror. The sink, load and cascode gates now sit behind 25 Mohm of poly and 10 to 20 pF of MOS capacitance, with corners of 320 to 640 Hz, and FRST bypasses each resistor through an NMOS switch so that the gates settle during the reset. The sink is w=224 l=4 in 28 fingers and the load mirror l=4, for their 1/f noise. The reference chain now gives 1.8 e. The power-down clamps were first placed on the filtered gates, and at ff their leakage through 25 Mohm moved the load gate by 85 mV. The clamps now sit on the diode side, and links driven by EN pull the filtered gates with them.

The enc bench gives 224, 236 and 217 e at tt, ss and ff (``signoff sim signoff/citrel.toml enc --corner tt``, schematic). The sink's channel thermal noise (about 70 e) no longer falls with gate area, and a lower gm at this current needs a larger saturation voltage than the headroom allows. The VRA buffer (78 e, the thermal noise of its input pair at 1 uA a side) and S1 with S2 (80 e) are over their budget lines, which keeps the 200 e stretch out of reach.

Noise against the 200 e stretch
-------------------------------

On the extracted core with the four-segment units the enc bench gives 232.9, 237.8 and 240.9 e at tt, ss and ff (the clean-clone run that the README names). At tt the detector gives 102 e, Mf 120 e, the branch 27 e and M1 38 e, and the CSA amplifier (85 e), the other bias and shaper devices (73 e), S1 (63 e), the VRA buffer (54 e) and S2 (51 e) are over their budget lines. The plan's own budget, with every block on its line, comes to 186 e at tt and 211 e at ss, where the shaping is 1.28 times slower and every parallel term grows by its square root, so the 200 e stretch is out of reach at ss even on budget. Two changes were run at tt for their noise, and neither was kept (``signoff sim signoff/citrel.toml enc --corner tt`` on a copy):

- The VRA buffer's third attempt above (4 uA in the pair, 30 uA of sink, a 3 kohm zero resistor): the buffer's share fell from 54 to 49 e and the total to 229.7 e. It misses the buffer's 60 deg row at ff.
- S1's mirror load at 16 times the area (w=8 l=4 for w=2 l=1, the same W/L): S1's share fell from 63 to 60 e and the total to 232.6 e, and S1's phase margin at tt from 75 to 67 deg. S1's noise is not its load's 1/f noise.

Silent poly resistors in .noise
-------------------------------

The kit's res_xhigh_po body is a behavioural resistor, and ngspice gives it no thermal noise. ``scripts/make_companions.py`` writes ``benches/enc_companions.sp``, a noise-only companion across the body of each of the 36 poly resistors, whose value is the kit's own body formula at the run's corner. ``tests/test_enc.py`` runs ngspice on one kit resistor of 1 Mohm and reads 128.7 nV/sqrt(Hz), which is 4kTR, against 1.9 nV/sqrt(Hz) without the companion. R1, Rp and Ra with Rb now add 37, 21 and 30 e at tt.

False solutions inside the R1 trim chain
----------------------------------------

With every bench waking the channel from power-down, 3 of 16 trim-sweep codes, 1 of 9 INL charges and every one of 8 trim mismatch samples still ended a run with the baseline near 0 or 1.78 V. The listing of the failing power-down operating point showed the inner nodes of the R1 trim groups, between two unit segments of 19.4 kohm, at up to 1.45e9 V with their neighbours at -1.4e9 V, and SUM at 2.6 V. The kit's res_xhigh_po body turns negative at a few tens of volts across a short segment, so two segments in series with nothing else on their common node admit a false solution. Each trim bit is now one resistor of the same value (l = 21.08, 10.55, 5.29 and 2.66 um), so every node of R1 carries a switch junction. S2's inputs NEG2 and CP, which see only poly, capacitors and gates, carry the drain junctions of two off transistors each, since NEG2 had also been found at 204 V. After the change all 16 codes of the tt trim sweep and all 8 trim samples give a figure (``signoff sim signoff/citrel.toml trim --corner tt --samples 8 --at temp=27 --at vdd=1.8``).

The benches also guard against the remaining cases. Every wake-up starts its operating point by source stepping from zero (``option noopiter``), because a run after an altered one otherwise started Newton from the last working state. The .noise and .ac operating points of the working channel keep plain Newton from node sets, because source stepping from zero found a working point with OUT at 2.7 V at ss. The channel benches integrate with Gear's method at reltol=1e-4 and a 0.2 us step limit. Before these changes a wake-up at ss accepted a 0.3 us step in which S2's A2 fell from 1.69 to -1.02 V, and a run of the same circuit with 5 ns steps did not.

Cost of the pulse window
------------------------

A tick source with 2.5 ns breakpoints around the pulse took 11,500 of the 12,000 time points of a 306 us run. Breakpoints every 10 ns (a 20 ns tick) move the 10 fC gain by 0.01 % and cut the run to 9 s.

VRA buffer phase margin
-----------------------

The stability bench now opens the VRA buffer's loop at its output. With a 200 fF compensation capacitor the loop crossed unity at 22 MHz with 38 degrees of margin at tt. The capacitor is now 1.35 pF (26 x 26 um), which gives 68, 68 and 63 degrees at tt, ss and ff.

VRA buffer under the pulse current
----------------------------------

After 15 fC, NEG2 follows S2's positive input up by about 118 mV, and Ra (24 kohm) draws up to 4.8 uA of pulse current from VRA. On the extracted core at ss and 1 nA VRA moved by +4.6 and -1.1 mV (a copy of the INL bench's run), against the plan's 1 mV line for the buffer, which with S2's gain of 7.6 keeps S2 flat within 0.5 % (design review R3). The error is largest on the pulse's rising edge, where the current changes fastest, and falls to about 0.3 mV at the peak. The buffer was run alone (its input pair, output stage and compensation from ``cells/citrel_bias.spice``, a 1 uA reference, VRA's reference at 0.95 V and Ra driven by the pulse's shape, ngspice by hand, not a project bench), where it gives +3.9 mV at ss, +4.5 mV at tt and +5.6 mV at ff. Three changes were tried:

1. The output stage doubled (16 uA of sink): +2.3 mV at ss in the buffer's own run.
2. The input pair at 8 uA and the output stage doubled: +0.8 mV at ss, but the loop's margin in the buffer's own run fell to 28 deg at ss, and the stability bench gave a margin that wrapped through 360 deg.
3. The input pair at 4 uA, 30 uA of sink and the zero resistor cut from about 8 to 3 kohm: +0.6, +0.8 and +1.0 mV at ss, tt and ff in the buffer's own run, about 49 uW more at tt, and 60.1, 61.2 and 58.8 deg in the stability bench at tt, ss and ff, which misses the 60 deg row at ff.

The design keeps the buffer as it was (66, 68 and 63 deg). Meeting the line needs a new compensation of the buffer at about 50 uW more; the error lies inside the measured gain and INL rows, which are met. The same run of the buffer alone with the kit's mismatch on (``MC_MM_SWITCH=1``, 8 samples with seeds 1 to 8, operating point at tt, ss and ff) gives offsets of -5.2 to +4.0 mV with a sigma of 3.2 mV; S2 multiplies it by g - 1 (6.4) at OUT's baseline, which is 20 mV for one sigma against the plan's 40 mV for three sigma of the S1, S2 and VRA-buffer offsets together. This is open with the pulse error.

Gain against leakage: IN moved
------------------------------

With both halves of every unit saturated (upper half w=20, two lower halves w=1 l=8 in series, SUM raised to 0.575 VDD) the gain change between 0.1 and 1 nA fell to 0.04 % at tt but rose to 3.21 % at ff, and the charge into SUM was 7.4 % short 0.5 us after a 10 fC charge at 1 nA. The copies' internal nodes and Mf followed each other within 3 mV. IN did not: it rose 0.6 to 1 mV in the first 0.5 us at 1 nA, and 20 times the charge held on IN (1.6 pF fitted at every time point) accounted for the whole deficit. M1 had to supply the current of 21 units, and its transconductance was 0.63 mS. An NMOS source follower (lvt, w=60, l=0.15, about 24 uA) now drives the units and Cf from CSAOUT on a node of their own (FB), the output cascode is regulated by a booster of 2 uA, and the load is a stack of two PMOS. The leakage bench gives 0.75, 1.04 and 0.49 % at tt, ss and ff, and the worst of 24 mismatch samples is 2.13 % at ss (``signoff sim signoff/citrel.toml leakage --corner tt,ss,ff``, schematic). The branch bench still gives 2.23 % at tt against its 0.5 % row, from S1's virtual ground moving 1.7 mV at 0.5 us. The follower raised the tt gain from 59.8 to 62.0 mV/fC, so Ra went from l=4.11 to 4.268 to centre it again.

With 1 uA in the booster the DC operating point at tt landed on a false solution with OUT at 2.02 V. It did not with 2 uA.

Feedback unit mismatch
----------------------

With the lower half of each unit two w=1 l=8 segments in series (16 um2 of gate), the unit bench's 8 samples gave a sigma of 3.3 % for the copy error at tt on the schematic and 3.50 % on the extracted core, against the 1.8 % row. The kit's mismatch model scales the threshold spread as one over the square root of the gate area, and the lower half, in weak inversion, carries all of it. Three larger lower halves were tried:

1. Four w=2.5 l=15 segments (150 um2) gave 1.2 %, but their 8 to 11 pF of gate on VGF made the replica loop oscillate with a period of 60 to 200 us, and SETTLE drove the larger units into strong inversion. The replica loop has since been slowed (below).
2. Three w=2 l=12 segments (72 um2, W/L 1/18), with the VGF buffer's tail raised from 1 to 4 uA so that its output pole leaves the loop: 1.05 % at tt on the schematic, and the VGF loop's margin 38.5 deg (25.5 deg with the 1 uA tail). Its W/L differs from the replica units' 1/16 that set VGF, so a unit would carry about 11 % less current than the replica, and l=12 does not fit the unit's width beside the upper half.
3. Four w=2 l=8 segments (64 um2, W/L 1/16 as in the replica units), with the 4 uA buffer tail: 1.39, 1.51 and 1.23 % at tt, ss and ff on the schematic, 0.99 % at tt on the extracted core (``signoff sim signoff/citrel.toml unit`` at each corner, 8 samples). This is the design. The VGF loop's margin is 39, 54 and 36 deg at tt, ss and ff on the extracted core (37, 38 and 32 before), the charge amplifier's 64, 65 and 62 deg.

The lower half now stands four segments high, so the array's pitch grew from 12.6 to 16.12 um (drawing the core, below) and the core from 110 x 106 to 135 x 131 um.

VGF replica loop phase margin
-----------------------------

Opened at the buffer's output, the VGF loop crosses unity at 58 to 77 kHz with 38, 39 and 33 degrees of margin at tt, ss and ff, against the project's 60 degree row. The inner nodes of each split-length replica unit are poles of 50 to 200 kHz at 0.3 nA. Three capacitors were tried on the replica drain. With 128 fF the loop settles within 0.1 mV by FRST's release at every corner. With 650 fF (18 x 18 um) the margin was 75 to 77 degrees, but in the wakeup bench at tt VGF was still 555 mV short when FRST fell, because the 2.4 nA replica current slews the larger capacitor, and CSAOUT fell to 0.46 V during SETTLE. With 288 fF the margin was 62 degrees at tt and 59 at ff. The design keeps 128 fF, since releasing SETTLE on an unsettled VGF rails the charge amplifier (design review F9). A faster replica (more current, with the CSAOUT level moved back by the divider) or a lead zero in the loop is the next step. With the larger lower halves and the VGF buffer's 4 uA tail (feedback unit mismatch, above), the margin on the extracted core is 39, 54 and 36 deg at tt, ss and ff (``signoff sim signoff/citrel.toml stability`` at each corner).

Sequencer counting in ngspice
-----------------------------

``trtol=1`` was not what made the transistor-level counter count right. Run alone, the sequencer missed the carry from 31 to 32 because ngspice drops the breakpoints of a repeating pulse source (and of a pwl with ``r=``) after some periods, and then takes one step of about 1.4 ns across a whole clock edge. The bench clock is now a pwl with every edge written out (``benches/clock.sp``, written by ``scripts/clock_pwl.py``), and every sequencer net carries an estimated wire load of 2 fF plus 1.5 fF a sink. The whole-circuit benches print READY's delay in clock cycles (199 at tt and 201 at ss in the pulse bench), which includes the time that BIASOK takes after EN.

Cost of the whole-circuit benches
---------------------------------

The whole circuit costs about 1.3 s of CPU a microsecond at tt and 2 s at ff, where Gear's method halved it against the trapezoidal rule (87 against 40 s for 20 us of clock). Most of it comes from the clock. Every pwl corner of the clock is a breakpoint, after which ngspice restarts from a step a tenth of the last one, so even a circuit whose clock edges drive nothing takes about 34 time points a cycle. With the sequencer running, a cycle took 71 accepted points at ff before READY and 54 after it, once the clock is gated off. The whole-circuit benches stop soon after their figures: the pulse comes 8 us after READY and the wake-up run ends at 616 us.

The CPU seconds that each bench printed in the clean-clone ``.ci/run`` of the notes above (schematic, 8 runs in parallel on 8 cores) were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU seconds a run
   * - pulse
     - 3 corners
     - 414 to 446
   * - wakeup
     - 3 corners
     - 549 to 712
   * - power
     - tt
     - 341
   * - powerdown
     - 3 corners
     - 10 to 11
   * - inl
     - 3 corners, 2 leakages
     - 98 to 99
   * - trim
     - 12 conditions and 32 samples
     - 45 to 74
   * - trimsweep
     - 3 corners
     - 159 to 168
   * - leakage
     - 3 corners and 8 samples
     - 17 to 23
   * - enc
     - 3 corners
     - 14 to 15
   * - stability
     - 3 corners
     - 29 to 36
   * - branch
     - 3 corners
     - 18 to 20
   * - startup
     - 3 corners
     - 7
   * - unit
     - 3 corners and 8 samples
     - 2.5 to 2.8

In that run the wakeup runs started 600 s in, once the trim runs had freed their cores, and the ff wake-up ended the simulations. The whole ``.ci/run`` took 26 minutes (1567 s), of which the two faults took 251 s after the rows. With the drawn core's own configuration added (DRC, LVS, extraction, its unit bench and its layout fault, about a minute), a clean-clone run took 28 minutes (1684 s).

Crossings of the ranges
-----------------------

``make crossings`` runs the unit, startup, stability and leakage benches at four corners from ``crossings/citrel.toml``: ss at 1.7 V and 0 C with nominal passives, ff at 1.7 V and 70 C with low passives, ss at 1.7 V and 0 C with low passives, and ff at 1.9 V and 70 C with high passives. Every block works at each of them. Start-up takes 1.2 to 1.8 us, every phase margin is at least 64 degrees, and the gain change with leakage is 0.39 to 2.08 %. Two rows are missed. The unit's mismatch sigma is 3.9 to 4.8 %, as at the three corners. The leakage row's mismatch samples at ss with low passives reach 3.40 % in 2 of 8 samples, against 3 %. Both stood in ``signoff/pending``. On the extracted core the leakage row at ss with low passives (``signoff sim crossings/citrel.toml leakage --corner ss_passives_low``) gives 1.72 % at the corner and 0.60 to 2.61 % in the 8 samples, so it is met there; the unit's sigma stays in ``signoff/pending`` under its own row.

False solution in the bias divider at power-down
------------------------------------------------

In a clean-clone ``.ci/run`` on the commit that clamped the follower sink, one trim sample (tt, 0 C, 1.7 V, sample 5) ended its last run with OUT flat at 13 mV. The listing of that run's power-down operating point put the divider's tap_ra at 70 V, tap_r1 at -22 V and, through VR1, SUM and S1OUT at -0.55 V. Once the divider's top switch opens, its taps hang on poly resistors alone, and source stepping can end on the false solution of res_xhigh_po described above; the taps' junction clamps did not keep it away. The run reproduces only with the ngspice settings that the sign-off runs use (``ngbehavior=hsa`` among them, from the ``.spiceinit`` that signoff writes beside its runs); without them the same netlist draws a different mismatch sample, which trims normally. Both fixtures now set the five divider nodes to 0 V for the power-down operating point, as they already did for OUT, NEG2, CP, S1OUT and SUM, and the sample then starts from taps at 17 uV. ``signoff sim signoff/citrel.toml trim --corner tt --samples 8 --at temp=0 --at vdd=1.7`` covers it.

The sequencer's clock after READY
---------------------------------

The counter holds once READY is high, but its 13 flops went on switching their clock buffers at every edge. In a 60 us whole-circuit run at tt the transient took 47.2 s with the sequencer clocked, 20.8 s with only the clock buffer switching and 15.1 s with no clock edges at all (ngspice ``rusage``, schematic), so the flops cost about two thirds of the run. They also put 1 MHz edges on the supply and the substrate beside a charge amplifier of 60 mV/fC while the channel measures. The sequencer now gates its own clock with a latch that is open while CLK is low and an AND gate, enabled while READY is low, so after READY only the latch and the gate see the clock. A restart clears READY without a clock and opens the gate again. The self-checking bench (Icarus RTL and gates, Verilator) and the flow pass; the flow's setup slack is now 497 ns, since the latch takes READY half a cycle after the flop launches it.

Gate-level sequencer in the pulse and wake-up benches
-----------------------------------------------------

The pulse and wake-up benches run the sequencer as its synthesised gates in ngspice's XSPICE event simulation, since they need its logic and not its transistors. ``scripts/seq_xspice.py`` reads the Yosys netlist that ``seq_spice.py`` reads and writes ``build/seq/citrel_seq_gates.spice``, with one model for each kit cell type: a d_lut for each combinational cell, a d_dff or d_dlatch for each flop and latch, all from the function, ff and latch groups of the kit's tt Liberty file, and delays from its tables at 0.1 ns input slew and the type's mean load. The inputs are adc_bridges at VDD/2, and each output is a dac_bridge at the bench's vdd into a kit buf_2. ``cells/citrel_gates.spice`` wires it to the channel as ``citrel_gates``, and each whole-circuit bench places its channel, ``citrel`` or ``citrel_gates``, after the channel fixture. The power, power-down and supply benches keep the transistor-level sequencer.

ngspice lowers trtol from 7 to 1 for any circuit with an XSPICE device, so the two benches set ``xtrtol=7`` to keep the step control of the transistor-level runs. Note that signoff includes a [[cell]] given by ``netlist`` as it is and supplies no kit cell for it, so the gate netlist is declared by ``schematic``.

Both versions were run at the same commit (``signoff sim signoff/citrel.toml pulse wakeup --corner tt`` and at ss and ff, extracted core). Every edge of FRST, SETTLE and READY agrees within 0.3 ns, and READY comes 198.996, 200.996 and 196.996 cycles after EN at tt, ss and ff in both. The CPU seconds are those that each run printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, transistors / gates
     - ss, transistors / gates
     - ff, transistors / gates
   * - gain_mv_fc
     - 59.9973 / 59.9957
     - 53.7755 / 53.776
     - 67.9314 / 67.942
   * - peak_time_us
     - 0.975 / 0.9745
     - 1.2767 / 1.2769
     - 0.725 / 0.725
   * - wake_us
     - 208 / 208
     - 208 / 208
     - 208 / 208
   * - VGF error at FRST's fall, mV
     - -2.821 / -2.79
     - -4.103 / -4.089
     - -0.663 / -0.675
   * - CSAOUT's least value during SETTLE, V
     - 0.9921 / 0.9921
     - 0.9141 / 0.9074
     - 0.8975 / 0.8977
   * - pulse, CPU seconds
     - 481.7 / 124.3
     - 392.8 / 105.4
     - 452.6 / 124.7
   * - wakeup, CPU seconds
     - 818.4 / 242.5
     - 689.0 / 182.8
     - 819.8 / 211.8

The ss difference in CSAOUT's least value is a sampling effect. The dip lasts about 30 ns after FRST's release, the two waveforms agree point for point, and both runs take their minimum between time points 17 ns apart. At ff, VGF settles 0.5 to 0.6 mV higher with the gates from before FRST's release onwards, which moves CSAOUT 12 mV lower 210 us after EN and OUT's baseline 0.7 mV higher, while the power-down operating points agree within 20 uV. A buf_1 in place of each buf_2 gave the same ff figures, so the output drivers are not the cause.

Drawing the core
----------------

The core is drawn by ``scripts/draw_core.py`` with KLayout's Python module, from the kit's layers and rules, using ``scripts/core_devices.py`` for the transistors, substrate taps and the poly resistor and ``scripts/core_caps.py`` for the MIM capacitors. The 21 units sit on a 7 x 7 grid at a 16.12 um pitch (12.6 um until the lower halves grew, feedback unit mismatch above), each unit's transistors under its own capacitor, with the IN unit at the centre, the 20 copies in the four columns beside it (their centroid is exactly the IN unit) and dummies in the other 28 places. The MIM bottom plates form one met3 plane on FB, which shields the transistors from the top plates, and an FB mesh on met4 runs between the top plates. IN leaves the array on met5 up the empty centre column, over a slot cut in the FB plane, to M1's gate just above the array, and CSAOUT stays on the east side with the follower, so IN and CSAOUT never cross. M1 (40 fingers) sits above the array rather than under it. The cell is 134.7 x 130.7 um (110 x 106 um at the 12.6 um pitch).

At the 12.6 um pitch, ``make core`` (``signoff run signoff/citrel_core.toml``) found no DRC error in the kit's KLayout deck or in Magic's full rules, matched 90 devices and 7 ports in LVS, and extracted 1045 fF of wiring capacitance (capacitance only). On the extracted core IN carried 39.5 fF, SUM 250 fF, CSAOUT 12.6 fF and FB 531 fF. The wiring from IN to FB was 6.9 % of Cf and from SUM to FB 7.0 % of 20 Cf, so it added to both sides of the branch in the same ratio. At the 16.12 um pitch DRC and LVS are clean again (132 devices), and the extraction gives 1448 fF: IN 46.1 fF, SUM 283 fF, CSAOUT 14.1 fF and FB 765 fF, with 8.03 fF from IN to FB and 160.8 fF from SUM to FB (coupling from FB at the larger pitch, below). The unit bench on the extracted core at the 12.6 um pitch gave 0.26, 0.14 and 0.79 % at tt, ss and ff against 1.5 % (0.14, 0.08 and 0.42 % on the schematic), and 3.05 % of copy error sigma in 8 samples at tt (``signoff sim signoff/citrel.toml unit --corner tt`` with the core's layout key set); at the 16.12 um pitch it gives 0.25 % and a sigma of 0.99 % at tt.

Fingers of the unit's upper half
--------------------------------

The first drawing split each unit's upper half (w=20) into eight fingers of w=2.5. It passed DRC and LVS but missed the unit row at ff with 2.90 %. On the schematic the copy error at ff grows with the number of fingers (0.41, 0.75, 1.43 and 2.79 % for 1, 2, 4 and 8), because the kit's model gives a narrow finger a larger threshold shift, which leaves the lower half of the unit closer to the edge of saturation. The upper half is now two fingers of w=10. Writing the drawn fingers back as one device with ``nf`` does not reproduce this, since the kit's width terms take the whole width: the extracted unit bench gave 0.78 % at ff with the fingers apart and 0.43 % with them merged, so the extracted netlist is simulated as it is.

Coupling from FB at the larger pitch
------------------------------------

When the array's pitch grew to 16.12 um, the branch's charge error on the extracted core at tt went from 2.36 to 4.38 % (1.84 % on the schematic), with more charge into SUM than 20 times the input's at every delay. Summing the extracted capacitors by net pair gave the cause: the copies' SUM lines on met2 run longer under the FB plane, and SUM to FB grew from 140.2 to 160.8 fF, while IN to FB fell from 6.90 to 5.70 fF, so the copies saw 8.0 fF of FB wiring each against 5.7 fF at IN. A 10 fC charge swings FB by about 100 mV, and the difference adds about 5 fC to the 200 fC into SUM. The IN line now has a met2 tail, 9 um long and 2.44 um wide, down its own unit under the FB plane (``IN_TAIL`` in ``scripts/draw_core.py``; 9 um at 0.32 um gave only 0.8 fF), which brings IN to FB to 8.03 fF, a twentieth of SUM's. The branch's error at tt is then 2.14 % (``signoff sim signoff/citrel.toml branch --corner tt``), and the gain falls by the 1 % of Cf that the tail adds, which the trim takes up.

False operating point of the stability bench on the extracted core
------------------------------------------------------------------

With the extracted core in the channel, the stability bench's operating point at 1 nA put NEG2 at 230 V and OUT at -2.9 V, and its own operating-point row caught it (3316 mV). Ra (l=4.27) is short enough for the false solution of res_xhigh_po at tens of volts, and Newton reached it from Ra's and Rb's inner nodes at zero, since only NEG2 carried a node set. The bench now sets those inner nodes near the working point, and the row gives 0.61 to 0.73 mV at the three corners on the extracted core.

Cost of the extracted core
--------------------------

Magic's netlist of the core holds 298 devices (the 28 dummy units, the 25 dummy capacitors, M1 in 40 fingers and the follower in 12) and 229 capacitors, against 70 devices in the schematic. A first comparison made it look 2.5 to 4 times as slow as the schematic, but those runs shared the 8 cores with twice as many other runs. Run side by side on an otherwise idle machine, the leakage bench at tt took 26.8 s of CPU on the schematic, 30.7 s on Magic's netlist and 27.4 s on the same netlist without its tied-off dummies, with the same time points (ngspice ``rusage``). ``scripts/drop_dummies.py`` therefore writes the extracted core without the dummy units and capacitors (every terminal on one net, so they carry no signal) and keeps every extracted capacitor, and ``make build`` writes it to ``build/cells/citrel_core_extracted.spice``. The whole circuit costs more: 60 us of the pulse bench at tt took 76 s on the extracted core against 64 s on the schematic, with the same time points.

A clean-clone ``.ci/run`` with the channel benches on that netlist (the core's ``extracted`` key set in ``signoff/citrel.toml`` and the wire estimates removed) took 42 minutes, the rows alone 2094 s, against 28 minutes on the schematic. It also failed: the stability bench at ss gave no figure, since a measure of the loop's unity-gain crossing found nothing. Its other figures were ENC 230 to 240 e, the branch's charge error 1.89 to 2.60 % and the copies' mismatch sigma 4.0 %. The channel configuration went back to the core's schematic until the two causes below were mended; it now simulates the extracted core. Merging the drawn fingers into one device with ``nf`` is not done, since it is not equivalent in this kit (fingers of the unit's upper half, above).

The enc bench names the extracted core's devices from their nets (M1 is the pfet on IN, Mf the VGF-gated nfets on IN, NF and NFS1, the branch the other VGF-gated nfets but the sink switch), so that its breakdown by block still holds. With the core's extracted key set by hand, ``signoff sim signoff/citrel.toml enc --corner tt`` gives 230.3 e (229.1 on the schematic), with Mf 116, M1 38 and the branch 26 e.

Charge amplifier's phase margin on the drawn core
-------------------------------------------------

With the channel benches on the extracted core, the charge amplifier's phase margin at ss fell from 70 to 58 deg against 60. Opening the loop alone in copies of the stability bench's ss run (``csa`` loop at 1 nA, ngspice by hand with the sign-off ``.spiceinit``) gave the cause: 64.8 deg with every extracted capacitor of the core taken out, 58.1 with all of them, 63.8 with only FB's taken out and 60.8 with only FB's 255 fF to VSS taken out, so FB's wiring (the met3 plane under the capacitors) costs about 6 deg at the follower's pole. The schematic with the wire estimates cut to the routes between blocks (30 fF on CSAOUT) gave 62.6 deg, and with the old 100 fF on CSAOUT 69.6 deg: the 8.5 um pole capacitor XCX had leaned on the estimated wire. XCX is now 11 um (about 240 fF), and the drawn core's CSAOUT carries 13 fF of its own; the follower moved up and the sink, its switch and clamp down by the capacitor's growth. On the extracted core the margin is 67 to 69 deg at tt, 68 to 69 at ss and 66 to 67 at ff (``signoff sim signoff/citrel.toml stability`` at each corner).

The same bench at ss and 0.1 nA then reached a false operating point with IN at 1.91 V and CSAOUT at 10 mV, where the channel woken from power-down ends at 0.92 and 1.28 V, so the measure of the loop's unity crossing found nothing. IN and CSAOUT now carry node sets near the working point, and the operating-point row gives 0.61 mV at ss.

Cost of the clocked benches
---------------------------

A copy of the wake-up bench at ff, stopped at 30 us, took 72 s on the extracted core and 68 s on the schematic core, and 7.6 s with the clock held low: the clock edges cost 90 % of the whole-circuit runs, with about 72 accepted and 21 rejected time points a cycle and five Newton iterations a point, three quarters of the time in the device models (ngspice ``rusage``). With KLU in place of Sparse the same run took 52 s with the same time points. The pulse, wake-up and power benches, which are clocked, now use KLU; the power-down bench keeps Sparse, since KLU moved its current from 5.3 to 9.2 nA. On the drawn core the pulse bench at tt gave 60.0813 mV/fC and 0.9702 us with either solver, in 573 s of CPU with KLU and 701 s with Sparse. The wake-up bench at ff gave 208 us with either, with pulse amplitudes within 0.003 %, but OUT's baseline lay 0.7 mV lower with KLU (346.25 against 346.97 mV), a difference between the solvers on a node held by nanoamperes, against the 5 mV band of the wake-up row.

The wake-up bench ran to a third pulse at 610 us. In the run at ff on the drawn core the third pulse agreed with the second within 0.001 % and its baseline within 0.02 mV, so the second pulse, 200 us after the first, is the settled reference and the run ends at 416 us. The wake-up at ff took 1098 s of CPU on the extracted core and 897 s on the schematic core (both to 616 us, on this machine, which ran the same bench about a quarter slower than the one of the table above).

A clean clone's ``.ci/run`` with every channel bench on the extracted core then passed in 34 minutes (2062 s): the rows took 1630 s and the two faults 396 s. Of the rows' CPU, the 44 trim runs took 5060 s (89 to 148 s each), the three pulse runs 455 to 486 s, the wake-up runs 469 to 569 s, the power run 369 s, the six INL runs 197 to 251 s and the three trim sweeps 292 to 299 s. Signoff started the wake-up runs 18 minutes in, once the trim runs had freed their cores. Each trim search woke the channel from power-down for every code that it tried, and so did the trim sweep and the INL bench for every charge.

Charge trains in the analog benches
-----------------------------------

The trim search, the trim sweep and the INL bench now wake the channel once and charge it with a train of pulses 20 us apart (``benches/train.sp``, written by ``scripts/train_pwl.py``), each pulse with its own trim code and charge. A code moves half-way between two charges. Fine time points (a 50 ns tick) are forced only from 0.2 us before each charge to 1.6 us after it, past the latest peak (1.28 us at ss); a window to 2.5 us gave the same figures within 0.003 % (sweep and INL at ss) and took a fifth more CPU. In a first try the tick ran through the whole train at 20 ns and the train cost more than the wake-ups it replaced (400 s of CPU for 18 pulses at tt); without any tick the gain read 0.56 % high, because the 0.2 us steps were too coarse on the pulse's rise. A 100 ns tick gave the same gain as a 20 ns one within 0.0002 %.

At tt the sweep's train gave every code within 0.02 % of a fresh wake-up at that code (70.4888 against 70.4989 mV/fC at code 0, 60.101 against 60.0899 at code 7, 50.3373 against 50.3282 at code 15), and a repeat of code 7 at the end of a train read 0.03 % high, the trace of the earlier pulses on Mf. The sweep's figures moved by at most 0.08 % of span (40.03, 39.10 and 39.26 % at tt, ss and ff against 40.08, 39.17 and 39.29 %). The INL train's amplitudes agreed with the wake-ups' within 0.07 %, and the INL at tt became 0.171 % at 1 nA and 0.014 % at 0.1 nA (0.173 and 0.019 % before). The 21 trim runs at tt whose results from the previous clean-clone run were still at hand landed on the same codes as there, with trimmed gains 0.005 to 0.011 mV/fC lower, and the 32 samples at tt trimmed to 59.24 to 60.71 mV/fC (59.25 to 60.72 before). The CPU of one run fell from 338 to 53 s for the sweep, from 215 to 35 s for the INL bench, and from 89 to 148 s to 64 to 70 s for a trim run, whose search now reads its bisection from one train through all 16 codes at 27 C and 1.8 V, and whose trimmed and nominal gains come from a second wake-up at the run's own supply and temperature (``signoff sim signoff/citrel.toml trim --corner tt``, on the extracted core).

The pulse bench forced 10 ns time points from 204.5 us to the end of its run at 216 us. They now start at 209.8 us, just before the charge, and the run ends at 213 us, 2 us past the latest peak. The gain and peaking time at tt are unchanged (60.081 mV/fC and 0.9695 us against 60.0813 and 0.9702 us) and the run took 394 s of CPU against 474 s. A pulse source with a count of 135 ticks was tried first: ngspice kept none of its breakpoints that far into the run, and the gain read 1 % high.

A clean clone's ``.ci/run`` with the trains passed in 1722 s (29 minutes): the rows took 1302 s and the faults 376 s, almost all of it the shaper fault's pulse run at tt. Of the rows' 7908 s of CPU, the 44 trim runs took 2993 s, the three wake-up runs 523 to 689 s, the three pulse runs 1381 s together and the power run 435 s. Signoff started the wake-up runs 10 minutes in, and the last of them ended the rows.

The next clean-clone run, with the model bench, its fault and the shorter tick, took 2559 s (rows 2015 s, faults 494 s) while the three supply runs each held a core, so it gives no figure for CI's time alone. With the four-segment units, the model bench and the supply bench's datasheet table, a clean-clone run alone on the machine took 1720 s (rows 1283 s, faults 374 s).

Supply ramp and step
--------------------

``benches/supply.sp`` (``make supply``, from ``supply/citrel.toml``) runs the whole circuit on the extracted four-segment core with EN high while VDD ramps from 0 over 2 ms, then steps it up by 100 mV 450 us after the ramp's end, with 10 fC pulses 210 and 410 us after each. One corner takes 1.6 to 2.1 hours of CPU (5916, 7644 and 7724 s at ss, tt and ff), so it runs outside CI. Its first full runs, at tt, ss and ff, gave:

- ss: READY 86 us after the ramp's end, the pulse at 210 us within 1 % (ramp 210.01 us, met). The step tripped the saturation detector 0.13 us after it and the sequencer restarted, but at FRST's release 99 us later the detector tripped again, and READY came 292 us after the step, so the step row gives 410.01 us (missed). READY stayed high for 0.11 us while CSAOUT was above 0.86 VDD (missed, against 0).
- ff: READY 127 us after the ramp's end and 92 us after the step (210.01 us for both, met), and READY high for 0.056 us while CSAOUT was above 0.86 VDD (missed).
- tt: no figure. The detector restarted the sequencer at 1356, 1498, 1634 and 1770 us while VDD was still rising, FRST then stayed high and BIASOK low from 1817 us to the end of the run, while CSAOUT sat steady at 0.94 to 1.12 V, below 0.86 VDD, until the step. The post script stops, since READY is not high at the reference pulse.

In every restart after the first ones, and in the restarts after the step, CSAOUT oscillated at about 8 MHz with 0.5 to 1.3 V of swing (ss) while FRST held IN to it; the first restarts of the ramp (VDD below 1.5 V at tt and ss, 1.7 V at ff) and the FRST of the wakeup bench at each corner's supply are steady. The oscillation crosses the detector's threshold, which explains the second trip at ss. READY's time high above the threshold is the detector's own delay (92 to 233 ns in the bias block's runs), so a zero needs the detector to act before CSAOUT reaches 0.86 VDD, or READY gated by it directly. A copy of the bench with a 20 us ramp and the step 300 us after it (the same deck with more nodes written out, ``signoff sim supply/citrel.toml supply --corner ss`` on a copy, 1868 s of CPU) repeats the ss case: READY at 216 us, the step's restart at 320 us, the second trip at FRST's release at 419 us. In the first FRST of that run (9 to 122 us) FOLD, M1's drain, sits at 0.608 V and CSAOUT within 13 mV. In the restart's FRST FOLD swings between 0.007 and 1.73 V, CSAOUT between 0.46 and 1.34 V and IN between 0.94 and 1.22 V at about 8 MHz, for the whole 99 us. The charge amplifier with its reset closed thus has an oscillation besides its working point, which the first, gentle wake-up does not start and the restart from a railed CSAOUT does. The stability bench's small-signal margins do not show it. A second copy, with the step 230 us after a 20 us ramp and an ideal 100 pF added from the booster's output CASG to VSS (a diagnostic change to a copy, not a design), gives a steady restart: through the step's FRST CSAOUT sits at 1.026 V, FOLD at 0.609 V and CASG at 1.366 V, and the run took 417 s of CPU against 1868 s. Slowing the regulated cascode's booster therefore stops the oscillation, so the booster's loop takes part in it. The same copy without the capacitor (824 s of CPU) oscillates through the step's FRST as before, with CASG swinging from -0.05 to 1.43 V and FOLD from 0.006 to 1.65 V, so the booster slams between its rails in each cycle. These were the bench's first runs. The two entries below give the causes found since and the fixes kept, and the last one the bench's runs with them.

Cascode booster's loop
----------------------

Two diagnostic decks on copies, run through ``signoff sim`` with the core's schematic, took the charge amplifier in reset apart. The first is the analog channel woken as in the fixture, with FRST held high to 100 us and CSAOUT forced to VDD through 100 ohm from 30 to 40 us, so that the reset starts from a railed CSAOUT as in a restart; it measures CSAOUT's and FOLD's range from 60 to 100 us (about 190 s of CPU a run). The second is the stability bench with FRST held high or low and a second probe pair between the booster's output and the cascode's gate, at 1 nA.

- Forced and released, the amplifier oscillates at ss (CSAOUT 0.36 to 1.28 V, FOLD 0.006 to 1.51 V) and at tt (CSAOUT 0.56 to 1.41 V). IN does not follow CSAOUT through the minimum-size reset switch at 8 MHz: it sits near 0.85 V while CSAOUT swings, and FOLD alternates between 0 and 1.4 V, with CASG at 0 while FOLD is high.
- The booster's own loop, opened at the cascode's gate, crossed at 43, 51 and 61 MHz with 22.7, 26.8 and 34.0 deg at ss, tt and ff in normal operation, and 30.3, -3.6 and -14.3 deg with FRST high. The amplifier's loop with FRST high (CSAOUT to IN through the reset switch, unity feedback) gave 33.1, -5.8 and -22.2 deg. These reset figures are at the DC solution with FRST held high, where VGF sits at 1.19 V against 0.47 V in a transient reset, so they describe the loop only roughly; the stability bench's own margins, with FRST low, were 64 to 68 deg and do not show the fault.
- Variants at ss, each an addition in the diagnostic deck: an ideal 0.5 pF on CASG, a second reset switch pair of w=2 beside the first, or twice the booster's current each still oscillate; 1 or 2 pF on CASG, or 0.5 pF with the wider switch, give a steady reset that settles within 2 us of the release. 1 and 2 pF are steady at tt and ff too.
- With 2 pF on CASG the booster's loop crosses at 2.1 to 3.1 MHz with 87 to 89 deg, in reset and in operation, the amplifier's loop in operation keeps 68.5 to 71.9 deg, and with FRST high it has 25.2 to 33.0 deg (at the same DC solution as above).

Cause: the regulated cascode's booster had no compensation, so its loop crossed near FOLD's pole with little margin; a railed start drives it and the unity-feedback reset loop from rail to rail. Fix: XCBOOST, 2 pF of nfet gate (w=30 l=8) from CASG to VSS in ``cells/citrel_csa.spice``. The stability bench now opens the booster's loop too (row booster_stability, at least 60 deg): 87.4, 87.8 and 86.7 deg at tt, ss and ff on the extracted core, with the charge amplifier's margin at 64.7, 63.9 and 65.8 deg; the pulse bench at tt gives 59.99 mV/fC as before, and the wakeup bench at tt 208 us. The wider reset switch was not kept: it adds leakage and charge at IN and is not needed with the capacitor. The reset loop's margin with FRST high stays low at that DC solution; the transient resets of the supply bench below are its test.

READY against a railed CSAOUT
-----------------------------

The saturation detector compares CSAOUT with 0.86 VDD, so READY can fall only after CSAOUT is already above the threshold, by the detector's delay. In a shortened copy of the supply bench (a 20 us ramp, the step 230 us later, 60 us after it, about 13 minutes of CPU, extracted core) with the capacitor above, a 100 mV step in 10 ns took CSAOUT to 0.86 VDD 22 ns after the step began at tt (and 22 and 18 ns at ss and ff), and READY fell 103, 134 and 76 ns after it: READY high for 81, 112 and 58 ns above the threshold. FOLD, however, rose from 0.587 to 0.77 V within 5 ns and to 1.0 V within 10 ns at tt: after the step M1's current exceeds the folding sink's, the cascode cuts off, and FOLD moves first. A signal charge moves IN up and so FOLD down.

Fix: a fast sense on FOLD in ``cells/citrel_bias.spice``, which now takes FOLD as a port. XSF1 is the booster scaled by 1/16 (w=0.5 l=2), against a 1 uA pull-up from the bias core, so fold_sense falls once FOLD is about 0.15 V above its working level; an inverter drives a fourth input of the BIASOK NOR, and the sense also sets saturation_hold, so that the slow detector's hold keeps BIASOK low after it. fold_sense is held low in power-down. In the same shortened copy READY now falls 9, 8 and 11 ns after the step began at tt, ss and ff, before CSAOUT reaches 0.86 VDD, which at ff it then never does; READY's time high above the threshold is 0 at each corner. The bias start-up bench at tt (1.59 us), the power-down bench at ff (44.3 nA) and the power bench at tt (276.1 uW) give their figures as before.

Supply runs with the fixes
--------------------------

``make supply`` at tt, ss and ff on the circuit with the booster's capacitor and the fast sense (extracted core) took 3806, 3415 and 3843 s of CPU, against 7644, 5916 and 7724 s when the amplifier oscillated in its restarts; its second run, after the post script's change below and the one in ``build/supply`` that the datasheet reads, took 3675, 3364 and 3678 s with the same figures. Every restart's reset is steady. During the ramp the detector restarted the sequencer several times while VDD rose (FRST rising at 1355, 1498, 1634, 1770 and 1910 us at tt), and READY came 101, 122 and 133 us after the ramp's end at tt, ss and ff. The step cleared READY 10 ns after it began, before CSAOUT reached 0.86 VDD, and READY came back 192, 193 and 96 us after the step. The pulses 210 and 410 us after the ramp agree within 0.02 % (606.78 and 606.88 mV at tt), as do those after the step, so supply_ramp and supply_step are 210.01 us at each corner against 250, and READY's time high over a railed CSAOUT is 0 at each corner.

The post script first counted 7.6e-55 and 1.0e-53 us of it at tt and ss: at the run's first sample VDD is 0, READY 1.9e-58 V and CSAOUT 0.11 V, so READY's residue counted as above half of no supply. The count now starts 1 us in, as the deck's crossing lists do, which the post script's tests cover with such a first sample.

At ff the sequencer ran its restart after the step at twice the clock's rate: FRST for 49 us and SETTLE for 10 us, against 96 and 20 cycles. A copy of the shortened bench with the sequencer's nodes written out (``signoff sim`` at ff, extracted core) shows the count and the synchroniser flops changing at the falling edges of the gated clock as well as at the rising ones once VDD is at 2.0 V (1.9 V and the 100 mV step, at 70 C): the second synchroniser flop rose at 251.5004 us, half a cycle after its data, while its clock was still high. The restarts during the ramp at ff (at up to 1.9 V), those after the steps at tt and ss (1.9 and 1.8 V) and the wakeup bench at ff count one edge a cycle. 2.0 V is above the specification's supply range, and the step's figures still meet their limits there, but the cause inside the flops is not found and stays open (design review S2). Two more copies at ff narrow it: with Sparse in place of KLU the flops change at both edges just the same, and with a 50 mV step (VDD at 1.95 V) they count one edge a cycle. A deck of the sequencer's netlist alone, run at ff without the benches' Gear integration and tolerance, miscounted at 1.9 V as well, so it says nothing about the channel and is not used.

The 50 mV step also shows the fast sense's reach. FOLD rose by only 0.13 V and came back within 20 ns while CSAOUT still ran up to 1.86 V, so fold_sense did not fall, the slow detector cleared READY 85 ns after the step began, and READY was high for 66 ns over 0.86 VDD. The project's row is set by the 100 mV step, where it is 0; a smaller step at ff is not covered, and stays open (design review C2).


Error-and-noise model
---------------------

``citrel/model.py`` describes the channel by its equations, and ``citrel/model_bench.py`` (the model bench, run by ``make model CORNER=tt``) fits it at one corner from two block runs and compares it with the transistors. A charge Q at IN steps CSAOUT by Q/Cf. Mf is two saturated subthreshold halves with their gates at VGF, driven from their sources: a drop V of CSAOUT moves FB, the lower half's source, by V/n through the follower, so that the lower half's current IL exp(V/nUT) first pulls the node between the halves down, and only the upper half's current returns Cf's charge, which the model integrates as two coupled equations. The branch hands SUM N times the charge at once and N(1 + epsilon) times Mf's return. S1 is R1 || C1 with a lag for its own rise, Rp Cp and S2's band limit are two first-order sections, S2 has the gain g, and OUT is clipped at its ceiling. The trim code scales C1 and R1 C1 linearly. The baseline moves by 20 g R1 per ampere of leakage. The noise is an input charge density a/(2 pi f)^2 + b + c/f whose parallel term holds the detector's, Mf's and the branch's shot noise (2qIL, 2qIL and 2qIL/N) and a fitted rest, integrated over the model's own response.

The first block run is the noise bench's deck with one 10 fC charge at 1 nA. The second is the analog channel at 0.1 nA with a charge train: 10 fC at IN, 200 fC drawn out of SUM through a 10 fF capacitor at codes 7, 0 and 15 (the shaper alone), and 45 fC at IN for the ceiling. The parameters come from CSAOUT (Cf, the inner node, the amplifier's rise), from CSAOUT's step over FB's (n, the inverse of the follower's gain), from S1OUT after the charges out of SUM (C1, R1 C1 and S1's lag, by least squares over the first 4 us), from OUT against S1OUT for the same charge (g and the two time constants, by least squares over 3 us), from S1OUT after the charge at IN, turned back into the charge into SUM through C1 and R1 (N and epsilon), from OUT's baseline at both leakages, and from the input-referred noise. The bench prints each parameter with the run it came from.

The clean-clone ``.ci/run`` that the README names (extracted core with the four-segment units, the compensated booster and the fast sense, the other blocks as schematics) gives these figures. N is 20.00 to 20.03 and epsilon 0.26 to 1.35 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain, mV/fC
     - Peak against the transistors, %
     - Model ENC at 1 nA, e
     - Transistors' ENC in the same run, e
   * - tt
     - 60.06
     - 0.06
     - 224
     - 233
   * - ss
     - 53.87
     - 0.04
     - 228
     - 238
   * - ff
     - 67.80
     - 0.25
     - 233
     - 241

The model's INL is below 0.004 % at every corner, against 0.02 to 0.22 % on the transistors: its only nonlinearities are Mf's exponential, which reaches OUT only through epsilon, and the output's ceiling, so the INL that the inl bench measures comes from effects the model does not carry.

The model was not right at first, and each failure was found in the block runs:

- With the 10 fF capacitor on ``xdut.sum`` in the same netlist, the working operating point at tt fell on a false solution of the poly resistors (OUT at 2.60 V, NEG2 at 53 V), although the capacitor carries no DC. The noise run is therefore a deck of its own, without it.
- CSAOUT stays within 1 mV of its step for the first 2 us at 0.1 nA and only then returns, and at 1 nA it overshoots its baseline by 4 mV. A single exponential device fitted neither. The node between Mf's halves explains both: linearised, Mf returns a charge through 1 / (1 + s tau + s^2 r tau^2), which rings for r above 1/4; r fitted at 0.8 to 1.0 with the first units, and fits at 6.8 at tt and ss and 14.7 at ff with the four-segment lower halves, whose larger gate loads the node between the halves. The search for r first ended at 10, and at ff the best fit lay on that end, so the bench stopped there and the model row had no figure at ff; the search now runs on the same steps to about 100.
- The discharges at 0.1 and 1 nA set n and r only as a pair. In the interim clean-clone run on the commit that adds the booster's row, the bench at ff stopped with its best fit at n = 1.0, the end of the search, and the model row had no figure at ff, while ``signoff sim`` of the model bench at ff on the commit before the fast saturation sense gave n = 1.2 and r = 14.7. The two runs' CSAOUT differ by under 0.3 mV. Profiled over n, the least error at ff stays between 5.70 and 5.76 % of the step from n = 1.0 to 1.5, each n with its own r (38.8 at 1.0, 5.6 at 1.5), and the 0.1 nA run alone is as flat; at tt and ss each run's profile varies by under 10 % over the same span, so the fitted n was never more than the argmin of a flat valley. Both halves of Mf are driven from their sources, where a subthreshold device's current goes as exp(-VS/UT) with no slope factor, and FB follows CSAOUT through the follower's gain a, so the model's n is 1/a. The bench now takes n as CSAOUT's step over FB's after the 10 fC charge (1.19, 1.20 and 1.19 at tt, ss and ff) and searches r alone (10.0, 8.2 and 14.7). The peak agrees within 0.06, 0.04 and 0.25 % at tt, ss and ff (``signoff sim`` of the model bench at each corner on the fast-sense circuit), against 0.05 to 0.34 % with the fitted pair.
- S1OUT's tail, fitted from 0.5 to 8 us on a log scale, was pulled by the baseline's drift once the tail fell under a millivolt, and at ff the fitted C1 at code 15 came out twice its size; the model's gain at ff was then 24 % low. The fit now takes S1OUT's first 4 us by least squares.
- g and the two time constants were first taken from the areas and the first two moments of S1OUT and OUT. S1OUT has a small slow tail, and the moments weighted it so that the peak was 1.8 to 4 % off. A least-squares fit over the pulse's first 3 us brought it within 0.5 %. Ending the charge train's fine time points at 1.6 us rather than 2.5 us moved the fit a little (epsilon from 0.64 to 0.83 % and the model's gain from 60.11 to 60.05 mV/fC at tt), since the block runs use the same train.

The second circuit fault, ``tests/faults/shaper_c1_size.patch``, types XC1's length as 16.42 um instead of 20.42 um. The model then fits C1 at code 0 as 602 fF instead of 778 fF, and predicts 66.5 mV/fC at tt (the clean-clone run that the README names), which fails the project's model_gain row (57 to 63 mV/fC, the untrimmed gain's window at tt).

Pulse-height spectrum
---------------------

``make spectrum`` runs the error-and-noise model, fitted at tt, over a long train of pulses and records the pulse-height spectrum that a digitiser after the channel would see. It reads ``build/model/tt/parameters.json``, runs ``make model CORNER=tt`` first when that file is missing, and writes ``build/spectrum/spectrum.png``, ``spectrum.txt`` (the counts in 0.05 fC bins for each rate and leakage) and ``summary.json``. It is not part of CI.

The source is a Cs-137 field on the PIN diode, with an Am-241 line added to measure the resolution. Charge is taken at 3.62 eV per electron-hole pair, so the specification's 15 fC is 339 keV, and the Am-241 line is 16,436 e (2.63 fC).

.. list-table::
   :header-rows: 1

   * - Part
     - Energy in silicon
     - Share of the pulses
   * - Compton electrons of Cs-137's 661.7 keV gamma (Klein-Nishina)
     - 0 to 477 keV
     - 69.8 %
   * - Cs-137 photopeak
     - 661.7 keV
     - 0.2 %
   * - environmental background, a falling exponential
     - 40 keV mean
     - 20 %
   * - Am-241 test line
     - 59.5 keV
     - 10 %

Every Compton electron is taken to stop in the diode. The top of the continuum and the photopeak lie beyond OUT's ceiling (24.4 fC at 0.1 nA and 22.4 fC at 1 nA in this model) and collect there. The same 10^5 charges are run with Poisson arrivals at 10 /s (background) and 10^5 /s (a high dose rate), each at 0.1 and 1 nA and code 7, with seed 1.

OUT is the sum of the model's pulses, clipped at the ceiling. The model's pulse is tabled every 2 ns at 32 charges up to the train's largest, until every pulse has fallen below 10^-4 of its peak (about 160 us at 0.1 nA and 260 us at 1 nA, where Mf's return rings through the node between its halves and reaches OUT through epsilon; the table's search ran to 200 us at first, which the 1 nA pulse outlasted once the units had four segments, and now runs to 500 us), and a pulse of any charge is interpolated from the table. The digitiser samples OUT every 25 ns and reads, as a height above the idle baseline, each sample above 0.25 fC that is larger than the one before it and no smaller than the one after it. Pulses that overlap therefore give one reading of their sum, or a later pulse reads high on an earlier one's tail. The noise is added to each reading as a Gaussian with the model's ENC at that leakage, because the model gives the noise at the peak and no noise waveform. Noise triggers and the correlation of the noise between close readings are left out.

The FWHM comes from a Gaussian on a straight background fitted to the readings around the Am-241 line, with the bins' own width taken out. ``make spectrum`` (``python3 -m citrel.spectrum --parameters build/model/tt/parameters.json --output build/spectrum``, with the parameters that ``make model CORNER=tt`` fitted in the clone of the clean-clone run that the README names, whose gain is 60.06 mV/fC and ENC at 1 nA 224 e, with n from the follower) gives these figures, all from the model:

.. list-table::
   :header-rows: 1

   * - Rate
     - Leakage
     - Readings of 10^5 pulses
     - Line's FWHM, e
     - 2.355 times the model's ENC, e
   * - 10 /s
     - 0.1 nA
     - 96,424
     - 430.3
     - 427.9
   * - 10 /s
     - 1 nA
     - 96,422
     - 524.8
     - 527.2
   * - 10^5 /s
     - 0.1 nA
     - 85,996
     - 549.4
     - 427.9
   * - 10^5 /s
     - 1 nA
     - 85,487
     - 661.7
     - 527.2

At 10 /s at most 17 pulses in 10^5 arrive within a rise of the one before, and the FWHM agrees with 2.355 times the ENC within 0.6 % at 0.1 nA and 0.5 % at 1 nA. That is within the statistical spread of a fit to about 10^4 counts: with the earlier fitted n and inner node the same run with ``--seed 2`` and ``--seed 3`` gave 428.4 and 420.8 e at 0.1 nA and 526.0 and 527.8 e at 1 nA.

At 10^5 /s, 9.2 % of the pulses arrive within 0.96 us (the pulse's rise at 0.1 nA) of the one before, and you will see the pile-up in the spectrum. Sums fill the range from the Compton edge up to the ceiling, and small pulses are lost on the tails of larger ones (11 % fewer readings than at 10 /s). At 1 nA the model's pulse rises again, on the ringing of Mf's return, above a thousandth of its peak until 14.3 us, so 76 % of the arrivals fall within that span. The Am-241 line moves up by 1.5 % at 0.1 nA and down by 0.6 % at 1 nA, and its FWHM grows by 28 and 26 %. These high-rate figures hang on the tails that Mf's return leaves on OUT after the fit's window (the first 2.2 us at 1 nA): with the earlier pair fitted from the discharges alone (an inner node of 6.8 Cf at tt) the same runs gave 493.5 and 633.9 e, growths of 15 and 21 %, while the 10 /s figures moved by under 0.2 %. The tails are the model's extrapolation, and no transistor run at 10^5 /s checks them. The run took 153 s of CPU, of which the two pulse tables took 24 and 45 s and the train at 10^5 /s and 1 nA 68 s.

With the model fitted at tt after the poly resistors took their temperature coefficients and the shaper its wide units (``make model CORNER=tt``, 25 December 2026), ``make spectrum`` stops before the train: a 1 or 10 fC pulse at 0.1 nA rings about a ten-thousandth of its peak for about 1.5 ms (+2.0e-4 at 100 us, -1.2e-4 at 400 us, -1.5e-5 at 1.5 ms for 1 fC), past the pulse table's 500 us, through Mf's return and the fitted epsilon of 0.97 %. A table of 1 ms, tried and not kept, was still too short and took 2 minutes to build. The spectrum waits for the model's fit from block runs, and stands in ``signoff/pending``; the figures above are from the earlier fit.

Poly resistors at temperature
-----------------------------

In ngspice the kit's res_xhigh_po body becomes a behavioural source that ignores the tc1 and tc2 of the kit's resbody model, so every poly resistor kept its 27 C value at 0 and 70 C: a w=0.35 l=100 resistor read 737.4 kohm at 0, 27 and 70 C. The kit gives tc1 = -1.47e-3 - 5e-7 rs per K (rs is 2000, 2300 and 1700 ohm per square at res nominal, high and low), tc2 = 2.7e-6 and tnom = 25 C, so the real resistor is 6 % higher at 0 C and 11 % lower at 70 C.

``scripts/make_companions.py`` now also writes ``benches/poly_bodies.sp``, which holds the coefficients as ``.csparam`` values at the run's res corner and the list of every body, one list a cell, with the drawn core's body named from its extracted netlist. ``benches/poly_temperature.ctl`` sets tc1, tc2 and dtemp = 2 (the kit's tnom is 25 C, ngspice's 27 C) on every body of a list, and ``benches/poly_channel.ctl`` on every body of a channel. Both fixtures source it before any analysis, and every bench, the trim and the model bench source it again after each ``reset``, which restores the netlist's own values. The core's list stays apart from the channel's, because signoff rewrites a path below a drawn cell (``xcore.x63.x0``) into its flattened form (``xcore.x63_x0``), which names no device. The noise companions take the same coefficients through a resistor model with the kit's tnom. ``tests/test_poly_temperature.py`` runs one kit resistor through the same script at 0, 27 and 70 C at each res corner and holds its ratios to the coefficients read from the kit's model file within 0.1 %, and its companion's noise to 4kTR at each temperature.

The model bench first missed the reset in its charge train, so its 0.1 nA run kept the 27 C values while its 1 nA run had the 70 C ones, and at ff the branch's fitted ratio fell from 20.03 to 19.44 and the model's peak moved 3.07 % from the transistors'. With the coefficients set after the reset the ratio is 20.04 and the peak is within 1.70 % at ff (``signoff sim signoff/citrel.toml model --corner ff``), against 0.21 % with the resistors at 27 C. The shaping is 10 % faster at ff with the coefficients, and the model's S1 and S2 shapes follow it less closely.

Every row was then run at ss and ff on the commit that fails a run on a false start (``signoff sim signoff/citrel.toml pulse wakeup leakage enc trimsweep stability startup branch powerdown inl trim model --corner ss,ff``, extracted core, the other blocks as schematics, no mismatch samples), against the figures of the clean-clone run before the change. The INL now runs at the trimmed code (below), so its two columns differ in code as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 27 C values
     - ss, at 0 C
     - ff, 27 C values
     - ff, at 70 C
   * - Gain at code 7, mV/fC
     - 53.78
     - 53.74
     - 67.93
     - 67.86
   * - Peaking time, us
     - 1.277
     - 1.365
     - 0.725
     - 0.649
   * - ENC at 1 nA, e
     - 237.8
     - 242.0
     - 240.9
     - 235.7
   * - Gain change 0.1 to 1 nA, %
     - 0.35
     - 0.31
     - 0.25
     - 0.29
   * - Gain after trim, mV/fC
     - 59.78 to 60.12
     - 59.73 to 60.10
     - 59.76 to 60.33
     - 59.71 to 60.27
   * - Trim span, largest and smallest step, %
     - 39.08, 2.86, 1.93
     - 39.16, 2.83, 1.94
     - 39.18, 2.34, 1.89
     - 39.12, 2.39, 1.92
   * - Wake-up, us
     - 208
     - 237.3
     - 208
     - 208
   * - Phase margin, S1 / S2 / VGF loop / VRA buffer, deg
     - 76 / 128 / 54 / 68
     - 76.3 / 128.1 / 51.0 / 68.4
     - 73 / 121 / 36 / 63
     - 72.1 / 120.6 / 35.5 / 62.1
   * - Bias start-up, us
     - 2.02
     - 2.14
     - 1.27
     - 1.16
   * - Charge into SUM against 20 times the input, %
     - 2.33
     - 2.42
     - 1.69
     - 1.47

The peaking time moves most, by 7 % at ss and 10 % at ff, since R1 and Rp set both time constants. The wake-up at ss rises from 208 to 237.3 us, within the 250 us row but with little margin. OUT's baseline approaches its final value with a time constant of about 43 us at ss after SETTLE ends (Mf's return at 0.1 nA), and at 0 C its distance is about 1.3 times larger, 9.4 against 6.9 mV when the first pulse arrives at 210 us. It falls under 5 mV only at 239 us, past the 20 us that the figure leaves out after each pulse. READY rises about 201 us after EN at ss, 192 cycles after EN and BIASOK (section "Gate-level sequencer in the pulse and wake-up benches"), so at ss it marks the end of the sequence while OUT's baseline still settles, and pulses meet the wake-up row only from the wake-up time on. The gains, the trim and the noise move by under 2 %.

False solutions found from the netlists
---------------------------------------

At ss with mismatch 4 of 8 trim samples never woke: the bias detector's pull-up node good_n sat at 3.4e5 V from the power-down operating point on, bias_n at 0, and OUT at VSS, so the trim read a baseline of -5 mV. good_n meets the 4 Mohm poly pull-up, gates and one NMOS drain, whose junction faces VSS only. It now carries an off PMOS drain toward VDD (XDT3), and all 8 samples at ss give a figure (``signoff sim signoff/citrel.toml trim --corner ss --samples 8 --at temp=27 --at vdd=1.8``: 58.97 to 60.44 mV/fC after trim).

Rather than wait for the next sample to find the next node, ``citrel.netlist.unclamped_poly_nets`` flattens the channel's cells and lists every net at a poly terminal that lacks a diffusion toward either rail (an NMOS diffusion whose body is VSS, a PMOS diffusion whose body is VDD). On the channel it found six more: S1's and S2's compensation nodes Z1 and Z2 and the VRA buffer's vra_zero, which see only a capacitor and the poly, S2's class-AB gate B2, the constant-gm degeneration node degen, which hangs on its poly alone in power-down, and the divider's top, which does once its switch opens. Each now carries an off transistor's drain toward the missing rail. FB, the output follower's source, lacks a PMOS diffusion but is driven in every state, since CSAOUT is pulled to VDD in power-down. ``tests/test_poly_nodes.py`` holds the channel to no such net but FB, and finds good_n on a copy without XDT3.

Every transient bench also reads each "Initial Transient Solution" table that ngspice prints and fails the run when any node lies more than 0.3 V outside 0 V and the run's supply (``citrel.logs.check_initial_solutions``, through the post script of every deck, and in the trim, the INL and the model bench). A log without the table fails as well. A sample with no figure is then a failed item rather than a quiet zero.

Failed runs in the trim
-----------------------

The trim took a run as failed only on a line with "error", while ngspice's "timestep too small" and "tran simulation(s) aborted" carry no such word, and a ``meas max`` over a window that a truncated run never reached still returns a value. Each transient of the trim now fails on those words, on a start outside the rails, and when its last time point falls short of the time that it was run to (``citrel.trim.check_transient``, tested on a truncated log).

The search used to charge the channel once at each of the 16 codes in one wake-up and bisect the table afterwards. It now bisects on one wake-up: the transient stops 6 us after each charge, the peak is read, and the trim bits are set to the next code half-way to the next charge, where the train's own code sources change (``alter`` of the trim sources' pwl and ``resume``). With the change 2 us after the stop, one ss sample's search ended with "Timestep too small" and a step of 1.3e-19 s 0.1 us before the change, in every rerun; at the train's own times it trims (code 2, 59.95 mV/fC at 0 C and 1.7 V). Four to six charges replace sixteen, and a trim run at ff took 37.8 s of CPU against 45 to 74 s. ``tests/test_trim.py`` checks on a model channel that the codes so chosen agree with a full scan over 200 random gain tables.

INL at the trimmed code
-----------------------

A part runs at the code that the trim picks at 27 C and 1.8 V, which is 2 at ss and 13 at ff, and at code 2 the pulses are 11 % larger than at code 7. The INL bench is now a command, ``python3 -m citrel.inl``, that trims the sample as the trim bench does and then runs the nine charges at the run's own supply and temperature at that code, in one train 20 us apart (section "Charge trains in the analog benches"). At ss and 1 nA it gives 0.39 % at code 2, against 0.22 % at code 7 before, and 0.07, 0.04 and 0.05 % at ss and 0.1 nA and at ff (``signoff sim signoff/citrel.toml inl --corner ss,ff``). The run took 57 s of CPU at ss and 1 nA, search included, where the deck had taken 98 s; the cause of the difference was not looked into.

Untrimmed gain's spread
-----------------------

With mismatch the untrimmed gain (code 7, 0.1 nA, 10 fC) had a sigma of 2.9 % of its mean at every corner over 8 leakage samples (``signoff sim signoff/citrel.toml leakage --corner tt --samples 8``, and at ss and ff), and at ff one trim sample of eight already needed code 15. The trim reaches +16.7 % at ss and -16.0 % at ff, of which the process corners take +11.3 % and -11.8 %, so three sigma of mismatch must stay under about 3 %. The leakage bench now prints, for each sample, the steps of CSAOUT, S1OUT, CP and OUT and S2's gain at its working point, (OUT - VRA) / (NEG2 - VRA). S2's gain had a sigma of 2.36 % at every corner, S1OUT's step 0.79 % and CP's 1.04 %. CSAOUT's step varied by 2.0 to 2.6 %, but S1OUT's step did not follow it, since the charge into SUM is set by the branch and not by the amplifier's output swing. S2's Ra (w=0.35, l=4.27) and Rb (l=27.1), with 3.8 and 1.5 % of mismatch from the kit's 4.64 %/sqrt(W L), were the cause.

Ra and Rb are now one w=2.85 l=87.3 unit (62.5 kohm): Ra two units in parallel, Rb three in series with five in parallel, so g = 1 + 3.2/0.5 = 7.4 holds by the units' ratio. R1, its trim bits and Rp are lengths of one w=1.41 unit (38.3 kohm), and every node between two units carries an off junction to each rail. S1's and S2's input pairs are w=40 l=1.6 and their mirrors w=6 l=3 and w=20 l=2.5, for about 1 mV of input offset each; C1 grew by 1.2 % to recentre the gain at 60 mV/fC, since the larger pairs speed S1 and S2 up.

S2's mirror first had W/L 4 (w=10 l=2.5). Its Vsg then left the larger pair too little drain voltage at ss, and S2's pulse gain rose with its input level: 7.50 at 0.1 nA and 7.65 at 1 nA, against 7.40 at DC, so the gain changed by 2.2 % between the leakages at ss and by up to 5.98 % in the mismatch samples, against 3 %. With the resistors' new units and the old pair and mirror the change was 0.35 %, which placed the fault in S2's input stage. At W/L 8 (w=20 l=2.5) the change is 0.32 % at ss and 0.26 to 0.56 % in 8 samples, and S2's pulse gain is 7.36 at both leakages (``signoff sim signoff/citrel.toml leakage --corner ss --samples 8`` on the shaper alone changed). S2's phase margin is 101 deg at ss (128 before).

The units at first stood in the netlist one instance each, 96 poly bodies in the channel, and a leakage run at ss took 90 s of CPU against 33 s with the 25 resistors before. Each resistor's behavioural body is costly, while the off clamps on the units' nodes cost almost nothing (85 s without them). R1's fixed part, its bits of two and four units, Rp and every segment of the bias divider are therefore given as one resistor of the same width and resistance. Such a resistor has the mismatch by area of its units in series, and its length adds the heads that the series would have, so the resistance is the units'. Ra and Rb keep their units, which set g. The channel has 34 poly bodies, and the same run takes 45 s.

OUT's baseline spread
---------------------

OUT's baseline is g VR1 - (g - 1) VRA. The leakage bench also prints each sample's SUM - VR1 (S1's offset), NEG2 - CP (S2's), VRA against its filtered reference (the VRA buffer's), the divider's tap difference and CP - VRA, whose product with the sample's change of g is Rb and Ra's share. Over 8 samples at 0.1 nA the baseline's sigma was 43.3, 43.1 and 43.0 mV at ss, tt and ff, and at OUT S1 gave 23.3, 21.9 and 20.5 mV, S2 20.0, 19.0 and 17.8 mV, the VRA buffer 19.9, 20.0 and 20.3 mV, the divider's taps 13.6, 14.5 and 15.3 mV, Rb and Ra 17.5, 18.7 and 19.9 mV, and VR1 about 5 mV. The figure of 68 to 70 mV from the first samples at ss and ff was not reproduced with these draws.

The VRA buffer was run alone with 100 to 200 mismatched copies (a hand deck, not a project bench). Its mirror (w=8 l=0.5) carried most of its 2.7 to 3.4 mV of offset, and the pair alone about 0.6 mV. The mirror is now w=32 l=2 and the pair w=48 l=3, which gives 0.75 to 0.80 mV, and two more sink units (7 uA) keep its error under the pulse current at +3.44, +2.96 and +4.22 mV at tt, ss and ff in the same deck (+3.93, +3.44 and +4.70 mV before). Its loop has 71.5, 73.0 and 69.9 deg (``signoff sim signoff/citrel.toml stability``). The divider is w=2.85 throughout, with VRA - VR1 two units of 28.3 kohm, and its taps' share at OUT fell to 2.0 mV.

Spreads with mismatch at every corner
-------------------------------------

The whole sign-off run of 25 December 2026 on the commit that changes the trim bits at the train's own times (``signoff run signoff/citrel.toml``, extracted core, poly resistors at the run's temperature) gives over 8 samples at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Untrimmed gain's sigma over mean, code 7, at the four supply and temperature ends, %
     - 0.33 to 0.42
     - 0.40 to 0.45
     - 0.32 to 0.44
   * - Untrimmed gain, mV/fC, samples at the four ends
     - 58.99 to 60.22
     - 52.42 to 53.71
     - 66.88 to 68.35
   * - Code that the trim picks, nominal; samples
     - 7; 6 or 7
     - 2; 1 or 2
     - 12; 12 or 13
   * - Trimmed gain, mV/fC, samples at the four ends
     - 59.15 to 60.79
     - 59.16 to 60.67
     - 59.15 to 60.92
   * - Gain change from 0.1 to 1 nA, %, samples
     - 0.25 to 0.32
     - 0.25 to 0.46
     - 0.29 to 0.33
   * - OUT's baseline at 0.1 nA: nominal, mV; sigma of the samples, mV
     - 329.3; 11.20
     - 317.3; 11.39
     - 342.9; 11.16

Every one of the 96 trim runs with mismatch and of the 24 leakage samples gave a figure. The samples pick the nominal code or its neighbour: three sigma of the untrimmed gain, 1.2 to 1.4 %, is about half of a 2.3 % step, where the process corners take five codes.

In the same leakage samples the baseline's sigma at OUT splits into S1's offset times g (7.9, 8.5 and 7.2 mV at tt, ss and ff), S2's (8.7, 9.0 and 8.2 mV), the VRA buffer's times g - 1 (6.4 mV at each), the divider's taps times g - 1 (2.7 to 3.0 mV) and Rb and Ra's share, the change of g times CP - VRA (2.1 to 2.4 mV), each a sample sigma from the leakage bench's printed splits; S2's DC gain g has a sigma of 0.27 % of its mean at each corner. The three amplifiers' terms add in squares to more than the whole (13.3 against 11.2 mV at tt), so their offsets partly cancel at OUT in these draws. Three sigma of the baseline is 33.5 to 34.2 mV against the plan's 40 mV, and the project's row holds its sigma to 13.33 mV. Eight samples give each sigma to about a quarter of itself.

INL in the mismatch samples
---------------------------

At ss and 1 nA the INL at the trimmed code runs from 0.07 to 0.81 % over 8 samples (nominal 0.40 % at code 2; samples at code 1 or 2) in the whole sign-off run of the section above. The INL command now prints, for each run, the INL of CSAOUT's, S1OUT's and CP's steps at their own peaks beside OUT's, the baselines and VRA's largest excursion after each charge (``signoff sim signoff/citrel.toml inl --corner ss --samples 8 --at ileak=1e-9``). CSAOUT's INL is 2.3 to 3.6 % (Mf's return), S1OUT's 0.26 to 0.33 % in every sample, CP's 0.06 to 0.22 % and OUT's 0.07 to 0.81 %. The baselines lie at 0.461 to 0.496 V and the 15 fC peaks at 1.37 to 1.40 V, and the sample with the largest INL (sample 7) has the lowest baseline, so clipping is not the cause. VRA's excursion grows with the charge at 0.29 mV/fC, nearly in proportion (4.37 mV at 15 fC without mismatch), so it moves the gain more than the INL.

The waveforms of each run, written by a copy of the command that was not kept, place the cause. At 15 fC CSAOUT starts its return about 0.2 us earlier than at 12 fC, since Mf's subthreshold current grows exponentially with the step, and S1OUT, per fC, carries an extra bump between 0.9 and 1.8 us after the charge: after S1OUT's own peak at 0.24 us, which is why its peak stays linear, and before CP's and OUT's. The bump passes to CP and OUT, whose 15 fC peak in sample 7 comes later (1.45 against 1.34 us) and higher (60.89 against 60.03 mV/fC). Its size follows OUT's INL over the samples:

.. list-table::
   :header-rows: 1

   * - Run
     - S1OUT's bump, 15 against 12 fC, mV/fC
     - OUT's INL, %
   * - sample 1
     - 0.12
     - 0.07
   * - sample 4
     - 0.14
     - 0.16
   * - sample 5
     - 0.17
     - 0.44
   * - sample 2
     - 0.24
     - 0.26
   * - sample 3 (code 1)
     - 0.30
     - 0.63
   * - nominal
     - 0.33
     - 0.40
   * - sample 8
     - 0.39
     - 0.43
   * - sample 6
     - 0.53
     - 0.55
   * - sample 7
     - 0.66
     - 0.81

So the INL's spread is the branch's residual while Mf returns the larger charges, which the copies cancel only as far as they match Mf: the cause that the design review proposed, not the baseline. The unit bench's copy error was not paired with these samples, since it simulates the core alone and whether a seed gives the same devices the same draws in both netlists was not checked; the bump is the measured stand-in.

With a 10 ns limit on every time step of the train (a copy of the command, 256 s of CPU a run against 50 s), the INLs were 0.08 to 0.93 %: the 15 fC amplitude read 0.27 % higher in sample 7 and 0.07 % higher without mismatch, and CSAOUT 0.1 us before that charge lay 1.7 mV lower (1.1939 against 1.1956 V). CSAOUT is still returning from the 12 fC charge 20 us earlier, and the 0.2 us steps between the tick windows follow that tail less closely, which moves Mf's working point at the next charge. The row holds in both runs, but the command's figure in its worst sample is 0.12 % of full scale under the finer run's. The command keeps its steps, for CI's time.

Both INL rows therefore bound the train and nothing wider. In it the nine charges come 20 us apart in rising order, and each lands on the return tail of the charge before, which moves Mf's working point at the next charge. Isolated charges, each from a settled channel as at a dosimeter's count rates, give a larger INL than the train, and with them some mismatch samples at ss and 1 nA, each trimmed at 27 C and 1.8 V, exceed 1 % of full scale. The specification's INL row names no mismatch and is met by the train; the project's row inl_mismatch is met in these 8 samples of the train and is no bound for every part. No bench or command of the project runs isolated charges.

Cost of the benches with mismatch at every corner
-------------------------------------------------

The whole sign-off run of the section "Spreads with mismatch at every corner" took 1502 s (25 minutes) alone on the machine, 9510 s of user CPU (159 minutes) on 8 cores: the rows 1401 s and the three faults 100 s. Each bench printed its CPU seconds (ngspice's ``rusage`` of its runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU seconds a run
     - CPU seconds in all
   * - trim
     - 108 (12 nominal, 96 samples)
     - 28.3 to 54.6
     - 4585
   * - leakage
     - 27 (3 nominal, 24 samples)
     - 31.7 to 45.0
     - 1052
   * - wakeup
     - 3
     - 208.5 to 303.7
     - 805
   * - inl
     - 14 (6 nominal, 8 samples)
     - 46.1 to 61.1
     - 752
   * - power
     - 1
     - 559.6
     - 560
   * - pulse
     - 3
     - 121.8 to 162.4
     - 433
   * - stability
     - 3
     - 95.8 to 124.5
     - 326
   * - trimsweep
     - 3
     - 57.7 to 61.1
     - 178
   * - branch
     - 3
     - 49.0 to 56.5
     - 160
   * - unit
     - 11 (3 nominal, 8 samples)
     - 12.0 to 14.8
     - 144
   * - model
     - 3
     - 43.0 to 45.7
     - 132
   * - enc
     - 3
     - 23.6 to 29.2
     - 80
   * - powerdown
     - 3
     - 18.5 to 21.2
     - 59
   * - startup
     - 3
     - 9.2 to 9.8
     - 29

The sequencer's bench and flow print no CPU figure. The trim takes half of the whole; each of its runs bisects on one wake-up at 27 C and 1.8 V (four to six charges) and then wakes again at the run's own supply and temperature for the trimmed and the nominal code. The pulse and wake-up benches, with the gate-level sequencer, take a third and under a half of what they took in the clean-clone run before it (1381 and about 1800 s), and the power bench, which keeps it, is now the longest single run. ``signoff run signoff/citrel_core.toml`` took 34 s, and the unit tests 18 s.

Supply runs after the changes for mismatch
------------------------------------------

``make supply`` ran again at tt, ss and ff on the circuits of the section "Spreads with mismatch at every corner" (the poly resistors at the run's temperature, the shaper's and the bias's resistors drawn wide, the larger S1, S2 and VRA-buffer stages, the clamps on the poly nodes), with the transistor-level sequencer, 3390 to 3680 s of CPU a corner. At ss every supply row is met: READY rises 117 us after the end of the 2 ms ramp and 193 us after the 100 mV step, a 10 fC pulse 210.01 us after each is settled, and READY is never high over a railed CSAOUT. The other two corners give no figure:

- At tt ngspice stopped at 1.906 ms (VDD 1.72 V) with "Timestep too small" and a step of 1.25e-18 s at the VRA buffer's output PMOS (XAO8) drain, just after FRST's first fall; OUT had been at 1.0 to 1.3 V from 1.2 ms on.
- At ff, at 0.464 ms into the ramp (VDD 0.44 V, the channel still held in reset), one step put S1OUT at -1.39 V, and VR1 (-0.75 V), the divider's top and taps (-0.46 to -0.61 V) and VGF (-0.19 V) below VSS, where they stayed. BIASOK fell at 1.66 ms and never rose again, and OUT stayed at VSS. A copy of the deck with more nodes written out, and a second copy with the bias cell from before the changes (neither kept), placed the step: with the old bias cell every node stayed within the rails through the ramp.

A node more than a junction's drop below VSS for a millisecond is not a state that the kit's junctions allow. Copies of the deck at ff run to 0.52 ms (none kept) repeat the step at 463.68 us with the bias cell as it is, and each of three unrelated changes to that cell keeps every node within the rails: the divider's old narrow resistors, the VRA buffer's old sizes, or the new off clamps left out. A latch of the circuit would not hang on any one of these, so the ff run points to a step that the solver accepts onto a false solution, held by the poly resistors' behavioural bodies, rather than to a fault of the circuit; that is not yet shown, and what stops the tt run is not settled. The runs before these changes met every supply row at every corner (README, the paragraph on the supply bench). Both stand open in ``signoff/pending`` (supply_runs).
