#include "liberty/writer.h"

#include <fmt/format.h>

#include <cmath>
#include <vector>

#include "util/error.h"

namespace hop {

namespace {

struct Unit {
  double scale;
  const char* text;
};

std::string unit_text(double value, const std::vector<Unit>& units, const char* what) {
  for (const auto& u : units) {
    if (std::abs(value - u.scale) <= 1e-9 * u.scale) return u.text;
  }
  throw Error(fmt::format("the Liberty writer has no spelling for {} {:g}", what, value));
}

std::string list(const std::vector<double>& values, double scale) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) {
    if (i) text += ", ";
    text += liberty_number(values[i] / scale);
  }
  return text;
}

struct Template {
  std::string name;
  std::vector<double> index_1;
  std::vector<double> index_2;
};

class Writer {
 public:
  Writer(const Library& lib, std::ostream& out, const LibertyExtras& extras)
      : lib_(lib), out_(out), extras_(extras), header_(lib.header) {}

  void write() {
    check_header();
    collect_templates();
    if (!extras_.generator.empty()) out_ << "/* " << extras_.generator << " */\n";
    out_ << "library (" << lib_.name << ") {\n";
    write_header();
    for (const auto& t : delay_templates_) write_template(t, "input_net_transition", "total_output_net_capacitance",
                                                          header_.time_unit, header_.capacitive_load_unit);
    for (const auto& t : current_templates_) write_template(t, "input_voltage", "output_voltage",
                                                            header_.voltage_unit, header_.voltage_unit);
    for (const auto& cell : lib_.cells) write_cell(cell);
    out_ << "}\n";
  }

 private:
  void check_header() const {
    if (lib_.name.empty()) throw Error("library has no name");
    if (header_.nom_voltage <= 0) throw Error(fmt::format("library {} has no nom_voltage", lib_.name));
  }

  static const Template* find(const std::vector<Template>& list, const std::vector<double>& i1,
                              const std::vector<double>& i2) {
    for (const auto& t : list) {
      if (t.index_1 == i1 && t.index_2 == i2) return &t;
    }
    return nullptr;
  }

  void add(std::vector<Template>& list, const std::string& stem, const std::vector<double>& i1,
           const std::vector<double>& i2) {
    if (find(list, i1, i2)) return;
    std::string base = fmt::format("{}_{}x{}", stem, i1.size(), i2.size());
    std::string name = base;
    for (int k = 2;; ++k) {
      bool taken = false;
      for (const auto& t : list) taken = taken || t.name == name;
      if (!taken) break;
      name = fmt::format("{}_{}", base, k);
    }
    list.push_back({name, i1, i2});
  }

  void collect_templates() {
    for (const auto& cell : lib_.cells) {
      for (const auto& pin : cell.pins) {
        for (const auto& arc : pin.timing) {
          for (const Table2* t : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
            if (t->empty()) continue;
            if (t->values.size() != t->index_1.size() * t->index_2.size()) {
              throw Error(fmt::format("cell {} pin {}: a table has {} values for a {}x{} index", cell.name,
                                      pin.name, t->values.size(), t->index_1.size(), t->index_2.size()));
            }
            add(delay_templates_, "hopdelay_delay", t->index_1, t->index_2);
          }
          for (const auto& stage : arc.stages) {
            const auto& dc = stage.current;
            if (dc.current.size() != dc.input_voltage.size() * dc.output_voltage.size() || dc.empty()) {
              throw Error(fmt::format("cell {} pin {}: the DC current table of stage {} has {} values for a {}x{} "
                                      "index", cell.name, pin.name, stage.node, dc.current.size(),
                                      dc.input_voltage.size(), dc.output_voltage.size()));
            }
            add(current_templates_, "hopdelay_dc", dc.input_voltage, dc.output_voltage);
            const auto& q = stage.pin_charge;
            if (q.empty()) continue;
            if (q.charge.size() != q.input_voltage.size() * q.output_voltage.size()) {
              throw Error(fmt::format("cell {} pin {}: the pin charge table of stage {} has {} values for a {}x{} "
                                      "index", cell.name, pin.name, stage.node, q.charge.size(),
                                      q.input_voltage.size(), q.output_voltage.size()));
            }
            add(current_templates_, "hopdelay_dc", q.input_voltage, q.output_voltage);
          }
        }
      }
    }
  }

