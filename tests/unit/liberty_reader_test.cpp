#include <algorithm>
#include <fstream>
#include <functional>
#include <sstream>
#include <regex>
#include <string>

#include <gtest/gtest.h>

#include "liberty/reader.h"
#include "reader_checks.h"
#include "util/error.h"

namespace hop {
namespace {

std::string header(const std::string& time, const std::string& cap, const std::string& voltage,
                   const std::string& current, const std::string& resistance, const std::string& nom_voltage) {
  return "library (units) {\n"
         "  time_unit : \"" + time + "\";\n"
         "  capacitive_load_unit (" + cap + ");\n"
         "  voltage_unit : \"" + voltage + "\";\n"
         "  current_unit : \"" + current + "\";\n"
         "  pulling_resistance_unit : \"" + resistance + "\";\n"
         "  nom_voltage : " + nom_voltage + ";\n"
         "  input_threshold_pct_rise : 50;\n"
         "  input_threshold_pct_fall : 40;\n"
         "  output_threshold_pct_rise : 55;\n"
         "  output_threshold_pct_fall : 45;\n"
         "  slew_lower_threshold_pct_rise : 10;\n"
         "  slew_lower_threshold_pct_fall : 30;\n"
         "  slew_upper_threshold_pct_rise : 90;\n"
         "  slew_upper_threshold_pct_fall : 70;\n"
         "  slew_derate_from_library : 0.6;\n"
         "  lu_table_template (t) {\n"
         "    variable_1 : input_net_transition;\n"
         "    variable_2 : total_output_net_capacitance;\n"
         "    index_1 (\"1, 2\");\n"
         "    index_2 (\"3, 4\");\n"
         "  }\n"
         "  cell (c) {\n"
         "    pin (A) { direction : input; capacitance : 2; }\n"
         "    pin (Y) {\n"
         "      direction : output;\n"
         "      timing () {\n"
         "        related_pin : \"A\";\n"
         "        cell_rise (t) { values (\"5, 6\", \"7, 8\"); }\n"
         "      }\n"
         "    }\n"
         "  }\n"
         "}\n";
}

TEST(LibertyReader, SmallLibraryHeader) {
  Library lib = read_liberty(case_file("small.lib"));
  EXPECT_EQ(lib.name, "readers_small");
  const LibraryHeader& h = lib.header;
  EXPECT_DOUBLE_EQ(h.time_unit, 1e-9);
  EXPECT_DOUBLE_EQ(h.capacitive_load_unit, 1e-12);
  EXPECT_DOUBLE_EQ(h.voltage_unit, 1.0);
  EXPECT_DOUBLE_EQ(h.current_unit, 1e-3);
  EXPECT_DOUBLE_EQ(h.pulling_resistance_unit, 1e3);
  EXPECT_DOUBLE_EQ(h.nom_voltage, 1.2);
  EXPECT_DOUBLE_EQ(h.nom_temperature, 25);
  EXPECT_DOUBLE_EQ(h.input_threshold_rise, 0.5);
  EXPECT_DOUBLE_EQ(h.output_threshold_fall, 0.5);
  EXPECT_DOUBLE_EQ(h.slew_lower_rise, 0.2);
  EXPECT_DOUBLE_EQ(h.slew_upper_fall, 0.8);
  EXPECT_DOUBLE_EQ(h.slew_derate, 1.0);
  ASSERT_EQ(lib.cells.size(), 3u);
}

TEST(LibertyReader, UnitsAndThresholdsOtherThanDefault) {
  Library lib = parse_liberty(header("100ps", "1, ff", "1mV", "1uA", "1ohm", "1200"), "units.lib");
  const LibraryHeader& h = lib.header;
  EXPECT_DOUBLE_EQ(h.time_unit, 100e-12);
  EXPECT_DOUBLE_EQ(h.capacitive_load_unit, 1e-15);
  EXPECT_DOUBLE_EQ(h.voltage_unit, 1e-3);
  EXPECT_DOUBLE_EQ(h.current_unit, 1e-6);
  EXPECT_DOUBLE_EQ(h.pulling_resistance_unit, 1.0);
  EXPECT_DOUBLE_EQ(h.nom_voltage, 1.2);
  EXPECT_DOUBLE_EQ(h.input_threshold_fall, 0.4);
  EXPECT_DOUBLE_EQ(h.output_threshold_rise, 0.55);
  EXPECT_DOUBLE_EQ(h.slew_lower_fall, 0.3);
  EXPECT_DOUBLE_EQ(h.slew_upper_rise, 0.9);
  EXPECT_DOUBLE_EQ(h.slew_derate, 0.6);

  // 7 units of 100 ps at slew 2 units (200 ps) and load 3 fF
  const TimingArc& arc = lib.cell("c")->pin("Y")->timing.at(0);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1[1], 200e-12);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_2[0], 3e-15);
  EXPECT_DOUBLE_EQ(arc.cell_rise.value(1, 0), 700e-12);
  EXPECT_DOUBLE_EQ(lib.cell("c")->pin("A")->capacitance, 2e-15);

