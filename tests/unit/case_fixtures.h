#pragma once

#include "liberty/library.h"

// sg13g2_inv_4 under the made-up kit name nokit: input A of 10 fF and output Y with the one arc given
inline hop::Library one_arc_library(hop::TimingArc arc) {
  arc.related_pin = "A";
  hop::Pin a;
  a.name = "A";
  a.direction = "input";
  a.capacitance = 10e-15;
  hop::Pin y;
  y.name = "Y";
  y.direction = "output";
  y.timing.push_back(arc);
  hop::Cell cell;
  cell.name = "sg13g2_inv_4";
  cell.pins = {a, y};
  hop::Library library;
  library.name = "nokit";
  library.source = "nokit.lib";
  library.header.slew_derate = 1;
  library.cells.push_back(cell);
  return library;
}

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

// two nets with the same driver at 0.1 ns: near (500 Ohm, 0.5 pF in one segment, far end) and far
// (1 kOhm, 1 pF in two segments, the middle and the far end, a second slew of 1 ns, 20 fF loads)
inline const char* two_net_case = R"(name = "pair"

[[net]]
name = "near"
input_slews_ns = [0.1]

[net.line]
resistance_ohm = 500
capacitance_pf = 0.5
segments = 1
taps = ["1"]

[net.receivers]
load_pf = 0.01

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"

[[net]]
name = "far"
input_slews_ns = [0.1, 1.0]

[net.line]
resistance_ohm = 1000
capacitance_pf = 1.0
segments = 2
taps = ["1/2", "1"]

[net.receivers]
load_pf = 0.02

[[net.driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"
)";

// one driver on a 1 kOhm, 0.2 pF line of two segments with taps at the middle and the far end; every
// receiver drives a 300 Ohm, 0.06 pF wire of three segments with its 10 fF load at the far end
inline const char* wired_case = R"(name = "wired"
input_slews_ns = [0.1]

[line]
resistance_ohm = 1000
capacitance_pf = 0.2
segments = 2
taps = ["1/2", "1"]

[receivers]
load_pf = 0.01
wire_ohm = 300
wire_pf = 0.06
wire_segments = 3

[[driver]]
cell = "sg13g2_inv_4"
input = "A"
output = "Y"
)";