  void write_header() {
    const auto& h = header_;
    out_ << "  delay_model : table_lookup;\n";
    out_ << "  time_unit : \"" << unit_text(h.time_unit, {{1e-9, "1ns"}, {1e-12, "1ps"}}, "time_unit") << "\";\n";
    out_ << "  voltage_unit : \"" << unit_text(h.voltage_unit, {{1, "1V"}, {1e-3, "1mV"}}, "voltage_unit") << "\";\n";
    out_ << "  current_unit : \""
         << unit_text(h.current_unit, {{1e-3, "1mA"}, {1e-6, "1uA"}, {1, "1A"}}, "current_unit") << "\";\n";
    out_ << "  pulling_resistance_unit : \""
         << unit_text(h.pulling_resistance_unit, {{1e3, "1kohm"}, {1, "1ohm"}}, "pulling_resistance_unit")
         << "\";\n";
    out_ << "  leakage_power_unit : \"1nW\";\n";
    out_ << "  capacitive_load_unit (1, "
         << unit_text(h.capacitive_load_unit, {{1e-12, "pf"}, {1e-15, "ff"}}, "capacitive_load_unit") << ");\n";
    out_ << "  nom_process : " << liberty_number(h.nom_process) << ";\n";
    out_ << "  nom_voltage : " << liberty_number(h.nom_voltage) << ";\n";
    out_ << "  nom_temperature : " << liberty_number(h.nom_temperature) << ";\n";
    auto pct = [&](const char* name, double fraction) {
      out_ << "  " << name << " : " << liberty_number(100 * fraction) << ";\n";
    };
    pct("input_threshold_pct_rise", h.input_threshold_rise);
    pct("input_threshold_pct_fall", h.input_threshold_fall);
    pct("output_threshold_pct_rise", h.output_threshold_rise);
    pct("output_threshold_pct_fall", h.output_threshold_fall);
    pct("slew_lower_threshold_pct_rise", h.slew_lower_rise);
    pct("slew_lower_threshold_pct_fall", h.slew_lower_fall);
    pct("slew_upper_threshold_pct_rise", h.slew_upper_rise);
    pct("slew_upper_threshold_pct_fall", h.slew_upper_fall);
    out_ << "  slew_derate_from_library : " << liberty_number(h.slew_derate) << ";\n";
    out_ << "  voltage_map (VDD, " << liberty_number(h.nom_voltage / h.voltage_unit) << ");\n";
    out_ << "  voltage_map (VSS, 0);\n";
    out_ << "  operating_conditions (" << lib_.name << ") {\n";
    out_ << "    process : " << liberty_number(h.nom_process) << ";\n";
    out_ << "    voltage : " << liberty_number(h.nom_voltage / h.voltage_unit) << ";\n";
    out_ << "    temperature : " << liberty_number(h.nom_temperature) << ";\n";
    out_ << "  }\n";
    out_ << "  default_operating_conditions : " << lib_.name << ";\n";
    out_ << "  define_group (" << kMiddleStageGroup << ", timing);\n";
    out_ << "  define_group (" << kPinChargeGroup << ", ccsn_first_stage);\n";
    for (const char* group : {"ccsn_first_stage", kMiddleStageGroup, "ccsn_last_stage"}) {
      out_ << "  define (hopdelay_node, " << group << ", string);\n";
      out_ << "  define (hopdelay_node_cap_rise, " << group << ", float);\n";
      out_ << "  define (hopdelay_node_cap_fall, " << group << ", float);\n";
    }
    out_ << "  define (miller_cap_rise, " << kMiddleStageGroup << ", float);\n";
    out_ << "  define (miller_cap_fall, " << kMiddleStageGroup << ", float);\n";
  }

  void write_template(const Template& t, const char* variable_1, const char* variable_2, double scale_1,
                      double scale_2) {
    out_ << "  lu_table_template (" << t.name << ") {\n";
    out_ << "    variable_1 : " << variable_1 << ";\n";
    out_ << "    variable_2 : " << variable_2 << ";\n";
    out_ << "    index_1 (\"" << list(t.index_1, scale_1) << "\");\n";
    out_ << "    index_2 (\"" << list(t.index_2, scale_2) << "\");\n";
    out_ << "  }\n";
  }

  void write_values(const std::string& indent, const std::vector<double>& values, size_t columns, double scale) {
    out_ << indent << "values ( \\\n";
    size_t rows = values.size() / columns;
    for (size_t i = 0; i < rows; ++i) {
      std::vector<double> row(values.begin() + i * columns, values.begin() + (i + 1) * columns);
      out_ << indent << "  \"" << list(row, scale) << "\"" << (i + 1 < rows ? ", \\\n" : " \\\n");
    }
    out_ << indent << ");\n";
  }

  void write_table(const char* kind, const Table2& t) {
    if (t.empty()) return;
    const Template* tmpl = find(delay_templates_, t.index_1, t.index_2);
    out_ << "        " << kind << " (" << tmpl->name << ") {\n";
    write_values("          ", t.values, t.index_2.size(), header_.time_unit);
    out_ << "        }\n";
  }

