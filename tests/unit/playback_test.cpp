#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fmt/format.h>
#include <map>
#include <set>
#include <sstream>

#include "behavioural.h"
#include "characterize/characterize.h"
#include "compare/compare.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "util/error.h"
#include "source_root.h"

namespace fs = std::filesystem;

namespace {

constexpr double kVdd = 1.2;

// the playback bound in seconds: 5% or 2 ps, whichever is larger
double error_of(double model, double transistor) { return hop::error_pct(model * 1e12, transistor * 1e12); }
bool within_bound(double model, double transistor) { return std::abs(error_of(model, transistor)) <= 5; }

TEST(PlaybackBound, JustInsideAndJustPast) {
  EXPECT_TRUE(within_bound(104.99e-12, 100e-12));
  EXPECT_FALSE(within_bound(105.01e-12, 100e-12));
  EXPECT_TRUE(within_bound(95.01e-12, 100e-12));
  EXPECT_FALSE(within_bound(94.99e-12, 100e-12));
  // below 40 ps the 2 ps floor holds
  EXPECT_TRUE(within_bound(21.99e-12, 20e-12));
  EXPECT_FALSE(within_bound(22.01e-12, 20e-12));
}

// the stage chain as behavioural sources with its capacitances as parameters, the last stage's scaled;
// node k is stage k's output
std::string chain_netlist(const std::vector<hop::StageModel>& stages, const std::string& tag, const std::string& input,
                          const std::string& output, double cap_scale) {
  std::string text;
  std::string previous = input;
  for (size_t k = 0; k < stages.size(); ++k) {
    std::string node = k + 1 == stages.size() ? output : fmt::format("{}_n{}", tag, k);
    text += fmt::format("b{}_{} 0 {} i = {}\n", tag, k, node, hop::current_expression(stages[k].current, previous, node));
    double scale = k + 1 == stages.size() ? cap_scale : 1;
    text += fmt::format("cg{}_{} {} 0 {{cg{}*{}}}\n", tag, k, node, k, scale);
    text += fmt::format("cm{}_{} {} {} {{cm{}*{}}}\n", tag, k, previous, node, k, scale);
    previous = node;
  }
  return text;
}

// the capacitances of every stage for one output edge; stage k's own node alternates with k
std::string edge_parameters(const std::vector<hop::StageModel>& stages, bool output_rising) {
  std::string text;
  for (size_t k = 0; k < stages.size(); ++k) {
    bool rising = output_rising == ((stages.size() - 1 - k) % 2 == 0);
    text += fmt::format("alterparam cg{}={:.6g}\nalterparam cm{}={:.6g}\n", k, stages[k].node_cap(rising), k,
                        stages[k].miller(rising));
  }
  return text;
}

// 2 kOhm and 3 pF in 20 pi segments, as in line2k
std::string line(const std::string& tag, const std::string& from, const std::string& far) {
  std::string text;
  std::string previous = from;
  for (int k = 1; k <= 20; ++k) {
    std::string node = k == 20 ? far : fmt::format("{}_l{}", tag, k);
    text += fmt::format("r{0}_{1} {2} {3} 100\nca{0}_{1} {2} 0 75f\ncb{0}_{1} {3} 0 75f\n", tag, k, previous, node);
    previous = node;
  }
  return text;
}

struct Load {
  std::string name;
  bool line = false;
  double farads = 0;
};

struct Edge {
  double delay = 0;
  double slew = 0;
};

class Playback : public ::testing::TestWithParam<std::string> {
 protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("hop_playback_" + std::to_string(::getpid()) + "_" + GetParam());
    options_.corner = "typ";
    options_.decks = fs::path(kSourceRoot) / "decks";
    options_.work_dir = folder_ / "run";
    options_.cache_dir = folder_ / "cache";
    options_.jobs = 1;
    spice_.work_dir = folder_ / "play";
    spice_.cache_dir = folder_ / "cache";
    spice_.workers = 1;
    spice_.timeout_s = 600;
  }
  void TearDown() override { fs::remove_all(folder_); }
  fs::path folder_;
  hop::CharacterizeOptions options_;
  hop::SpiceOptions spice_;
};

