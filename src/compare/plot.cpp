#include "compare/plot.h"

#include <fmt/format.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <set>

#include "compare/plot_script.h"
#include "util/error.h"

extern char** environ;

namespace hop {

namespace fs = std::filesystem;

namespace {

void write_text(const fs::path& file, const std::string& text) {
  std::ofstream out(file, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw Error("cannot write " + file.string());
}

// samples of a time_ps,volts file, checked before they reach the script
std::string waveform_rows(const PlotWaveform& waveform) {
  const CsvTable table = read_csv(waveform.file);
  if (table.columns != std::vector<std::string>{"time_ps", "volts"}) {
    throw file_error(waveform.file, 1, "the header must be time_ps,volts");
  }
  if (table.rows.size() < 2) throw Error(waveform.file + " holds fewer than two samples");
  std::string out;
  double last = -INFINITY;
  for (size_t r = 0; r < table.rows.size(); ++r) {
    double values[2];
    for (int k = 0; k < 2; ++k) {
      const std::string& text = table.rows[r][k];
      size_t used = 0;
      try {
        values[k] = std::stod(text, &used);
      } catch (const std::logic_error&) {
        used = 0;
      }
      if (text.empty() || used != text.size() || !std::isfinite(values[k])) {
        throw file_error(waveform.file, table.lines[r], table.columns[k] + " " + text + " is not a number");
      }
    }
    if (!(values[0] > last)) throw file_error(waveform.file, table.lines[r], "time does not rise");
    last = values[0];
    out += waveform.label + "," + table.rows[r][0] + "," + table.rows[r][1] + "\n";
  }
  return out;
}

bool png_file(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  char magic[8] = {};
  in.read(magic, sizeof magic);
  return in.gcount() == 8 && std::memcmp(magic, "\x89PNG\r\n\x1a\n", 8) == 0 && fs::file_size(file) > 8;
}

}  // namespace

std::vector<PlotHistogram> plot_histograms(const std::vector<ColumnErrors>& columns) {
  std::vector<PlotHistogram> histograms;
  for (const auto& column : columns) {
    if (!column.same_as.empty()) continue;
    const std::string points = fmt::format(" ({} points)", column.delay.size());
    histograms.push_back({column.name + "_delay", column.name + " stage delay error" + points, column.delay});
    histograms.push_back({column.name + "_slew", column.name + " sink slew error" + points, column.slew});
  }
  return histograms;
}

std::string plot_interpreter() {
  const char* chosen = std::getenv("HOP_PYTHON");
  return chosen && *chosen ? chosen : "/usr/bin/python3";
}

std::vector<std::string> draw_plots(const std::string& folder, const std::vector<PlotHistogram>& histograms,
                                    const std::vector<PlotWaveform>& waveforms) {
  if (histograms.empty() && waveforms.empty()) throw Error("nothing to plot");
  std::error_code error;
  fs::create_directories(folder, error);
  if (error) throw Error("cannot make " + folder + " (" + error.message() + ")");

  // data, and the pictures that the script must leave
  std::vector<fs::path> pictures;
  std::set<std::string> figures;
  std::string table = "figure,title,low_pct,high_pct,count\n";
  for (const auto& item : histograms) {
    if (!figures.insert(item.figure).second) throw Error("two histograms are named " + item.figure);
    if (item.title.find_first_of(",\"\n") != std::string::npos) throw Error("histogram title " + item.title);
    const HistogramBins bins = histogram_bins(item.errors);
    if (bins.counts.empty()) throw Error("histogram " + item.figure + " has no points");
    for (size_t b = 0; b < bins.counts.size(); ++b) {
      table += fmt::format("{},{},{},{},{}\n", item.figure, item.title, bins.first + b * bins.width,
                           bins.first + (b + 1) * bins.width, bins.counts[b]);
    }
    pictures.push_back(fs::path(folder) / (item.figure + ".png"));
  }
  write_text(fs::path(folder) / "histograms.csv", table);

  const fs::path waveform_file = fs::path(folder) / "waveforms.csv";
  fs::remove(waveform_file, error);
  if (!waveforms.empty()) {
    std::set<std::string> labels;
    std::string samples = "label,time_ps,volts\n";
    for (const auto& waveform : waveforms) {
      if (waveform.label.empty() || waveform.label.find_first_of(",\"\n") != std::string::npos) {
        throw Error("waveform label '" + waveform.label + "' must be non-empty, without commas or quotes");
      }
      if (!labels.insert(waveform.label).second) throw Error("two waveforms are labelled " + waveform.label);
      samples += waveform_rows(waveform);
    }
    write_text(waveform_file, samples);
    pictures.push_back(fs::path(folder) / "waveforms.png");
  }
  for (const auto& picture : pictures) fs::remove(picture, error);

  const fs::path script = fs::path(folder) / "plot.py";
  write_text(script, plot_script);

  // the script's own output goes to stderr, because stdout carries the report's figures
  const std::string interpreter = plot_interpreter();
  std::vector<std::string> arguments = {interpreter, script.string(), folder};
  std::vector<char*> argv;
  for (auto& argument : arguments) argv.push_back(argument.data());
  argv.push_back(nullptr);
  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_adddup2(&actions, 2, 1);
  pid_t pid = 0;
  const int started = posix_spawnp(&pid, interpreter.c_str(), &actions, nullptr, argv.data(), environ);
  posix_spawn_file_actions_destroy(&actions);
  if (started != 0) {
    throw Error("cannot start the plot interpreter " + interpreter + " (HOP_PYTHON, else /usr/bin/python3): " +
                std::strerror(started));
  }
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw Error(std::string("waiting for the plot script: ") + std::strerror(errno));
  }
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
    throw Error(fmt::format("the plot script {} failed under {} ({})", script.string(), interpreter,
                            WIFEXITED(status) ? fmt::format("exit status {}", WEXITSTATUS(status))
                                              : fmt::format("signal {}", WTERMSIG(status))));
  }

  std::vector<std::string> written;
  for (const auto& picture : pictures) {
    if (!fs::exists(picture) || !png_file(picture)) {
      throw Error("the plot script left no PNG file " + picture.string());
    }
    written.push_back(picture.string());
  }
  return written;
}

}  // namespace hop
