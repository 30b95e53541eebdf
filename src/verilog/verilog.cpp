#include "verilog/verilog.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "util/error.h"

namespace hop {

const std::string* Instance::net(const std::string& pin) const {
  for (const auto& c : connections) {
    if (c.first == pin) return c.second.empty() ? nullptr : &c.second;
  }
  return nullptr;
}

const Instance* Module::instance(const std::string& instance_name) const {
  for (const auto& i : instances) {
    if (i.name == instance_name) return &i;
  }
  return nullptr;
}

bool Module::is_input(const std::string& net) const {
  return std::find(inputs.begin(), inputs.end(), net) != inputs.end();
}

bool Module::is_output(const std::string& net) const {
  return std::find(outputs.begin(), outputs.end(), net) != outputs.end();
}

const Module* Netlist::module(const std::string& module_name) const {
  for (const auto& m : modules) {
    if (m.name == module_name) return &m;
  }
  return nullptr;
}

const Module& Netlist::top() const {
  std::set<std::string> used;
  for (const auto& m : modules) {
    for (const auto& i : m.instances) used.insert(i.cell);
  }
  const Module* top = nullptr;
  for (const auto& m : modules) {
    if (used.count(m.name)) continue;
    if (top) throw Error(fmt::format("{}: modules {} and {} are both unused, so the top is unclear", source, top->name, m.name));
    top = &m;
  }
  if (!top) throw Error(fmt::format("{}: no top module", source));
  return *top;
}

namespace {

struct Token {
  enum Kind { identifier, punct, end } kind = end;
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
    if (c == '\\') {
      // escaped identifier: everything up to the next blank
      size_t start = ++pos_;
      while (pos_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
      if (pos_ == start) throw file_error(source_, line_, "empty escaped identifier");
      t.kind = Token::identifier;
      t.text = text_.substr(start, pos_ - start);
      return t;
    }
    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      size_t start = pos_;
      while (pos_ < text_.size() &&
             (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_' || text_[pos_] == '$')) {
        ++pos_;
      }
      t.kind = Token::identifier;
      t.text = text_.substr(start, pos_ - start);
      return t;
    }
    if (std::string("(),;.").find(c) != std::string::npos) {
      ++pos_;
      t.kind = Token::punct;
      t.text = std::string(1, c);
      return t;
    }
    throw file_error(source_, line_, fmt::format("unexpected character '{}'", c));
  }

