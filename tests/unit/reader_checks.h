#pragma once
#include <functional>
#include <string>

#include <gtest/gtest.h>

#include "util/error.h"
#include "source_root.h"

namespace hop {

inline std::string case_file(const std::string& name) {
  return kSourceRoot + "/tests/cases/readers/" + name;
}

// the message of the error that the action throws, empty when it throws none
inline std::string error_message(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

// the message must start with "FILE:LINE:" and contain the text
inline void expect_error(const std::function<void()>& run, const std::string& file, int line,
                         const std::string& text) {
  try {
    run();
    FAIL() << "no error for " << file;
  } catch (const Error& e) {
    std::string message = e.what();
    EXPECT_EQ(message.rfind(file + ":" + std::to_string(line) + ":", 0), 0u) << message;
    EXPECT_NE(message.find(text), std::string::npos) << message;
  }
}

}  // namespace hop
