#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "dcalc/design.h"
#include "liberty/reader.h"
#include "util/error.h"

namespace hop {
namespace {

// every table and the receiver's pin capacitance differ between the edges; the driver's delay tables
// differ at every corner and its transitions are flat in load
const char* edges_library = R"(library (edges) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (driver_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.22");
    index_2 ("0.005, 0.1");
  }
  lu_table_template (receiver_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (current_2x2) {
    variable_1 : input_voltage;
    variable_2 : output_voltage;
    index_1 ("0, 1.2");
    index_2 ("0, 1.2");
  }
  cell (drv) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (driver_2x2) { values ("0.030, 0.110", "0.050, 0.150"); }
        cell_fall (driver_2x2) { values ("0.020, 0.090", "0.045, 0.125"); }
        rise_transition (driver_2x2) { values ("0.050, 0.050", "0.090, 0.090"); }
        fall_transition (driver_2x2) { values ("0.040, 0.040", "0.080, 0.080"); }
        ccsn_first_stage () {
          is_needed : true;
          is_inverting : true;
          stage_type : both;
          miller_cap_rise : 0;
          miller_cap_fall : 0;
          dc_current (current_2x2) { values ("1.2, 0.0", "0.0, -1.2"); }
        }
      }
    }
  }
  cell (rcv) {
    pin (A) {
      direction : input;
      capacitance : 0.010;
      rise_capacitance : 0.004;
      fall_capacitance : 0.016;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (receiver_2x2) { values ("0.040, 0.060", "0.040, 0.060"); }
        cell_fall (receiver_2x2) { values ("0.030, 0.040", "0.030, 0.040"); }
        rise_transition (receiver_2x2) { values ("0.050, 0.090", "0.050, 0.090"); }
        fall_transition (receiver_2x2) { values ("0.030, 0.050", "0.030, 0.050"); }
        ccsn_first_stage () {
          is_needed : true;
          is_inverting : true;
          stage_type : both;
          miller_cap_rise : 0;
          miller_cap_fall : 0;
          dc_current (current_2x2) { values ("1.2, 0.0", "0.0, -1.2"); }
        }
      }
    }
  }
}
)";

const char* edges_verilog = R"(module top (in, o);
  input in;
  output o;
  wire w;
  drv u1 (.A(in), .Y(w));
  rcv u2 (.A(w), .Y(o));
endmodule
)";

// w is one resistor between two capacitors, so its pi model is the net itself; o has no resistance
const char* edges_spef = R"(*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE ""
*VENDOR "hopdelay"
*PROGRAM "hopdelay"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
in I
o O

*D_NET w 30
*CONN
*I u1:Y O *D drv
*I u2:A I
*CAP
1 u1:Y 10
2 u2:A 20
*RES
1 u1:Y u2:A 2
*END

*D_NET o 8
*CONN
*I u2:Y O *D rcv
*P o O
*CAP
1 u2:Y 3
2 o 5
*END
)";

const char* edges_sdc = R"(set_input_transition -rise 0.07 [get_ports in]
set_input_transition -fall 0.17 [get_ports in]
set_load 0.007 [get_ports o]
)";

DelayResult run_edges(const std::string& sdc = edges_sdc) {
  return calculate_delays({parse_liberty(edges_library, "edges.lib")}, parse_verilog(edges_verilog, "edges.v"),
                          parse_sdc(sdc, "edges.sdc"), parse_spef(edges_spef, "edges.spef"), StageOptions());
}

const SinkRow& row_of(const DelayResult& result, const std::string& instance, bool rising) {
  for (const auto& row : result.rows) {
    if (row.instance == instance && row.rising == rising) return row;
  }
  throw Error("no row for " + instance);
}

// the driver's transition tables are flat in load, so Ceff is the pi formula at one window
// Ceff = C1 + C2 [1 - (tau / window)(1 - exp(-window / tau))], tau = R C2, window = 5/6 of the transition
double hand_ceff(double receiver_pin, double transition) {
  const double c1 = 10e-15;
  const double c2 = 20e-15 + receiver_pin;
  const double tau = 2e3 * c2;
  const double window = transition * 5 / 6;
  return c1 + c2 * (1 - tau / window * (1 - std::exp(-window / tau)));
}

// the output rises on the input's 0.17 ns fall (three quarters up the slew index) and falls on its
// 0.07 ns rise (one quarter), so the rising transition is 80 ps and the falling one 50 ps
constexpr double kRiseTransition = 80e-12;
constexpr double kFallTransition = 50e-12;

TEST(DesignEdges, CeffTakesTheReceiverCapacitanceOfItsEdge) {
  DelayResult result = run_edges();
  double rise = hand_ceff(4e-15, kRiseTransition);
  double fall = hand_ceff(16e-15, kFallTransition);

  // about 21.03 fF and 18.67 fF; with the pin capacitances swapped they would be 22.52 fF and 17.96 fF
  EXPECT_NEAR(rise, 21.03e-15, 0.01e-15);
  EXPECT_NEAR(fall, 18.67e-15, 0.01e-15);
  EXPECT_NEAR(row_of(result, "u1", true).ceff, rise, 1e-20);
  EXPECT_NEAR(row_of(result, "u1", false).ceff, fall, 1e-20);
  EXPECT_EQ(result.report.extrapolated_lookups, 0);
}

