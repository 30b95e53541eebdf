#pragma once
#include <set>
#include <string>
#include <vector>

namespace hop {

// a CSV file with a header line; fields hold no commas or quotes
struct CsvTable {
  std::string source;
  std::vector<std::string> columns;
  std::vector<std::vector<std::string>> rows;
  std::vector<int> lines;  // file line of each row
  size_t column(const std::string& name) const;  // throws naming the file and the column
};

CsvTable read_csv(const std::string& path);
CsvTable parse_csv(const std::string& text, const std::string& source);

// one joined point; times in ps
struct ComparePoint {
  std::string instance;
  std::string cell;
  std::string output_edge;
  std::string sink;
  double input_slew_ps = 0;
  double delay = 0, delay_reference = 0;
  double slew = 0, slew_reference = 0;
  double iopath = 0, iopath_reference = 0;              // against the driver pin's crossing
  double interconnect = 0, interconnect_reference = 0;  // against pin-to-sink time
  std::string label;  // the case, when several are compared at once
};

// joins on instance, output_edge and sink; a row on one side only throws. An empty cell set keeps all.
std::vector<ComparePoint> join_points(const CsvTable& hopdelay, const CsvTable& reference,
                                      const std::set<std::string>& cells);

// the smallest reference magnitude that an error is taken against: 2 ps is 5% of it
constexpr double error_floor_ps = 40.0;

// 100 (value - reference) / max(|reference|, 40 ps)
double error_pct(double value, double reference);

// worst |error_pct| over (value, reference) pairs; an empty list throws
double worst_error_pct(const std::vector<std::pair<double, double>>& pairs);

// a text histogram of percentages, one line a bin
std::string histogram(const std::string& title, const std::vector<double>& errors);

// the error of largest magnitude, with its sign; an empty list throws
double signed_worst(const std::vector<double>& errors);

// one line of signed worst errors for each cell and output edge
std::string worst_by_cell_and_edge(const std::vector<ComparePoint>& points);

// the side-by-side table, the histograms and the "name = value" figures, worst over every case
std::string compare_report(const std::vector<ComparePoint>& points);

// one case of a comparison: a label and its two CSV files
struct CompareCase {
  std::string label;
  std::string hopdelay;
  std::string reference;
};

// labelled pairs of files; labels default to the HopDelay file's name up to its first dot and must
// differ. Unequal counts of the two kinds of file throw.
std::vector<CompareCase> compare_cases(const std::vector<std::string>& hopdelay,
                                       const std::vector<std::string>& reference,
                                       const std::vector<std::string>& labels);

}  // namespace hop