 private:
  void skip_space() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (text_.compare(pos_, 2, "//") == 0) {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else if (text_.compare(pos_, 2, "/*") == 0) {
        int open_line = line_;
        size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) throw file_error(source_, open_line, "unterminated comment");
        line_ += static_cast<int>(std::count(text_.begin() + static_cast<long>(pos_), text_.begin() + static_cast<long>(close), '\n'));
        pos_ = close + 2;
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

const std::set<std::string> keywords = {"module", "endmodule", "input", "output", "wire", "inout", "assign",
                                        "reg", "always", "supply0", "supply1", "parameter"};

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lexer_(text, source), source_(source) { advance(); }

  Netlist run() {
    Netlist netlist;
    netlist.source = source_;
    while (current_.kind != Token::end) {
      if (!is_word("module")) fail(fmt::format("expected 'module' but found {}", describe()));
      Module m = module();
      if (netlist.module(m.name)) throw file_error(source_, m.line, fmt::format("module {} is defined twice", m.name));
      netlist.modules.push_back(std::move(m));
    }
    if (netlist.modules.empty()) throw file_error(source_, current_.line, "no module in file");
    return netlist;
  }

 private:
  void advance() { current_ = lexer_.next(); }
  bool is(const char* p) const { return current_.kind == Token::punct && current_.text == p; }
  bool is_word(const char* w) const { return current_.kind == Token::identifier && current_.text == w; }

  [[noreturn]] void fail(const std::string& message) const { throw file_error(source_, current_.line, message); }

  std::string describe() const {
    if (current_.kind == Token::end) return "end of file";
    return fmt::format("'{}'", current_.text);
  }

  void expect(const char* p) {
    if (!is(p)) fail(fmt::format("expected '{}' but found {}", p, describe()));
    advance();
  }

  std::string name() {
    if (current_.kind != Token::identifier || keywords.count(current_.text)) {
      fail(fmt::format("expected a name but found {}", describe()));
    }
    std::string n = current_.text;
    advance();
    return n;
  }

  struct Declared {
    std::set<std::string> nets;
    std::set<std::string> wires;
    std::set<std::string> ports;  // with a direction
  };

  void declare(Module& m, Declared& declared, const std::string& kind, const std::string& net, int line) {
    if (!declared.nets.insert(net).second && kind != "wire") {
      throw file_error(source_, line, fmt::format("{} is declared twice", net));
    }
    if (kind == "input") m.inputs.push_back(net);
    else if (kind == "output") m.outputs.push_back(net);
    else if (declared.wires.insert(net).second) m.wires.push_back(net);
    if (kind != "wire") declared.ports.insert(net);
  }

  Module module() {
    Module m;
    m.line = current_.line;
    advance();
    m.name = name();
    Declared declared;

    // port list, plain or with directions
    if (is("(")) {
      advance();
      std::string direction;
      while (!is(")")) {
        if (is_word("input") || is_word("output")) {
          direction = current_.text;
          advance();
          if (is_word("wire")) advance();
        }
        int line = current_.line;
        std::string port = name();
        m.ports.push_back(port);
        if (!direction.empty()) declare(m, declared, direction, port, line);
        if (is(",")) advance();
        else if (!is(")")) fail(fmt::format("expected ',' or ')' but found {}", describe()));
      }
      advance();
    }
    expect(";");

    while (!is_word("endmodule")) {
      if (current_.kind == Token::end) fail(fmt::format("end of file inside module {}", m.name));
      int line = current_.line;
      if (is_word("input") || is_word("output") || is_word("wire")) {
        std::string kind = current_.text;
        advance();
        if (kind != "wire" && is_word("wire")) advance();
        while (true) {
          int at = current_.line;
          std::string net = name();
          declare(m, declared, kind, net, at);
          if (is(";")) break;
          expect(",");
        }
        advance();
      } else if (current_.kind == Token::identifier && !keywords.count(current_.text)) {
        m.instances.push_back(instance(line));
      } else {
        fail(fmt::format("unsupported statement starting with {}", describe()));
      }
    }
    advance();

    for (const auto& p : m.ports) {
      if (!declared.ports.count(p)) throw file_error(source_, m.line, fmt::format("port {} has no direction", p));
    }
    std::set<std::string> instance_names;
    for (const auto& i : m.instances) {
      if (!instance_names.insert(i.name).second) throw file_error(source_, i.line, fmt::format("instance {} is defined twice", i.name));
      for (const auto& c : i.connections) {
        if (!c.second.empty() && !declared.nets.count(c.second)) {
          throw file_error(source_, i.line, fmt::format("net {} on {}.{} is not declared", c.second, i.name, c.first));
        }
      }
    }
    return m;
  }

  Instance instance(int line) {
    Instance inst;
    inst.line = line;
    inst.cell = name();
    inst.name = name();
    expect("(");
    std::set<std::string> pins;
    while (!is(")")) {
      if (!is(".")) fail(fmt::format("expected a named connection '.PIN(net)' but found {}", describe()));
      advance();
      std::string pin = name();
      if (!pins.insert(pin).second) fail(fmt::format("pin {} of {} is connected twice", pin, inst.name));
      expect("(");
      std::string net;
      if (!is(")")) net = name();
      expect(")");
      inst.connections.emplace_back(pin, net);
      if (is(",")) advance();
      else if (!is(")")) fail(fmt::format("expected ',' or ')' but found {}", describe()));
    }
    advance();
    expect(";");
    return inst;
  }

  Lexer lexer_;
  std::string source_;
  Token current_;
};

}  // namespace

Netlist parse_verilog(const std::string& text, const std::string& source) { return Parser(text, source).run(); }

Netlist read_verilog(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw file_error(path, 0, "cannot open Verilog file");
  std::stringstream buffer;
  buffer << in.rdbuf();
  return parse_verilog(buffer.str(), path);
}

}  // namespace hop
