#include "commands.h"
#include "util/error.h"

namespace hop {

// placeholder until the subcommand is built
void add_reference_command(CLI::App& app) {
  auto* sub = app.add_subcommand("reference", "not built yet");
  sub->callback([] { throw Error("reference: not built yet"); });
}

}  // namespace hop
