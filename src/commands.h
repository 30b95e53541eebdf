#pragma once
#include <CLI/CLI.hpp>

namespace hop {

// each subcommand registers its options and its callback
void add_characterize_command(CLI::App& app);
void add_cases_command(CLI::App& app);
void add_delay_command(CLI::App& app);
void add_reference_command(CLI::App& app);
void add_compare_command(CLI::App& app);

}  // namespace hop
