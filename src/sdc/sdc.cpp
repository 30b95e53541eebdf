#include "sdc/sdc.h"

#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include "util/error.h"

namespace hop {

namespace {

bool covers(const std::vector<std::string>& objects, const std::string& name) {
  for (const auto& o : objects) {
    if (o == name) return true;
  }
  return false;
}

struct Word {
  std::string text;
  bool braced = false;     // {a b}
  bool bracketed = false;  // [get_ports ...]
};

struct Command {
  int line = 0;
  std::vector<Word> words;
};

class SdcParser {
 public:
  SdcParser(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  Constraints run() {
    Constraints c;
    c.source = source_;
    while (true) {
      Command command = next_command();
      if (command.words.empty()) {
        if (pos_ >= text_.size()) break;
        continue;
      }
      const std::string& name = command.words[0].text;
      if (command.words[0].braced || command.words[0].bracketed) fail(command.line, "a command must start with a name");
      if (name == "set_input_transition") {
        c.input_transitions.push_back(input_transition(command));
      } else if (name == "set_load") {
        c.loads.push_back(load(command));
      } else {
        fail(command.line, fmt::format("unsupported command '{}'", name));
      }
    }
    return c;
  }

 private:
  [[noreturn]] void fail(int line, const std::string& message) const { throw file_error(source_, line, message); }

  // one command up to a newline or ';' outside braces and brackets, with backslash continuations
  Command next_command() {
    Command command;
    command.line = line_;
    bool started = false;
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '\n') {
        pos_ += 2;
        ++line_;
        continue;
      }
      if (c == '\n' || c == ';') {
        ++pos_;
        if (c == '\n') ++line_;
        if (started) return command;
        command.line = line_;
        continue;
      }
      if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
        continue;
      }
      if (c == '#' && !started) {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
        continue;
      }
      if (!started) command.line = line_;
      started = true;
      command.words.push_back(word());
    }
    return command;
  }

