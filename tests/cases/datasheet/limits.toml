[[spec]]
name = "main_low"
figure = "main.ilow_ua"
min = 1.6
max = 2.4
unit = "uA"
about = "low-range output current, \"untrimmed\""

[[spec]]
name = "drift_low"
figure = "drift.drift_low_pct"
max = 3.0
unit = "%"

[[spec]]
name = "drift_low_stretch"
figure = "drift.drift_low_pct"
max = 1.5
unit = "%"
stretch = true

[[spec]]
name = "model_low"
figure = "model.err_low_pct"
max = 1.0
unit = "%"

[[spec]]
name = "match_out0"
figure = "mismatch.dev0_pct"
min = -6.0
max = 6.0
unit = "%"
samples = 50
statistic = "3sigma"
