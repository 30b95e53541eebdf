#include <iostream>

#include "commands.h"
#include "util/error.h"

int main(int argc, char** argv) {
  CLI::App app{"hopdelay: delay calculation for a gate driving a resistive line"};
  app.require_subcommand(1);
  hop::add_characterize_command(app);
  hop::add_cases_command(app);
  hop::add_delay_command(app);
  hop::add_reference_command(app);
  hop::add_compare_command(app);

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& e) {
    return app.exit(e);
  } catch (const hop::Error& e) {
    std::cerr << "hopdelay: error: " << e.what() << "\n";
    return 1;
  } catch (const std::exception& e) {
    std::cerr << "hopdelay: error: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
