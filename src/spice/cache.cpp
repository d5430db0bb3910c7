// Result cache keyed by everything a deck reads
#include "spice/cache.hpp"

#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <fmt/core.h>
#include <openssl/evp.h>

namespace luprox::spice {

namespace fs = std::filesystem;

namespace {

class Sha256 {
public:
  Sha256() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free) {
    if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
      throw std::runtime_error("cannot start SHA-256");
  }

  void add_raw(const std::string& data) { EVP_DigestUpdate(context_.get(), data.data(), data.size()); }

  // Prefix each part with its length, so parts cannot run into each other
  void add(const std::string& data) {
    add_raw(fmt::format("{}:", data.size()));
    add_raw(data);
  }

  std::string hex() {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (EVP_DigestFinal_ex(context_.get(), digest, &size) != 1) throw std::runtime_error("cannot finish SHA-256");
    std::string text;
    for (unsigned int i = 0; i < size; ++i) text += fmt::format("{:02x}", digest[i]);
    return text;
  }

private:
  std::unique_ptr<EVP_MD_CTX, void (*)(EVP_MD_CTX*)> context_;
};

std::string read_bytes(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot open " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string unquote(std::string token) {
  if (token.size() >= 2 && (token.front() == '"' || token.front() == '\'') && token.back() == token.front())
    return token.substr(1, token.size() - 2);
  return token;
}

struct Reference {
  std::string path;
  bool text = true;
};

// The file a line names, if any
bool referenced_file(const std::string& line, Reference& reference) {
  std::istringstream stream(line);
  std::vector<std::string> tokens;
  std::string token;
  while (stream >> token) tokens.push_back(token);
  if (tokens.empty()) return false;

  std::string command = lower(tokens[0]);
  if (command.rfind(".inc", 0) == 0 && tokens.size() >= 2) {
    reference = {unquote(tokens[1]), true};
    return true;
  }

  // ".lib NAME" opens a section; ".lib FILE NAME" reads a file
  if (command == ".lib" && tokens.size() >= 3) {
    reference = {unquote(tokens[1]), true};
    return true;
  }
  if ((command == "osdi" || command == "pre_osdi") && tokens.size() >= 2) {
    reference = {unquote(tokens[1]), false};
    return true;
  }
  return false;
}

fs::path resolve(const std::string& name, const fs::path& including_dir, const fs::path& deck_dir) {
  fs::path path(name);
  if (path.is_absolute()) return path.lexically_normal();
  fs::path near = (including_dir / path).lexically_normal();
  if (fs::exists(near)) return near;
  return (deck_dir / path).lexically_normal();
}

// Cheap test on the first word, since model files run to megabytes
bool may_name_file(const std::string& text, std::size_t start, std::size_t end) {
  while (start < end && (text[start] == ' ' || text[start] == '\t')) ++start;
  if (start >= end) return false;
  char first = static_cast<char>(std::tolower(static_cast<unsigned char>(text[start])));
  if (first == '.') {
    std::string word = lower(text.substr(start, std::min<std::size_t>(4, end - start)));
    return word == ".inc" || word == ".lib";
  }
  return first == 'o' || first == 'p';
}

void collect(const std::string& text, const fs::path& including_dir, const fs::path& deck_dir, const std::string& source,
             std::vector<std::string>& found, std::set<std::string>& seen) {
  std::size_t start = 0;
  while (start < text.size()) {
    std::size_t end = text.find('\n', start);
    if (end == std::string::npos) end = text.size();
    Reference reference;
    bool names_file = may_name_file(text, start, end) && referenced_file(text.substr(start, end - start), reference);
    start = end + 1;
    if (!names_file) continue;

    fs::path path = resolve(reference.path, including_dir, deck_dir);
    if (!fs::is_regular_file(path))
      throw std::runtime_error(fmt::format("{} reads {}, which does not exist", source, reference.path));
    std::string key = path.string();
    if (!seen.insert(key).second) continue;
    found.push_back(key);
    if (reference.text) collect(read_bytes(path), path.parent_path(), deck_dir, key, found, seen);
  }
}

std::atomic<unsigned> store_counter{0};

}  // namespace

std::string sha256_hex(const std::string& data) {
  Sha256 hash;
  hash.add_raw(data);
  return hash.hex();
}

std::vector<std::string> deck_dependencies(const std::string& deck_text, const std::string& deck_dir) {
  std::vector<std::string> found;
  std::set<std::string> seen;
  fs::path base = fs::absolute(deck_dir);
  collect(deck_text, base, base, "deck", found, seen);
  return found;
}

std::string cache_key(const std::string& deck_text, const std::string& deck_dir) {
  Sha256 hash;
  hash.add(deck_text);
  hash.add(spiceinit_text());
  hash.add(ngspice_version());
  for (const std::string& path : deck_dependencies(deck_text, deck_dir)) {
    hash.add(path);
    hash.add(read_bytes(path));
  }
  return hash.hex();
}

std::string cache_root() { return (fs::path(work_root()) / "cache").string(); }

CachedRun run_cached(const std::string& folder, const std::string& deck, const std::vector<std::string>& outputs,
                     const std::function<void(const Files&)>& read) {
  CachedRun run;
  run.key = cache_key(deck, folder);
  fs::path entry = fs::path(cache_root()) / run.key;

  // Read a stored result
  if (fs::is_directory(entry)) {
    for (const std::string& name : outputs) {
      fs::path path = entry / name;
      if (!fs::is_regular_file(path)) throw std::runtime_error(fmt::format("cache entry {} lacks {}", entry.string(), name));
      run.files[name] = read_bytes(path);
    }
    read(run.files);
    run.hit = true;
    return run;
  }

  // Run, read, then store under a temporary name and rename in one step
  run.files = run_deck(folder, deck, outputs);
  read(run.files);

  fs::path staging = fs::path(cache_root()) /
                     fmt::format("{}.tmp-{}-{}", run.key, static_cast<long>(getpid()), store_counter.fetch_add(1));
  fs::create_directories(staging);
  for (const auto& [name, text] : run.files) {
    std::ofstream out(staging / name, std::ios::binary);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + (staging / name).string());
  }
  {
    std::ofstream out(staging / "deck.sp", std::ios::binary);
    out << deck;
  }
  // Another worker may have stored the same key first
  std::error_code error;
  fs::rename(staging, entry, error);
  if (error) {
    fs::remove_all(staging);
    if (!fs::is_directory(entry)) throw std::runtime_error(fmt::format("cannot store {}: {}", entry.string(), error.message()));
  }
  return run;
}

}  // namespace luprox::spice