  Library kilo = parse_liberty(header("1ps", "10, pf", "1V", "1A", "1kohm", "1.8"), "kilo.lib");
  EXPECT_DOUBLE_EQ(kilo.header.time_unit, 1e-12);
  EXPECT_DOUBLE_EQ(kilo.header.capacitive_load_unit, 10e-12);
  EXPECT_DOUBLE_EQ(kilo.header.current_unit, 1.0);
  EXPECT_DOUBLE_EQ(kilo.header.pulling_resistance_unit, 1e3);
}

TEST(LibertyReader, PinsAndCapacitances) {
  Library lib = read_liberty(case_file("small.lib"));
  const Cell* inv = lib.cell("inv_a");
  ASSERT_NE(inv, nullptr);
  EXPECT_DOUBLE_EQ(inv->area, 7.26);
  const Pin* a = inv->pin("A");
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(a->direction, "input");
  EXPECT_DOUBLE_EQ(a->capacitance, 0.0021e-12);
  EXPECT_DOUBLE_EQ(a->rise_capacitance, 0.0022e-12);
  EXPECT_DOUBLE_EQ(a->fall_capacitance, 0.0020e-12);
  const Pin* y = inv->pin("Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(y->function, "!A");
  ASSERT_TRUE(y->max_capacitance.has_value());
  EXPECT_DOUBLE_EQ(*y->max_capacitance, 2.5e-12);

  // rise and fall capacitance fall back to capacitance
  const Pin* b = lib.cell("buf_a")->pin("A");
  EXPECT_DOUBLE_EQ(b->rise_capacitance, 0.003e-12);
  EXPECT_DOUBLE_EQ(b->fall_capacitance, 0.003e-12);
  EXPECT_FALSE(lib.cell("buf_a")->pin("X")->max_capacitance.has_value());
}

TEST(LibertyReader, TableIndexFromTemplate) {
  Library lib = read_liberty(case_file("small.lib"));
  const TimingArc& arc = lib.cell("inv_a")->pin("Y")->timing.at(0);
  EXPECT_EQ(arc.related_pin, "A");
  EXPECT_EQ(arc.timing_sense, "negative_unate");
  EXPECT_EQ(arc.timing_type, "combinational");
  ASSERT_EQ(arc.cell_rise.index_1.size(), 3u);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1[0], 0.1e-9);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1[2], 10e-9);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_2[1], 0.1e-12);
  EXPECT_DOUBLE_EQ(arc.cell_rise.value(1, 2), 0.023e-9);
  EXPECT_DOUBLE_EQ(arc.cell_rise.value(2, 0), 0.031e-9);
  EXPECT_DOUBLE_EQ(arc.rise_transition.value(0, 1), 0.042e-9);
}

TEST(LibertyReader, TableOwnIndexOverridesTemplate) {
  Library lib = read_liberty(case_file("small.lib"));
  const TimingArc& arc = lib.cell("inv_a")->pin("Y")->timing.at(0);
  ASSERT_EQ(arc.cell_fall.index_1.size(), 3u);
  EXPECT_DOUBLE_EQ(arc.cell_fall.index_1[0], 0.2e-9);
  EXPECT_DOUBLE_EQ(arc.cell_fall.index_1[1], 2e-9);
  EXPECT_DOUBLE_EQ(arc.cell_fall.index_1[2], 20e-9);
  // index_2 still from the template
  EXPECT_DOUBLE_EQ(arc.cell_fall.index_2[0], 0.01e-12);
  EXPECT_DOUBLE_EQ(arc.cell_fall.index_2[2], 1e-12);
  EXPECT_DOUBLE_EQ(arc.cell_fall.value(2, 1), 0.132e-9);
}

