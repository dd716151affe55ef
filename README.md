# citrel

citrel is a hard analog macro on SKY130 for a personal radiation dosimeter. It is a charge-sensitive channel for a 1 pF silicon PIN diode that turns 0.5 to 15 fC into a unipolar shaped pulse at 60 mV/fC, peaking about 1 us after the charge, for the chip's SAR ADC. It has a power-down state, a sequenced wake-up and a 4-bit production gain trim.

The channel resets itself continuously and adapts to the detector leakage. A saturated NMOS across the 100 fF feedback capacitor carries the leakage (0.1 to 1 nA), and a branch of 20 copies of that transistor and capacitor, driven with it from a source follower on the charge amplifier's output, cancels the transistor's nonlinear pole and hands the shaper 20 times the charge and the leakage.

After EN the sequencer holds the fast reset (FRST) for 96 clock cycles while the bias and VGF settle, then raises SETTLE for 20 cycles, during which about 4.5 nA is switched into IN so that the feedback transistor reaches its working point, and raises READY at cycle 190. From then on the counter holds and its clock is gated off.

```
            Mf (split-length NMOS)            R1 || C1 (trim segments)
           +--|>|--+                         +---/\/\---+
           +--||---+  Cf 100 fF              +----||----+
           |       |                         |          |
 IN  ------+-[CSA]-+-- CSAOUT --[20 x (Mf, Cf)]-- SUM --[S1]-- S1OUT --Rp--+--[S2, g = 7.4]-- OUT (2 pF)
 1 pF, IL    M1 PMOS                                  + VR1               Cp         + VRA (buffered)
                               FRST shorts IN-CSAOUT and SUM-S1OUT
 EN, CLK --[sequencer]-- FRST, SETTLE, READY  [bias: currents, VCSA, VR1, VRA, VGF, BIASOK, power-down]
```

## Results

