# Rows for tests/test_rowtable.py: an upper bound, a window, a stretch row, and a row no run prints.
[[spec]]
name = "acq"
figure = "acquire.acq_ns"
max = 5.0
unit = "ns"

[[spec]]
name = "ped"
figure = "sweep.pedestal_mV"
min = -4.0
max = 4.0
unit = "mV"

[[spec]]
name = "drift"
figure = "droop.droop_mV"
min = -1.0
max = 1.0
unit = "mV"
stretch = true

[[spec]]
name = "noise"
figure = "noise.sampled_noise_uV"
max = 200.0
unit = "uV"
