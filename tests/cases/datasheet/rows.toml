# rows of the datasheet reader's test run

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.7
temp = 0

[[corner]]
name = "ff"
process = "ff"
vdd = 1.9
temp = 70

[[spec]]
name = "gain_corners"
about = "Charge gain at 10 fC"
figure = "pulse.gain_mv_fc"
unit = "mV/fC"
min = 52.2
max = 70.6

[[spec]]
name = "enc_stretch"
about = "Equivalent noise charge at 1 nA, stretch goal"
figure = "enc.enc_e"
unit = "e"
max = 200.0
stretch = true

[[spec]]
name = "branch_charge"
about = "Charge into SUM against 20 times the input"
figure = "branch.branch_error_pct"
unit = "%"
max = 0.5

[[spec]]
name = "bias_startup"
about = "Bias start-up after enable"
figure = "startup.start_us"
unit = "us"
max = 25.0

[[spec]]
name = "leakage_gain_mismatch"
about = "Change of gain from 0.1 to 1 nA, with mismatch"
figure = "leakage.gain_change_pct"
unit = "%"
max = 3.0
samples = 2

[[spec]]
name = "model_gain"
about = "Gain at 10 fC from the model"
figure = "model.gain_mv_fc"
unit = "mV/fC"
min = 57.0
max = 63.0
corners = ["tt"]
