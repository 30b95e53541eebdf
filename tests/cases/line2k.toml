# the study's five-node line: 2 kOhm, 3 pF in 20 pi segments, receivers at 1/4, 1/2, 3/4 and the far end
name = "line2k"
input_slews_ns = [0.1, 1.0]

[line]
resistance_ohm = 2000
capacitance_pf = 3.0
segments = 20
taps = ["1/4", "1/2", "3/4", "1"]

# each receiver is the driver's cell; its output drives a capacitor-only net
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
