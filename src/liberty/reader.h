#pragma once
#include <string>

#include "liberty/library.h"

namespace hop {

// reads a Liberty file into the SI model; errors name file and line
Library read_liberty(const std::string& path);

// same, from text already in memory; source is the name used in messages
Library parse_liberty(const std::string& text, const std::string& source);

}  // namespace hop
