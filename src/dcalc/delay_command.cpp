#include <fstream>
#include <iostream>
#include <memory>
#include <thread>

#include <fmt/format.h>

#include "commands.h"
#include "dcalc/design.h"
#include "liberty/reader.h"
#include "util/error.h"

namespace hop {

namespace {

int default_jobs() {
  unsigned cores = std::thread::hardware_concurrency();
  return cores > 0 ? static_cast<int>(cores) : 1;
}

struct DelayArguments {
  std::vector<std::string> libraries;
  std::string verilog;
  std::string sdc;
  std::string spef;
  std::string sdf;
  std::string csv;
  std::string report;
  std::string driver = "two-region";
  std::string handover = "input";
  int max_steps = 20000;
  int jobs = default_jobs();
  std::string waveform;
  std::string waveform_out;
};

std::ofstream open_output(const std::string& path) {
  std::ofstream out(path);
  if (!out) throw Error(fmt::format("cannot write {}", path));
  return out;
}

void write_waveform(const std::vector<WaveformSample>& waveform, const std::string& path) {
  std::ofstream out = open_output(path);
  out << "time_ps,volts\n";
  for (const auto& sample : waveform) out << fmt::format("{:.6f},{:.6f}\n", sample.time * 1e12, sample.volts);
  if (!out) throw Error(fmt::format("cannot write {}", path));
}

void run_delay(const DelayArguments& args) {
  StageOptions options;
  options.driver = parse_driver(args.driver);
  options.handover = parse_handover(args.handover);
  if (options.driver == Driver::linear && options.handover != Handover::input) {
    throw Error("--handover applies to the two-region driver only");
  }
  if (args.max_steps < 1) throw Error("--max-steps must be at least 1");
  options.max_steps = args.max_steps;
  if (args.jobs < 1) throw Error("--jobs must be at least 1");
  if (args.waveform.empty() != args.waveform_out.empty()) throw Error("--waveform and --waveform-out go together");
  if (!args.waveform.empty()) options.waveform = parse_waveform_point(args.waveform);

  std::vector<Library> libraries;
  for (const auto& path : args.libraries) libraries.push_back(read_liberty(path));
  Netlist netlist = read_verilog(args.verilog);
  Constraints constraints = read_sdc(args.sdc);
  Parasitics parasitics = read_spef(args.spef);

  // every output is built in full before a file is opened, so a failed net leaves nothing behind
  DelayResult result =
      calculate_delays(libraries, netlist, constraints, parasitics, options, static_cast<size_t>(args.jobs));

  if (options.waveform) write_waveform(result.waveform, args.waveform_out);
  write_sdf(result.sdf, args.sdf);
  {
    std::ofstream csv = open_output(args.csv);
    write_sink_csv(result.rows, csv);
    if (!csv) throw Error(fmt::format("cannot write {}", args.csv));
  }
  write_delay_report(result.report, options, std::cout);
  if (!args.report.empty()) {
    std::ofstream report = open_output(args.report);
    write_delay_report(result.report, options, report);
    if (!report) throw Error(fmt::format("cannot write {}", args.report));
  }
}

}  // namespace

void add_delay_command(CLI::App& app) {
  auto args = std::make_shared<DelayArguments>();
  auto* sub = app.add_subcommand("delay", "time every net of a netlist and write SDF and the per-sink CSV");
  sub->add_option("--lib", args->libraries, "Liberty file (repeatable)")->required();
  sub->add_option("--verilog", args->verilog, "gate-level netlist")->required();
  sub->add_option("--sdc", args->sdc, "constraints with the input transitions")->required();
  sub->add_option("--spef", args->spef, "parasitics")->required();
  sub->add_option("--sdf", args->sdf, "SDF to write")->required();
  sub->add_option("--csv", args->csv, "per-sink CSV to write")->required();
  sub->add_option("--report", args->report, "copy of the summary to write");
  sub->add_option("--driver", args->driver,
                  "two-region (the arc's stage chain) or linear (the estimate's ramp at Ceff, no current tables)")
      ->capture_default_str();
  sub->add_option("--handover", args->handover,
                  "start of the stage chain: input, or matched, t50 or t_o after the estimate's ramp")
      ->capture_default_str();
  sub->add_option("--max-steps", args->max_steps, "time step limit per transient")->capture_default_str();
  sub->add_option("--jobs", args->jobs, "threads timing the arcs, all cores by default and at most four a core")->capture_default_str();
  sub->add_option("--waveform", args->waveform, "INSTANCE:EDGE:SINK whose sink voltage is written, EDGE rise or fall");
  sub->add_option("--waveform-out", args->waveform_out, "CSV of that waveform (time_ps,volts)");
  sub->callback([args] { run_delay(*args); });
}

}  // namespace hop
