// Result cache keyed by everything a deck reads
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "spice/ngspice.hpp"

namespace luprox::spice {

std::string sha256_hex(const std::string& data);

// Files a deck reads, in order of first mention, found by following its
// .include, .lib and osdi lines through every text file they name. A path
// is taken relative to the file that names it, then to deck_dir. Throws on
// a file that does not exist.
std::vector<std::string> deck_dependencies(const std::string& deck_text, const std::string& deck_dir);

// SHA-256 of the deck, .spiceinit, ngspice version line and every dependency
std::string cache_key(const std::string& deck_text, const std::string& deck_dir);

// WORK_ROOT/cache
std::string cache_root();

struct CachedRun {
  Files files;
  bool hit = false;
  std::string key;
};

// Runs the deck in folder unless its key is cached. read() must parse the
// outputs completely and throw on anything wrong; the outputs are stored
// only after it returns.
CachedRun run_cached(const std::string& folder, const std::string& deck, const std::vector<std::string>& outputs,
                     const std::function<void(const Files&)>& read);

}  // namespace luprox::spice
