#include "spice/runner.h"

#include <fcntl.h>
#include <openssl/evp.h>
#include <poll.h>
#include <signal.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <memory>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

#include "util/error.h"

extern char** environ;

namespace hop {

const char* const kControlDone = "hop: control block done";

namespace fs = std::filesystem;

namespace {

const char* const kPdk = "ihp-sg13g2";

// text helpers
std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t");
  return text.substr(first, last - first + 1);
}

// ngspice rewrites progress lines with a carriage return, so both end a line
std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::string line;
  for (char c : text) {
    if (c == '\n' || c == '\r') {
      lines.push_back(line);
      line.clear();
    } else {
      line += c;
    }
  }
  if (!line.empty()) lines.push_back(line);
  return lines;
}

std::vector<std::string> words(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> result;
  std::string word;
  while (in >> word) result.push_back(word);
  return result;
}

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

std::string read_file(const fs::path& file, const std::string& job) {
  std::ifstream in(file, std::ios::binary);
  if (!in) throw Error("job " + job + ": cannot read " + file.string());
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) throw Error("job " + job + ": cannot read " + file.string());
  return text.str();
}

void write_file(const fs::path& file, const std::string& text, const std::string& job) {
  std::ofstream out(file, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw Error("job " + job + ": cannot write " + file.string());
}

// sha-256
class Sha256 {
 public:
  Sha256() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free) {
    if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
      throw Error("cannot start a SHA-256 digest");
  }

  void add(const std::string& bytes) {
    if (EVP_DigestUpdate(context_.get(), bytes.data(), bytes.size()) != 1)
      throw Error("SHA-256 digest update failed");
  }

  // each field carries its length so that neighbouring fields cannot run together
  void field(const std::string& tag, const std::string& bytes) {
    add(tag);
    add(":" + std::to_string(bytes.size()) + ":");
    add(bytes);
  }

  std::string hex() {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (EVP_DigestFinal_ex(context_.get(), digest, &size) != 1) throw Error("SHA-256 digest failed");
    static const char* const digits = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < size; ++i) {
      text += digits[digest[i] >> 4];
      text += digits[digest[i] & 15];
    }
    return text;
  }

 private:
  std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context_;
};

std::string sha256(const std::string& bytes) {
  Sha256 digest;
  digest.add(bytes);
  return digest.hex();
}

// names loaded by .include, .inc and .lib FILE SECTION lines; a one-word .lib opens a section
std::vector<std::string> load_names(const std::string& text) {
  std::vector<std::string> names;
  for (const std::string& line : split_lines(text)) {
    const auto tokens = words(line);
    if (tokens.size() < 2) continue;
    const std::string keyword = lower(tokens[0]);
    const bool include = keyword == ".include" || keyword == ".inc";
    const bool library = keyword == ".lib" && tokens.size() >= 3;
    if (!include && !library) continue;
    std::string name = tokens[1];
    if (name.size() >= 2 && (name.front() == '"' || name.front() == '\'') && name.back() == name.front())
      name = name.substr(1, name.size() - 2);
    names.push_back(name);
  }
  return names;
}

// per-file digests, kept for the life of the process
struct FileDigest {
  std::uintmax_t size = 0;
  fs::file_time_type time;
  std::string digest;
  std::vector<std::string> loads;
};

std::mutex digest_mutex;
std::map<std::string, FileDigest> digest_cache;

// A file written within the last two seconds is hashed again on every use because its next change
// may keep the same size and time stamp (the kernel's clock for time stamps is coarse).
FileDigest file_digest(const fs::path& file, const std::string& job) {
  std::error_code error;
  const fs::path canonical = fs::canonical(file, error);
  if (error) throw Error("job " + job + ": cannot read " + file.string() + " (" + error.message() + ")");
  const auto size = fs::file_size(canonical, error);
  if (error) throw Error("job " + job + ": cannot read " + file.string() + " (" + error.message() + ")");
  const auto time = fs::last_write_time(canonical, error);
  if (error) throw Error("job " + job + ": cannot read " + file.string() + " (" + error.message() + ")");

  {
    std::lock_guard<std::mutex> lock(digest_mutex);
    const auto found = digest_cache.find(canonical.string());
    if (found != digest_cache.end() && found->second.size == size && found->second.time == time)
      return found->second;
  }

  const std::string bytes = read_file(canonical, job);
  FileDigest entry;
  entry.size = size;
  entry.time = time;
  entry.digest = sha256(bytes);
  entry.loads = load_names(bytes);
  const bool settled = fs::file_time_type::clock::now() - time > std::chrono::seconds(2);
  const auto after = fs::last_write_time(canonical, error);
  if (settled && !error && after == time && bytes.size() == size) {
    std::lock_guard<std::mutex> lock(digest_mutex);
    digest_cache[canonical.string()] = entry;
  }
  return entry;
}

