# the study's second line: 0.1 kOhm, 10 pF in 20 pi segments, heavily loaded and nearly capacitive
name = "line100"
input_slews_ns = [0.1, 1.0]

[line]
resistance_ohm = 100
capacitance_pf = 10.0
segments = 20
taps = ["1/4", "1/2", "3/4", "1"]

[receivers]
load_pf = 0.01

[[driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"
