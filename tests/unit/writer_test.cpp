#include <gtest/gtest.h>

#include <cmath>
#include <sstream>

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
  arc.dc_current = {"ccsn_first_stage", {0, 1.2}, {0, 1.2}, {1e-3, 0, 0, -2e-3}};
  y.timing.push_back(arc);
  cell.pins = {a, y};
  lib.cells.push_back(cell);
  return lib;
}

std::string written(const hop::Library& lib) {
  hop::LibertyExtras extras;
  extras.miller[hop::miller_key("sg13g2_inv_4", "Y", lib.cells[0].pins[1].timing[0])] = {3e-15, 4e-15};
  std::ostringstream out;
  hop::write_liberty(lib, out, extras);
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
  EXPECT_NE(text.find("miller_cap_rise : 0.003;"), std::string::npos);
  EXPECT_NE(text.find("\"1, 0\""), std::string::npos);
  EXPECT_NE(text.find("\"0, -2\""), std::string::npos);
  EXPECT_NE(text.find("area : 10.8864;"), std::string::npos);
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
                           "slew_derate_from_library : 1;", "define_group (hopdelay_pin_current, timing);",
                           "define (related_input, hopdelay_pin_current, string);", "pg_pin (VDD)", "pg_pin (VSS)",
                           "variable_1 : input_voltage;", "variable_2 : output_voltage;"}) {
    EXPECT_NE(text.find(line), std::string::npos) << line;
  }
}

TEST(LibertyWriter, FirstStageNeedsMillerCapacitance) {
  std::ostringstream out;
  EXPECT_THROW(hop::write_liberty(small_library(), out), hop::Error);
}

TEST(LibertyWriter, MultiStageGroupNamesItsInput) {
  auto lib = small_library();
  lib.cells[0].pins[1].timing[0].dc_current.group = "hopdelay_pin_current";
  std::ostringstream out;
  hop::write_liberty(lib, out);
  EXPECT_NE(out.str().find("hopdelay_pin_current () {\n          related_input : \"A\";"), std::string::npos);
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
