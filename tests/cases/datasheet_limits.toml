# Rows for tests/test_datasheet.py, standing in for a locked table: two corners and six rows.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "acquisition"
figure = "acquire.acq_ns"
max = 5.0
unit = "ns"
cell = "sample_hold_boot"

[[spec]]
name = "pedestal"
figure = "sweep.pedestal_mV"
min = -4.0
max = 4.0
unit = "mV"
cell = "sample_hold_boot"

[[spec]]
name = "area"
figure = "sample_hold_boot.area_um2"
max = 400.0
unit = "um^2"

[[spec]]
name = "droop"
figure = "droop.droop_mV"
min = -1.0
max = 1.0
unit = "mV"
cell = "sample_hold_boot"
stretch = true
corners = ["ff_hot"]

[[spec]]
name = "pedestal_mc_0p20"
figure = "sweep.pedestal_0p20_mV"
min = -4.0
max = 4.0
unit = "mV"
cell = "sample_hold_boot"
samples = 40
statistic = "3sigma"

[[spec]]
name = "pedestal_mc_1p00"
figure = "sweep.pedestal_1p00_mV"
min = -4.0
max = 4.0
unit = "mV"
cell = "sample_hold_boot"
samples = 40
statistic = "3sigma"
