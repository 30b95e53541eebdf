#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <optional>

#include "cases/case.h"
#include "commands.h"
#include "liberty/reader.h"
#include "util/error.h"

namespace hop {

namespace {

void write_text(const std::filesystem::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  out.close();
  if (!out) throw Error("cannot write " + path.string());
}

}  // namespace

void add_cases_command(CLI::App& app) {
  auto* sub = app.add_subcommand("cases", "write design.v, design.spef and design.sdc beside each case file");
  auto files = std::make_shared<std::vector<std::string>>();
  auto library_file = std::make_shared<std::string>();
  sub->add_option("case", *files, "case files (tests/cases/NAME.toml)")->required();
  sub->add_option("--lib", *library_file, "Liberty file whose index ranges every stage must fall in");

  sub->callback([files, library_file] {
    std::optional<Library> library;
    if (!library_file->empty()) library = read_liberty(*library_file);

    int failed = 0;
    for (const auto& file : *files) {
      Case design = read_case(file);
      std::filesystem::path folder = std::filesystem::path(file).parent_path() / design.name;
      std::filesystem::create_directories(folder);
      write_text(folder / "design.v", case_verilog(design));
      write_text(folder / "design.spef", case_spef(design));
      write_text(folder / "design.sdc", case_sdc(design));
      std::cout << "wrote " << (folder / "design.v").string() << ", design.spef, design.sdc\n";

      if (library) {
        auto problems = check_case_against_library(design, *library);
        for (const auto& problem : problems) std::cerr << "hopdelay: error: " << problem << "\n";
        if (!problems.empty()) ++failed;
      }
    }
    if (failed) throw Error(std::to_string(failed) + " case(s) fall outside the index of " + *library_file);
  });
}

}  // namespace hop
