#include "liberty/reader.h"

#include <cctype>
#include <cmath>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "util/error.h"

namespace hop {

namespace {

// parse tree

struct Attribute {
  std::string name;
  std::vector<std::string> values;  // one for a simple attribute, the argument list for a complex one
  bool simple = false;
  int line = 0;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  int line = 0;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;

  const Attribute* attribute(const std::string& name) const {
    for (const auto& a : attributes) {
      if (a.name == name) return &a;
    }
    return nullptr;
  }
  std::string name() const { return names.empty() ? std::string() : names.front(); }
};

// tokens

enum class Kind { word, string, punct, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
};

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  Token next() {
    skip_space();
    Token t;
    t.line = line_;
    if (pos_ >= text_.size()) return t;
    char c = text_[pos_];
    if (c == '"') {
      ++pos_;
      std::string s;
      while (true) {
        if (pos_ >= text_.size()) throw file_error(source_, t.line, "unterminated string");
        char d = text_[pos_++];
        if (d == '"') break;
        if (d == '\\' && pos_ < text_.size() && (text_[pos_] == '\n' || text_[pos_] == '\r')) {
          if (text_[pos_] == '\r') ++pos_;
          if (pos_ < text_.size() && text_[pos_] == '\n') ++pos_;
          ++line_;
          continue;
        }
        if (d == '\n') ++line_;
        s += d;
      }
      t.kind = Kind::string;
      t.text = s;
      return t;
    }
    if (std::string("(){}:;,").find(c) != std::string::npos) {
      ++pos_;
      t.kind = Kind::punct;
      t.text = std::string(1, c);
      return t;
    }
    size_t start = pos_;
    while (pos_ < text_.size() && !is_break(text_[pos_])) ++pos_;
    if (pos_ == start) throw file_error(source_, t.line, fmt::format("unexpected character '{}'", c));
    t.kind = Kind::word;
    t.text = text_.substr(start, pos_ - start);
    return t;
  }

 private:
  static bool is_break(char c) {
    return std::isspace(static_cast<unsigned char>(c)) || std::string("(){}:;,\"\\").find(c) != std::string::npos;
  }

  void skip_space() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (c == '\\') {
        // line continuation: a backslash, optional blanks, then the end of the line
        size_t p = pos_ + 1;
        while (p < text_.size() && (text_[p] == ' ' || text_[p] == '\t' || text_[p] == '\r')) ++p;
        if (p < text_.size() && text_[p] == '\n') {
          pos_ = p + 1;
          ++line_;
        } else {
          throw file_error(source_, line_, "stray backslash");
        }
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int open_line = line_;
        size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) throw file_error(source_, open_line, "unterminated comment");
        for (size_t p = pos_; p < close; ++p) {
          if (text_[p] == '\n') ++line_;
        }
        pos_ = close + 2;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else {
        break;
      }
    }
  }

  const std::string& text_;
  std::string source_;
  size_t pos_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lexer_(text, source), source_(source) {
    advance();
  }

  std::vector<Group> parse_file() {
    std::vector<Group> top;
    while (current_.kind != Kind::end) {
      Token name = expect_word();
      expect("(");
      Group g;
      g.type = name.text;
      g.line = name.line;
      g.names = arguments();
      expect("{");
      body(g);
      top.push_back(std::move(g));
      if (is(";")) advance();
    }
    return top;
  }

 private:
  void advance() { current_ = lexer_.next(); }
  bool is(const char* p) const { return current_.kind == Kind::punct && current_.text == p; }

  [[noreturn]] void fail(const std::string& message) const {
    throw file_error(source_, current_.line, message);
  }

  std::string describe() const {
    if (current_.kind == Kind::end) return "end of file";
    if (current_.kind == Kind::string) return fmt::format("\"{}\"", current_.text);
    return fmt::format("'{}'", current_.text);
  }

  void expect(const char* p) {
    if (!is(p)) fail(fmt::format("expected '{}' but found {}", p, describe()));
    advance();
  }

  Token expect_word() {
    if (current_.kind != Kind::word) fail(fmt::format("expected a name but found {}", describe()));
    Token t = current_;
    advance();
    return t;
  }

  // after '(' up to and including ')'
  std::vector<std::string> arguments() {
    std::vector<std::string> args;
    while (!is(")")) {
      if (current_.kind == Kind::word || current_.kind == Kind::string) {
        args.push_back(current_.text);
        advance();
      } else if (is(",")) {
        advance();
      } else {
        fail(fmt::format("unexpected {} in an argument list", describe()));
      }
    }
    advance();
    return args;
  }

  // after '{' up to and including '}'
  void body(Group& group) {
    while (!is("}")) {
      if (current_.kind == Kind::end) {
        fail(fmt::format("end of file inside group {} ({}) opened at line {}", group.type, group.name(),
                         group.line));
      }
      if (is(";")) {
        advance();
        continue;
      }
      Token name = expect_word();
      if (is(":")) {
        advance();
        if (current_.kind != Kind::word && current_.kind != Kind::string) {
          fail(fmt::format("attribute {} has no value", name.text));
        }
        Attribute a{name.text, {current_.text}, true, name.line};
        int value_line = current_.line;
        advance();
        // unquoted expressions such as "a + b" run on until the semicolon
        while (current_.kind == Kind::word && current_.line == value_line) {
          a.values[0] += " " + current_.text;
          advance();
        }
        if (is(";")) {
          advance();
        } else if (current_.line == value_line && !is("}")) {
          fail(fmt::format("expected ';' after attribute {}", name.text));
        }
        group.attributes.push_back(std::move(a));
      } else if (is("(")) {
        advance();
        std::vector<std::string> args = arguments();
        if (is("{")) {
          advance();
          Group g;
          g.type = name.text;
          g.names = std::move(args);
          g.line = name.line;
          body(g);
          group.groups.push_back(std::move(g));
        } else {
          if (is(";")) advance();
          group.attributes.push_back(Attribute{name.text, std::move(args), false, name.line});
        }
      } else {
        fail(fmt::format("expected ':' or '(' after {}", name.text));
      }
    }
    advance();
  }

  Lexer lexer_;
  std::string source_;
  Token current_;
};

