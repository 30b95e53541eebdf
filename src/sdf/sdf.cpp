#include "sdf/sdf.h"

#include <cctype>
#include <cmath>
#include <fstream>

#include <fmt/format.h>

#include "util/error.h"

namespace hop {

namespace {

// SDF identifiers escape every character that is not a letter, digit or underscore
std::string escape(const std::string& name) {
  std::string out;
  for (char c : name) {
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') out += '\\';
    out += c;
  }
  return out;
}

// "inst/pin" keeps its divider; each part is escaped
std::string path(const std::string& name) {
  std::string out;
  size_t start = 0;
  while (true) {
    size_t slash = name.find('/', start);
    out += escape(name.substr(start, slash == std::string::npos ? std::string::npos : slash - start));
    if (slash == std::string::npos) break;
    out += '/';
    start = slash + 1;
  }
  return out;
}

std::string value(const std::optional<double>& seconds, const std::string& where) {
  if (!seconds) return "()";
  if (!std::isfinite(*seconds)) throw Error(fmt::format("SDF value for {} is not finite", where));
  double ps = *seconds * 1e12;
  std::string v = fmt::format("{:.3f}", ps);
  if (v == "-0.000") v = "0.000";
  return fmt::format("({0}:{0}:{0})", v);
}

}  // namespace

void write_sdf(const SdfDesign& design, std::ostream& out) {
  if (design.design.empty()) throw Error("SDF design has no name");
  out << "(DELAYFILE\n";
  out << "  (SDFVERSION \"3.0\")\n";
  out << fmt::format("  (DESIGN \"{}\")\n", design.design);
  out << "  (PROGRAM \"hopdelay\")\n";
  out << "  (DIVIDER /)\n";
  out << "  (TIMESCALE 1ps)\n";

  if (!design.interconnects.empty()) {
    out << "  (CELL\n";
    out << fmt::format("    (CELLTYPE \"{}\")\n", design.design);
    out << "    (INSTANCE)\n";
    out << "    (DELAY\n      (ABSOLUTE\n";
    for (const auto& i : design.interconnects) {
      std::string where = i.from + " -> " + i.to;
      out << fmt::format("        (INTERCONNECT {} {} {} {})\n", path(i.from), path(i.to), value(i.rise, where),
                         value(i.fall, where));
    }
    out << "      )\n    )\n  )\n";
  }

  for (const auto& cell : design.cells) {
    if (cell.iopaths.empty()) continue;
    out << "  (CELL\n";
    out << fmt::format("    (CELLTYPE \"{}\")\n", cell.cell_type);
    out << fmt::format("    (INSTANCE {})\n", path(cell.instance));
    out << "    (DELAY\n      (ABSOLUTE\n";
    for (const auto& p : cell.iopaths) {
      std::string where = cell.instance + " " + p.from + " -> " + p.to;
      std::string iopath = fmt::format("(IOPATH {} {} {} {})", escape(p.from), escape(p.to), value(p.rise, where),
                                       value(p.fall, where));
      if (p.cond.empty()) {
        out << "        " << iopath << "\n";
      } else {
        out << fmt::format("        (COND {} {})\n", p.cond, iopath);
      }
    }
    out << "      )\n    )\n  )\n";
  }
  out << ")\n";
}

void write_sdf(const SdfDesign& design, const std::string& file) {
  std::ofstream out(file);
  if (!out) throw Error(fmt::format("{}: cannot write SDF file", file));
  write_sdf(design, out);
  out.close();
  if (!out) throw Error(fmt::format("{}: write failed", file));
}

}  // namespace hop
