#pragma once
#include <string>

namespace hop {

// a sink whose pin voltage is kept: the driving instance, its output edge and the sink as inst/pin or a port
struct WaveformPoint {
  std::string instance;
  std::string output_edge;  // rise or fall
  std::string sink;
  bool rising() const { return output_edge == "rise"; }
};

// INSTANCE:EDGE:SINK with EDGE rise or fall; anything else throws
WaveformPoint parse_waveform_point(const std::string& text);
std::string waveform_label(const WaveformPoint& point);

}  // namespace hop