// extraction

struct Template {
  std::string variable_1;
  std::string variable_2;
  std::vector<double> index_1;
  std::vector<double> index_2;
};

double si_prefix(char c, bool& found) {
  found = true;
  switch (c) {
    case 'f': return 1e-15;
    case 'p': return 1e-12;
    case 'n': return 1e-9;
    case 'u': return 1e-6;
    case 'm': return 1e-3;
    case 'k': case 'K': return 1e3;
    case 'M': return 1e6;
    default: found = false; return 1;
  }
}

class Extractor {
 public:
  explicit Extractor(const std::string& source) : source_(source) {}

  Library run(const std::vector<Group>& top) {
    if (top.empty()) throw file_error(source_, 1, "no library group");
    if (top.size() > 1) throw file_error(source_, top[1].line, "more than one top-level group");
    const Group& lib = top.front();
    if (lib.type != "library") {
      throw file_error(source_, lib.line, fmt::format("top-level group is {}, not library", lib.type));
    }

    Library library;
    library.name = lib.name();
    library.source = source_;
    header(lib, library.header);
    header_ = library.header;

    for (const auto& a : lib.attributes) {
      if (a.name == "define_group" && a.values.size() == 2) defined_groups_.insert(a.values[0]);
    }
    for (const auto& g : lib.groups) {
      if (g.type.size() > 9 && g.type.compare(g.type.size() - 9, 9, "_template") == 0) {
        templates_[g.name()] = read_template(g);
      }
    }
    for (const auto& g : lib.groups) {
      if (g.type == "cell") library.cells.push_back(read_cell(g));
    }
    return library;
  }

 private:
  [[noreturn]] void fail(int line, const std::string& message) const { throw file_error(source_, line, message); }

