# rows with and without conditions, for tests/test_record.tcl
include = "tests/cases/record/limits.toml"

[[spec]]
name = "settle_ss_3v6"
figure = "startup.settle_us"
max = 20
corners = ["ss_2v7_m40c"]
at = {vdd = 3.6, tramp = ["1u", "100u"], range_hi = [0, 1]}

[[spec]]
name = "settle_ff_2v7"
figure = "startup.settle_us"
max = 20
corners = ["ff_3v6_125c"]
at = {vdd = 2.7, tramp = ["1u", "100u"]}

[[spec]]
name = "settle_ss_mismatch"
figure = "startup.settle_us"
max = 20
corners = ["ss_2v7_m40c"]
samples = 20
at = {tramp = ["1u", "100u"], range_hi = [0], vdd = [2.7, 3.6]}
