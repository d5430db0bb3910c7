// ngspice runs in private folders
#pragma once

#include <map>
#include <string>
#include <vector>

namespace luprox::spice {

// Output files of one run, by name, as text
using Files = std::map<std::string, std::string>;

// Root of run folders and caches; "build" unless set
void set_work_root(const std::string& path);
std::string work_root();

// .spiceinit of every run folder: one thread per run, 16 printed digits
std::string spiceinit_text();

// Most processes that may share one work root at a time
constexpr int max_folder_suffix = 64;

// WORK_ROOT/runs/NAME with its .spiceinit, created when missing. The process locks the folder until it exits;
// where another process holds it, the first free NAME.1, NAME.2, ... is taken, the same one on every call
std::string prepare_run_folder(const std::string& name);
std::string worker_folder(int worker);

// Version line of the ngspice on PATH; throws when it cannot be run
const std::string& ngspice_version();

struct RunLog {
  int exit_code = -1;
  std::string text;
};

// Writes deck.sp into folder, removes stale outputs, and runs `ngspice -b deck.sp` there
RunLog run_ngspice(const std::string& folder, const std::string& deck, const std::vector<std::string>& outputs);

// Throws on an error line or on a warning that means a failed operating point
void check_log(const std::string& log, const std::string& what);

// Runs a deck and returns its outputs; throws on a non-zero exit, a bad log, or a missing or empty output
Files run_deck(const std::string& folder, const std::string& deck, const std::vector<std::string>& outputs);

}  // namespace luprox::spice