TEST(DesignEdges, DriverDelayComesFromItsOwnEdgesTable) {
  DelayResult result = run_edges();
  const SinkRow& rise = row_of(result, "u1", true);
  const SinkRow& fall = row_of(result, "u1", false);

  // bilinear at the hand Ceff, off the grid on both axes
  double rise_load = (hand_ceff(4e-15, kRiseTransition) - 5e-15) / 95e-15;
  double fall_load = (hand_ceff(16e-15, kFallTransition) - 5e-15) / 95e-15;
  double rise_delay = 0.25 * (30e-12 + 80e-12 * rise_load) + 0.75 * (50e-12 + 100e-12 * rise_load);
  double fall_delay = 0.75 * (20e-12 + 70e-12 * fall_load) + 0.25 * (45e-12 + 80e-12 * fall_load);
  EXPECT_NEAR(rise.iopath, rise_delay, 1e-17);
  EXPECT_NEAR(fall.iopath, fall_delay, 1e-17);
  EXPECT_NEAR(rise.t50, rise_delay, 1e-17);
  EXPECT_NEAR(fall.t50, fall_delay, 1e-17);

  ASSERT_EQ(result.sdf.cells.size(), 2u);
  const SdfCell& driver = result.sdf.cells[0].instance == "u1" ? result.sdf.cells[0] : result.sdf.cells[1];
  ASSERT_EQ(driver.iopaths.size(), 1u);
  EXPECT_NEAR(*driver.iopaths[0].rise, rise_delay, 1e-17);
  EXPECT_NEAR(*driver.iopaths[0].fall, fall_delay, 1e-17);
}

// the output of 1 kOhm towards 1.2 V - V_in into 15 fF, driven by a ramp of the input slew, solved in closed
// form: v = a (s - tau (1 - exp(-s / tau))) along the ramp, then an exponential to the rail
struct RampResponse {
  double crossing = 0;
  double slew = 0;
};

RampResponse hand_ramp_response(double input_slew) {
  const double tau = 1e3 * 15e-15, supply = 1.2;
  const double full = input_slew / 0.6;
  const double slope = supply / full;
  const double at_end = slope * (full - tau * (1 - std::exp(-full / tau)));
  auto v = [&](double s) {
    if (s <= full) return slope * (s - tau * (1 - std::exp(-s / tau)));
    return supply - (supply - at_end) * std::exp(-(s - full) / tau);
  };
  auto when = [&](double level) {
    double early = 0, late = full + 50 * tau;
    for (int pass = 0; pass < 200; ++pass) {
      double middle = 0.5 * (early + late);
      (v(middle) < level ? early : late) = middle;
    }
    return 0.5 * (early + late);
  };
  // the ramp starts half its length before the input's threshold, the time origin
  return {when(0.6) - 0.5 * full, when(0.8 * supply) - when(0.2 * supply)};
}

TEST(DesignEdges, LumpedNetIsSimulatedAfterItsOwnEdgesTables) {
  DelayResult result = run_edges();

  // 3 fF + 5 fF + the 7 fF port load, a quarter up the receiver's load index for IOPATH, and the sink
  // against the closed form at the input slew that net w delivered
  for (bool rising : {true, false}) {
    const SinkRow& row = row_of(result, "u2", rising);
    EXPECT_EQ(row.sink, "o");
    EXPECT_NEAR(row.ceff, 15e-15, 1e-27);
    EXPECT_NEAR(row.iopath, rising ? 45e-12 : 32.5e-12, 1e-18) << rising;
    RampResponse hand = hand_ramp_response(row.input_slew);
    EXPECT_NEAR(row.sink_delay, hand.crossing, 0.1e-12) << rising;
    EXPECT_NEAR(row.sink_slew, hand.slew, 0.1e-12) << rising;
    EXPECT_NEAR(row.interconnect, row.sink_delay - row.iopath, 1e-18) << rising;
  }
  EXPECT_TRUE(result.report.tabled_nets.empty());
}

TEST(DesignEdges, LumpedNetWithoutStageModelsTakesItsOwnEdgesTables) {
  // the receiver without ccsn_first_stage, so o is timed from the tables, and w (made lumped) is simulated
  // with u2/A at its Liberty capacitance
  std::string library = edges_library;
  for (size_t from; (from = library.find("ccsn_first_stage", library.find("cell (rcv)"))) != std::string::npos;) {
    library.erase(from, library.find("}\n      }", from) + 2 - from);
  }
  ASSERT_EQ(library.find("dc_current", library.find("cell (rcv)")), std::string::npos) << library;
  std::string spef = edges_spef;
  const std::string resistor = "*RES\n1 u1:Y u2:A 2\n";
  spef.erase(spef.find(resistor), resistor.size());
  DelayResult result = calculate_delays({parse_liberty(library, "edges.lib")}, parse_verilog(edges_verilog, "edges.v"),
                                        parse_sdc(edges_sdc, "edges.sdc"), parse_spef(spef, "edges.spef"),
                                        StageOptions());

  for (bool rising : {true, false}) {
    const SinkRow& row = row_of(result, "u2", rising);
    EXPECT_NEAR(row.ceff, 15e-15, 1e-27);
    EXPECT_NEAR(row.sink_delay, rising ? 45e-12 : 32.5e-12, 1e-18) << rising;
    EXPECT_NEAR(row.sink_slew, rising ? 60e-12 : 35e-12, 1e-18) << rising;
    EXPECT_DOUBLE_EQ(row.interconnect, 0);
  }
  EXPECT_EQ(result.report.tabled_nets, std::vector<std::string>{"o"});
  EXPECT_EQ(result.report.fixed_receivers, std::vector<std::string>{"u2/A"});
}

TEST(DesignEdges, MissingFallTransitionIsAnError) {
  std::string only_rise = "set_input_transition -rise 0.07 [get_ports in]\nset_load 0.007 [get_ports o]\n";
  try {
    run_edges(only_rise);
    FAIL() << "no error";
  } catch (const Error& e) {
    std::string message = e.what();
    EXPECT_NE(message.find("edges.sdc"), std::string::npos) << message;
    EXPECT_NE(message.find("no fall input transition"), std::string::npos) << message;
  }
}

}  // namespace
}  // namespace hop
