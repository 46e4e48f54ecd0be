# included rows, for tests/test_record.tcl
[[spec]]
name = "settle"
figure = "startup.settle_us"
max = 20
at = {tramp = ["1u", "100u"], range_hi = [0, 1]}

[[spec]]
name = "mismatch_mean"
figure = "mismatch.mean_ua"
min = 1.6