  Word word() {
    Word w;
    char c = text_[pos_];
    int start_line = line_;
    auto enclosed = [&](char open, char close) {
      int depth = 0;
      size_t start = pos_;
      for (; pos_ < text_.size(); ++pos_) {
        char d = text_[pos_];
        if (d == '\n') ++line_;
        if (d == open) ++depth;
        if (d == close && --depth == 0) {
          ++pos_;
          return text_.substr(start + 1, pos_ - start - 2);
        }
      }
      fail(start_line, fmt::format("unbalanced '{}'", open));
    };
    if (c == '{') {
      w.text = enclosed('{', '}');
      w.braced = true;
    } else if (c == '[') {
      w.text = enclosed('[', ']');
      w.bracketed = true;
    } else if (c == '"') {
      size_t close = text_.find('"', pos_ + 1);
      if (close == std::string::npos) fail(start_line, "unterminated string");
      w.text = text_.substr(pos_ + 1, close - pos_ - 1);
      for (size_t p = pos_; p < close; ++p) {
        if (text_[p] == '\n') ++line_;
      }
      w.braced = true;
      pos_ = close + 1;
    } else {
      size_t start = pos_;
      while (pos_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[pos_])) && text_[pos_] != ';' &&
             text_[pos_] != '[' && text_[pos_] != '{') {
        ++pos_;
      }
      w.text = text_.substr(start, pos_ - start);
    }
    return w;
  }

  static std::vector<std::string> split(const std::string& text) {
    std::vector<std::string> out;
    std::istringstream in(text);
    std::string item;
    while (in >> item) out.push_back(item);
    return out;
  }

  double value(const Word& w, int line, const std::string& command) const {
    char* end = nullptr;
    double v = std::strtod(w.text.c_str(), &end);
    if (w.braced || w.bracketed || w.text.empty() || *end != '\0' || !std::isfinite(v)) {
      fail(line, fmt::format("{}: '{}' is not a number", command, w.text));
    }
    if (v < 0) fail(line, fmt::format("{}: negative value {}", command, w.text));
    return v;
  }

  // [get_ports NAMES] or [get_nets NAMES]
  std::vector<std::string> objects(const Word& w, int line, bool nets_allowed, bool& nets) const {
    if (!w.bracketed) fail(line, fmt::format("expected [get_ports ...] but found '{}'", w.text));
    std::string inner = w.text;
    size_t b = inner.find_first_not_of(" \t\n");
    size_t e = inner.find_first_of(" \t\n", b);
    std::string query = b == std::string::npos ? std::string() : inner.substr(b, e == std::string::npos ? std::string::npos : e - b);
    if (query == "get_ports") {
      nets = false;
    } else if (query == "get_nets" && nets_allowed) {
      nets = true;
    } else {
      fail(line, fmt::format("unsupported object query '[{}]'", inner));
    }
    std::string rest = e == std::string::npos ? std::string() : inner.substr(e);
    for (char& c : rest) {
      if (c == '{' || c == '}' || c == '"') c = ' ';
    }
    std::vector<std::string> names = split(rest);
    if (names.empty()) fail(line, fmt::format("{} names no object", query));
    for (const auto& n : names) {
      if (n[0] == '-' || n.find_first_of("[]*?$") != std::string::npos) {
        fail(line, fmt::format("unsupported object name or option '{}' in {}", n, query));
      }
    }
    return names;
  }

  InputTransition input_transition(const Command& command) const {
    InputTransition t;
    t.line = command.line;
    bool rise = false;
    bool fall = false;
    std::vector<const Word*> rest;
    for (size_t k = 1; k < command.words.size(); ++k) {
      const Word& w = command.words[k];
      if (!w.braced && !w.bracketed && w.text == "-rise") rise = true;
      else if (!w.braced && !w.bracketed && w.text == "-fall") fall = true;
      else if (!w.braced && !w.bracketed && w.text.size() > 1 && w.text[0] == '-' &&
               std::isalpha(static_cast<unsigned char>(w.text[1]))) {
        fail(command.line, fmt::format("set_input_transition: unsupported option '{}'", w.text));
      } else {
        rest.push_back(&w);
      }
    }
    if (rest.size() != 2) fail(command.line, "set_input_transition needs a value and [get_ports ...]");
    t.rise = rise || !fall;
    t.fall = fall || !rise;
    t.value = value(*rest[0], command.line, "set_input_transition");
    bool nets = false;
    t.ports = objects(*rest[1], command.line, false, nets);
    return t;
  }

  Load load(const Command& command) const {
    Load l;
    l.line = command.line;
    if (command.words.size() != 3) fail(command.line, "set_load needs a value and [get_ports ...] or [get_nets ...]");
    l.value = value(command.words[1], command.line, "set_load");
    l.objects = objects(command.words[2], command.line, true, l.on_nets);
    return l;
  }

  const std::string& text_;
  std::string source_;
  size_t pos_ = 0;
  int line_ = 1;
};

}  // namespace

std::optional<double> Constraints::input_transition(const std::string& port, bool rise) const {
  std::optional<double> found;
  for (const auto& t : input_transitions) {
    if ((rise ? t.rise : t.fall) && covers(t.ports, port)) found = t.value;
  }
  return found;
}

std::optional<double> Constraints::port_load(const std::string& port) const {
  std::optional<double> found;
  for (const auto& l : loads) {
    if (!l.on_nets && covers(l.objects, port)) found = l.value;
  }
  return found;
}

std::optional<double> Constraints::net_load(const std::string& net) const {
  std::optional<double> found;
  for (const auto& l : loads) {
    if (l.on_nets && covers(l.objects, net)) found = l.value;
  }
  return found;
}

double sdc_seconds(double value, const LibraryHeader& header) {
  if (header.time_unit <= 0) throw Error("library has no time unit for SDC values");
  return value * header.time_unit;
}

double sdc_farads(double value, const LibraryHeader& header) {
  if (header.capacitive_load_unit <= 0) throw Error("library has no capacitance unit for SDC values");
  return value * header.capacitive_load_unit;
}

Constraints parse_sdc(const std::string& text, const std::string& source) { return SdcParser(text, source).run(); }

Constraints read_sdc(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw file_error(path, 0, "cannot open SDC file");
  std::stringstream buffer;
  buffer << in.rdbuf();
  return parse_sdc(buffer.str(), path);
}

}  // namespace hop
