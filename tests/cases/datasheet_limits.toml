# Two corners and three samples, for tests of the report and the datasheet

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[spec]]
name = "threshold_error_upper"
figure = "threshold.upper_error_mv"
min = -30
max = 30
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_hot"]
unit = "mV"

[[spec]]
name = "threshold_error_lower"
figure = "threshold.lower_error_mv"
min = -30
max = 30
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_hot"]
unit = "mV"

[[spec]]
name = "decision_time"
figure = "decision.decision_time_ns"
max = 2.0
unit = "ns"

[[spec]]
name = "kickback"
figure = "kickback.kickback_mv"
max = 10
unit = "mV"

[[spec]]
name = "area"
figure = "comparator.area_um2"
max = 2500
unit = "um2"

[[spec]]
name = "supply_current_stretch"
figure = "power.supply_current_ua"
max = 20
stretch = true
unit = "uA"
