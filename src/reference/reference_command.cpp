#include <fmt/format.h>

#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <optional>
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
  std::string waveform;
  std::string waveform_out;
};

std::string read_file(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + what + " " + path);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

// the probed sink's samples from its run folder, cut to the point's edge
void write_waveform(const ReferenceSettings& settings, const Case& design, const WaveformPoint& point,
                    const WaveformTarget& target, const SettlingWindow& window, const std::vector<SpiceResult>& results,
                    const SpiceJob& job, const SpiceOptions& options, double vdd,
                    const std::vector<ReferenceRow>& rows) {
  const SpiceResult* result = nullptr;
  for (const auto& candidate : results) {
    if (candidate.name == job.name) result = &candidate;
  }
  if (!result) throw Error("no ngspice result for " + job.name);
  const auto measurements = parse_measurements(result->output, job.name);
  const WaveformWindow cut = waveform_window(design, target, point, window, measurements, job.name);

  const std::filesystem::path source = options.work_dir / "w00" / waveform_file;
  const auto samples = read_wrdata(read_file(source.string(), "waveform"), source.string());
  std::filesystem::path out(settings.waveform_out);
  if (out.has_parent_path()) std::filesystem::create_directories(out.parent_path());
  std::ofstream file(out, std::ios::binary);
  file << waveform_csv(samples, cut);
  file.close();
  if (!file) throw Error("cannot write " + settings.waveform_out);

  // the file's 50% crossing beside the CSV's delay
  const double crossing = (first_crossing(samples, 0.5 * vdd, cut.from) - cut.origin) * 1e12;
  for (const auto& row : rows) {
    if (row.instance != point.instance || row.output_edge != point.output_edge || row.sink != point.sink) continue;
    std::cout << fmt::format("wrote {}: {} {} {}, 50% at {:.3f} ps in the file and {:.3f} ps in the CSV\n",
                             settings.waveform_out, point.instance, point.output_edge, point.sink, crossing,
                             row.sink_delay_ps);
    return;
  }
  throw Error("no reference row for the waveform point " + point.instance + " " + point.output_edge + " " +
              point.sink);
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

  // the waveform's point, found before any run
  std::optional<WaveformPoint> point;
  std::optional<WaveformTarget> target;
  if (!settings.waveform.empty()) {
    point = parse_waveform_point(settings.waveform);
    target = find_waveform_point(design, *point);
    if (!named.empty() && !named.count(target->driver->cell)) {
      throw Error("the waveform's driver " + point->instance + " is a " + target->driver->cell +
                  ", which --cells leaves out");
    }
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
  std::vector<SettlingWindow> windows;
  std::set<std::string> names;
  size_t probed = sessions.size();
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
    std::optional<WaveformProbe> probe;
    if (target && target->net == session.net && target->driver == &driver) {
      probe = WaveformProbe{target->slew, target->node};
      probed = jobs.size();
    }
    SpiceJob job = reference_job(design, *session.net, driver, window, header, netlist, netlist_source, vdd, probe);
    if (!names.insert(job.name).second) job.name += "_" + std::to_string(jobs.size() + 1);
    names.insert(job.name);
    jobs.push_back(job);
    windows.push_back(window);
  }

  SpiceOptions options;
  options.work_dir = settings.work_dir;
  options.cache_dir = settings.cache_dir;
  options.workers = settings.jobs;
  options.corner = settings.corner;

  // the session that writes the waveform runs alone and uncached, because the cache keeps no files
  std::vector<SpiceJob> cached_jobs;
  for (size_t i = 0; i < jobs.size(); ++i) {
    if (i != probed) cached_jobs.push_back(jobs[i]);
  }
  std::vector<SpiceResult> results;
  if (!cached_jobs.empty()) results = run_spice(cached_jobs, options);
  SpiceOptions probe_options = options;
  probe_options.work_dir = std::filesystem::path(settings.work_dir) / "waveform";
  probe_options.workers = 1;
  probe_options.use_cache = false;
  if (probed < jobs.size()) {
    const auto probe_results = run_spice({jobs[probed]}, probe_options);
    results.insert(results.end(), probe_results.begin(), probe_results.end());
  }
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

  if (probed < jobs.size()) write_waveform(settings, design, *point, *target, windows[probed], results, jobs[probed],
                                           probe_options, vdd, rows);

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
  auto* waveform = sub->add_option("--waveform", settings->waveform,
                                   "INSTANCE:EDGE:SINK, a point whose sink waveform is written (EDGE: rise or fall "
                                   "of the driver output)");
  auto* waveform_out = sub->add_option("--waveform-out", settings->waveform_out, "the waveform as time_ps,volts");
  waveform->needs(waveform_out);
  waveform_out->needs(waveform);
  sub->callback([settings] { run_reference(*settings); });
}

}  // namespace hop
