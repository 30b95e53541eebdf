#include <gtest/gtest.h>

#include <cmath>
#include <sstream>

#include "liberty/reader.h"
#include "liberty/writer.h"
#include "util/error.h"

namespace {

hop::Library small_library() {
  hop::Library lib;
  lib.name = "hopdelay_typ";
  auto& h = lib.header;
  h.time_unit = 1e-9;
  h.capacitive_load_unit = 1e-12;
  h.voltage_unit = 1;
  h.current_unit = 1e-3;
  h.pulling_resistance_unit = 1e3;
  h.nom_voltage = 1.2;
  h.nom_temperature = 25;
  h.input_threshold_rise = h.input_threshold_fall = 0.5;
  h.output_threshold_rise = h.output_threshold_fall = 0.5;
  h.slew_lower_rise = h.slew_lower_fall = 0.2;
  h.slew_upper_rise = h.slew_upper_fall = 0.8;

  hop::Cell cell;
  cell.name = "sg13g2_inv_4";
  cell.area = 10.8864;
  hop::Pin a;
  a.name = "A";
  a.direction = "input";
  a.rise_capacitance = 12e-15;
  a.fall_capacitance = 13e-15;
  a.capacitance = 13e-15;
  a.max_transition = 0.2e-9;
  hop::Pin y;
  y.name = "Y";
  y.direction = "output";
  y.function = "!A";
  y.max_capacitance = 12e-12;
  hop::TimingArc arc;
  arc.related_pin = "A";
  arc.timing_sense = "negative_unate";
  arc.timing_type = "combinational";
  hop::Table2 t{{1e-11, 2e-10}, {1e-15, 1.2e-11}, {1.5e-10, 2.5e-10, 3.5e-10, 4.5e-10}};
  arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = t;
  hop::StageModel stage;
  stage.current = {{0, 1.2}, {0, 1.2}, {1e-3, 0, 0, -2e-3}};
  stage.node = "Y";
  stage.miller_rise = 3e-15;
  stage.miller_fall = 4e-15;
  stage.node_cap_rise = 1.25e-15;
  stage.node_cap_fall = 1.5e-15;
  arc.stages = {stage};
  y.timing.push_back(arc);
  cell.pins = {a, y};
  lib.cells.push_back(cell);
  return lib;
}

std::string written(const hop::Library& lib) {
  std::ostringstream out;
  hop::write_liberty(lib, out);
  return out.str();
}

TEST(LibertyWriter, SiValuesInLibraryUnits) {
  std::string text = written(small_library());
  EXPECT_NE(text.find("index_1 (\"0.01, 0.2\")"), std::string::npos) << text;
  EXPECT_NE(text.find("index_2 (\"0.001, 12\")"), std::string::npos);
  EXPECT_NE(text.find("\"0.15, 0.25\""), std::string::npos);
  EXPECT_NE(text.find("rise_capacitance : 0.012;"), std::string::npos);
  EXPECT_NE(text.find("fall_capacitance : 0.013;"), std::string::npos);
  EXPECT_NE(text.find("max_capacitance : 12;"), std::string::npos);
  EXPECT_NE(text.find("max_transition : 0.2;"), std::string::npos);
  EXPECT_EQ(text.find("max_transition", text.find("pin (Y)")), std::string::npos) << "an output was given max_transition";
  EXPECT_NE(text.find("miller_cap_rise : 0.003;"), std::string::npos);
  EXPECT_NE(text.find("miller_cap_fall : 0.004;"), std::string::npos);
  EXPECT_NE(text.find("hopdelay_node_cap_rise : 0.00125;"), std::string::npos);
  EXPECT_NE(text.find("hopdelay_node_cap_fall : 0.0015;"), std::string::npos);
  EXPECT_NE(text.find("\"1, 0\""), std::string::npos);
  EXPECT_NE(text.find("\"0, -2\""), std::string::npos);
  EXPECT_NE(text.find("area : 10.8864;"), std::string::npos);
}

TEST(LibertyWriter, MaxTransitionReadsBackInSeconds) {
  auto lib = hop::parse_liberty(written(small_library()), "small.lib");
  const auto* a = lib.cell(lib.cells.front().name)->pin("A");
  ASSERT_NE(a, nullptr);
  ASSERT_TRUE(a->max_transition.has_value());
  EXPECT_DOUBLE_EQ(*a->max_transition, 0.2e-9);
  EXPECT_FALSE(lib.cell(lib.cells.front().name)->pin("Y")->max_transition.has_value());
}

TEST(LibertyWriter, NumberRounding) {
  EXPECT_EQ(hop::liberty_number(1.23456789e-1), "0.123457");
  EXPECT_EQ(hop::liberty_number(0), "0");
  EXPECT_EQ(hop::liberty_number(-1.5), "-1.5");
  EXPECT_THROW(hop::liberty_number(std::nan("")), hop::Error);
}

TEST(LibertyWriter, HeaderAttributesPresent) {
  std::string text = written(small_library());
  for (const char* line : {"library (hopdelay_typ) {", "time_unit : \"1ns\";", "capacitive_load_unit (1, pf);",
                           "voltage_unit : \"1V\";", "current_unit : \"1mA\";", "pulling_resistance_unit : \"1kohm\";",
                           "leakage_power_unit : \"1nW\";", "nom_voltage : 1.2;", "nom_temperature : 25;",
                           "nom_process : 1;", "input_threshold_pct_rise : 50;", "input_threshold_pct_fall : 50;",
                           "output_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
                           "slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_fall : 20;",
                           "slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_fall : 80;",
                           "slew_derate_from_library : 1;", "define_group (hopdelay_ccsn_middle_stage, timing);",
                           "define (hopdelay_node, ccsn_first_stage, string);",
                           "define (hopdelay_node_cap_rise, ccsn_last_stage, float);",
                           "define (miller_cap_fall, hopdelay_ccsn_middle_stage, float);", "pg_pin (VDD)", "pg_pin (VSS)",
                           "variable_1 : input_voltage;", "variable_2 : output_voltage;"}) {
    EXPECT_NE(text.find(line), std::string::npos) << line;
  }
}

TEST(LibertyWriter, OneStageIsTheFirstStageOnly) {
  std::string text = written(small_library());
  EXPECT_NE(text.find("ccsn_first_stage () {\n          is_needed : true;"), std::string::npos) << text;
  EXPECT_EQ(text.find("ccsn_last_stage () {"), std::string::npos);
  EXPECT_NE(text.find("hopdelay_node : \"Y\";"), std::string::npos);
}

TEST(LibertyWriter, ThreeStagesInChainOrder) {
  auto lib = small_library();
  auto& stages = lib.cells[0].pins[1].timing[0].stages;
  stages.insert(stages.begin(), 2, stages[0]);
  stages[0].node = "Sb";
  stages[1].node = "net6";
  stages[2].node = "X";
  std::string text = written(lib);
  size_t first = text.find("ccsn_first_stage () {");
  size_t middle = text.find("hopdelay_ccsn_middle_stage () {");
  size_t last = text.find("ccsn_last_stage () {");
  ASSERT_NE(first, std::string::npos);
  ASSERT_NE(middle, std::string::npos);
  ASSERT_NE(last, std::string::npos);
  EXPECT_LT(first, middle);
  EXPECT_LT(middle, last);
  EXPECT_LT(text.find("\"Sb\"", first), middle);
  EXPECT_LT(text.find("\"net6\"", middle), last);
  EXPECT_NE(text.find("\"X\"", last), std::string::npos);
}

TEST(LibertyWriter, NegativeCapacitanceOrNamelessStageFails) {
  auto lib = small_library();
  lib.cells[0].pins[1].timing[0].stages[0].miller_fall = -1e-18;
  EXPECT_THROW(written(lib), hop::Error);
  lib = small_library();
  lib.cells[0].pins[1].timing[0].stages[0].node_cap_rise = -1e-18;
  EXPECT_THROW(written(lib), hop::Error);
  lib = small_library();
  lib.cells[0].pins[1].timing[0].stages[0].node.clear();
  EXPECT_THROW(written(lib), hop::Error);
}

TEST(LibertyWriter, PinChargeReadsBackInCoulombs) {
  auto lib = small_library();
  auto& stages = lib.cells[0].pins[1].timing[0].stages;
  stages[0].pin_charge = {{0, 1.2}, {0, 1.2}, {0, -4e-15, 12e-15, 8e-15}};
  std::string text = written(lib);
  EXPECT_NE(text.find("define_group (hopdelay_pin_charge, ccsn_first_stage);"), std::string::npos);
  EXPECT_NE(text.find("hopdelay_pin_charge (hopdelay_dc_2x2) {"), std::string::npos) << text;
  hop::Library back = hop::parse_liberty(text, "written.lib");
  const auto& q = back.cells[0].pin("Y")->timing[0].stages[0].pin_charge;
  ASSERT_EQ(q.charge.size(), 4u);
  EXPECT_NEAR(q.charge[1], -4e-15, 1e-24);
  EXPECT_NEAR(q.charge[2], 12e-15, 1e-24);

  // only the first stage carries one, and its values must fill the index
  stages.push_back(stages[0]);
  stages[0].node = "net1";
  EXPECT_THROW(written(lib), hop::Error);
  lib = small_library();
  lib.cells[0].pins[1].timing[0].stages[0].pin_charge = {{0, 1.2}, {0, 1.2}, {0, -4e-15, 12e-15}};
  EXPECT_THROW(written(lib), hop::Error);
}

TEST(LibertyWriter, UnknownUnitAndShortTableFail) {
  auto lib = small_library();
  lib.header.time_unit = 3e-9;
  std::ostringstream out;
  EXPECT_THROW(written(lib), hop::Error);
  lib = small_library();
  lib.cells[0].pins[1].timing[0].cell_rise.values.pop_back();
  EXPECT_THROW(written(lib), hop::Error);
}

}  // namespace
