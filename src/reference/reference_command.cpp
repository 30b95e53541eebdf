#include <fmt/format.h>

#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <set>
#include <sstream>

#include "cases/case.h"
#include "commands.h"
#include "liberty/reader.h"
#include "reference/reference.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "util/error.h"

namespace hop {

namespace {

struct ReferenceSettings {
  std::string case_file;
  std::string library_file;
  std::vector<std::string> cells;
  std::string header_file;
  std::string netlist_file;
  std::string corner = "typ";
  std::string out;
  int jobs = 0;
  std::string work_dir = "build/run";
  std::string cache_dir = "build/cache";
};

std::string read_file(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + what + " " + path);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

void run_reference(const ReferenceSettings& settings) {
  const auto start = std::chrono::steady_clock::now();
  const Case design = read_case(settings.case_file);
  const Library library = read_liberty(settings.library_file);

  // sessions: every net with each of its drivers, all of them or those of the named cells
  struct Session {
    const CaseNet* net;
    const CaseDriver* driver;
  };
  std::vector<Session> sessions;
  std::set<std::string> named(settings.cells.begin(), settings.cells.end());
  for (const auto& net : design.nets) {
    for (const auto& driver : net.drivers) {
      if (named.empty() || named.count(driver.cell)) sessions.push_back({&net, &driver});
    }
  }
  for (const auto& cell : named) {
    bool found = false;
    for (const auto& session : sessions) found = found || session.driver->cell == cell;
    if (!found) throw Error("case " + design.name + " has no driver of cell " + cell);
  }

  // models and supply
  std::string header;
  std::string header_source;
  if (settings.header_file.empty()) {
    header = kit_model_header(settings.corner) + fmt::format(".param vdd={:g}\n", corner_vdd(settings.corner));
    header_source = "the kit header of corner " + settings.corner;
  } else {
    header = read_file(settings.header_file, "model header");
    header_source = settings.header_file;
  }
  const double vdd = header_vdd(header, header_source);
  const std::string netlist_text =
      settings.netlist_file.empty() ? std::string() : read_file(settings.netlist_file, "cell netlist");

  std::vector<SpiceJob> jobs;
  std::set<std::string> names;
  for (const auto& session : sessions) {
    const CaseDriver& driver = *session.driver;
    std::string netlist = netlist_text;
    std::string netlist_source = settings.netlist_file;
    if (settings.netlist_file.empty()) {
      netlist = kit_cell_netlist(driver.cell);
      netlist_source = "the kit netlist";
    }
    const SettlingWindow window = settling_window(design, *session.net, driver, library);
    const std::string label = session.net->name.empty() ? driver.cell : session.net->name + " " + driver.cell;
    std::cout << fmt::format("{}: settling {:.2f} ns after the rising input, {:.2f} ns after the falling input\n",
                             label, window.after_rise * 1e9, window.after_fall * 1e9);
    SpiceJob job = reference_job(design, *session.net, driver, window, header, netlist, netlist_source, vdd);
    if (!names.insert(job.name).second) job.name += "_" + std::to_string(jobs.size() + 1);
    names.insert(job.name);
    jobs.push_back(job);
  }

  SpiceOptions options;
  options.work_dir = settings.work_dir;
  options.cache_dir = settings.cache_dir;
  options.workers = settings.jobs;
  options.corner = settings.corner;
  const std::vector<SpiceResult> results = run_spice(jobs, options);
  if (results.size() != jobs.size()) {
    throw Error(fmt::format("{} ngspice sessions asked, {} returned", jobs.size(), results.size()));
  }

  std::vector<ReferenceRow> rows;
  int cached = 0;
  for (size_t i = 0; i < jobs.size(); ++i) {
    const SpiceResult* result = nullptr;
    for (const auto& candidate : results) {
      if (candidate.name == jobs[i].name) result = &candidate;
    }
    if (!result) throw Error("no ngspice result for " + jobs[i].name);
    cached += result->cached ? 1 : 0;
    auto measurements = parse_measurements(result->output, result->name);
    auto cell_rows = reference_rows(design, *sessions[i].net, *sessions[i].driver, measurements, vdd, result->name);
    rows.insert(rows.end(), cell_rows.begin(), cell_rows.end());
  }

  std::filesystem::path out(settings.out);
  if (out.has_parent_path()) std::filesystem::create_directories(out.parent_path());
  std::ofstream file(out, std::ios::binary);
  file << reference_csv(rows);
  file.close();
  if (!file) throw Error("cannot write " + settings.out);

  const double elapsed =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << fmt::format("wrote {}: {} points from {} ngspice sessions ({} cached) in {:.1f} s\n", settings.out,
                           rows.size(), jobs.size(), cached, elapsed);
}

}  // namespace

void add_reference_command(CLI::App& app) {
  auto* sub = app.add_subcommand("reference", "time a case's stages in ngspice on the transistor netlists");
  auto settings = std::make_shared<ReferenceSettings>();
  sub->add_option("--case", settings->case_file, "case file (tests/cases/NAME.toml)")->required();
  sub->add_option("--lib", settings->library_file, "HopDelay's Liberty file of the corner, for the settling windows")
      ->required();
  sub->add_option("--cells", settings->cells, "driver cells to run (default: every driver of the case)")
      ->delimiter(',');
  sub->add_option("--header", settings->header_file, "model header with .lib, .temp and .param vdd lines");
  sub->add_option("--netlist", settings->netlist_file, "cell netlist (default: the kit's)");
  sub->add_option("--corner", settings->corner, "corner of the kit header (typ, slow, fast)");
  sub->add_option("--out", settings->out, "reference CSV")->required();
  sub->add_option("--jobs", settings->jobs, "ngspice workers (0: the number of cores)");
  sub->add_option("--work", settings->work_dir, "run folders");
  sub->add_option("--cache", settings->cache_dir, "result cache");
  sub->callback([settings] { run_reference(*settings); });
}

}  // namespace hop