All figures are from the channel with the drawn core extracted (capacitance only; the other blocks as schematics, with estimated loads for the routes between them), in the whole `signoff run signoff/citrel.toml` of 25 December 2026 on the commit that changes the trim bits at the train's own times, run alone on the machine: 1502 s (25 minutes), with its rows in 1401 s and its three faults in 100 s. The commits after it add the INL command's printed split by stage and change documents and tests, not the circuits or benches; the INL's 8 samples at ss, run again after, gave the same figures. The datasheet (`doc/datasheet.md`) is generated from the same run. Every poly resistor has the kit's temperature coefficients at the run's temperature, the whole-circuit pulse and wake-up benches run the sequencer as its synthesised gates in XSPICE (the power, power-down and supply benches as transistors), and the INL, trim and trim-sweep figures come from charge trains from one wake-up (`doc/design_notes.rst`, "Poly resistors at temperature", "Gate-level sequencer in the pulse and wake-up benches" and "Charge trains in the analog benches"). Mismatch runs take 8 samples with fixed seeds at tt, ss and ff. ngspice's .noise estimates the noise, with a 4kT/R companion across every poly resistor. Corners: tt is 1.8 V and 27 C, ss is 1.7 V and 0 C with resistors and capacitors high, ff is 1.9 V and 70 C with them low.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Charge gain at 10 fC, code 7, 0.1 nA | 57 to 63 mV/fC at tt, 52.2 to 70.6 at every corner | 59.33 | 53.19 | 67.07 | met |
| Peaking time | 0.9 to 1.1 us at tt | 0.956 | 1.345 | 0.644 | met at tt |
| ENC at 1 nA | at most 350 e, 200 e stretch | 236 | 244 | 242 | met, stretch missed |
| INL over 0.5 to 15 fC at the trimmed code, 0.1 / 1 nA, from a train of the nine charges 20 us apart, each on the tail of the charge before; isolated charges give a larger INL | at most 1 % of full scale | 0.03 / 0.01 | 0.10 / 0.40 | 0.04 / 0.05 | met |
| INL at the trimmed code, 1 nA, 8 mismatch samples, from the same train; with isolated charges some samples at ss and 1 nA exceed 1 % | at most 1 % (project row) | | 0.07 to 0.81 | | met in these 8 samples of the train |
| Gain change from 0.1 to 1 nA; in 8 mismatch samples | at most 3 % | 0.27; 0.25 to 0.32 | 0.34; 0.25 to 0.46 | 0.31; 0.29 to 0.33 | met |
| Gain after trim, 0 and 70 C, 1.7 and 1.9 V | 58.2 to 61.8 mV/fC | 59.23 to 59.79 | 59.24 to 59.59 | 60.31 to 60.80 | met |
| Gain after trim, the same four ends, 32 mismatch runs | 58.2 to 61.8 mV/fC | 59.15 to 60.79 | 59.16 to 60.67 | 59.15 to 60.92 | met |
| Gain before trim, code 7, the same four ends; in 32 mismatch runs | reported | 59.23 to 59.79; 58.99 to 60.22 | 52.69 to 53.32; 52.42 to 53.71 | 67.24 to 67.89; 66.88 to 68.35 | reported |
| Gain before trim, sigma over mean of 8 samples at each end | at most 1.0 % (project row) | 0.33 to 0.42 | 0.40 to 0.45 | 0.32 to 0.44 | met |
| OUT's baseline at 0.1 nA, nominal; sigma of 8 samples | sigma at most 13.33 mV, so that three sigma is at most 40 mV (project row) | 329.3; 11.20 | 317.3; 11.39 | 342.9; 11.16 | met |
| Code that the trim picks, nominal; in the samples | reported | 7; 6 or 7 | 2; 1 or 2 | 12; 12 or 13 | reported |
| Trim span, largest and smallest step | at least 35.3 %, at most 3 %, at least 1 % | 40.67, 2.38, 2.01 | 39.80, 2.78, 1.99 | 39.73, 2.42, 1.85 | met |
| Wake-up from EN at 0.1 nA | at most 250 us | 208 | 239.25 | 208 | met |
| Active power | at most 360 uW at tt | 281.5 | | | met |
| Power-down current, clock stopped | at most 500 nA, 100 nA stretch | 5.8 | 4.9 | 44.4 | met |
| Phase margin, CSA at 1 and 0.1 nA / S1 / S2 / cascode booster | at least 60 deg | 64, 66 / 67 / 98 / 87 | 63, 65 / 70 / 101 / 88 | 64, 66 / 64 / 94 / 87 | met |
| Phase margin, VGF replica loop / VRA buffer | at least 60 deg | 39 / 74 | 51 / 76 | 36 / 71 | VGF loop missed |
| .ac operating point against the channel woken from power-down | at most 5 mV | 1.18 | 0.63 | 1.50 | met |
| Bias start-up | at most 25 us | 1.63 | 2.22 | 1.21 | met |
| Feedback unit against a branch copy | at most 1.5 % | 0.25 | 0.13 | 0.76 | met |
| Copy error with mismatch, sigma of 8 samples | at most 1.8 % | 0.99 | | | met |
| Charge into SUM against 20 times the input, 0.5 to 10 us | at most 0.5 % | 2.06 | 2.36 | 1.36 | missed |
| Model peak at 10 fC against the transistors; model's gain at tt | at most 3 % (stretch); 57 to 63 mV/fC | 1.33; 60.16 | 0.83 | 0.98 | met (model fitted from block runs) |
| Sequencer bench failures, unknown outputs | 0 | 0, 0 | | | met |
| Sequencer slack, slow and fast, 5 % derate; violations | at least 0 ns; 0 | setup 497.1 / 498.9, hold 0.95 / 0.18; 0 | | | met |

The untrimmed gain's spread from mismatch, 3.9 % of its mean before, is 0.32 to 0.45 % now that every resistor that sets a gain or a ratio is drawn wide from one unit, and OUT's baseline sigma, 43 mV before, is 11.2 to 11.4 mV with S1's, S2's and the VRA buffer's input stages sized for about 1 mV of offset (`doc/design_notes.rst`, "Untrimmed gain's spread", "OUT's baseline spread" and "Spreads with mismatch at every corner"). The INL's spread over the samples comes from the branch's residual while Mf returns the largest charges, and grows with the copies' mismatch ("INL in the mismatch samples"). Both INL rows read the inl command's train, in which each charge lands on the return tail of the one before and moves Mf's working point; isolated charges, each from a settled channel as at a dosimeter's count rates, give a larger INL, and with them some mismatch samples at ss and 1 nA exceed 1 % of full scale, so the 8 samples of the train are no bound for every part.