fs::path kit_ngspice() { return pdk_root() / kPdk / "libs.tech/ngspice"; }

// the .spiceinit sourcepath, in its order
std::vector<fs::path> source_path() {
  const fs::path root = pdk_root();
  return {root / kPdk / "libs.tech/ngspice/models", root / kPdk / "libs.ref/sg13g2_stdcell/spice",
          root / kPdk / "libs.tech/ngspice/models", root / kPdk / "libs.ref/sg13g2_io/spice"};
}

const std::vector<std::string> kOsdiFiles = {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"};

// environment and child processes
std::vector<std::string> child_environment() {
  const std::string root = pdk_root().string();
  std::vector<std::string> variables;
  for (char** entry = environ; *entry; ++entry) {
    const std::string variable = *entry;
    if (starts_with(variable, "PDK=") || starts_with(variable, "PDK_ROOT=")) continue;
    variables.push_back(variable);
  }
  variables.push_back(std::string("PDK=") + kPdk);
  variables.push_back("PDK_ROOT=" + root);
  return variables;
}

fs::path ngspice_program() {
  static std::once_flag once;
  static fs::path program;
  std::call_once(once, [] {
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
      if (folder.empty()) continue;
      const fs::path candidate = fs::path(folder) / "ngspice";
      if (::access(candidate.c_str(), X_OK) == 0) {
        program = candidate;
        return;
      }
    }
  });
  if (program.empty()) throw Error("ngspice is not on PATH");
  return program;
}

struct ProcessResult {
  int status = 0;
  bool timed_out = false;
  std::string output;
};

// stdout and stderr share one pipe; every descriptor is close-on-exec so that children started by
// other workers at the same time do not hold this pipe open
ProcessResult run_process(const std::vector<std::string>& arguments, const fs::path& folder,
                          const std::vector<std::string>& environment, int timeout_s,
                          const std::string& job) {
  std::vector<char*> argv;
  for (const auto& argument : arguments) argv.push_back(const_cast<char*>(argument.c_str()));
  argv.push_back(nullptr);
  std::vector<char*> envp;
  for (const auto& variable : environment) envp.push_back(const_cast<char*>(variable.c_str()));
  envp.push_back(nullptr);
  const std::string program = ngspice_program().string();
  const std::string directory = folder.string();

  int pipe_ends[2];
  if (::pipe2(pipe_ends, O_CLOEXEC) != 0) throw Error("job " + job + ": pipe: " + std::strerror(errno));
  const int null_input = ::open("/dev/null", O_RDONLY | O_CLOEXEC);
  if (null_input < 0) {
    ::close(pipe_ends[0]);
    ::close(pipe_ends[1]);
    throw Error("job " + job + ": cannot open /dev/null");
  }

  const pid_t pid = ::fork();
  if (pid < 0) {
    ::close(pipe_ends[0]);
    ::close(pipe_ends[1]);
    ::close(null_input);
    throw Error("job " + job + ": fork: " + std::strerror(errno));
  }
  if (pid == 0) {
    ::setpgid(0, 0);
    if (!directory.empty() && ::chdir(directory.c_str()) != 0) ::_exit(126);
    ::dup2(null_input, 0);
    ::dup2(pipe_ends[1], 1);
    ::dup2(pipe_ends[1], 2);
    ::execve(program.c_str(), argv.data(), envp.data());
    ::_exit(127);
  }
  ::close(pipe_ends[1]);
  ::close(null_input);

  ProcessResult result;
  const auto deadline = std::chrono::steady_clock::now() + std::chrono::seconds(timeout_s);
  char buffer[65536];
  while (true) {
    const auto left = std::chrono::duration_cast<std::chrono::milliseconds>(
        deadline - std::chrono::steady_clock::now()).count();
    if (left <= 0) {
      result.timed_out = true;
      break;
    }
    pollfd watch{pipe_ends[0], POLLIN, 0};
    const int ready = ::poll(&watch, 1, static_cast<int>(std::min<long long>(left, 1000)));
    if (ready < 0 && errno == EINTR) continue;
    if (ready <= 0) continue;
    const ssize_t count = ::read(pipe_ends[0], buffer, sizeof buffer);
    if (count < 0 && errno == EINTR) continue;
    if (count <= 0) break;
    result.output.append(buffer, static_cast<std::size_t>(count));
  }
  ::close(pipe_ends[0]);

  // the child leads its own process group, so the kill reaches nothing of ours
  int status = 0;
  while (!result.timed_out) {
    const pid_t done = ::waitpid(pid, &status, WNOHANG);
    if (done == pid) {
      result.status = status;
      return result;
    }
    if (done < 0 && errno != EINTR) throw Error("job " + job + ": waitpid: " + std::strerror(errno));
    if (std::chrono::steady_clock::now() >= deadline) result.timed_out = true;
    else std::this_thread::sleep_for(std::chrono::milliseconds(5));
  }
  ::kill(-pid, SIGKILL);
  ::kill(pid, SIGKILL);
  while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
  }
  result.status = status;
  return result;
}

