#include <iostream>
#include <sstream>

#include "characterize/characterize.h"
#include "commands.h"
#include "util/error.h"

namespace hop {

void add_characterize_command(CLI::App& app) {
  auto* sub = app.add_subcommand("characterize", "characterise cells with ngspice and write a Liberty library");
  auto options = std::make_shared<CharacterizeOptions>();
  auto cells = std::make_shared<std::string>("sg13g2_inv_4,sg13g2_buf_8");
  auto out = std::make_shared<std::string>();
  sub->add_option("--corner", options->corner, "typ, slow (mos_ss, 1.08 V, 125 C) or fast (mos_ff, 1.32 V, -40 C)")
      ->check(CLI::IsMember({"typ", "slow", "fast"}));
  sub->add_option("--cells", *cells, "comma-separated cell names");
  sub->add_option("--out", *out, "Liberty file (default build/lib/CORNER/hopdelay_CORNER.lib)");
  sub->add_option("--grids", options->grids, "folder of the committed index grids");
  sub->add_option("--decks", options->decks, "folder of the deck templates");
  sub->add_option("--jobs", options->jobs, "ngspice workers")->check(CLI::PositiveNumber);
  sub->add_option("--ranges", options->ranges, "index ranges and point budgets of the arcs, for --place");
  sub->add_flag("--place", options->place,
                "place each arc's grid from candidates inside its range and write it to --grids");

  sub->callback([options, cells, out] {
    options->cells.clear();
    std::stringstream list(*cells);
    std::string cell;
    while (std::getline(list, cell, ',')) {
      if (!cell.empty()) options->cells.push_back(cell);
    }
    options->out = out->empty() ? "build/lib/" + options->corner + "/hopdelay_" + options->corner + ".lib" : *out;
    options->command = "hopdelay characterize --corner " + options->corner + " --cells " + *cells +
                       (options->place ? " --place" : "");
    std::cout << characterize(*options);
  });
}

}  // namespace hop
