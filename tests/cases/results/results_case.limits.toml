# Limits of the results table's test case
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"
about = "Loaded DC gain. Judged at 100 Hz"

[[spec]]
name = "sndr"
figure = "model.peak_sndr_db"
min = 42
unit = "dB"
about = "Model peak SNDR, 0.5 V swing"

[[spec]]
name = "leak"
figure = "amp.leak_ua"
max = 2.0
unit = "uA"
stretch = true
corners = ["fast_hot"]
about = "Leakage in power-down"
