#include <gtest/gtest.h>

#include <algorithm>
#include <sstream>
#include <string>

#include "dcalc/design.h"
#include "net_fixtures.h"
#include "util/error.h"

namespace hop {
namespace {

constexpr double kSupply = 1.2;

Table2 flat(double value) {
  Table2 t;
  t.index_1 = {10e-12, 2e-9};
  t.index_2 = {1e-15, 1e-12};
  t.values.assign(4, value);
  return t;
}

// an inverting driver behaving as r ohm to the rail the input selects
DcCurrent inverter_current(double r) {
  DcCurrent table;
  table.input_voltage = {0, kSupply};
  table.output_voltage = {0, kSupply};
  for (double vin : table.input_voltage) {
    for (double vout : table.output_voltage) table.current.push_back((kSupply - vin - vout) / r);
  }
  return table;
}

TimingArc inverter_arc(const std::string& when, const std::string& cond, double delay, double transition, double r) {
  TimingArc arc;
  arc.related_pin = "A";
  arc.timing_sense = "negative_unate";
  arc.timing_type = "combinational";
  arc.when = when;
  arc.sdf_cond = cond;
  arc.cell_rise = arc.cell_fall = flat(delay);
  arc.rise_transition = arc.fall_transition = flat(transition);
  arc.stages = one_stage(inverter_current(r));
  return arc;
}

Pin input_pin(const std::string& name, double c) {
  Pin p;
  p.name = name;
  p.direction = "input";
  p.capacitance = c;
  return p;
}

// state B: slower delay, sharper edge; state !B: faster delay, slower edge and weaker current
Library sample_library(bool slow_state_first) {
  Library lib;
  lib.name = "sample";
  LibraryHeader& h = lib.header;
  h.time_unit = 1e-9;
  h.capacitive_load_unit = 1e-12;
  h.voltage_unit = 1;
  h.current_unit = 1e-3;
  h.pulling_resistance_unit = 1e3;
  h.nom_voltage = kSupply;
  h.input_threshold_rise = h.input_threshold_fall = 0.5;
  h.output_threshold_rise = h.output_threshold_fall = 0.5;
  h.slew_lower_rise = h.slew_lower_fall = 0.2;
  h.slew_upper_rise = h.slew_upper_fall = 0.8;
  h.slew_derate = 1;

  Cell driver;
  driver.name = "drv";
  driver.pins.push_back(input_pin("A", 2e-15));
  driver.pins.push_back(input_pin("B", 2e-15));
  Pin y;
  y.name = "Y";
  y.direction = "output";
  TimingArc slow = inverter_arc("B", "B==1'b1", 150e-12, 100e-12, 1000);
  TimingArc fast = inverter_arc("!B", "B==1'b0", 100e-12, 300e-12, 3000);
  TimingArc fallback = inverter_arc("", "", 150e-12, 300e-12, 3000);
  if (slow_state_first) y.timing = {slow, fast, fallback};
  else y.timing = {fallback, fast, slow};
  driver.pins.push_back(y);

  Cell receiver;
  receiver.name = "rcv";
  receiver.pins.push_back(input_pin("A", 5e-15));
  Pin out;
  out.name = "Y";
  out.direction = "output";
  out.timing = {inverter_arc("", "", 40e-12, 60e-12, 2000)};
  receiver.pins.push_back(out);

  lib.cells = {driver, receiver};
  return lib;
}

Netlist sample_netlist() {
  Netlist netlist;
  netlist.source = "sample.v";
  Module m;
  m.name = "top";
  m.ports = {"in", "b", "o"};
  m.inputs = {"in", "b"};
  m.outputs = {"o"};
  m.wires = {"w"};
  Instance u1{"drv", "u1", {{"A", "in"}, {"B", "b"}, {"Y", "w"}}, 3};
  Instance u2{"rcv", "u2", {{"A", "w"}, {"Y", "o"}}, 4};
  m.instances = {u1, u2};
  netlist.modules = {m};
  return netlist;
}

// w: u1:Y -500- w:1 -500- u2:A; o: u2:Y and the port o, capacitors only
Parasitics sample_parasitics(bool with_coupling = false) {
  Parasitics p;
  p.source = "sample.spef";
  SpefNet w;
  w.name = "w";
  w.connections = {{"u1:Y", false, 'O', 0, "drv", 1}, {"u2:A", false, 'I', 0, "", 2}};
  w.nodes = {"u1:Y", "w:1", "u2:A", "x:7"};
  w.capacitors = {{"1", 0, 0, 20e-15, false, 3}, {"2", 1, 0, 100e-15, false, 4}, {"3", 2, 0, 50e-15, false, 5}};
  if (with_coupling) w.capacitors.push_back({"4", 1, 3, 30e-15, true, 6});
  w.resistors = {{"1", 0, 1, 500, 7}, {"2", 1, 2, 500, 8}};
  SpefNet o;
  o.name = "o";
  o.connections = {{"u2:Y", false, 'O', 0, "rcv", 10}, {"o", true, 'O', 0, "", 11}};
  o.nodes = {"u2:Y", "o"};
  o.capacitors = {{"1", 0, 0, 4e-15, false, 12}, {"2", 1, 0, 6e-15, false, 13}};
  p.nets = {w, o};
  p.index_nets();
  return p;
}

Constraints sample_constraints() {
  Constraints c;
  c.source = "sample.sdc";
  InputTransition t;
  t.value = 0.05;
  t.ports = {"in", "b"};
  c.input_transitions = {t};
  return c;
}

DelayResult run(bool slow_state_first, size_t jobs = 1, const StageOptions& options = StageOptions()) {
  return calculate_delays({sample_library(slow_state_first)}, sample_netlist(), sample_constraints(),
                          sample_parasitics(), options, jobs);
}

std::string written(const DelayResult& r) {
  std::ostringstream out;
  write_sink_csv(r.rows, out);
  write_sdf(r.sdf, out);
  write_delay_report(r.report, StageOptions(), out);
  return out.str();
}

TEST(KeepLarger, BothOrders) {
  std::optional<double> a;
  keep_larger(a, 2.0);
  keep_larger(a, 5.0);
  EXPECT_EQ(*a, 5.0);
  std::optional<double> b;
  keep_larger(b, 5.0);
  keep_larger(b, 2.0);
  EXPECT_EQ(*b, 5.0);
  std::optional<double> c;
  keep_larger(c, -3.0);
  EXPECT_EQ(*c, -3.0);
}

const SdfCell& sdf_cell(const DelayResult& r, const std::string& instance) {
  for (const auto& cell : r.sdf.cells) {
    if (cell.instance == instance) return cell;
  }
  throw Error("no SDF cell " + instance);
}

TEST(Design, DefaultEntryIsTheSlowestStateInBothOrders) {
  for (bool slow_first : {true, false}) {
    DelayResult r = run(slow_first);
    const SdfCell& cell = sdf_cell(r, "u1");
    ASSERT_EQ(cell.iopaths.size(), 3u) << slow_first;
    std::map<std::string, SdfIopath> by_cond;
    for (const auto& p : cell.iopaths) by_cond[p.cond] = p;
    EXPECT_DOUBLE_EQ(*by_cond["B==1'b1"].rise, 150e-12);
    EXPECT_DOUBLE_EQ(*by_cond["B==1'b0"].fall, 100e-12);
    EXPECT_DOUBLE_EQ(*by_cond[""].rise, 150e-12) << slow_first;
    EXPECT_DOUBLE_EQ(*by_cond[""].fall, 150e-12) << slow_first;
    EXPECT_EQ(by_cond[""].from, "A");
    EXPECT_EQ(by_cond[""].to, "Y");
  }
}

TEST(Design, NextStageGetsTheLargestSinkSlewInBothOrders) {
  for (bool slow_first : {true, false}) {
    DelayResult r = run(slow_first);
    for (bool rising : {true, false}) {
      std::vector<double> driver_slews;
      double receiver_input = -1;
      for (const auto& row : r.rows) {
        if (row.instance == "u1" && row.rising == rising) driver_slews.push_back(row.sink_slew);
        // the receiver inverts, so its opposite output edge takes this edge as input
        if (row.instance == "u2" && row.rising != rising) receiver_input = row.input_slew;
      }
      ASSERT_EQ(driver_slews.size(), 2u);
      EXPECT_GT(std::abs(driver_slews[0] - driver_slews[1]), 1e-12);
      EXPECT_DOUBLE_EQ(receiver_input, *std::max_element(driver_slews.begin(), driver_slews.end()))
          << slow_first << rising;
    }
  }
}

TEST(Design, InterconnectIsTheLargestOverStatesInBothOrders) {
  for (bool slow_first : {true, false}) {
    DelayResult r = run(slow_first);
    for (bool rising : {true, false}) {
      std::vector<double> values;
      for (const auto& row : r.rows) {
        if (row.instance == "u1" && row.rising == rising) values.push_back(row.interconnect);
      }
      ASSERT_EQ(values.size(), 2u);
      EXPECT_NE(values[0], values[1]);
      const SdfInterconnect* wire = nullptr;
      for (const auto& i : r.sdf.interconnects) {
        if (i.from == "u1/Y" && i.to == "u2/A") wire = &i;
      }
      ASSERT_NE(wire, nullptr);
      EXPECT_DOUBLE_EQ(rising ? *wire->rise : *wire->fall, *std::max_element(values.begin(), values.end()));
    }
  }
}

TEST(Design, RowsAndReport) {
  DelayResult r = run(true);
  // two states by two edges on w with one sink; the receiver's net ends at a port
  int driver_rows = 0;
  for (const auto& row : r.rows) {
    if (row.instance != "u1") continue;
    ++driver_rows;
    EXPECT_EQ(row.net, "w");
    EXPECT_EQ(row.sink, "u2/A");
    EXPECT_DOUBLE_EQ(row.input_slew, 0.05e-9);
    EXPECT_NEAR(row.sink_delay - row.t50, row.interconnect, 1e-18);
    EXPECT_GT(row.ceff, 20e-15);
    EXPECT_LT(row.ceff, 175e-15);
  }
  EXPECT_EQ(driver_rows, 4);

  // the port net is capacitor-only: lumped at y1 = 10 fF with IOPATH from the table there, and simulated,
  // so the port switches with the driver pin
  for (const auto& row : r.rows) {
    if (row.instance != "u2") continue;
    EXPECT_EQ(row.sink, "o");
    EXPECT_DOUBLE_EQ(row.ceff, 10e-15);
    EXPECT_DOUBLE_EQ(row.iopath, 40e-12);
    EXPECT_DOUBLE_EQ(row.sink_delay, row.driver_pin);
    EXPECT_NEAR(row.interconnect, row.sink_delay - 40e-12, 1e-18);
  }
  EXPECT_EQ(r.report.nets_timed, 2);
  EXPECT_EQ(r.report.lumped_nets, std::vector<std::string>{"o"});
  EXPECT_TRUE(r.report.tabled_nets.empty());
  EXPECT_TRUE(r.report.coupled_nets.empty());
  EXPECT_EQ(r.report.extrapolated_lookups, 0);

  // the report's count and offset against the rows
  int negative = 0;
  double offset = 0;
  for (const auto& row : r.rows) {
    if (row.interconnect < 0) ++negative;
    if (row.instance == "u1") offset = std::max(offset, std::abs(row.driver_pin - row.t50));
  }
  EXPECT_EQ(r.report.negative_interconnects, negative);
  EXPECT_GT(offset, 0);
  EXPECT_DOUBLE_EQ(r.report.largest_pin_offset, offset);
}

TEST(Design, ReportNamesNegativeInterconnectsAndPinOffset) {
  DelayReport report;
  report.negative_interconnects = 3;
  report.largest_pin_offset = 12.34e-12;
  std::ostringstream out;
  write_delay_report(report, StageOptions(), out);
  EXPECT_NE(out.str().find("handover: input\n"), std::string::npos) << out.str();
  EXPECT_NE(out.str().find("INTERCONNECT entries below zero: 3\n"), std::string::npos) << out.str();
  EXPECT_NE(out.str().find("largest driver pin offset from t50: 12.3 ps\n"), std::string::npos) << out.str();
}

TEST(Design, CouplingIsGroundedAndReported) {
  DelayResult plain = run(true);
  DelayResult coupled = calculate_delays({sample_library(true)}, sample_netlist(), sample_constraints(),
                                         sample_parasitics(true), StageOptions());
  EXPECT_EQ(coupled.report.coupled_nets, std::vector<std::string>{"w"});
  EXPECT_GT(coupled.rows[0].ceff, plain.rows[0].ceff);
}

TEST(Design, CouplingCapacitorOffTheNetIsAnError) {
  SpefNet w = sample_parasitics(true).nets[0];
  EXPECT_NO_THROW(build_rc_net(w, "u1:Y", {{"u2/A", "u2:A", 5e-15}}, 0, nullptr));
  w.nodes.push_back("y:8");
  w.capacitors.back().node_1 = 4;
  std::string message;
  try {
    build_rc_net(w, "u1:Y", {{"u2/A", "u2:A", 5e-15}}, 0, nullptr);
  } catch (const Error& e) {
    message = e.what();
  }
  EXPECT_EQ(message, "net w: coupling capacitor 4 joins y:8 and x:7, neither on this net");
  w.capacitors.back().node_1 = 5;
  EXPECT_THROW(build_rc_net(w, "u1:Y", {{"u2/A", "u2:A", 5e-15}}, 0, nullptr), Error);
}

TEST(Design, PinCapacitanceIsAdded) {
  SpefNet w = sample_parasitics().nets[0];
  bool has_coupling = true;
  RcNet net = build_rc_net(w, "u1:Y", {{"u2/A", "u2:A", 5e-15}}, 1e-15, &has_coupling);
  EXPECT_FALSE(has_coupling);
  EXPECT_NEAR(net.total_capacitance(), 176e-15, 1e-27);
  ASSERT_EQ(net.sinks.size(), 1u);
  EXPECT_EQ(net.node_names[net.sinks[0].node], "u2:A");
  EXPECT_EQ(net.node_names[net.driver], "u1:Y");
  EXPECT_THROW(build_rc_net(w, "u1:Y", {{"u3/A", "u3:A", 5e-15}}, 0, nullptr), Error);
  EXPECT_THROW(build_rc_net(w, "u9:Y", {}, 0, nullptr), Error);
}

TEST(Design, ExtrapolationIsCounted) {
  Library lib = sample_library(true);
  // the receiver's tables end at 5 fF, below the 10 fF of its net
  for (auto& pin : lib.cells[1].pins) {
    for (auto& arc : pin.timing) {
      for (Table2* t : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
        t->index_2 = {1e-15, 5e-15};
      }
    }
  }
  DelayResult r = calculate_delays({lib}, sample_netlist(), sample_constraints(), sample_parasitics(), StageOptions());
  EXPECT_EQ(r.report.extrapolated_lookups, 2);
}

TEST(Design, LoadPastTwiceTheLastIndexIsAnError) {
  // 10 fF against a last index of 4.9 fF (limit 9.8 fF), and just inside at 5.1 fF (limit 10.2 fF)
  for (double last : {4.9e-15, 5.1e-15}) {
    Library lib = sample_library(true);
    for (auto& pin : lib.cells[1].pins) {
      for (auto& arc : pin.timing) {
        for (Table2* t : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
          t->index_2 = {1e-15, last};
        }
      }
    }
    if (last < 5e-15) {
      EXPECT_THROW(calculate_delays({lib}, sample_netlist(), sample_constraints(), sample_parasitics(), StageOptions()),
                   Error);
    } else {
      EXPECT_NO_THROW(
          calculate_delays({lib}, sample_netlist(), sample_constraints(), sample_parasitics(), StageOptions()));
    }
  }
}

TEST(Design, MissingTransitionIsAnError) {
  Constraints c = sample_constraints();
  c.input_transitions[0].ports = {"in"};
  try {
    calculate_delays({sample_library(true)}, sample_netlist(), c, sample_parasitics(), StageOptions());
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("sample.sdc"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find(" b "), std::string::npos);
  }
}

TEST(Design, MissingParasiticsIsAnError) {
  Parasitics p = sample_parasitics();
  p.nets.erase(p.nets.begin());
  p.index_nets();
  try {
    calculate_delays({sample_library(true)}, sample_netlist(), sample_constraints(), p, StageOptions());
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("net w"), std::string::npos);
  }
}

TEST(Design, UnknownCellNamesFileAndLine) {
  Netlist n = sample_netlist();
  n.modules[0].instances[1].cell = "nocell";
  try {
    calculate_delays({sample_library(true)}, n, sample_constraints(), sample_parasitics(), StageOptions());
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("sample.v:4"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("nocell"), std::string::npos);
  }
}

TEST(Design, WrongSignCurrentTableIsAnError) {
  Library lib = sample_library(true);
  for (auto& arc : lib.cells[0].pins[2].timing) {
    for (double& i : arc.stages[0].current.current) i = -i;
  }
  try {
    calculate_delays({lib}, sample_netlist(), sample_constraints(), sample_parasitics(), StageOptions());
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("DC current table"), std::string::npos);
  }
}

