# light nets, the W1 net of the design review (10 kOhm, 0.1 pF, tap at 1/20) and one without resistance among them
name = "light"

[[net]]
name = "w1"
input_slews_ns = [0.01, 0.03, 1.0, 4.0]

[net.line]
resistance_ohm = 10000
capacitance_pf = 0.1
segments = 40
taps = ["1/20", "1"]

[net.receivers]
load_pf = 0.01

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[net.driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"

[[net]]
name = "r2k"
input_slews_ns = [0.01, 0.03, 1.0, 4.0]

[net.line]
resistance_ohm = 2000
capacitance_pf = 0.05
segments = 20
taps = ["1/20", "1"]

[net.receivers]
load_pf = 0.01

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[net.driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"

# 0.4 ns is where a reference step of 20 ps made sg13g2_buf_8's sink slews look 8% to 11% narrow
# (design review, finding Z1)
[[net]]
name = "r1"
input_slews_ns = [0.01, 0.03, 0.4, 1.0, 4.0]

[net.line]
resistance_ohm = 1
capacitance_pf = 0.01
segments = 4
taps = ["1"]

[net.receivers]
load_pf = 0.01

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[net.driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"

[[net]]
name = "r50"
input_slews_ns = [0.01, 0.03, 1.0, 4.0]

[net.line]
resistance_ohm = 50
capacitance_pf = 0.02
segments = 4
taps = ["1"]

[net.receivers]
load_pf = 0.01

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[net.driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"

# 0.05 pF without resistance, lumped at every slew and simulated as one node
[[net]]
name = "r0"
input_slews_ns = [0.01, 0.03, 1.0, 4.0]

[net.line]
resistance_ohm = 0
capacitance_pf = 0.05
segments = 1
taps = ["1"]

[net.receivers]
load_pf = 0.01

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[net.driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"

# 1 fF without resistance at the slowest inputs of the index: sg13g2_inv_4 rising at 12 ns came 5.4%
# early while each receiver's pin held constant capacitances (design review, finding Y5)
[[net]]
name = "tiny"
input_slews_ns = [0.01, 8.0, 12.0]

[net.line]
resistance_ohm = 0
capacitance_pf = 0.001
segments = 1
taps = ["1"]

[net.receivers]
load_pf = 0.01

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[net.driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"

# 1.45 kOhm and 0.2 pF, above the others: sg13g2_buf_8's sink slew missed 5% on such a net at a 0.7 ns
# input when every receiver was a fixed capacitance
[[net]]
name = "r1k45"
input_slews_ns = [0.03, 0.7, 4.0]

[net.line]
resistance_ohm = 1450
capacitance_pf = 0.2
segments = 20
taps = ["1/20", "1/4", "1"]

[net.receivers]
load_pf = 0.01

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[net.driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"

# w1 and r1 with receivers whose output drives a resistive wire (10 kOhm, 0.1 pF in 20 segments, the
# 0.01 pF load at its far end), which loads the receiver's input pin unlike the same capacitance lumped
[[net]]
name = "w1wire"
input_slews_ns = [0.01, 0.03, 1.0, 4.0]

[net.line]
resistance_ohm = 10000
capacitance_pf = 0.1
segments = 40
taps = ["1/20", "1"]

[net.receivers]
load_pf = 0.01
wire_ohm = 10000
wire_pf = 0.1
wire_segments = 20

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[net.driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"

[[net]]
name = "r1wire"
input_slews_ns = [0.01, 1.0, 4.0]

[net.line]
resistance_ohm = 1
capacitance_pf = 0.01
segments = 4
taps = ["1"]

[net.receivers]
load_pf = 0.01
wire_ohm = 10000
wire_pf = 0.1
wire_segments = 20

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[net.driver]]
cell = "sg13g2_buf_8"
input = "A"
output = "X"
