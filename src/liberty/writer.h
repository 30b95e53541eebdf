#pragma once
#include <map>
#include <ostream>
#include <string>

#include "liberty/library.h"

namespace hop {

// Miller capacitance of one arc's first stage, farads
struct MillerCap {
  double rise = 0;
  double fall = 0;
};

// figures the in-memory model does not carry
struct LibertyExtras {
  std::map<std::string, MillerCap> miller;  // key from miller_key()
  std::string generator;                     // comment line naming the command that wrote the file
};

std::string miller_key(const std::string& cell, const std::string& pin, const TimingArc& arc);

// writes the library in its header's units; the in-memory figures are SI
void write_liberty(const Library& lib, std::ostream& out);
void write_liberty(const Library& lib, std::ostream& out, const LibertyExtras& extras);

// a figure in library units, as written in tables and attributes
std::string liberty_number(double value);

}  // namespace hop
