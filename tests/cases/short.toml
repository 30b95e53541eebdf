# line2k at a tenth of its length: 200 Ohm, 0.3 pF in 20 pi segments, one receiver at the far end
name = "short"
input_slews_ns = [0.1, 1.0]

[line]
resistance_ohm = 200
capacitance_pf = 0.3
segments = 20
taps = ["1"]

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