// u1's two states and two edges are four tasks, merged into one default entry, interconnect and slew
TEST(Design, StatesMergeAlikeOnManyThreads) {
  for (bool slow_first : {true, false}) {
    std::string serial = written(run(slow_first));
    EXPECT_EQ(written(run(slow_first, 4)), serial) << slow_first;
    EXPECT_EQ(written(run(slow_first, 8)), serial) << slow_first;
  }
}

TEST(Design, WaveformPointOnManyThreads) {
  StageOptions options;
  options.waveform = parse_waveform_point("u2:fall:o");
  DelayResult serial = run(true, 1, options);
  ASSERT_GT(serial.waveform.size(), 10u);
  DelayResult parallel = run(true, 8, options);
  ASSERT_EQ(parallel.waveform.size(), serial.waveform.size());
  for (size_t k = 0; k < serial.waveform.size(); ++k) {
    EXPECT_EQ(parallel.waveform[k].time, serial.waveform[k].time) << k;
    EXPECT_EQ(parallel.waveform[k].volts, serial.waveform[k].volts) << k;
  }
}

// both states of u1 reach u2/A on the falling edge
TEST(Design, WaveformPointOfTwoArcsFailsOnAnyThreadCount) {
  StageOptions options;
  options.waveform = parse_waveform_point("u1:fall:u2/A");
  std::string serial;
  try {
    run(true, 1, options);
  } catch (const Error& e) {
    serial = e.what();
  }
  EXPECT_NE(serial.find("u1:fall:u2/A is reached by more than one arc"), std::string::npos) << serial;
  for (size_t jobs : {2, 8}) {
    try {
      run(true, jobs, options);
      ADD_FAILURE() << "no error on " << jobs << " threads";
    } catch (const Error& e) {
      EXPECT_EQ(std::string(e.what()), serial) << jobs;
    }
  }
}