TEST(LibertyReader, LoadFirstTemplateIsTurned) {
  Library lib = read_liberty(case_file("small.lib"));
  const Table2& t = lib.cell("inv_a")->pin("Y")->timing.at(0).fall_transition;
  ASSERT_EQ(t.index_1.size(), 2u);
  EXPECT_DOUBLE_EQ(t.index_1[0], 0.1e-9);
  EXPECT_DOUBLE_EQ(t.index_1[1], 10e-9);
  EXPECT_DOUBLE_EQ(t.index_2[0], 0.01e-12);
  EXPECT_DOUBLE_EQ(t.index_2[1], 1e-12);
  EXPECT_DOUBLE_EQ(t.value(0, 0), 1e-9);
  EXPECT_DOUBLE_EQ(t.value(0, 1), 3e-9);
  EXPECT_DOUBLE_EQ(t.value(1, 0), 2e-9);
  EXPECT_DOUBLE_EQ(t.value(1, 1), 4e-9);
}

TEST(LibertyReader, DcCurrentSignAndGroups) {
  Library lib = read_liberty(case_file("small.lib"));
  const auto& single = lib.cell("inv_a")->pin("Y")->timing.at(0).stages;
  ASSERT_EQ(single.size(), 1u);
  const DcCurrent& first = single[0].current;
  ASSERT_EQ(first.current.size(), 9u);
  EXPECT_DOUBLE_EQ(first.input_voltage[1], 0.6);
  EXPECT_DOUBLE_EQ(first.output_voltage[2], 1.2);
  // 2.0 mA in the file leaves the cell into the net
  EXPECT_DOUBLE_EQ(first.current[0], 2.0e-3);
  EXPECT_DOUBLE_EQ(first.current[8], -2.5e-3);
  EXPECT_DOUBLE_EQ(first.at(1.2, 1.2), -2.5e-3);
  EXPECT_DOUBLE_EQ(single[0].miller_rise, 1e-15);
  EXPECT_DOUBLE_EQ(single[0].node_cap_rise, 0);
}

TEST(LibertyReader, StagesInChainOrderWithTheirCapacitances) {
  Library lib = read_liberty(case_file("small.lib"));
  const auto& stages = lib.cell("buf_a")->pin("X")->timing.at(0).stages;
  ASSERT_EQ(stages.size(), 2u);
  EXPECT_EQ(stages[0].node, "net1");
  EXPECT_EQ(stages[1].node, "X");
  EXPECT_DOUBLE_EQ(stages[0].current.current[0], 0.1e-3);
  EXPECT_DOUBLE_EQ(stages[1].current.current[0], 0.3e-3);
  EXPECT_DOUBLE_EQ(stages[0].miller_rise, 2e-15);
  EXPECT_DOUBLE_EQ(stages[0].miller_fall, 1.5e-15);
  EXPECT_DOUBLE_EQ(stages[0].node_cap_rise, 4e-15);
  EXPECT_DOUBLE_EQ(stages[0].node_cap_fall, 4.5e-15);
  EXPECT_DOUBLE_EQ(stages[1].miller(true), 3e-15);
  EXPECT_DOUBLE_EQ(stages[1].node_cap(false), 1.2e-15);
}

TEST(LibertyReader, ConditionalArcs) {
  Library lib = read_liberty(case_file("small.lib"));
  const Pin* x = lib.cell("and_a")->pin("X");
  ASSERT_EQ(x->timing.size(), 3u);
  EXPECT_TRUE(x->timing[0].when.empty());
  EXPECT_EQ(x->timing[1].when, "B");
  EXPECT_EQ(x->timing[1].sdf_cond, "B==1'b1");
  EXPECT_EQ(x->timing[2].related_pin, "B");
  EXPECT_EQ(x->function, "A & B");
  EXPECT_TRUE(x->timing[0].stages.empty());
}

TEST(LibertyReader, MissingFile) {
  std::string path = case_file("no_such.lib");
  expect_error([&] { read_liberty(path); }, path, 0, "cannot open");
}

TEST(LibertyReader, TruncatedGroup) {
  std::string path = case_file("truncated.lib");
  expect_error([&] { read_liberty(path); }, path, 46, "end of file inside group cell (inv_a) opened at line 41");
}

TEST(LibertyReader, MissingHeaderAttributeIsNamed) {
  std::string path = case_file("missing_nom_voltage.lib");
  expect_error([&] { read_liberty(path); }, path, 2, "nom_voltage");
}

