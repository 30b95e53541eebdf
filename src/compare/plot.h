#pragma once
#include <string>
#include <vector>

#include "compare/compare.h"

namespace hop {

// a histogram to draw, with the name of its PNG file without the extension
struct PlotHistogram {
  std::string figure;
  std::string title;
  std::vector<double> errors;
};

// a sink waveform to draw, from a time_ps,volts file
struct PlotWaveform {
  std::string label;
  std::string file;
};

// stage delay and sink slew histograms of every column that stands for itself
std::vector<PlotHistogram> plot_histograms(const std::vector<ColumnErrors>& columns);

// the interpreter of the plot script: HOP_PYTHON, else /usr/bin/python3
std::string plot_interpreter();

// writes the data and the plot script into the folder and runs the script; returns the PNG files,
// one for each histogram and waveforms.png when waveforms are given. A waveform file that is not
// time_ps,volts with rising times, an interpreter that cannot start, a script that fails or a PNG
// that is missing afterwards throws.
std::vector<std::string> draw_plots(const std::string& folder, const std::vector<PlotHistogram>& histograms,
                                    const std::vector<PlotWaveform>& waveforms);

}  // namespace hop
