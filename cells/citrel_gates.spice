* citrel channel with the gate-level sequencer

* The channel fixture instantiates citrel by name, so this cell keeps that name and
* the pulse and wake-up benches include this file in place of citrel.spice.
.subckt citrel VDD VSS IN OUT EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY
xanalog VDD VSS IN OUT EN FRST SETTLE BIASOK TRIM0 TRIM1 TRIM2 TRIM3 citrel_analog
xseq CLK EN BIASOK FRST SETTLE READY VDD VSS citrel_seq_gates
.ends citrel