// only a banner that was read is kept, so a failure is reported again on the next call
std::string ngspice_banner() {
  static std::mutex mutex;
  static std::string banner;
  std::lock_guard<std::mutex> lock(mutex);
  if (!banner.empty()) return banner;
  const auto result = run_process({"ngspice", "-v"}, {}, child_environment(), 60, "ngspice -v");
  if (result.timed_out || !WIFEXITED(result.status) || WEXITSTATUS(result.status) != 0 ||
      result.output.find("ngspice") == std::string::npos)
    throw Error("ngspice -v failed: " + result.output);
  banner = result.output;
  return banner;
}

// deck with the completion echo before its last .endc
std::string marked_deck(const SpiceJob& job) {
  std::vector<std::string> lines;
  std::istringstream in(job.deck);
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  int control = -1;
  int end = -1;
  for (int i = 0; i < static_cast<int>(lines.size()); ++i) {
    const auto tokens = words(lines[i]);
    if (tokens.empty()) continue;
    const std::string keyword = lower(tokens[0]);
    if (keyword == ".control") control = i;
    if (keyword == ".endc") end = i;
  }
  if (control < 0 || end < control) throw Error("job " + job.name + ": deck has no .control ... .endc block");
  std::string text;
  for (int i = 0; i < static_cast<int>(lines.size()); ++i) {
    if (i == end) text += std::string("echo ") + kControlDone + "\n";
    text += lines[i] + "\n";
  }
  return text;
}

// an ngspice line that reports a failure, or an empty string
std::string error_line(const std::string& output) {
  static const std::vector<std::string> anywhere = {
      "error:",          "could not find",        "no such command",       "timestep too small",
      "simulation(s) aborted", "simulation interrupted", "can't find model", "failed!"};
  for (const std::string& raw : split_lines(output)) {
    const std::string line = lower(trim(raw));
    if (starts_with(line, "error") || starts_with(line, "warning from checkvalid")) return trim(raw);
    for (const auto& pattern : anywhere)
      if (line.find(pattern) != std::string::npos) return trim(raw);
  }
  return "";
}

bool control_finished(const std::string& output) {
  for (const std::string& line : split_lines(output))
    if (trim(line) == kControlDone) return true;
  return false;
}

void check_name(const std::string& name, const SpiceJob& job) {
  if (name.empty() || name == "deck.cir" || name == ".spiceinit" || name == "output.log" ||
      name.find('/') != std::string::npos || name == "." || name == "..")
    throw Error("job " + job.name + ": input name '" + name + "' is not a plain file name of its own");
}

void empty_folder(const fs::path& folder, const std::string& job) {
  std::error_code error;
  fs::create_directories(folder, error);
  if (error) throw Error("job " + job + ": cannot make " + folder.string() + " (" + error.message() + ")");
  for (const auto& entry : fs::directory_iterator(folder)) fs::remove_all(entry.path());
}

