#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <set>
#include <sstream>

#include "characterize/characterize.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "util/error.h"

namespace fs = std::filesystem;

namespace {

std::string read_text(const fs::path& file) {
  std::ifstream in(file);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string ports(const hop::CellSpec& spec, const std::string& netlist) {
  std::istringstream in(netlist.substr(0, netlist.find('\n')));
  std::string word, nodes;
  in >> word >> word;
  while (in >> word) {
    std::string node = word == spec.input ? "in" : word == spec.output ? "out" : word == "VDD" ? "vdd" : "vss";
    nodes += (nodes.empty() ? "" : " ") + node;
  }
  return nodes;
}

// bilinear I(V_in, V_out) written as a sum of input hat functions times piecewise-linear rows; ngspice's
// pwl() extrapolates along its end segments, so flat points at +-10 V clamp it as DcCurrent::at does
std::string current_expression(const hop::DcCurrent& dc, const std::string& in, const std::string& out) {
  const auto& x = dc.input_voltage;
  const auto& y = dc.output_voltage;
  std::string text;
  for (size_t i = 0; i < x.size(); ++i) {
    std::string hat = "pwl(v(" + in + ")";
    hat += fmt::format(",-10,{}", i == 0 ? 1 : 0);
    if (i > 0) hat += fmt::format(",{:.6g},0", x[i - 1]);
    hat += fmt::format(",{:.6g},1", x[i]);
    if (i + 1 < x.size()) hat += fmt::format(",{:.6g},0", x[i + 1]);
    hat += fmt::format(",10,{})", i + 1 == x.size() ? 1 : 0);
    const double* row_values = &dc.current[i * y.size()];
    std::string row = fmt::format("pwl(v({}),-10,{:.6g}", out, row_values[0]);
    for (size_t j = 0; j < y.size(); ++j) row += fmt::format(",{:.6g},{:.6g}", y[j], row_values[j]);
    row += fmt::format(",10,{:.6g})", row_values[y.size() - 1]);
    text += (i ? "\n+ +" : "") + hat + "*" + row;
  }
  return text;
}

class Playback : public ::testing::TestWithParam<std::string> {
 protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("hop_playback_" + std::to_string(::getpid()));
    options_.work_dir = folder_ / "run";
    options_.cache_dir = folder_ / "cache";
    options_.workers = 1;
    options_.timeout_s = 300;
  }
  void TearDown() override { fs::remove_all(folder_); }
  fs::path folder_;
  hop::SpiceOptions options_;
};

// the quasi-static pin-to-output table of a two-stage cell has no first-stage delay, so its
// playback delay misses by about 0.2 ns (doc/accuracy.rst); its slews still have to hold
const std::set<std::string> kListedMisses = {"sg13g2_buf_8 first edge delay", "sg13g2_buf_8 second edge delay"};

// the DC current table, played back as a behavioural source, against the transistor cell on the
// same input ramp (1 ns, 20%-80%) into the same 1 pF load
TEST_P(Playback, DelayAndSlewWithinFivePercent) {
  const auto& spec = hop::cell_spec(GetParam());
  const double vdd = 1.2, slew = 1e-9, load = 1e-12;
  const fs::path decks = fs::path(HOP_SOURCE_DIR) / "decks";
  std::string netlist = hop::kit_cell_netlist(spec.name);
  std::string nodes = ports(spec, netlist);
  bool inverting = spec.timing_sense == "negative_unate";

  hop::DcGrid grid = hop::dc_grid(vdd);
  std::map<std::string, std::string> values = {
      {"CELL", spec.name}, {"INPUT", spec.input}, {"OUTPUT", spec.output}, {"STATE", "none"},
      {"MODELS", hop::kit_model_header("typ")}, {"VDD", "1.2"}, {"NETLIST", netlist}, {"PORTS", nodes},
      {"IN_FROM", "0"}, {"IN_TO", fmt::format("{:.6g}", vdd + 0.25 * (grid.input[1] - grid.input[0]))},
      {"IN_STEP", fmt::format("{:.6g}", grid.input[1] - grid.input[0])},
      {"OUT_FROM", fmt::format("{:.6g}", grid.output.front())},
      {"OUT_TO", fmt::format("{:.6g}", grid.output.back() + 0.25 * (grid.output[1] - grid.output[0]))},
      {"OUT_STEP", fmt::format("{:.6g}", grid.output[1] - grid.output[0])},
      {"HOLD_RISE", inverting ? "0" : "1.2"}, {"HOLD_FALL", inverting ? "1.2" : "0"}};
  hop::SpiceJob dc_job{"playback_dc_" + spec.name, hop::fill_template(read_text(decks / "dc.sp"), values, "dc.sp"),
                       {}, {}};
  auto dc = hop::parse_dc(hop::run_spice({dc_job}, options_)[0].output, grid, dc_job.name).current;

  // the transistor cell and the played-back table run as two sessions on the same input ramp
  std::string ramp = fmt::format("vin in 0 pwl(0 0 20p 0 {:.6g} 1.2 5n 1.2 {:.6g} 0)\n", 20e-12 + slew / 0.6,
                                 5e-9 + slew / 0.6);
  std::string cell_deck = fmt::format("* {} transistors\n{}{}vdd vdd 0 1.2\nvss vss 0 0\n{}xcell {} {}\ncout out 0 {:.6g}\n",
                                      spec.name, hop::kit_model_header("typ"), netlist, ramp, nodes, spec.name, load);
  std::string table_deck = fmt::format("* {} DC current table\n{}{}bplay 0 out i = {}\ncout out 0 {:.6g}\n.ic v(out)={}\n",
                                       spec.name, hop::kit_model_header("typ"), ramp,
                                       current_expression(dc, "in", "out"), load, inverting ? "1.2" : "0");
  const char* first = inverting ? "fall" : "rise";
  const char* second = inverting ? "rise" : "fall";
  std::string control = ".control\nset num_threads=1\ntran 2p 10n 0 2p\n";
  control += fmt::format("meas tran d1 trig v(in) val=0.6 rise=1 targ v(out) val=0.6 {}=1\n", first);
  control += fmt::format("meas tran d2 trig v(in) val=0.6 fall=1 targ v(out) val=0.6 {}=1\n", second);
  control += fmt::format("meas tran s1 trig v(out) val={1} {0}=1 targ v(out) val={2} {0}=1\n", first,
                         inverting ? "0.96" : "0.24", inverting ? "0.24" : "0.96");
  control += fmt::format("meas tran s2 trig v(out) val={1} {0}=1 targ v(out) val={2} {0}=1\n", second,
                         inverting ? "0.24" : "0.96", inverting ? "0.96" : "0.24");
  control += "echo \"edges $&d1 $&s1 $&d2 $&s2\"\n.endc\n.end\n";
  hop::SpiceJob cell_job{"playback_cell_" + spec.name, cell_deck + control, {}, {}};
  hop::SpiceJob table_job{"playback_table_" + spec.name, table_deck + control, {}, {}};
  auto results = hop::run_spice({cell_job, table_job}, options_);
  std::string output = results[0].output + results[1].output;

  std::istringstream lines(output);
  std::string line;
  std::vector<double> v;
  while (std::getline(lines, line)) {
    if (line.rfind("edges ", 0) != 0) continue;
    std::istringstream words(line.substr(6));
    double x;
    while (words >> x) v.push_back(x);
  }
  ASSERT_EQ(v.size(), 8u) << output;
  const char* names[4] = {"first edge delay", "first edge slew", "second edge delay", "second edge slew"};
  for (int k = 0; k < 4; ++k) {
    double error = (v[4 + k] - v[k]) / std::abs(v[k]);
    bool listed = kListedMisses.count(spec.name + " " + names[k]) > 0;
    std::printf("%s %s: transistors %.4g ns, table %.4g ns, %+.2f%%%s\n", spec.name.c_str(), names[k], v[k] * 1e9,
                v[4 + k] * 1e9, 100 * error, listed ? " (listed miss)" : "");
    // a listed miss must still miss, so that mending it forces the list to be updated
    if (listed) {
      EXPECT_GT(std::abs(error), 0.05) << spec.name << " " << names[k] << " now passes: take it off kListedMisses";
    } else {
      EXPECT_LE(std::abs(error), 0.05) << spec.name << " " << names[k];
    }
  }
}

INSTANTIATE_TEST_SUITE_P(Cells, Playback, ::testing::Values("sg13g2_inv_4", "sg13g2_buf_8"));

}  // namespace