TEST(LibertyReader, EveryRequiredHeaderAttribute) {
  std::string full = header("1ns", "1, pf", "1V", "1mA", "1kohm", "1.2");
  for (const char* name : {"time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
                           "pulling_resistance_unit", "nom_voltage", "input_threshold_pct_rise",
                           "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
                           "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                           "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                           "slew_derate_from_library"}) {
    std::regex line("\\n  " + std::string(name) + "[ (][^\\n]*");
    std::string text = std::regex_replace(full, line, "", std::regex_constants::format_first_only);
    ASSERT_NE(text, full) << name;
    expect_error([&] { parse_liberty(text, "header.lib"); }, "header.lib", 1, name);
  }
}

TEST(LibertyReader, ValueCountMismatch) {
  std::string path = case_file("bad_values.lib");
  expect_error([&] { read_liberty(path); }, path, 29, "3 values for a 2 x 2 index");
}

TEST(LibertyReader, BadUnitAndSyntax) {
  expect_error([&] { parse_liberty(header("1nsec", "1, pf", "1V", "1mA", "1kohm", "1.2"), "u.lib"); }, "u.lib", 2,
               "time_unit");
  expect_error([&] { parse_liberty(header("1ns", "1, pf", "1V", "1mA", "1kohm", "1.2v"), "v.lib"); }, "v.lib", 7,
               "nom_voltage");
  expect_error([&] { parse_liberty("library (x) {\n  time_unit \"1ns\";\n}\n", "s.lib"); }, "s.lib", 2,
               "expected ':' or '('");
  expect_error([&] { parse_liberty("library (x) {\n  a : \"open;\n}\n", "q.lib"); }, "q.lib", 2,
               "unterminated string");
  expect_error([&] { parse_liberty("library (x) {\n  /* open\n}\n", "c.lib"); }, "c.lib", 2, "unterminated comment");
}

TEST(LibertyReader, UnknownTemplate) {
  std::string text = header("1ns", "1, pf", "1V", "1mA", "1kohm", "1.2");
  text.replace(text.find("cell_rise (t)"), 13, "cell_rise (u)");
  expect_error([&] { parse_liberty(text, "t.lib"); }, "t.lib", 29, "unknown template u");
}

// the stage groups of one timing group, placed before its first table
std::string with_stages(const std::string& groups) {
  std::string text = header("1ns", "1, pf", "1V", "1mA", "1kohm", "1.2");
  text.replace(text.find("  cell (c)"), 0,
               "  lu_table_template (v) { variable_1 : input_voltage; variable_2 : output_voltage; "
               "index_1 (\"0, 1.2\"); index_2 (\"0, 1.2\"); }\n");
  text.replace(text.find("        cell_rise"), 0, groups);
  return text;
}

std::string stage(const std::string& group, const std::string& extra = "") {
  return "        " + group + " () { miller_cap_rise : 0.001; miller_cap_fall : 0.001; " + extra +
         "dc_current (v) { values (\"1, 2\", \"3, 4\"); } }\n";
}

TEST(LibertyReader, MiddleStageNeedsDefineGroup) {
  std::string text = with_stages(stage("ccsn_first_stage") + stage("hopdelay_ccsn_middle_stage") +
                                 stage("ccsn_last_stage"));
  expect_error([&] { parse_liberty(text, "g.lib"); }, "g.lib", 31, "define_group");
}

TEST(LibertyReader, LaterStagesNeedAFirstStage) {
  expect_error([&] { parse_liberty(with_stages(stage("ccsn_last_stage")), "f.lib"); }, "f.lib", 28,
               "no ccsn_first_stage");
}

TEST(LibertyReader, StageGroupTwiceFails) {
  std::string text = with_stages(stage("ccsn_first_stage") + stage("ccsn_first_stage"));
  expect_error([&] { parse_liberty(text, "d.lib"); }, "d.lib", 31, "more than one ccsn_first_stage");
}

// the library's pin charge group declared, and the line of the first occurrence of a text
std::string with_pin_charge(const std::string& groups, const std::string& cap = "1, pf") {
  std::string text = with_stages(groups);
  text.replace(text.find("capacitive_load_unit (1, pf)"), 28, "capacitive_load_unit (" + cap + ")");
  text.replace(text.find("  cell (c)"), 0, "  define_group (hopdelay_pin_charge, ccsn_first_stage);\n");
  return text;
}

int line_of(const std::string& text, const std::string& what) {
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(text.find(what)), '\n'));
}

const std::string kCharge = "hopdelay_pin_charge (v) { values (\"0.001, -0.002\", \"0.003, 0.004\"); } ";

