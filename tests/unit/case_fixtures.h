#pragma once

// tests/cases/line2k.toml cut to its first driver and without comments
inline const char* one_driver_case = R"(name = "line2k"
input_slews_ns = [0.1, 1.0]

[line]
resistance_ohm = 2000
capacitance_pf = 3.0
segments = 20
taps = ["1/4", "1/2", "3/4", "1"]

[receivers]
load_pf = 0.01

[[driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"
)";
