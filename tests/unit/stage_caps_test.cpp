#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <fmt/format.h>
#include <map>
#include <sstream>
#include <string>

#include "characterize/characterize.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "source_root.h"

namespace fs = std::filesystem;

namespace {

// gate-drain overlap of the kit's low-voltage devices: eps_ox LOV / TOXOV per metre of width, with
// eps_ox = 3.9 eps_0, LOV 29.423 nm and TOXOV 2.2404 nm (nmos), LOV 25.254 nm and TOXOV 1.9704 nm (pmos),
// from sg13g2_moslv_parm.lib of the kit's typical section
constexpr double kEpsilonOxide = 3.9 * 8.8541878e-12;
constexpr double kNmosOverlap = kEpsilonOxide * 29.423e-9 / 2.2404e-9;
constexpr double kPmosOverlap = kEpsilonOxide * 25.254e-9 / 1.9704e-9;

std::vector<hop::StageModel> inverter_stages(const fs::path& folder) {
  hop::CharacterizeOptions options;
  options.decks = fs::path(kSourceRoot) / "decks";
  options.work_dir = folder / "run";
  options.cache_dir = folder / "cache";
  options.jobs = 1;
  std::string log;
  auto stages = hop::characterize_stages(options, "sg13g2_inv_4", log);
  std::printf("%s", log.c_str());
  return stages;
}

TEST(StageCapacitance, InverterMillerAgainstTheOverlapByHand) {
  fs::path folder = fs::temp_directory_path() / ("hop_stage_caps_" + std::to_string(::getpid()));
  auto stages = inverter_stages(folder);
  fs::remove_all(folder);

  // sg13g2_inv_4: nmos 2.96 um, pmos 4.48 um, about 3.33 fF of overlap in all; at the switching bias
  // both devices are saturated, so their channels add little towards the drain
  const double hand = kNmosOverlap * 2.96e-6 + kPmosOverlap * 4.48e-6;
  ASSERT_EQ(stages.size(), 1u);
  std::printf("overlap by hand %.4g fF, miller_cap_rise %.4g fF, miller_cap_fall %.4g fF\n", hand * 1e15,
              stages[0].miller_rise * 1e15, stages[0].miller_fall * 1e15);
  EXPECT_NEAR(stages[0].miller_rise / hand, 1, 0.10);
  EXPECT_NEAR(stages[0].miller_fall / hand, 1, 0.10);
  EXPECT_EQ(stages[0].node, "Y");
}

// the unloaded cell's own transfer curve in a second session crosses half the supply at the input
// where the stage's DC table has its zero
TEST(StageCapacitance, SwitchingBiasAgainstTheTransferCurve) {
  fs::path folder = fs::temp_directory_path() / ("hop_stage_bias_" + std::to_string(::getpid()));
  auto stages = inverter_stages(folder);
  ASSERT_EQ(stages.size(), 1u);
  double table = hop::switching_input(stages[0].current, 0.6, "sg13g2_inv_4");

  std::string netlist = hop::kit_cell_netlist("sg13g2_inv_4");
  std::istringstream header(netlist.substr(0, netlist.find('\n')));
  std::string word, nodes;
  header >> word >> word;
  while (header >> word) {
    nodes += " " + (word == "A" ? std::string("in") : word == "Y" ? std::string("out")
                    : word == "VDD" ? std::string("vdd") : std::string("0"));
  }
  std::string deck = fmt::format(
      "* transfer curve of sg13g2_inv_4\n{}{}vdd vdd 0 1.2\nvin in 0 0\nx1{} sg13g2_inv_4\n.control\n"
      "set num_threads=1\ndc vin 0 1.2 0.5m\nmeas dc v_switch when v(out)=0.6\necho \"switch $&v_switch\"\n"
      ".endc\n.end\n",
      hop::kit_model_header("typ"), netlist, nodes);
  hop::SpiceOptions spice;
  spice.work_dir = folder / "curve";
  spice.cache_dir = folder / "cache";
  spice.workers = 1;
  std::string output = hop::run_spice({{"transfer_curve", deck, {}, {}}}, spice)[0].output;
  fs::remove_all(folder);

  std::istringstream lines(output);
  std::string line;
  double curve = -1;
  int found = 0;
  while (std::getline(lines, line)) {
    std::istringstream fields(line);
    if (fields >> word && word == "switch") {
      ASSERT_TRUE(static_cast<bool>(fields >> curve)) << line;
      ++found;
    }
  }
  ASSERT_EQ(found, 1) << output;
  std::printf("switching input: DC table %.4f V, transfer curve %.4f V\n", table, curve);
  EXPECT_NEAR(table, curve, 0.005);
}

// the pin charge table's slopes against a small-signal run of the cell at two biases: one with the output
// still at its rail while the pin nears its threshold, one past the edge. The pin's own capacitance is
// about twice the share towards the output, so swapped axes or a factor of 2 can't pass.
TEST(StageCapacitance, PinChargeAgainstTheSmallSignalRun) {
  fs::path folder = fs::temp_directory_path() / ("hop_stage_pin_" + std::to_string(::getpid()));
  auto stages = inverter_stages(folder);
  ASSERT_EQ(stages.size(), 1u);
  const hop::PinCharge& q = stages[0].pin_charge;
  ASSERT_FALSE(q.empty());

  const std::vector<std::pair<double, double>> biases = {{0.55, 1.2}, {1.0, 0.0}};
  std::string netlist = hop::kit_cell_netlist("sg13g2_inv_4");
  std::string deck = fmt::format("* pin capacitances of sg13g2_inv_4\n{}{}vdd vdd 0 1.2\n.param pin=0 out=0 flip=0\n"
                                 "vin in 0 dc {{pin}} ac {{1 - flip}}\nvout out 0 dc {{out}} ac {{flip}}\n"
                                 "x1 out in vdd 0 sg13g2_inv_4\n.control\nset num_threads=1\n",
                                 hop::kit_model_header("typ"), netlist);
  for (size_t b = 0; b < biases.size(); ++b) {
    for (int flip : {0, 1}) {
      deck += fmt::format("alterparam pin={}\nalterparam out={}\nalterparam flip={}\nreset\nac lin 1 1e8 1e8\n"
                          "let c = imag(i(vin)) / (2 * pi * 1e8)\necho \"cap {} {} $&c\"\n",
                          biases[b].first, biases[b].second, flip, b, flip);
    }
  }
  deck += ".endc\n.end\n";
  hop::SpiceOptions spice;
  spice.work_dir = folder / "ac";
  spice.cache_dir = folder / "cache";
  spice.workers = 1;
  std::string output = hop::run_spice({{"pin_capacitance", deck, {}, {}}}, spice)[0].output;
  fs::remove_all(folder);

  // vin's current: -C_pin with the pin driven, C_miller with the output driven
  std::map<std::pair<int, int>, double> measured;
  std::istringstream lines(output);
  std::string line, word;
  while (std::getline(lines, line)) {
    std::istringstream fields(line);
    int b = 0, flip = 0;
    double value = 0;
    if (fields >> word && word == "cap") {
      ASSERT_TRUE(static_cast<bool>(fields >> b >> flip >> value)) << line;
      measured[{b, flip}] = value;
    }
  }
  ASSERT_EQ(measured.size(), 4u) << output;
  for (size_t b = 0; b < biases.size(); ++b) {
    const auto [pin, out] = biases[b];
    const double step = 0.006;
    const double own = (q.at(pin + step, out) - q.at(pin - step, out)) / (2 * step);
    const double miller = -(q.at(pin, out + step) - q.at(pin, out - step)) / (2 * step);
    const double own_ac = -measured[{static_cast<int>(b), 0}];
    const double miller_ac = measured[{static_cast<int>(b), 1}];
    std::printf("pin %.2f V, output %.2f V: table %.4g and %.4g fF, small-signal %.4g and %.4g fF\n", pin, out,
                own * 1e15, miller * 1e15, own_ac * 1e15, miller_ac * 1e15);
    EXPECT_NEAR(own / own_ac, 1, 0.02);
    EXPECT_NEAR(miller / miller_ac, 1, 0.02);
  }
}

}  // namespace
