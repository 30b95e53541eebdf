#include <iostream>
#include <memory>
#include <set>

#include "commands.h"
#include "compare/compare.h"
#include "util/error.h"

namespace hop {

void add_compare_command(CLI::App& app) {
  auto* sub = app.add_subcommand("compare", "HopDelay's per-sink times against the ngspice reference");
  auto hopdelay_files = std::make_shared<std::vector<std::string>>();
  auto reference_files = std::make_shared<std::vector<std::string>>();
  auto labels = std::make_shared<std::vector<std::string>>();
  auto cells = std::make_shared<std::vector<std::string>>();
  sub->add_option("--hopdelay", *hopdelay_files, "per-sink CSV of hopdelay delay, once for each case")->required();
  sub->add_option("--reference", *reference_files, "CSV of hopdelay reference, in the same order")->required();
  sub->add_option("--label", *labels, "case names, in the same order (default: the HopDelay file's name)");
  sub->add_option("--cells", *cells, "driver cells to compare (default: all)")->delimiter(',');

  sub->callback([hopdelay_files, reference_files, labels, cells] {
    const std::set<std::string> chosen(cells->begin(), cells->end());
    std::vector<ComparePoint> points;
    for (const auto& item : compare_cases(*hopdelay_files, *reference_files, *labels)) {
      for (auto point : join_points(read_csv(item.hopdelay), read_csv(item.reference), chosen)) {
        point.label = item.label;
        points.push_back(point);
      }
    }
    std::cout << compare_report(points);
  });
}

}  // namespace hop
