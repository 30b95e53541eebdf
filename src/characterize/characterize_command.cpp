#include "commands.h"
#include "util/error.h"

namespace hop {

// placeholder until the subcommand is built
void add_characterize_command(CLI::App& app) {
  auto* sub = app.add_subcommand("characterize", "not built yet");
  sub->callback([] { throw Error("characterize: not built yet"); });
}

}  // namespace hop
