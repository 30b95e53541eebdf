#include "commands.h"
#include "util/error.h"

namespace hop {

// placeholder until the subcommand is built
void add_compare_command(CLI::App& app) {
  auto* sub = app.add_subcommand("compare", "not built yet");
  sub->callback([] { throw Error("compare: not built yet"); });
}

}  // namespace hop
