# Wiring fit of two nets for tests/test_wiring.py, written by hand

command = "written by hand"
seed = 0
sizings = 1
commit = "none"
generator_sha256 = "none"
generator_files = []

[net.xp]
features = ["array_span", "input_row"]
intercept_ff = 5.0
slopes_ff = [1.5, 0.4]
slope_units = ["fF/um", "fF/um"]
feature_least = [6.0, 6.0]
feature_greatest = [16.0, 18.0]
rms_ff = 0.5
largest_error = 0.08
worst = "a"
leave_one_out_error = 0.12

[net.s1]
features = ["switch_fingers", "s1_gates"]
intercept_ff = 3.0
slopes_ff = [0.25, 0.05]
slope_units = ["fF/finger", "fF/um"]
feature_least = [18.0, 15.0]
feature_greatest = [31.0, 30.0]
rms_ff = 0.2
largest_error = 0.04
worst = "a"
leave_one_out_error = 0.05
held_at_zero = []
free_slopes_ff = []

[[sizing]]
name = "a"
status = "good"
[sizing.sizes]
"capacitor.unit_w" = 3.0
[sizing.wiring_ff]
xp = 20.0
s1 = 8.0
