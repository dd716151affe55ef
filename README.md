# citrel

citrel is a hard analog macro on SKY130 for a personal radiation dosimeter. It is a charge-sensitive channel for a 1 pF silicon PIN diode that turns 0.5 to 15 fC into a unipolar shaped pulse at 60 mV/fC, peaking about 1 us after the charge, for the chip's SAR ADC. It has a power-down state, a sequenced wake-up and a 4-bit production gain trim.

The channel resets itself continuously and adapts to the detector leakage. A saturated NMOS across the 100 fF feedback capacitor carries the leakage (0.1 to 1 nA), and a branch of 20 copies of that transistor and capacitor, driven from the charge amplifier's output, cancels the transistor's nonlinear pole and hands the shaper 20 times the charge and the leakage.

```
            Mf (split-length NMOS)            R1 || C1 (trim segments)
           +--|>|--+                         +---/\/\---+
           +--||---+  Cf 100 fF              +----||----+
           |       |                         |          |
 IN  ------+-[CSA]-+-- CSAOUT --[20 x (Mf, Cf)]-- SUM --[S1]-- S1OUT --Rp--+--[S2, g = 7.64]-- OUT (2 pF)
 1 pF, IL    M1 PMOS                                  + VR1               Cp         + VRA (buffered)
                               FRST shorts IN-CSAOUT and SUM-S1OUT
 EN, CLK --[sequencer]-- FRST, READY         [bias: currents, VCSA, VR1, VRA, VGF, BIASOK, power-down]
```

## Results

The figures below come from the schematic (no block is drawn yet), from the runs named in the last column. Every row of the specification, met or not, is held by `signoff run signoff/citrel.toml`; what is still open is listed in `signoff/pending`.

RESULTS_TABLE

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, one supply for the analog part and the logic |
| IN | analog in | detector anode; sits at VDD minus M1's source-gate voltage (0.92 to 1.44 V over corners) |
| OUT | analog out | shaped pulse on a baseline near 0.3 V, into 2 pF; pulled to VSS in power-down |
| EN | digital in | high for active, low for power-down, asynchronous |
| CLK | digital in | 1 MHz; may stop in power-down |
| TRIM[3:0] | digital in | gain code, 0 highest gain, 15 lowest, 7 nominal |
| READY | digital out | high once the channel has been reset and has settled, 128 CLK cycles after EN and BIASOK |

## Setting up and running

signoff is a required tool: it is the project's sign-off, and only its verdict SIGNOFF PASS means signed off. The machine must also provide ngspice, Yosys, Icarus Verilog, Verilator, OpenROAD with its stock flow in `$FLOW_HOME`, and the SKY130 PDK in `$PDK_ROOT`.

Install the Python test runner and build the generated netlists:

```
python3 -m pip install pytest && make build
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
| `make test` | the Python unit tests |

A single bench at one corner, while you work on a block, is `signoff sim signoff/citrel.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: `citrel_core` (written by `scripts/make_core.py`), `citrel_csa`, `citrel_shaper`, `citrel_bias`, and the wiring cells `citrel_analog` and `citrel` |
| rtl/ | the wake-up sequencer, synthesised to sky130_fd_sc_hd by the Makefile and written out as SPICE by `scripts/seq_spice.py` |
| benches/ | plain ngspice decks, one a bench, and the two fixtures they include |
| citrel/ | the noise integration, the figures computed after each deck, and the trim search |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| flow/ | the sequencer's place-and-route configuration |
| tests/ | pytest tests, the sequencer's self-checking bench, planted faults and test inputs |
| doc/ | design notes and the design review table |
