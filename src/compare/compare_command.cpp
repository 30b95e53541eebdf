#include <iostream>
#include <memory>
#include <set>

#include "commands.h"
#include "compare/compare.h"
#include "compare/plot.h"
#include "util/error.h"

namespace hop {

namespace {

struct CompareSettings {
  std::vector<std::string> hopdelay_files;
  std::vector<std::string> reference_files;
  std::vector<std::string> labels;
  std::vector<std::string> cells;
  std::vector<std::string> columns;
  std::string plot_dir;
  std::vector<std::string> waveforms;
};

std::vector<PlotWaveform> plot_waveforms(const std::vector<std::string>& specs) {
  std::vector<PlotWaveform> waveforms;
  for (const auto& spec : specs) {
    const size_t equals = spec.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == spec.size()) {
      throw Error("--waveform " + spec + " is not LABEL=FILE");
    }
    waveforms.push_back({spec.substr(0, equals), spec.substr(equals + 1)});
  }
  return waveforms;
}

void run_compare(const CompareSettings& settings) {
  const std::set<std::string> chosen(settings.cells.begin(), settings.cells.end());
  const auto cases = compare_cases(settings.hopdelay_files, settings.reference_files, settings.labels);
  const auto files = column_files(settings.columns, cases);
  const auto waveforms = plot_waveforms(settings.waveforms);
  if (!waveforms.empty() && settings.plot_dir.empty()) throw Error("--waveform needs --plot DIR");

  std::vector<ComparePoint> points;
  for (const auto& item : cases) {
    for (auto point : join_points(read_csv(item.hopdelay), read_csv(item.reference), chosen)) {
      point.label = item.label;
      points.push_back(point);
    }
  }
  for (const auto& file : files) join_column(points, file.label, file.name, read_csv(file.file), chosen);

  const auto order = column_order(files);
  const std::string report = compare_report(points, order);

  // plots before the report, so that a failed plot prints no figures
  std::vector<std::string> pictures;
  if (!settings.plot_dir.empty()) {
    pictures = draw_plots(settings.plot_dir, plot_histograms(column_errors(points, order)), waveforms);
  }
  std::cout << report;
  if (!pictures.empty()) std::cout << "\n" << pictures.size() << " plots in " << settings.plot_dir << "\n";
}

}  // namespace

void add_compare_command(CLI::App& app) {
  auto* sub = app.add_subcommand("compare", "HopDelay's per-sink times against the ngspice reference");
  auto settings = std::make_shared<CompareSettings>();
  sub->add_option("--hopdelay", settings->hopdelay_files, "per-sink CSV of hopdelay delay, once for each case")
      ->required();
  sub->add_option("--reference", settings->reference_files, "CSV of hopdelay reference, in the same order")
      ->required();
  sub->add_option("--label", settings->labels, "case names, in the same order (default: the HopDelay file's name)");
  sub->add_option("--cells", settings->cells, "driver cells to compare (default: all)")->delimiter(',');
  sub->add_option("--column", settings->columns,
                  "CASE:NAME=FILE, a further calculator's per-sink CSV for one case (repeatable)");
  sub->add_option("--plot", settings->plot_dir, "folder for PNG histograms of every column");
  sub->add_option("--waveform", settings->waveforms,
                  "LABEL=FILE, a sink waveform (time_ps,volts) drawn with the others in waveforms.png (repeatable)");
  sub->callback([settings] { run_compare(*settings); });
}

}  // namespace hop