The whole-circuit supply bench (`make supply`, outside CI, from `supply/citrel.toml`) ran again on these circuits on 25 December 2026. At ss it meets its rows (READY 117 us after the end of the 2 ms ramp and 193 us after the 100 mV step, a settled pulse 210.01 us after each, READY high for 0 us over a railed CSAOUT), but at tt ngspice stopped at 1.906 ms with "Timestep too small" at the VRA buffer's output just after FRST's fall, and at ff the solver put S1OUT at -1.39 V and VR1 and the divider's nodes 0.5 to 0.75 V below VSS at 0.46 ms into the ramp, where they stayed, so BIASOK fell at 1.66 ms and never rose: neither gives a figure, and both stand open in `signoff/pending` (supply_runs; `doc/design_notes.rst`, "Supply runs after the changes for mismatch"). Before those changes it ran at each corner: READY came 101, 122 and 133 us after the end of the 2 ms ramp at tt, ss and ff, and 192, 193 and 96 us after the 100 mV step, with a settled 10 fC pulse 210 us after each (supply_ramp and supply_step 210.01 us against 250), and READY was high for 0 us while CSAOUT was above 0.86 VDD (a 50 mV step at ff, outside the bench, leaves 66 ns; design review C2). Its first runs had found the charge amplifier oscillating in the restarts' reset and READY high for up to 0.11 us over a railed CSAOUT; the cascode booster's 2 pF and the fast sense on FOLD fixed both (`doc/design_notes.rst`, "Cascode booster's loop", "READY against a railed CSAOUT" and "Supply runs with the fixes"). At ff, at the stepped 2.0 V, the sequencer counted the restart at twice the clock's rate, which is open (design review S2). The channel draws about 156 uA at tt. The misses and the open items are listed with their reasons in `signoff/pending`, and the design failures met so far in `doc/design_notes.rst`.

## Core layout

![citrel_core layout](doc/citrel_core.png)

The core (M1, the output follower and its sink, the pole capacitor, and the 21 feedback units with their capacitors) is drawn by `scripts/draw_core.py` in a 135 x 131 um cell. The units sit on a 7 x 7 grid, each unit's transistors under its own capacitor, with the unit at IN in the centre, its 20 copies around it so that their centroid is the IN unit, and dummies in the other places. The capacitors' bottom plates form one met3 plane on FB, IN leaves on met5 up the centre column to M1 above the array, and CSAOUT stays on the east side with the follower, so that IN and CSAOUT never cross. The picture is drawn from the GDS by `scripts/plot_core.py`.

`make core` runs `signoff/citrel_core.toml` on it: DRC (the kit's KLayout deck and Magic's full rules) and LVS are clean, extraction gives 1448 fF of wiring capacitance, and the feedback unit's copy error on the extracted core is 0.25, 0.13 and 0.76 % at tt, ss and ff against 1.5 %. Each unit's lower half is four w=2 l=8 segments in series, which sets the 16.12 um pitch, and IN's line runs a short met2 tail under the FB plane in its own unit so that IN sees a twentieth of the FB coupling of the copies' SUM lines. A planted layout slip (a row of copies left out of the array) fails LVS. `make build` writes the extracted core without its tied-off dummies (`scripts/drop_dummies.py`), and every channel bench of `signoff/citrel.toml` simulates that netlist. On it the pole capacitor XCX had to grow from 8.5 to 11 um, since the schematic's charge amplifier had leaned on an estimated 100 fF of wire on CSAOUT (58 deg at ss before, 66 to 69 deg after); `doc/design_notes.rst` gives the cause.

## Model