TEST(Design, CsvHeaderAndUnits) {
  SinkRow row;
  row.instance = "u1";
  row.cell = "drv";
  row.related_pin = "A";
  row.pin = "Y";
  row.rising = true;
  row.input_slew = 100e-12;
  row.net = "w";
  row.sink = "u2/A";
  row.ceff = 1.5e-12;
  row.iopath = 250e-12;
  row.t50 = 250e-12;
  row.driver_pin = 240e-12;
  row.sink_delay = 900e-12;
  row.sink_slew = 1.2e-9;
  row.interconnect = 650e-12;
  std::ostringstream out;
  write_sink_csv({row}, out);
  EXPECT_EQ(out.str(),
            "instance,cell,related_pin,pin,output_edge,input_slew_ps,net,sink,ceff_ff,iopath_ps,t50_ps,"
            "driver_pin_ps,sink_delay_ps,sink_slew_ps,interconnect_ps\n"
            "u1,drv,A,Y,rise,100.000,w,u2/A,1500.0000,250.000,250.000,240.000,900.000,1200.000,650.000\n");
}

}  // namespace
}  // namespace hop

namespace hop {
namespace {

// the sample with the receiver's stage given a Miller share, so that its node's load reaches the net
Library library_with_receiver_miller() {
  Library lib = sample_library(true);
  for (auto& cell : lib.cells) {
    if (cell.name != "rcv") continue;
    for (auto& pin : cell.pins) {
      for (auto& arc : pin.timing) arc.stages.front().miller_rise = arc.stages.front().miller_fall = 2e-15;
    }
  }
  return lib;
}

double receiver_sink_delay(const Parasitics& parasitics) {
  // the sample's flat tables give o's window, and u2's 2 kOhm takes 600 fF far beyond it
  StageOptions options;
  options.window_factor = 200;
  DelayResult r = calculate_delays({library_with_receiver_miller()}, sample_netlist(), sample_constraints(),
                                   parasitics, options);
  for (const auto& row : r.rows) {
    if (row.instance == "u1" && row.rising) return row.sink_delay;
  }
  throw Error("no rising row of u1");
}

TEST(DesignReceivers, CountedInTheReport) {
  DelayResult r = run(true);
  // two states by two edges into u2/A; the port net is lumped and not simulated
  EXPECT_EQ(r.report.receivers_in_transient, 4);
  std::ostringstream out;
  write_delay_report(r.report, StageOptions(), out);
  // the sample's stages have no pin charge table, so every one is in the capacitor form
  EXPECT_EQ(r.report.receivers_without_charge, 4);
  EXPECT_NE(out.str().find("sinks loaded by their receiver's first stage: 4, of them without a pin charge table: 4\n"),
            std::string::npos)
      << out.str();
}

TEST(DesignReceivers, OutputNetLoadsTheReceiverNode) {
  // a heavier net behind u2 slows u2's node, so less of the Miller swing falls inside u1's edge and
  // the sink arrives earlier
  Parasitics light = sample_parasitics();
  Parasitics heavy = sample_parasitics();
  heavy.nets[1].capacitors[1].value = 600e-15;
  EXPECT_LT(receiver_sink_delay(heavy), receiver_sink_delay(light) - 1e-12);
}

Library library_without_receiver_stages() {
  Library lib = sample_library(true);
  for (auto& cell : lib.cells) {
    if (cell.name != "rcv") continue;
    for (auto& pin : cell.pins) {
      for (auto& arc : pin.timing) arc.stages.clear();
    }
  }
  return lib;
}

TEST(DesignReceivers, ReceiverWithoutStagesFailsOnlyOnASimulatedNet) {
  try {
    calculate_delays({library_without_receiver_stages()}, sample_netlist(), sample_constraints(), sample_parasitics(),
                     StageOptions());
    FAIL() << "a simulated net with a receiver that has no stage model was accepted";
  } catch (const Error& e) {
    std::string text = e.what();
    EXPECT_NE(text.find("net w"), std::string::npos) << text;
    EXPECT_NE(text.find("rcv"), std::string::npos) << text;
    EXPECT_NE(text.find("hopdelay characterize"), std::string::npos) << text;
  }

  // the same net without resistance is lumped and simulated with u2/A at its Liberty capacitance, and o,
  // whose driver has no stage models, is timed from the tables
  Parasitics lumped = sample_parasitics();
  lumped.nets[0].resistors.clear();
  lumped.nets[0].capacitors = {{"1", 0, 0, 120e-15, false, 3}, {"3", 2, 0, 50e-15, false, 5}};
  DelayResult r = calculate_delays({library_without_receiver_stages()}, sample_netlist(), sample_constraints(),
                                   lumped, StageOptions());
  EXPECT_EQ(r.report.receivers_in_transient, 0);
  EXPECT_EQ(r.report.lumped_nets.size(), 2u);
  EXPECT_EQ(r.report.tabled_nets, std::vector<std::string>{"o"});
  EXPECT_EQ(r.report.fixed_receivers, std::vector<std::string>{"u2/A"});
  std::ostringstream out;
  write_delay_report(r.report, StageOptions(), out);
  EXPECT_NE(out.str().find("lumped nets timed from the tables alone: 1 (o)\n"), std::string::npos) << out.str();
  EXPECT_NE(out.str().find("receivers without stage models at their Liberty capacitance: 1 (u2/A)\n"),
            std::string::npos)
      << out.str();
  for (const auto& row : r.rows) {
    if (row.instance == "u1") EXPECT_DOUBLE_EQ(row.sink_delay, row.driver_pin);
  }
}

TEST(DesignReceivers, ReceiverOutputWithoutParasiticsIsAnError) {
  Parasitics missing = sample_parasitics();
  missing.nets.pop_back();
  missing.index_nets();
  try {
    calculate_delays({library_with_receiver_miller()}, sample_netlist(), sample_constraints(), missing,
                     StageOptions());
    FAIL() << "a receiver output net without parasitics was accepted";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("net o"), std::string::npos) << e.what();
  }
}

}  // namespace
}  // namespace hop