TEST(LibertyReader, PinChargeOfTheFirstStage) {
  Library lib = parse_liberty(with_pin_charge(stage("ccsn_first_stage", kCharge)), "q.lib");
  const PinCharge& q = lib.cell("c")->pin("Y")->timing.at(0).stages.at(0).pin_charge;
  ASSERT_EQ(q.charge.size(), 4u);
  EXPECT_DOUBLE_EQ(q.input_voltage[1], 1.2);
  EXPECT_DOUBLE_EQ(q.output_voltage[0], 0);
  // pC: the library's capacitance unit times its voltage unit
  EXPECT_DOUBLE_EQ(q.charge[1], -2e-15);
  EXPECT_DOUBLE_EQ(q.charge[2], 3e-15);
  Library femto = parse_liberty(with_pin_charge(stage("ccsn_first_stage", kCharge), "1, ff"), "f.lib");
  EXPECT_DOUBLE_EQ(femto.cell("c")->pin("Y")->timing.at(0).stages.at(0).pin_charge.charge[2], 3e-18);

  // a stage without the table has none
  Library plain = parse_liberty(with_pin_charge(stage("ccsn_first_stage")), "p.lib");
  EXPECT_TRUE(plain.cell("c")->pin("Y")->timing.at(0).stages.at(0).pin_charge.empty());
}

TEST(LibertyReader, PinChargeOutOfPlaceOrGarbledFails) {
  std::string undeclared = with_stages(stage("ccsn_first_stage", kCharge));
  expect_error([&] { parse_liberty(undeclared, "u.lib"); }, "u.lib", line_of(undeclared, "hopdelay_pin_charge"),
               "define_group");
  std::string later = with_pin_charge(stage("ccsn_first_stage") + stage("ccsn_last_stage", kCharge));
  expect_error([&] { parse_liberty(later, "l.lib"); }, "l.lib", line_of(later, "hopdelay_pin_charge ("),
               "belongs in ccsn_first_stage");
  std::string twice = with_pin_charge(stage("ccsn_first_stage", kCharge + kCharge));
  expect_error([&] { parse_liberty(twice, "t.lib"); }, "t.lib", line_of(twice, "hopdelay_pin_charge ("),
               "more than one hopdelay_pin_charge");
  std::string garbled = with_pin_charge(
      stage("ccsn_first_stage", "hopdelay_pin_charge (v) { values (\"0.001, 0.0x2\", \"0.003, 0.004\"); } "));
  EXPECT_THROW(parse_liberty(garbled, "x.lib"), Error);
  std::string short_table = with_pin_charge(
      stage("ccsn_first_stage", "hopdelay_pin_charge (v) { values (\"0.001, 0.002\", \"0.003\"); } "));
  expect_error([&] { parse_liberty(short_table, "s.lib"); }, "s.lib", line_of(short_table, "hopdelay_pin_charge ("),
               "3 values");
}

TEST(LibertyReader, NegativeOrMissingMillerFails) {
  std::string negative = with_stages("        ccsn_first_stage () { miller_cap_rise : -0.001; miller_cap_fall : 0.001; "
                                     "dc_current (v) { values (\"1, 2\", \"3, 4\"); } }\n");
  expect_error([&] { parse_liberty(negative, "n.lib"); }, "n.lib", 30, "miller_cap_rise is negative");
  std::string missing = with_stages("        ccsn_first_stage () { miller_cap_fall : 0.001; "
                                    "dc_current (v) { values (\"1, 2\", \"3, 4\"); } }\n");
  expect_error([&] { parse_liberty(missing, "m.lib"); }, "m.lib", 30, "miller_cap_rise");
  std::string garbled = with_stages(stage("ccsn_first_stage", "hopdelay_node_cap_rise : 1.x; "));
  expect_error([&] { parse_liberty(garbled, "x.lib"); }, "x.lib", 30, "hopdelay_node_cap_rise");
}

}  // namespace
}  // namespace hop

namespace hop {
namespace {

TEST(LibertyReader, NonInvertingStageIsRefused) {
  std::ifstream in(case_file("small.lib"));
  std::stringstream buffer;
  buffer << in.rdbuf();
  std::string text = buffer.str();
  size_t at = text.find("is_inverting : true");
  ASSERT_NE(at, std::string::npos);
  int line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
  EXPECT_NO_THROW(parse_liberty(text, "small.lib"));
  text.replace(at, 19, "is_inverting : false");
  expect_error([&] { parse_liberty(text, "small.lib"); }, "small.lib", line, "is_inverting : false");
}

}  // namespace
}  // namespace hop