std::string run_one(const SpiceJob& job, const fs::path& folder, const SpiceOptions& options) {
  const std::string deck = marked_deck(job);
  empty_folder(folder, job.name);
  std::error_code error;
  fs::copy_file(kit_ngspice() / ".spiceinit", folder / ".spiceinit", error);
  if (error) throw Error("job " + job.name + ": cannot copy the kit's .spiceinit (" + error.message() + ")");
  write_file(folder / "deck.cir", deck, job.name);
  for (const auto& [name, text] : job.inputs) {
    check_name(name, job);
    write_file(folder / name, text, job.name);
  }

  const auto result = run_process({"ngspice", "-b", "deck.cir"}, folder, child_environment(),
                                  options.timeout_s, job.name);
  write_file(folder / "output.log", result.output, job.name);

  const std::string where = " (run folder " + folder.string() + ")";
  if (result.timed_out)
    throw Error("job " + job.name + ": ngspice did not finish within " + std::to_string(options.timeout_s) +
                " s and was killed" + where);
  if (WIFSIGNALED(result.status))
    throw Error("job " + job.name + ": ngspice ended on signal " + std::to_string(WTERMSIG(result.status)) + where);
  if (!WIFEXITED(result.status) || WEXITSTATUS(result.status) != 0) {
    const std::string line = error_line(result.output);
    throw Error("job " + job.name + ": ngspice exited with status " + std::to_string(WEXITSTATUS(result.status)) +
                (line.empty() ? "" : ": " + line) + where);
  }
  const std::string line = error_line(result.output);
  if (!line.empty()) throw Error("job " + job.name + ": ngspice reported: " + line + where);
  if (!control_finished(result.output))
    throw Error("job " + job.name + ": the deck's control block did not finish" + where);
  return result.output;
}

// load resolution
struct KeyScan {
  const SpiceJob& job;
  Sha256& digest;
  std::vector<fs::path> sources;
  std::set<std::string> seen_files;
  std::set<std::string> seen_inputs;

  void scan_text(const std::vector<std::string>& names, const fs::path& folder, const std::string& from) {
    for (const std::string& name : names) load(name, folder, from);
  }

  void load(const std::string& name, const fs::path& folder, const std::string& from) {
    const fs::path path(name);
    fs::path file;
    if (path.is_absolute()) {
      file = path;
    } else {
      if (!folder.empty() && fs::exists(folder / path)) {
        file = folder / path;
      } else {
        std::string local = name;
        if (starts_with(local, "./")) local = local.substr(2);
        const auto input = job.inputs.find(local);
        if (input != job.inputs.end()) {
          if (seen_inputs.insert(local).second) scan_text(load_names(input->second), {}, local);
          return;
        }
        for (const auto& source : sources) {
          if (fs::exists(source / path)) {
            file = source / path;
            break;
          }
        }
      }
      if (file.empty())
        throw Error("job " + job.name + ": cannot find " + name + " loaded by " + from +
                    " among the inputs or on the kit's sourcepath");
    }

    const FileDigest entry = file_digest(file, job.name);
    const std::string canonical = fs::canonical(file).string();
    if (!seen_files.insert(canonical).second) return;
    digest.field("load", name);
    digest.field("digest", entry.digest);
    scan_text(entry.loads, fs::path(canonical).parent_path(), file.string());
  }
};

}  // namespace

fs::path pdk_root() {
  const char* value = std::getenv("PDK_ROOT");
  if (!value || !*value) throw Error("PDK_ROOT is not set; it must name the folder that holds the ihp-sg13g2 kit");
  const fs::path root(value);
  std::error_code error;
  if (!fs::is_directory(root / kPdk, error))
    throw Error("PDK_ROOT=" + root.string() + " holds no " + kPdk + " kit");
  return root;
}

std::string cache_key(const SpiceJob& job) {
  Sha256 digest;
  digest.field("deck", job.deck);
  for (const auto& [name, text] : job.inputs) {
    digest.field("input", name);
    digest.field("text", text);
  }
  for (const auto& file : job.loads) {
    digest.field("extra", file.string());
    digest.field("digest", file_digest(file, job.name).digest);
  }

  KeyScan scan{job, digest, source_path(), {}, {}};
  scan.scan_text(load_names(job.deck), {}, "the deck");
  for (const auto& [name, text] : job.inputs)
    if (scan.seen_inputs.insert(name).second) scan.scan_text(load_names(text), {}, name);

  const fs::path kit = kit_ngspice();
  digest.field("spiceinit", file_digest(kit / ".spiceinit", job.name).digest);
  for (const auto& osdi : kOsdiFiles) digest.field("osdi", file_digest(kit / "osdi" / osdi, job.name).digest);
  digest.field("banner", ngspice_banner());
  digest.field("PDK", kPdk);
  digest.field("PDK_ROOT", pdk_root().string());
  return digest.hex();
}