`citrel/model.py` is the channel's error-and-noise model: the charge amplifier's step, Mf as two subthreshold halves with the branch's copy error epsilon, S1's R1 || C1 scaled by the trim code, the Rp Cp and S2 sections with S2's gain and band limit, the output's ceiling, the baseline shift of 20 g R1 per ampere of leakage, and the series, parallel and 1/f noise integrated over the channel's own response. The model bench fits it at each corner from its own block runs on the extracted core and prints every parameter with the run it came from (`make model CORNER=tt`). In the sign-off run of the results above its peak at 10 fC is within 1.33, 0.83 and 0.98 % of the transistors' at tt, ss and ff (model_peak, at most 3 %; 0.06, 0.04 and 0.25 % before the poly resistors had their temperature coefficients and the shaper its wide units), its gain at tt is 60.16 mV/fC (the project's model_gain row, 57 to 63), and its ENC at 1 nA is 219.7, 228.8 and 225.8 e against 236.4, 243.8 and 241.8 e from the same noise runs. Mf's slope factor n is taken as CSAOUT's step over FB's (the follower's gain inverted), since the discharges alone leave n and the inner node undetermined as a pair. A planted slip in C1's size moves the model's gain at tt to 66.55 mV/fC and fails model_gain. `doc/design_notes.rst` gives the equations and the fits.

`make spectrum` runs the model over a pulse train. At 10 /s the Am-241 line's FWHM is 430 e at 0.1 nA and 525 e at 1 nA, against 2.355 times the model's ENC (428 and 527 e); at 10^5 /s it is 549 and 662 e, figures that rest on the model's extrapolation of Mf's return tail, from the model as fitted before the changes for mismatch and temperature; with the model fitted now `make spectrum` stops, since a pulse at 0.1 nA rings above a ten-thousandth of its peak past the pulse table's 500 us (`signoff/pending`, spectrum); `doc/design_notes.rst` gives the source and the pile-up.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, one supply for the analog part and the logic |
| IN | analog in | detector anode; sits at VDD minus M1's source-gate voltage (0.92 to 1.44 V over corners) |
| OUT | analog out | shaped pulse on a baseline near 0.3 V, into 2 pF; pulled to VSS in power-down |
| EN | digital in | high for active, low for power-down, asynchronous |
| CLK | digital in | 1 MHz; may stop in power-down |
| TRIM[3:0] | digital in | gain code, 0 highest gain, 15 lowest, 7 nominal |
| READY | digital out | high once the sequence has ended, 192 CLK cycles after EN and BIASOK; at ss OUT's baseline is still settling then, and is within 5 mV of its final value only by the wake-up row's 239.25 us |

## Setting up and running

signoff is a required tool: it is the project's sign-off, and only its verdict SIGNOFF PASS means signed off. The machine must also provide ngspice, Yosys, Icarus Verilog, Verilator, OpenROAD with its stock flow in `$FLOW_HOME`, and the SKY130 PDK in `$PDK_ROOT`.

Install the Python packages (numpy for the model, matplotlib for the documents' plots, pytest) and build the generated netlists:

```
python3 -m pip install -r requirements.txt && make build
```

Run the unit tests, every sign-off configuration, and print the open items:

```
make check
```

`bash .ci/run` does both. The other targets are:

| Target | What it does |
|---|---|
| `make sim CORNER=ss` | runs every bench at one corner through `signoff sim` |
| `make trim CORNER=ff` | production trim at 27 C and 1.8 V, then the gain at each supply and temperature: prints the code and the gain before and after |
| `make model CORNER=tt` | runs the model's block simulations at one corner through `signoff sim`, fits the error-and-noise model, compares it with the transistors, and writes its parameters to build/model/CORNER/parameters.json |
| `make spectrum` | runs the model fitted at tt (first `make model CORNER=tt` when build/model/tt/parameters.json is missing) over 10^5 pulses of a Cs-137 source with an Am-241 test line at 10 /s and 10^5 /s and at 0.1 and 1 nA, and writes the pulse-height spectrum, its table and the line's FWHM to build/spectrum, outside CI |
| `make datasheet` | writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the last `signoff run` of the channel in build/signoff/citrel, the model's parameters in build/model/tt and the spectrum in build/spectrum |
| `make supply` | the whole circuit through a 2 ms supply ramp with EN high and a 100 mV step, at tt, ss and ff from `supply/citrel.toml`, outside CI (1.6 to 2.1 hours of CPU a corner); its runs in build/supply feed the datasheet's supply table |
| `make crossings` | the shortest bench of each block at the crossings of the supply, temperature and process ranges, from `crossings/citrel.toml`, outside CI |
| `make test` | the Python unit tests |
| `make layout` | draws the core into build/gds/citrel_core.gds |
| `make core` | draws the core, runs its DRC, LVS, extraction and unit bench through `signoff/citrel_core.toml`, and redraws `doc/citrel_core.png` |

A single bench at one corner, while you work on a block, is `signoff sim signoff/citrel.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: `citrel_core` (written by `scripts/make_core.py`), `citrel_csa`, `citrel_shaper`, `citrel_bias`, and the wiring cells `citrel_analog` and `citrel` |
| rtl/ | the wake-up sequencer, synthesised to sky130_fd_sc_hd by the Makefile and written out as SPICE by `scripts/seq_spice.py` and as XSPICE gates for the pulse and wake-up benches by `scripts/seq_xspice.py` |
| benches/ | plain ngspice decks, one a bench, the two fixtures they include, the bench clock (written by `scripts/clock_pwl.py`), the analog benches' charge train (written by `scripts/train_pwl.py`), the noise companions and the list of poly bodies with the kit's temperature coefficients (both written by `scripts/make_companions.py`), and the two scripts that set those coefficients on every body (`poly_temperature.ctl`, `poly_channel.ctl`) |
| scripts/ | the writers named above; `draw_core.py` draws the core's layout with `core_devices.py` (transistors, taps, the poly resistor) and `core_caps.py` (the MIM array and XCX), and `plot_core.py` draws its picture |
| citrel/ | the error-and-noise model, its bench and the pulse-height spectrum, the noise integration, the figures computed after each deck with the check of each run's initial solution, the trim search, the INL of a trimmed part, and the netlist reader that finds the poly resistors' nodes without a junction |
| signoff/ | the sign-off configurations of the channel (`citrel.toml`) and of the drawn core (`citrel_core.toml`), the locked limits and the pending list |
| crossings/ | the configuration that adds the crossing corners |
| flow/ | the sequencer's place-and-route configuration |
| tests/ | pytest tests, the sequencer's self-checking bench, planted faults and test inputs |
| doc/ | design notes and the design review table |