  double number(const std::string& text, int line, const std::string& what) const {
    char* end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(v)) {
      fail(line, fmt::format("{}: '{}' is not a number", what, text));
    }
    return v;
  }

  std::vector<double> numbers(const std::vector<std::string>& parts, int line, const std::string& what) const {
    std::vector<double> out;
    for (const auto& part : parts) {
      std::string item;
      std::istringstream in(part);
      while (std::getline(in, item, ',')) {
        size_t b = item.find_first_not_of(" \t\r\n");
        if (b == std::string::npos) continue;
        size_t e = item.find_last_not_of(" \t\r\n");
        out.push_back(number(item.substr(b, e - b + 1), line, what));
      }
    }
    return out;
  }

  const Attribute& required(const Group& g, const std::string& name) const {
    const Attribute* a = g.attribute(name);
    if (!a) fail(g.line, fmt::format("{} ({}) has no {}", g.type, g.name(), name));
    return *a;
  }

  double simple_number(const Group& g, const std::string& name) const {
    const Attribute& a = required(g, name);
    if (!a.simple || a.values.size() != 1) fail(a.line, fmt::format("{} must be a simple attribute", name));
    return number(a.values[0], a.line, name);
  }

  std::string simple_text(const Group& g, const std::string& name) const {
    const Attribute* a = g.attribute(name);
    if (!a) return {};
    if (!a->simple) fail(a->line, fmt::format("{} must be a simple attribute", name));
    return a->values[0];
  }

  // "1ns", "100ps", "1kohm": a number, an optional SI prefix and the base unit
  double unit(const std::string& text, const std::string& base, int line, const std::string& what) const {
    size_t i = 0;
    while (i < text.size() && (std::isdigit(static_cast<unsigned char>(text[i])) || text[i] == '.')) ++i;
    double scale = 1;
    if (i > 0) scale = number(text.substr(0, i), line, what);
    std::string rest = text.substr(i);
    auto lower = [](std::string s) {
      for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
      return s;
    };
    if (lower(rest) == lower(base)) return scale;
    if (rest.size() == base.size() + 1 && lower(rest.substr(1)) == lower(base)) {
      bool found = false;
      double p = si_prefix(rest[0], found);
      if (found) return scale * p;
    }
    fail(line, fmt::format("{}: cannot read unit '{}'", what, text));
  }

  void header(const Group& lib, LibraryHeader& h) const {
    const char* names[] = {"time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
                           "pulling_resistance_unit", "nom_voltage", "input_threshold_pct_rise",
                           "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
                           "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                           "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                           "slew_derate_from_library"};
    for (const char* n : names) {
      if (!lib.attribute(n)) fail(lib.line, fmt::format("library {} has no {}", lib.name(), n));
    }

    const Attribute& t = required(lib, "time_unit");
    h.time_unit = unit(t.values[0], "s", t.line, "time_unit");
    const Attribute& c = required(lib, "capacitive_load_unit");
    if (c.simple || c.values.size() != 2) fail(c.line, "capacitive_load_unit must be (number, unit)");
    h.capacitive_load_unit = number(c.values[0], c.line, "capacitive_load_unit") *
                             unit(c.values[1], "f", c.line, "capacitive_load_unit");
    const Attribute& v = required(lib, "voltage_unit");
    h.voltage_unit = unit(v.values[0], "V", v.line, "voltage_unit");
    const Attribute& i = required(lib, "current_unit");
    h.current_unit = unit(i.values[0], "A", i.line, "current_unit");
    const Attribute& r = required(lib, "pulling_resistance_unit");
    h.pulling_resistance_unit = unit(r.values[0], "ohm", r.line, "pulling_resistance_unit");

    h.nom_voltage = simple_number(lib, "nom_voltage") * h.voltage_unit;
    if (lib.attribute("nom_temperature")) h.nom_temperature = simple_number(lib, "nom_temperature");
    if (lib.attribute("nom_process")) h.nom_process = simple_number(lib, "nom_process");

    auto pct = [&](const char* n) {
      double value = simple_number(lib, n);
      if (value < 0 || value > 100) fail(required(lib, n).line, fmt::format("{} is out of 0..100", n));
      return value / 100;
    };
    h.input_threshold_rise = pct("input_threshold_pct_rise");
    h.input_threshold_fall = pct("input_threshold_pct_fall");
    h.output_threshold_rise = pct("output_threshold_pct_rise");
    h.output_threshold_fall = pct("output_threshold_pct_fall");
    h.slew_lower_rise = pct("slew_lower_threshold_pct_rise");
    h.slew_lower_fall = pct("slew_lower_threshold_pct_fall");
    h.slew_upper_rise = pct("slew_upper_threshold_pct_rise");
    h.slew_upper_fall = pct("slew_upper_threshold_pct_fall");
    h.slew_derate = simple_number(lib, "slew_derate_from_library");
    if (h.slew_derate <= 0) fail(required(lib, "slew_derate_from_library").line, "slew_derate_from_library must be positive");
    if (h.slew_lower_rise >= h.slew_upper_rise || h.slew_lower_fall >= h.slew_upper_fall) {
      fail(lib.line, "slew lower threshold is not below the upper one");
    }
  }

  Template read_template(const Group& g) const {
    Template t;
    t.variable_1 = simple_text(g, "variable_1");
    t.variable_2 = simple_text(g, "variable_2");
    if (const Attribute* a = g.attribute("index_1")) t.index_1 = numbers(a->values, a->line, "index_1");
    if (const Attribute* a = g.attribute("index_2")) t.index_2 = numbers(a->values, a->line, "index_2");
    return t;
  }

  double variable_scale(const std::string& variable, int line) const {
    if (variable == "input_net_transition" || variable == "time") return header_.time_unit;
    if (variable == "total_output_net_capacitance") return header_.capacitive_load_unit;
    if (variable == "input_voltage" || variable == "output_voltage") return header_.voltage_unit;
    fail(line, fmt::format("table variable {} is not supported", variable));
  }

  struct RawTable {
    std::string variable_1, variable_2;
    std::vector<double> index_1, index_2, values;
  };

  // a table's own index_1/index_2 replace the template's
  RawTable raw_table(const Group& g) const {
    if (g.names.size() != 1) fail(g.line, fmt::format("{} must name one template", g.type));
    auto it = templates_.find(g.names[0]);
    if (it == templates_.end()) fail(g.line, fmt::format("{} uses unknown template {}", g.type, g.names[0]));
    const Template& t = it->second;
    RawTable r{t.variable_1, t.variable_2, t.index_1, t.index_2, {}};
    if (const Attribute* a = g.attribute("index_1")) r.index_1 = numbers(a->values, a->line, "index_1");
    if (const Attribute* a = g.attribute("index_2")) r.index_2 = numbers(a->values, a->line, "index_2");
    const Attribute& values = required(g, "values");
    r.values = numbers(values.values, values.line, "values");
    if (r.variable_1.empty() || r.variable_2.empty() || r.index_1.size() < 2 || r.index_2.size() < 2) {
      fail(g.line, fmt::format("{} ({}) is not a two-axis table with at least two points per axis", g.type,
                               g.names[0]));
    }
    if (r.values.size() != r.index_1.size() * r.index_2.size()) {
      fail(values.line, fmt::format("{} has {} values for a {} x {} index", g.type, r.values.size(),
                                    r.index_1.size(), r.index_2.size()));
    }
    for (const auto* index : {&r.index_1, &r.index_2}) {
      for (size_t k = 1; k < index->size(); ++k) {
        if (!((*index)[k] > (*index)[k - 1])) fail(g.line, fmt::format("{} index is not increasing", g.type));
      }
    }
    return r;
  }

  // delay and transition tables, stored with input slew on index_1 and load on index_2
  Table2 timing_table(const Group& g) const {
    RawTable r = raw_table(g);
    double s1 = variable_scale(r.variable_1, g.line);
    double s2 = variable_scale(r.variable_2, g.line);
    bool straight = r.variable_1 == "input_net_transition" && r.variable_2 == "total_output_net_capacitance";
    bool swapped = r.variable_2 == "input_net_transition" && r.variable_1 == "total_output_net_capacitance";
    if (!straight && !swapped) {
      fail(g.line, fmt::format("{} must be indexed by input_net_transition and total_output_net_capacitance",
                               g.type));
    }
    Table2 t;
    for (double x : r.index_1) t.index_1.push_back(x * s1);
    for (double x : r.index_2) t.index_2.push_back(x * s2);
    t.values.resize(r.values.size());
    size_t n2 = r.index_2.size();
    for (size_t i = 0; i < r.index_1.size(); ++i) {
      for (size_t j = 0; j < n2; ++j) t.values[i * n2 + j] = r.values[i * n2 + j] * header_.time_unit;
    }
    if (swapped) {
      Table2 s;
      s.index_1 = t.index_2;
      s.index_2 = t.index_1;
      s.values.resize(t.values.size());
      size_t n1 = t.index_1.size();
      for (size_t i = 0; i < n1; ++i) {
        for (size_t j = 0; j < n2; ++j) s.values[j * n1 + i] = t.values[i * n2 + j];
      }
      t = std::move(s);
    }
    return t;
  }

  // dc_current is positive for current leaving the stage through its output node, as in Liberty's
  // own inverter example (pull-up on, output below ground, positive current), which is also the
  // sense of hop::DcCurrent
  DcCurrent dc_current(const Group& stage) const {
    const Group* table = nullptr;
    for (const auto& g : stage.groups) {
      if (g.type == "dc_current") {
        if (table) fail(g.line, fmt::format("{} has more than one dc_current table", stage.type));
        table = &g;
      }
    }
    if (!table) fail(stage.line, fmt::format("{} has no dc_current table", stage.type));
    RawTable r = raw_table(*table);
    if (r.variable_1 != "input_voltage" || r.variable_2 != "output_voltage") {
      fail(table->line, "dc_current must be indexed by input_voltage then output_voltage");
    }
    DcCurrent d;
    for (double x : r.index_1) d.input_voltage.push_back(x * header_.voltage_unit);
    for (double x : r.index_2) d.output_voltage.push_back(x * header_.voltage_unit);
    for (double x : r.values) d.current.push_back(x * header_.current_unit);
    return d;
  }

  // the pin's charge in the library's capacitance unit times its voltage unit
  PinCharge pin_charge(const Group& stage) const {
    const Group* table = nullptr;
    for (const auto& g : stage.groups) {
      if (g.type != kPinChargeGroup) continue;
      if (stage.type != "ccsn_first_stage") fail(g.line, fmt::format("{} belongs in ccsn_first_stage", g.type));
      if (!defined_groups_.count(g.type)) {
        fail(g.line, fmt::format("{} is used without define_group in the library", g.type));
      }
      if (table) fail(g.line, fmt::format("{} has more than one {} table", stage.type, g.type));
      table = &g;
    }
    PinCharge q;
    if (!table) return q;
    RawTable r = raw_table(*table);
    if (r.variable_1 != "input_voltage" || r.variable_2 != "output_voltage") {
      fail(table->line, fmt::format("{} must be indexed by input_voltage then output_voltage", kPinChargeGroup));
    }
    for (double x : r.index_1) q.input_voltage.push_back(x * header_.voltage_unit);
    for (double x : r.index_2) q.output_voltage.push_back(x * header_.voltage_unit);
    for (double x : r.values) q.charge.push_back(x * header_.capacitive_load_unit * header_.voltage_unit);
    return q;
  }

  double capacitance(const Group& g, const std::string& name, bool needed) const {
    if (!needed && !g.attribute(name)) return 0;
    double value = simple_number(g, name) * header_.capacitive_load_unit;
    if (value < 0) fail(required(g, name).line, fmt::format("{} is negative", name));
    return value;
  }

  StageModel stage_model(const Group& g) const {
    // every chain alternates its edges stage by stage, and a receiver's pin capacitance is split on that
    // assumption, so a stage that does not invert is refused
    std::string inverting = simple_text(g, "is_inverting");
    if (!inverting.empty() && inverting != "true") {
      fail(g.attribute("is_inverting")->line,
           fmt::format("{} has is_inverting : {}; HopDelay's stage models must invert", g.type, inverting));
    }
    StageModel stage;
    stage.current = dc_current(g);
    stage.miller_rise = capacitance(g, "miller_cap_rise", true);
    stage.miller_fall = capacitance(g, "miller_cap_fall", true);
    stage.node = simple_text(g, "hopdelay_node");
    stage.node_cap_rise = capacitance(g, "hopdelay_node_cap_rise", false);
    stage.node_cap_fall = capacitance(g, "hopdelay_node_cap_fall", false);
    stage.pin_charge = pin_charge(g);
    return stage;
  }

  TimingArc read_timing(const Group& g) const {
    TimingArc arc;
    arc.related_pin = simple_text(g, "related_pin");
    if (arc.related_pin.empty()) fail(g.line, "timing group has no related_pin");
    arc.timing_sense = simple_text(g, "timing_sense");
    arc.timing_type = simple_text(g, "timing_type");
    if (arc.timing_type.empty()) arc.timing_type = "combinational";
    arc.when = simple_text(g, "when");
    arc.sdf_cond = simple_text(g, "sdf_cond");

    const Group* first = nullptr;
    const Group* last = nullptr;
    std::vector<const Group*> middle;
    for (const auto& sub : g.groups) {
      if (sub.type == "cell_rise") arc.cell_rise = timing_table(sub);
      else if (sub.type == "cell_fall") arc.cell_fall = timing_table(sub);
      else if (sub.type == "rise_transition") arc.rise_transition = timing_table(sub);
      else if (sub.type == "fall_transition") arc.fall_transition = timing_table(sub);
      else if (sub.type == "ccsn_first_stage" || sub.type == "ccsn_last_stage") {
        const Group*& slot = sub.type == "ccsn_first_stage" ? first : last;
        if (slot) fail(sub.line, fmt::format("timing group has more than one {}", sub.type));
        slot = &sub;
      } else if (sub.type == kMiddleStageGroup) {
        if (!defined_groups_.count(sub.type)) {
          fail(sub.line, fmt::format("{} is used without define_group in the library", sub.type));
        }
        middle.push_back(&sub);
      }
    }
    if ((last || !middle.empty()) && !first) {
      fail(g.line, "timing group has later stages but no ccsn_first_stage");
    }
    if (!middle.empty() && !last) {
      fail(g.line, fmt::format("timing group has {} but no ccsn_last_stage", kMiddleStageGroup));
    }
    if (first) arc.stages.push_back(stage_model(*first));
    for (const Group* stage : middle) arc.stages.push_back(stage_model(*stage));
    if (last) arc.stages.push_back(stage_model(*last));
    return arc;
  }

  Pin read_pin(const Group& g, const std::string& name) const {
    Pin pin;
    pin.name = name;
    pin.direction = simple_text(g, "direction");
    if (pin.direction.empty()) fail(g.line, fmt::format("pin {} has no direction", name));
    pin.function = simple_text(g, "function");
    double cap = header_.capacitive_load_unit;
    if (g.attribute("capacitance")) pin.capacitance = simple_number(g, "capacitance") * cap;
    pin.rise_capacitance = g.attribute("rise_capacitance") ? simple_number(g, "rise_capacitance") * cap : pin.capacitance;
    pin.fall_capacitance = g.attribute("fall_capacitance") ? simple_number(g, "fall_capacitance") * cap : pin.capacitance;
    if (g.attribute("max_capacitance")) pin.max_capacitance = simple_number(g, "max_capacitance") * cap;
    if (g.attribute("max_transition")) pin.max_transition = simple_number(g, "max_transition") * header_.time_unit;
    for (const auto& sub : g.groups) {
      if (sub.type == "timing") pin.timing.push_back(read_timing(sub));
    }
    return pin;
  }

  Cell read_cell(const Group& g) const {
    Cell cell;
    cell.name = g.name();
    if (cell.name.empty()) fail(g.line, "cell has no name");
    if (g.attribute("area")) cell.area = simple_number(g, "area");
    for (const auto& sub : g.groups) {
      if (sub.type != "pin") continue;
      if (sub.names.empty()) fail(sub.line, "pin has no name");
      for (const auto& n : sub.names) cell.pins.push_back(read_pin(sub, n));
    }
    return cell;
  }

  std::string source_;
  LibraryHeader header_;
  std::map<std::string, Template> templates_;
  std::set<std::string> defined_groups_;
};

}  // namespace

Library parse_liberty(const std::string& text, const std::string& source) {
  Parser parser(text, source);
  std::vector<Group> top = parser.parse_file();
  return Extractor(source).run(top);
}

Library read_liberty(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw file_error(path, 0, "cannot open Liberty file");
  std::stringstream buffer;
  buffer << in.rdbuf();
  return parse_liberty(buffer.str(), path);
}

}  // namespace hop
