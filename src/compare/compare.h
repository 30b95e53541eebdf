#pragma once
#include <map>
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

// stage delay and sink slew of a further calculator at one point, in ps
struct SinkTimes {
  double delay = 0;
  double slew = 0;
};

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
  std::map<std::string, SinkTimes> columns;  // further calculators, by column name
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

// bins of width 1, 2 or 5 times a power of ten, about ten of them across the spread
struct HistogramBins {
  double first = 0;
  double width = 0;
  std::vector<int> counts;
};

// an empty list gives no bins
HistogramBins histogram_bins(const std::vector<double>& errors);

// a text histogram of percentages, one line a bin
std::string histogram(const std::string& title, const std::vector<double>& errors);

// the median of the magnitudes; an even count takes the mean of the middle two, an empty list throws
double median_magnitude(const std::vector<double>& errors);

// the error of largest magnitude, with its sign; an empty list throws
double signed_worst(const std::vector<double>& errors);

// one line of signed worst errors for each cell and output edge
std::string worst_by_cell_and_edge(const std::vector<ComparePoint>& points);

// the column of HopDelay's default driver, read from the --hopdelay files
inline const std::string two_region_column = "two_region";

// two columns give the same figures when delay and slew differ by at most this at every point
constexpr double same_column_ps = 0.0005;

// errors of one column against ngspice, in %, on the points it stands on, in report order
struct ColumnErrors {
  std::string name;
  std::vector<std::string> cases;  // labels, in report order
  std::vector<double> delay;
  std::vector<double> slew;
  std::string same_as;  // an earlier column with the same cases and times, which stands for this one
};

// two_region first, then the named columns in their order; each name must be on some point
std::vector<ColumnErrors> column_errors(const std::vector<ComparePoint>& points,
                                        const std::vector<std::string>& columns);

// the side-by-side table, the histograms and the "name = value" figures, worst over every case. The
// further columns appear in the given order, and without an order in that of their names.
std::string compare_report(const std::vector<ComparePoint>& points, const std::vector<std::string>& columns = {});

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

// one file of a further calculator, from --column CASE:NAME=FILE
struct ColumnFile {
  std::string label;
  std::string name;
  std::string file;
};

// the case must be a label of the pairs and each CASE:NAME is given once. A name is a letter followed
// by letters, digits and underscores, and two_region is taken.
std::vector<ColumnFile> column_files(const std::vector<std::string>& specs, const std::vector<CompareCase>& cases);

// the names of the column files in the order of their first file
std::vector<std::string> column_order(const std::vector<ColumnFile>& files);

// adds a calculator's sink times to the points of one case. Rows join by instance, output_edge and
// sink, and with the cell filter a row on one side only, a repeated row, another cell or an input slew
// more than 0.5 ps away throws.
void join_column(std::vector<ComparePoint>& points, const std::string& label, const std::string& name,
                 const CsvTable& table, const std::set<std::string>& cells);

}  // namespace hop