// the cell's own output capacitance, the mean of the last stage's node and Miller capacitances over
// both edges as first characterised with the input held at the rail; fixed, so that the load does not
// move with the capacitances under test
const std::map<std::string, double> kOwnLoad = {{"sg13g2_inv_4", 4.808e-15}, {"sg13g2_buf_8", 9.352e-15}};

// listed misses stay misses, so that mending one forces the list to change; none at present
const std::set<std::string> kListedMisses = {};

// the stage models, played back as behavioural sources with their capacitances, against the transistor
// cell on the same input ramp into 1 pF, into line2k (pin and far end) and into a load as small as the
// cell's own output capacitance; a copy with the last stage's capacitances doubled must miss on the small load
TEST_P(Playback, StageModelsAgainstTransistors) {
  const auto& spec = hop::cell_spec(GetParam());
  std::string log;
  auto stages = hop::characterize_stages(options_, spec.name, log);
  std::printf("%s", log.c_str());
  const std::vector<Load> loads = {{"1pF", false, 1e-12}, {"line2k", true, 0}, {"own", false, kOwnLoad.at(spec.name)}};
  const bool inverting = spec.timing_sense == "negative_unate";

  std::string netlist = hop::kit_cell_netlist(spec.name);
  std::istringstream header(netlist.substr(0, netlist.find('\n')));
  std::string word;
  std::vector<std::string> ports;
  header >> word >> word;
  while (header >> word) ports.push_back(word);

  std::string circuit;
  for (const auto& load : loads) {
    for (const char* side : {"t", "m", "d"}) {
      std::string tag = std::string(side) + "_" + load.name;
      std::string pin = tag + "_out";
      if (side[0] == 't') {
        std::string nodes;
        for (const auto& port : ports) {
          nodes += " " + (port == spec.input ? std::string("in") : port == spec.output ? pin
                          : port == "VDD" ? std::string("vdd") : std::string("0"));
        }
        circuit += fmt::format("x{}{} {}\n", tag, nodes, spec.name);
      } else if (side[0] == 'm' || load.name == "own") {
        circuit += chain_netlist(stages, tag, "in", pin, side[0] == 'd' ? 2 : 1);
      } else {
        continue;
      }
      circuit += load.line ? line(tag, pin, tag + "_far") : fmt::format("cl_{} {} 0 {:.6g}\n", tag, pin, load.farads);
    }
  }

  struct Probe {
    std::string load, node, side;
  };
  std::vector<Probe> probes;
  for (const auto& load : loads) {
    for (const char* side : {"t", "m", "d"}) {
      if (side[0] == 'd' && load.name != "own") continue;
      std::string tag = std::string(side) + "_" + load.name;
      probes.push_back({load.name, tag + "_out", side});
      if (load.line) probes.push_back({load.name + " far end", tag + "_far", side});
    }
  }

  int failures = 0, misses = 0;
  for (double slew : {0.1e-9, 1e-9}) {
    double ramp = slew / 0.6;
    double rise_at = 50e-12, fall_at = rise_at + ramp + 30e-9, stop = fall_at + ramp + 30e-9;
    std::string control = ".control\nset num_threads=1\n";
    std::vector<std::pair<bool, size_t>> lines;  // output edge and probe of each echo
    for (bool output_rising : {false, true}) {
      bool second = inverting == output_rising;  // the input's falling edge
      double td = second ? fall_at - 1e-12 : 0;
      control += edge_parameters(stages, output_rising) + "reset\n";
      control += fmt::format("tran 2p {:.6g} 0 2p\n", stop);
      const char* sense = output_rising ? "rise" : "fall";
      for (size_t p = 0; p < probes.size(); ++p) {
        const auto& node = probes[p].node;
        control += fmt::format("meas tran d{0} trig v(in) val=0.6 td={1:.6g} {2}=1 targ v({3}) val=0.6 td={1:.6g} {4}=1\n",
                               p, td, second ? "fall" : "rise", node, sense);
        control += fmt::format("meas tran s{0} trig v({1}) val={2} td={3:.6g} {4}=1 targ v({1}) val={5} td={3:.6g} {4}=1\n",
                               p, node, output_rising ? "0.24" : "0.96", td, sense, output_rising ? "0.96" : "0.24");
        control += fmt::format("echo \"edge {} {} $&d{} $&s{}\"\n", output_rising ? "rise" : "fall", p, p, p);
      }
    }
    control += ".endc\n.end\n";
    std::string deck = fmt::format(
        "* playback of {} stage models at a {:g} ns input\n{}{}.param cg0=0 cm0=0 cg1=0 cm1=0 cg2=0 cm2=0\n"
        "vdd vdd 0 {}\nvin in 0 pwl(0 0 {:.6g} 0 {:.6g} {} {:.6g} {} {:.6g} 0)\n{}{}",
        spec.name, slew * 1e9, hop::kit_model_header("typ"), netlist, kVdd, rise_at, rise_at + ramp, kVdd, fall_at,
        kVdd, fall_at + ramp, circuit, control);
    hop::SpiceJob job{fmt::format("playback_{}_{:g}ns", spec.name, slew * 1e9), deck, {}, {}};
    std::string output = hop::run_spice({job}, spice_)[0].output;

    std::map<std::pair<std::string, size_t>, Edge> measured;
    std::istringstream text(output);
    std::string row;
    while (std::getline(text, row)) {
      if (row.rfind("edge ", 0) != 0) continue;
      std::istringstream fields(row.substr(5));
      std::string edge;
      size_t p = 0;
      Edge e;
      ASSERT_TRUE(static_cast<bool>(fields >> edge >> p >> e.delay >> e.slew)) << row;
      measured[{edge, p}] = e;
    }
    ASSERT_EQ(measured.size(), 2 * probes.size()) << output;

    for (const char* edge : {"fall", "rise"}) {
      for (size_t p = 0; p < probes.size(); ++p) {
        if (probes[p].side == "t") continue;
        size_t reference = p;
        while (probes[reference].side != "t" || probes[reference].load != probes[p].load) --reference;
        const Edge& model = measured.at({edge, p});
        const Edge& cell = measured.at({edge, reference});
        for (int figure = 0; figure < 2; ++figure) {
          double value = figure ? model.slew : model.delay;
          double truth = figure ? cell.slew : cell.delay;
          double error = error_of(value, truth);
          std::string name = fmt::format("{} {} {} {:g}ns {}{}", spec.name, edge, probes[p].load, slew * 1e9,
                                         figure ? "slew" : "delay", probes[p].side == "d" ? " doubled" : "");
          std::printf("%s: transistors %.4g ps, model %.4g ps, %+.2f%%\n", name.c_str(), truth * 1e12, value * 1e12,
                      error);
          bool pass = within_bound(value, truth);
          if (probes[p].side == "d") {
            EXPECT_FALSE(pass) << name << " passes with the last stage's capacitances doubled";
            continue;
          }
          if (kListedMisses.count(name)) {
            ++misses;
            EXPECT_FALSE(pass) << name << " now passes: take it off kListedMisses";
          } else {
            failures += pass ? 0 : 1;
            EXPECT_TRUE(pass) << name;
          }
        }
      }
    }
  }
  std::printf("%s: %d failures, %d listed misses\n", spec.name.c_str(), failures, misses);
}

INSTANTIATE_TEST_SUITE_P(Cells, Playback, ::testing::Values("sg13g2_inv_4", "sg13g2_buf_8"));

}  // namespace
