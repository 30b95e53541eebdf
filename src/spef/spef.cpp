#include "spef/spef.h"

#include <cctype>
#include <cmath>
#include <fstream>
#include <istream>
#include <map>
#include <sstream>
#include <unordered_map>

#include <fmt/format.h>

#include "util/error.h"

namespace hop {

bool SpefNet::has_coupling() const {
  for (const auto& c : capacitors) {
    if (c.coupling) return true;
  }
  return false;
}

const std::string& SpefNet::node(uint32_t position) const {
  if (position >= nodes.size()) {
    throw Error(fmt::format("net {}: node {} is past the net's {} nodes", name, position, nodes.size()));
  }
  return nodes[position];
}

void Parasitics::index_nets() {
  net_index.clear();
  net_index.reserve(nets.size());
  for (size_t k = 0; k < nets.size(); ++k) net_index.emplace(nets[k].name, k);
  indexed_nets = nets.size();
}

const SpefNet* Parasitics::net(const std::string& name) const {
  // a net added, removed or renamed since the index was built would be missed or misplaced
  if (indexed_nets != nets.size()) {
    throw Error(fmt::format("{}: the net index holds {} nets but the parasitics hold {}", source, indexed_nets,
                            nets.size()));
  }
  auto found = net_index.find(name);
  if (found == net_index.end()) return nullptr;
  const SpefNet& net = nets[found->second];
  if (net.name != name) throw Error(fmt::format("{}: the net index is stale at net {}", source, name));
  return &net;
}

namespace {

std::string upper(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

class SpefParser {
 public:
  SpefParser(std::istream& in, const std::string& source) : in_(in), source_(source) { result_.source = source; }

  Parasitics run() {
    try {
      advance();
      first_ = at_end_ ? 1 : line_.number;
      header();
      while (!at_end_) {
        const std::string& key = line_.words[0];
        if (key == "*NAME_MAP") {
          name_map();
        } else if (key == "*PORTS") {
          ports();
        } else if (key == "*D_NET") {
          net();
        } else if (key == "*R_NET") {
          fail(line_.number, "reduced nets (*R_NET) are not supported");
        } else {
          fail(line_.number, fmt::format("unexpected '{}'", line_.text));
        }
      }
    } catch (const Error&) {
      // an unreadable line or an open comment further on is reported ahead of a content error, as it was
      // when the whole file was split into lines first
      if (!reading_failed_) {
        while (!at_end_) advance();
      }
      throw;
    }
    result_.nets.shrink_to_fit();
    result_.index_nets();
    return std::move(result_);
  }

 private:
  struct Line {
    int number = 0;
    std::string text;
    std::vector<std::string> words;
  };

  [[noreturn]] void fail(int line, const std::string& message) const { throw file_error(source_, line, message); }

  [[noreturn]] void fail_reading(int line, const std::string& message) {
    reading_failed_ = true;
    fail(line, message);
  }

  // the next line that holds words, with comments taken out
  void advance() {
    std::string raw;
    while (std::getline(in_, raw)) {
      ++number_;
      if (!raw.empty() && raw.back() == '\r') raw.pop_back();
      std::string clean;
      for (size_t p = 0; p < raw.size(); ++p) {
        if (in_comment_) {
          if (raw.compare(p, 2, "*/") == 0) {
            in_comment_ = false;
            ++p;
          }
          continue;
        }
        if (raw.compare(p, 2, "/*") == 0) {
          in_comment_ = true;
          comment_line_ = number_;
          ++p;
          continue;
        }
        if (raw.compare(p, 2, "//") == 0) break;
        clean += raw[p];
      }
      std::vector<std::string> found = words(clean, number_);
      if (found.empty()) continue;
      size_t b = clean.find_first_not_of(" \t");
      line_.number = number_;
      line_.text = b == std::string::npos ? std::string() : clean.substr(b);
      line_.words = std::move(found);
      last_ = number_;
      return;
    }
    if (in_.bad()) fail_reading(number_, "cannot read the file past this line");
    if (in_comment_) fail_reading(comment_line_, "unterminated comment");
    at_end_ = true;
  }

  std::vector<std::string> words(const std::string& text, int number) {
    std::vector<std::string> out;
    size_t p = 0;
    while (p < text.size()) {
      if (std::isspace(static_cast<unsigned char>(text[p]))) {
        ++p;
      } else if (text[p] == '"') {
        size_t close = text.find('"', p + 1);
        if (close == std::string::npos) fail_reading(number, "unterminated string");
        out.push_back(text.substr(p + 1, close - p - 1));
        p = close + 1;
      } else {
        size_t start = p;
        while (p < text.size() && !std::isspace(static_cast<unsigned char>(text[p]))) {
          if (text[p] == '\\' && p + 1 < text.size()) ++p;
          ++p;
        }
        out.push_back(text.substr(start, p - start));
      }
    }
    return out;
  }

  double number(const std::string& text, int line) const {
    // a triplet min:typ:max gives its typical value
    std::string value = text;
    size_t first = text.find(':');
    if (first != std::string::npos) {
      size_t second = text.find(':', first + 1);
      if (second == std::string::npos || text.find(':', second + 1) != std::string::npos) {
        fail(line, fmt::format("'{}' is not a number or a triplet", text));
      }
      value = text.substr(first + 1, second - first - 1);
    }
    char* end = nullptr;
    double v = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || !std::isfinite(v)) fail(line, fmt::format("'{}' is not a number", text));
    return v;
  }

  double unit(const Line& line, const std::map<std::string, double>& known) const {
    if (line.words.size() != 3) fail(line.number, fmt::format("{} needs a number and a unit", line.words[0]));
    double scale = number(line.words[1], line.number);
    auto it = known.find(upper(line.words[2]));
    if (it == known.end()) fail(line.number, fmt::format("{} has unknown unit '{}'", line.words[0], line.words[2]));
    return scale * it->second;
  }

  char single_char(const Line& line) const {
    if (line.words.size() != 2 || line.words[1].size() != 1) {
      fail(line.number, fmt::format("{} needs one character", line.words[0]));
    }
    return line.words[1][0];
  }

  void header() {
    const std::map<std::string, double> time{{"S", 1}, {"MS", 1e-3}, {"US", 1e-6}, {"NS", 1e-9}, {"PS", 1e-12}, {"FS", 1e-15}};
    const std::map<std::string, double> cap{{"F", 1}, {"MF", 1e-3}, {"UF", 1e-6}, {"NF", 1e-9}, {"PF", 1e-12}, {"FF", 1e-15}};
    const std::map<std::string, double> res{{"OHM", 1}, {"KOHM", 1e3}, {"MOHM", 1e6}};
    const std::map<std::string, double> ind{{"HENRY", 1}, {"MH", 1e-3}, {"UH", 1e-6}};
    bool seen_spef = false;
    bool seen_design = false;
    for (; !at_end_; advance()) {
      const Line& line = line_;
      const std::string& key = line.words[0];
      auto text = [&]() {
        if (line.words.size() != 2) fail(line.number, fmt::format("{} needs one value", key));
        return line.words[1];
      };
      if (key == "*SPEF") {
        result_.spef_version = text();
        seen_spef = true;
      } else if (key == "*DESIGN") {
        result_.design = text();
        seen_design = true;
      } else if (key == "*DATE") {
        result_.date = text();
      } else if (key == "*VENDOR") {
        result_.vendor = text();
      } else if (key == "*PROGRAM") {
        result_.program = text();
      } else if (key == "*VERSION") {
        result_.version = text();
      } else if (key == "*DESIGN_FLOW") {
        result_.design_flow.assign(line.words.begin() + 1, line.words.end());
      } else if (key == "*DIVIDER") {
        result_.divider = single_char(line);
      } else if (key == "*DELIMITER") {
        result_.delimiter = single_char(line);
      } else if (key == "*BUS_DELIMITER") {
        if (line.words.size() < 2 || line.words.size() > 3) fail(line.number, "*BUS_DELIMITER needs one or two characters");
        result_.bus_delimiter = line.words[1] + (line.words.size() == 3 ? line.words[2] : "");
      } else if (key == "*T_UNIT") {
        result_.time_unit = unit(line, time);
      } else if (key == "*C_UNIT") {
        result_.capacitance_unit = unit(line, cap);
      } else if (key == "*R_UNIT") {
        result_.resistance_unit = unit(line, res);
      } else if (key == "*L_UNIT") {
        result_.inductance_unit = unit(line, ind);
      } else {
        break;
      }
    }
    int at = at_end_ ? last_ : line_.number;
    if (!seen_spef) fail(first_, "missing *SPEF header line");
    if (!seen_design) fail(at, "header has no *DESIGN");
    if (result_.time_unit <= 0) fail(at, "header has no *T_UNIT");
    if (result_.capacitance_unit <= 0) fail(at, "header has no *C_UNIT");
    if (result_.resistance_unit <= 0) fail(at, "header has no *R_UNIT");
  }

  bool is_section(const std::string& word) const {
    return word == "*NAME_MAP" || word == "*PORTS" || word == "*D_NET" || word == "*R_NET" ||
           word == "*CONN" || word == "*CAP" || word == "*RES" || word == "*INDUC" || word == "*END";
  }

  void name_map() {
    if (line_.words.size() != 1) fail(line_.number, "*NAME_MAP takes no arguments");
    for (advance(); !at_end_ && !is_section(line_.words[0]); advance()) {
      const Line& line = line_;
      if (line.words.size() != 2 || line.words[0].size() < 2 || line.words[0][0] != '*') {
        fail(line.number, fmt::format("bad name map entry '{}'", line.text));
      }
      std::string index = line.words[0].substr(1);
      for (char c : index) {
        if (!std::isdigit(static_cast<unsigned char>(c))) fail(line.number, fmt::format("bad name map index '{}'", line.words[0]));
      }
      if (!names_.emplace(index, line.words[1]).second) fail(line.number, fmt::format("name map index {} given twice", line.words[0]));
    }
  }

  // resolves *N, also as the part before the delimiter, and writes the node delimiter as ':'
  std::string name(const std::string& word, int line) const {
    std::string out = word;
    if (!out.empty() && out[0] == '*') {
      size_t end = 1;
      while (end < out.size() && std::isdigit(static_cast<unsigned char>(out[end]))) ++end;
      if (end == 1) fail(line, fmt::format("bad name reference '{}'", word));
      auto it = names_.find(out.substr(1, end - 1));
      if (it == names_.end()) fail(line, fmt::format("name map has no {}", out.substr(0, end)));
      out = it->second + out.substr(end);
    }
    // drop escapes and write the last plain delimiter as ':'
    size_t delimiter = std::string::npos;
    for (size_t k = 0; k < out.size(); ++k) {
      if (out[k] == '\\') ++k;
      else if (out[k] == result_.delimiter) delimiter = k;
    }
    std::string plain;
    for (size_t k = 0; k < out.size(); ++k) {
      if (out[k] == '\\' && k + 1 < out.size()) {
        plain += out[++k];
      } else {
        plain += k == delimiter ? ':' : out[k];
      }
    }
    return plain;
  }

  char direction(const std::string& word, int line) const {
    if (word != "I" && word != "O" && word != "B") fail(line, fmt::format("bad direction '{}'", word));
    return word[0];
  }

  void ports() {
    if (line_.words.size() != 1) fail(line_.number, "*PORTS takes no arguments");
    for (advance(); !at_end_ && !is_section(line_.words[0]); advance()) {
      const Line& line = line_;
      if (line.words.size() != 2) fail(line.number, fmt::format("bad port entry '{}'", line.text));
      result_.ports.push_back(SpefPort{name(line.words[0], line.number), direction(line.words[1], line.number)});
    }
  }

  void connection(const Line& line, SpefNet& net) {
    const auto& w = line.words;
    if (w.size() < 3 || (w[0] != "*P" && w[0] != "*I")) fail(line.number, fmt::format("bad connection '{}'", line.text));
    SpefConnection c;
    c.is_port = w[0] == "*P";
    c.name = name(w[1], line.number);
    c.direction = direction(w[2], line.number);
    c.line = line.number;
    for (size_t k = 3; k < w.size();) {
      if (w[k] == "*C" && k + 2 < w.size()) {
        number(w[k + 1], line.number);
        number(w[k + 2], line.number);
        k += 3;
      } else if (w[k] == "*L" && k + 1 < w.size()) {
        c.load = number(w[k + 1], line.number) * result_.capacitance_unit;
        k += 2;
      } else if (w[k] == "*D" && k + 1 < w.size()) {
        c.driving_cell = w[k + 1];
        k += 2;
      } else {
        fail(line.number, fmt::format("cannot read '{}' in connection", w[k]));
      }
    }
    net.connections.push_back(std::move(c));
  }

  void net() {
    const Line& head = line_;
    if (head.words.size() != 3) fail(head.number, "*D_NET needs a net name and a total capacitance");
    SpefNet net;
    net.name = name(head.words[1], head.number);
    net.total_cap = number(head.words[2], head.number) * result_.capacitance_unit;
    net.line = head.number;
    std::unordered_map<std::string, uint32_t> positions;
    auto node = [&](const std::string& word, int line) {
      auto [found, added] = positions.emplace(name(word, line), static_cast<uint32_t>(net.nodes.size()));
      if (added) net.nodes.push_back(found->first);
      return found->second;
    };
    std::string section;
    for (advance(); !at_end_; advance()) {
      const Line& line = line_;
      const std::string& key = line.words[0];
      if (key == "*END") {
        if (line.words.size() != 1) fail(line.number, "*END takes no arguments");
        advance();
        net.connections.shrink_to_fit();
        net.nodes.shrink_to_fit();
        net.capacitors.shrink_to_fit();
        net.resistors.shrink_to_fit();
        result_.nets.push_back(std::move(net));
        return;
      }
      if (key == "*CONN" || key == "*CAP" || key == "*RES") {
        if (line.words.size() != 1) fail(line.number, fmt::format("{} takes no arguments", key));
        section = key;
        continue;
      }
      if (key == "*INDUC") fail(line.number, "inductance (*INDUC) is not supported");
      if (key == "*D_NET" || key == "*R_NET" || key == "*NAME_MAP" || key == "*PORTS") {
        fail(line.number, fmt::format("net {} has no *END", net.name));
      }
      if (section == "*CONN") {
        connection(line, net);
      } else if (section == "*CAP") {
        const auto& w = line.words;
        if (w.size() != 3 && w.size() != 4) fail(line.number, fmt::format("bad capacitor '{}'", line.text));
        SpefCapacitor c;
        c.id = w[0];
        c.node_1 = node(w[1], line.number);
        if (w.size() == 4) {
          c.node_2 = node(w[2], line.number);
          c.coupling = true;
        }
        c.value = number(w.back(), line.number) * result_.capacitance_unit;
        c.line = line.number;
        net.capacitors.push_back(std::move(c));
      } else if (section == "*RES") {
        const auto& w = line.words;
        if (w.size() != 4) fail(line.number, fmt::format("bad resistor '{}'", line.text));
        SpefResistor r{w[0], node(w[1], line.number), node(w[2], line.number),
                       number(w[3], line.number) * result_.resistance_unit, line.number};
        net.resistors.push_back(std::move(r));
      } else {
        fail(line.number, fmt::format("unexpected '{}' in net {}", line.text, net.name));
      }
    }
    fail(last_, fmt::format("net {} has no *END", net.name));
  }

  std::istream& in_;
  std::string source_;
  Line line_;
  int number_ = 0;
  int first_ = 1;
  int last_ = 1;
  bool at_end_ = false;
  bool in_comment_ = false;
  int comment_line_ = 0;
  bool reading_failed_ = false;
  std::map<std::string, std::string> names_;
  Parasitics result_;
};

}  // namespace

Parasitics parse_spef(const std::string& text, const std::string& source) {
  std::istringstream in(text);
  return SpefParser(in, source).run();
}

Parasitics read_spef(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw file_error(path, 0, "cannot open SPEF file");
  return SpefParser(in, path).run();
}

}  // namespace hop
