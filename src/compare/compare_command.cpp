#include <iostream>
#include <memory>
#include <set>

#include "commands.h"
#include "compare/compare.h"
#include "util/error.h"

namespace hop {

void add_compare_command(CLI::App& app) {
  auto* sub = app.add_subcommand("compare", "HopDelay's per-sink times against the ngspice reference");
  auto hopdelay_file = std::make_shared<std::string>();
  auto reference_file = std::make_shared<std::string>();
  auto cells = std::make_shared<std::vector<std::string>>();
  sub->add_option("--hopdelay", *hopdelay_file, "per-sink CSV of hopdelay delay")->required();
  sub->add_option("--reference", *reference_file, "CSV of hopdelay reference")->required();
  sub->add_option("--cells", *cells, "driver cells to compare (default: all)")->delimiter(',');

  sub->callback([hopdelay_file, reference_file, cells] {
    const CsvTable hopdelay = read_csv(*hopdelay_file);
    const CsvTable reference = read_csv(*reference_file);
    const auto points = join_points(hopdelay, reference, std::set<std::string>(cells->begin(), cells->end()));
    std::cout << compare_report(points);
  });
}

}  // namespace hop
