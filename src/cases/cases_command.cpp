#include "commands.h"
#include "util/error.h"

namespace hop {

// placeholder until the subcommand is built
void add_cases_command(CLI::App& app) {
  auto* sub = app.add_subcommand("cases", "not built yet");
  sub->callback([] { throw Error("cases: not built yet"); });
}

}  // namespace hop