  void write_stage(const std::string& group, const StageModel& stage) {
    const auto& dc = stage.current;
    const Template* tmpl = find(current_templates_, dc.input_voltage, dc.output_voltage);
    double cap = header_.capacitive_load_unit;
    out_ << "        " << group << " () {\n";
    if (group != kMiddleStageGroup) {
      out_ << "          is_needed : true;\n";
      out_ << "          is_inverting : true;\n";
      out_ << "          stage_type : both;\n";
    }
    out_ << "          miller_cap_rise : " << liberty_number(stage.miller_rise / cap) << ";\n";
    out_ << "          miller_cap_fall : " << liberty_number(stage.miller_fall / cap) << ";\n";
    out_ << "          hopdelay_node : \"" << stage.node << "\";\n";
    out_ << "          hopdelay_node_cap_rise : " << liberty_number(stage.node_cap_rise / cap) << ";\n";
    out_ << "          hopdelay_node_cap_fall : " << liberty_number(stage.node_cap_fall / cap) << ";\n";
    // Liberty's dc_current is positive out of the stage into its output node, as in memory
    out_ << "          dc_current (" << tmpl->name << ") {\n";
    write_values("            ", dc.current, dc.output_voltage.size(), header_.current_unit);
    out_ << "          }\n";
    const auto& q = stage.pin_charge;
    if (!q.empty()) {
      if (group != "ccsn_first_stage") throw Error("only a first stage carries a pin charge table");
      const Template* charge = find(current_templates_, q.input_voltage, q.output_voltage);
      out_ << "          " << kPinChargeGroup << " (" << charge->name << ") {\n";
      write_values("            ", q.charge, q.output_voltage.size(), cap * header_.voltage_unit);
      out_ << "          }\n";
    }
    out_ << "        }\n";
  }

  void write_stages(const std::string& cell, const std::string& pin, const TimingArc& arc) {
    const auto& stages = arc.stages;
    for (size_t k = 0; k < stages.size(); ++k) {
      if (stages[k].miller_rise < 0 || stages[k].miller_fall < 0 || stages[k].node_cap_rise < 0 ||
          stages[k].node_cap_fall < 0 || stages[k].node.empty()) {
        throw Error(fmt::format("cell {} pin {}: stage {} of the arc from {} has a negative capacitance or no node "
                                "name", cell, pin, k + 1, arc.related_pin));
      }
      const char* group = k == 0 ? "ccsn_first_stage" : k + 1 == stages.size() ? "ccsn_last_stage" : kMiddleStageGroup;
      write_stage(group, stages[k]);
    }
  }

  void write_pin(const Cell& cell, const Pin& pin) {
    double cap = header_.capacitive_load_unit;
    out_ << "    pin (" << pin.name << ") {\n";
    out_ << "      direction : " << pin.direction << ";\n";
    out_ << "      related_power_pin : VDD;\n";
    out_ << "      related_ground_pin : VSS;\n";
    if (!pin.function.empty()) out_ << "      function : \"" << pin.function << "\";\n";
    if (pin.direction == "input") {
      out_ << "      capacitance : " << liberty_number(pin.capacitance / cap) << ";\n";
      out_ << "      rise_capacitance : " << liberty_number(pin.rise_capacitance / cap) << ";\n";
      out_ << "      fall_capacitance : " << liberty_number(pin.fall_capacitance / cap) << ";\n";
    }
    if (pin.max_capacitance) out_ << "      max_capacitance : " << liberty_number(*pin.max_capacitance / cap) << ";\n";
    if (pin.max_transition) {
      out_ << "      max_transition : " << liberty_number(*pin.max_transition / header_.time_unit) << ";\n";
    }
    for (const auto& arc : pin.timing) {
      out_ << "      timing () {\n";
      out_ << "        related_pin : \"" << arc.related_pin << "\";\n";
      if (!arc.timing_sense.empty()) out_ << "        timing_sense : " << arc.timing_sense << ";\n";
      out_ << "        timing_type : " << (arc.timing_type.empty() ? "combinational" : arc.timing_type) << ";\n";
      if (!arc.when.empty()) out_ << "        when : \"" << arc.when << "\";\n";
      if (!arc.sdf_cond.empty()) out_ << "        sdf_cond : \"" << arc.sdf_cond << "\";\n";
      write_table("cell_rise", arc.cell_rise);
      write_table("rise_transition", arc.rise_transition);
      write_table("cell_fall", arc.cell_fall);
      write_table("fall_transition", arc.fall_transition);
      write_stages(cell.name, pin.name, arc);
      out_ << "      }\n";
    }
    out_ << "    }\n";
  }

  void write_cell(const Cell& cell) {
    out_ << "  cell (" << cell.name << ") {\n";
    out_ << "    area : " << liberty_number(cell.area) << ";\n";
    out_ << "    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n";
    out_ << "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n";
    for (const auto& pin : cell.pins) {
      if (pin.direction == "input") write_pin(cell, pin);
    }
    for (const auto& pin : cell.pins) {
      if (pin.direction != "input") write_pin(cell, pin);
    }
    out_ << "  }\n";
  }

  const Library& lib_;
  std::ostream& out_;
  const LibertyExtras& extras_;
  const LibraryHeader& header_;
  std::vector<Template> delay_templates_;
  std::vector<Template> current_templates_;
};

}  // namespace

std::string liberty_number(double value) {
  if (!std::isfinite(value)) throw Error("the Liberty writer was given a value that is not finite");
  if (value == 0) return "0";
  std::string text = fmt::format("{:.6g}", value);
  return text;
}

void write_liberty(const Library& lib, std::ostream& out) { write_liberty(lib, out, LibertyExtras{}); }

void write_liberty(const Library& lib, std::ostream& out, const LibertyExtras& extras) {
  Writer(lib, out, extras).write();
}

}  // namespace hop
