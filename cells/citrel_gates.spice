* citrel channel with the gate-level sequencer

.subckt citrel_gates VDD VSS IN OUT EN CLK TRIM0 TRIM1 TRIM2 TRIM3 READY
xanalog VDD VSS IN OUT EN FRST SETTLE BIASOK TRIM0 TRIM1 TRIM2 TRIM3 citrel_analog
xseq CLK EN BIASOK FRST SETTLE READY VDD VSS citrel_seq_gates
.ends citrel_gates
