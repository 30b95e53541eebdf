#include "commands.h"
#include "util/error.h"

namespace hop {

// placeholder until the subcommand is built
void add_delay_command(CLI::App& app) {
  auto* sub = app.add_subcommand("delay", "not built yet");
  sub->callback([] { throw Error("delay: not built yet"); });
}

}  // namespace hop
