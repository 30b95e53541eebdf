#pragma once
#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace hop {

// one ngspice batch session: the deck text and the files it loads besides the kit's
struct SpiceJob {
  std::string name;                           // names the job in errors, unique within one call
  std::string deck;                           // full deck text, one .control ... .endc block included
  std::map<std::string, std::string> inputs;  // file name in the run folder -> text written beside the deck
  std::vector<std::filesystem::path> loads;   // other files the deck reads, hashed into the cache key
};

struct SpiceResult {
  std::string name;
  std::string output;  // ngspice's stdout and stderr
  bool cached = false;
};

struct SpiceOptions {
  std::filesystem::path work_dir = "build/run";    // one run folder per worker below this (w00, w01, ...)
  std::filesystem::path cache_dir = "build/cache";
  int workers = 0;                                 // 0: the number of cores
  int timeout_s = 1800;                            // per session; a time-out is a failure
  std::string corner = "typ";                      // selects the process section in the kit header
  bool use_cache = true;                           // false runs every job and stores no result
};

// runs every job with one thread each, PDK=ihp-sg13g2 and PDK_ROOT set for the child, and the kit's
// .spiceinit beside each deck; a non-zero exit, an ngspice error line, a control block that did not
// reach its .endc or a time-out throws naming the job. Results come back in job order.
// Files the deck loads by a relative name must be inputs or lie on the kit's sourcepath; anything
// else is loaded by absolute path.
std::vector<SpiceResult> run_spice(const std::vector<SpiceJob>& jobs, const SpiceOptions& options);

// "name = value" lines of .meas, meas, print and echo output. A failed measurement, a value that is
// not a number, one name given two different values or output whose control block did not finish
// throws naming the job.
std::map<std::string, double> parse_measurements(const std::string& output, const std::string& job);

// the cache key: SHA-256 of the deck, every input and loaded file's bytes (followed through
// .lib/.include), the kit's .spiceinit and OSDI files, the ngspice banner and the kit variables
std::string cache_key(const SpiceJob& job);

// $PDK_ROOT, or an error naming the variable
std::filesystem::path pdk_root();

// the line run_spice adds before the deck's .endc; its echo marks a control block that finished
extern const char* const kControlDone;

}  // namespace hop