std::vector<SpiceResult> run_spice(const std::vector<SpiceJob>& jobs, const SpiceOptions& options) {
  std::set<std::string> names;
  for (const auto& job : jobs)
    if (!names.insert(job.name).second) throw Error("job name " + job.name + " is used twice");
  pdk_root();
  ngspice_program();

  std::error_code error;
  fs::create_directories(options.cache_dir, error);
  if (error) throw Error("cannot make cache folder " + options.cache_dir.string() + " (" + error.message() + ")");

  std::vector<SpiceResult> results(jobs.size());
  int workers = options.workers > 0 ? options.workers : static_cast<int>(std::thread::hardware_concurrency());
  workers = std::max(1, std::min(workers, static_cast<int>(jobs.size())));

  std::atomic<std::size_t> next{0};
  std::atomic<bool> stop{false};
  std::mutex failure_mutex;
  std::vector<std::string> failures;

  auto work = [&](int worker) {
    char folder_name[16];
    std::snprintf(folder_name, sizeof folder_name, "w%02d", worker);
    const fs::path folder = options.work_dir / folder_name;
    while (!stop) {
      const std::size_t index = next++;
      if (index >= jobs.size()) return;
      const SpiceJob& job = jobs[index];
      try {
        SpiceResult& result = results[index];
        result.name = job.name;
        const fs::path cached = options.cache_dir / (cache_key(job) + ".out");
        if (options.use_cache && fs::exists(cached)) {
          result.output = read_file(cached, job.name);
          result.cached = true;
          continue;
        }
        result.output = run_one(job, folder, options);
        if (!options.use_cache) continue;

        // rename makes the cache entry appear whole or not at all
        const fs::path partial = cached.string() + "." + std::to_string(::getpid()) + folder_name + ".part";
        write_file(partial, result.output, job.name);
        fs::rename(partial, cached);
      } catch (const Error& failure) {
        std::lock_guard<std::mutex> lock(failure_mutex);
        failures.push_back(failure.what());
        stop = true;
      } catch (const std::exception& failure) {
        std::lock_guard<std::mutex> lock(failure_mutex);
        failures.push_back("job " + job.name + ": " + failure.what());
        stop = true;
      }
    }
  };

  std::vector<std::thread> threads;
  for (int worker = 0; worker < workers; ++worker) threads.emplace_back(work, worker);
  for (auto& thread : threads) thread.join();

  if (!failures.empty()) {
    std::string message = failures.front();
    if (failures.size() > 1) message += " (and " + std::to_string(failures.size() - 1) + " more failed jobs)";
    throw Error(message);
  }
  return results;
}

std::map<std::string, double> parse_measurements(const std::string& output, const std::string& job) {
  static const std::regex assignment(R"(^([A-Za-z_][A-Za-z0-9_.#:\[\]()-]*)\s*=\s*(\S+).*$)");
  static const std::regex measure_error(R"(^error:\s*measure\s+(\S+))", std::regex::icase);
  static const std::regex measure_failed(R"(^\.?meas\w*\s+\w+\s+(\S+).*failed!\s*$)", std::regex::icase);

  std::map<std::string, double> values;
  for (const std::string& raw : split_lines(output)) {
    const std::string line = trim(raw);
    std::smatch match;
    if (std::regex_search(line, match, measure_error) || std::regex_match(line, match, measure_failed))
      throw Error("job " + job + ": measurement " + match[1].str() + " failed: " + line);
    if (!std::regex_match(line, match, assignment)) continue;

    const std::string name = match[1].str();
    const std::string value = match[2].str();
    if (lower(value) == "failed") throw Error("job " + job + ": measurement " + name + " failed");
    char* end = nullptr;
    errno = 0;
    const double number = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(number))
      throw Error("job " + job + ": value '" + value + "' of " + name + " is not a number: " + line);

    const auto found = values.find(name);
    if (found == values.end()) {
      values[name] = number;
    } else if (std::fabs(found->second - number) > 1e-5 * std::max(std::fabs(found->second), std::fabs(number))) {
      throw Error("job " + job + ": " + name + " is given two values (" + std::to_string(found->second) + " and " +
                  value + ")");
    }
  }
  if (!control_finished(output))
    throw Error("job " + job + ": output is incomplete, the control block did not finish");
  return values;
}

}  // namespace hop
