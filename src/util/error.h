#pragma once
#include <stdexcept>
#include <string>

namespace hop {

// every failure of a reader, a check or a run is one of these; the message names file and line where known
class Error : public std::runtime_error {
 public:
  explicit Error(const std::string& message) : std::runtime_error(message) {}
};

inline Error file_error(const std::string& file, int line, const std::string& message) {
  return Error(file + ":" + std::to_string(line) + ": " + message);
}

}  // namespace hop
