// ngspice runs in private folders
#include "spice/ngspice.hpp"

#include <fcntl.h>
#include <spawn.h>
#include <sys/file.h>
#include <unistd.h>
#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>

extern char** environ;

namespace luprox::spice {

namespace fs = std::filesystem;

namespace {

std::mutex root_mutex;
std::string root_path = "build";

// Run folders this process holds, by the path asked for; each keeps a locked descriptor open until exit
std::mutex claim_mutex;
std::map<std::string, std::string> claimed_folders;

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot open " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// Environment of the child with OMP_NUM_THREADS=1 on top of the caller's
std::vector<std::string> child_environment() {
  std::vector<std::string> entries;
  for (char** entry = environ; entry && *entry; ++entry) {
    if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0) entries.emplace_back(*entry);
  }
  entries.emplace_back("OMP_NUM_THREADS=1");
  return entries;
}

}  // namespace

void set_work_root(const std::string& path) {
  std::lock_guard<std::mutex> lock(root_mutex);
  root_path = path;
}

std::string work_root() {
  std::lock_guard<std::mutex> lock(root_mutex);
  return root_path;
}

std::string spiceinit_text() { return "set num_threads=1\nset numdgt=16\n"; }

namespace {

// Locks FOLDER/.lock for this process; false when another process holds it
bool lock_folder(const fs::path& folder) {
  fs::create_directories(folder);
  const std::string path = (folder / ".lock").string();
  const int fd = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
  if (fd < 0) throw std::runtime_error(fmt::format("cannot open {}: {}", path, std::strerror(errno)));
  if (::flock(fd, LOCK_EX | LOCK_NB) == 0) return true;  // the descriptor stays open, so the lock lasts
  const int error = errno;
  ::close(fd);
  if (error == EWOULDBLOCK) return false;
  throw std::runtime_error(fmt::format("cannot lock {}: {}", path, std::strerror(error)));
}

}  // namespace

std::string prepare_run_folder(const std::string& name) {
  const fs::path asked = fs::path(work_root()) / "runs" / name;
  fs::path folder;
  {
    std::lock_guard<std::mutex> lock(claim_mutex);
    auto found = claimed_folders.find(asked.string());
    if (found != claimed_folders.end()) {
      folder = found->second;
    } else {
      // Processes that share a work root take NAME, NAME.1, NAME.2, ... so no two run in one folder
      for (int suffix = 0; folder.empty(); ++suffix) {
        if (suffix == max_folder_suffix)
          throw std::runtime_error(fmt::format("{}: {} processes hold this run folder", asked.string(), suffix));
        fs::path candidate = asked;
        if (suffix > 0) candidate += fmt::format(".{}", suffix);
        if (lock_folder(candidate)) folder = candidate;
      }
      claimed_folders[asked.string()] = folder.string();
    }
  }
  fs::create_directories(folder);
  fs::path init = folder / ".spiceinit";
  if (!fs::exists(init) || read_text(init) != spiceinit_text()) write_text(init, spiceinit_text());
  return folder.string();
}

std::string worker_folder(int worker) { return prepare_run_folder(fmt::format("worker_{}", worker)); }

const std::string& ngspice_version() {
  static const std::string version = [] {
    FILE* pipe = popen("ngspice --version 2>&1", "r");
    if (!pipe) throw std::runtime_error("cannot run ngspice --version");
    std::string output;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
    int status = pclose(pipe);

    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
      std::size_t start = line.find("ngspice-");
      if (start != std::string::npos && status == 0) return line.substr(start);
    }
    throw std::runtime_error("ngspice --version printed no version line; is ngspice on PATH?");
  }();
  return version;
}

RunLog run_ngspice(const std::string& folder, const std::string& deck, const std::vector<std::string>& outputs) {
  fs::path base(folder);
  if (!fs::is_directory(base)) throw std::runtime_error("no run folder " + folder);

  // Clear the folder's last run, since decks append to their outputs
  for (const std::string& name : outputs) fs::remove(base / name);
  fs::remove(base / "ngspice.log");
  write_text(base / "deck.sp", deck);

  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
  posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(&actions, 1, "ngspice.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&actions, 1, 2);

  std::vector<std::string> environment = child_environment();
  std::vector<char*> envp;
  for (std::string& entry : environment) envp.push_back(entry.data());
  envp.push_back(nullptr);

  char program[] = "ngspice";
  char batch[] = "-b";
  char deck_name[] = "deck.sp";
  char* argv[] = {program, batch, deck_name, nullptr};

  pid_t pid = 0;
  int spawned = posix_spawnp(&pid, "ngspice", &actions, nullptr, argv, envp.data());
  posix_spawn_file_actions_destroy(&actions);
  if (spawned != 0) throw std::runtime_error(fmt::format("cannot start ngspice in {}: {}", folder, std::strerror(spawned)));

  int status = 0;
  while (waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw std::runtime_error(fmt::format("lost the ngspice process in {}", folder));
  }

  RunLog log;
  if (WIFEXITED(status)) {
    log.exit_code = WEXITSTATUS(status);
  } else if (WIFSIGNALED(status)) {
    log.exit_code = 128 + WTERMSIG(status);
  }
  fs::path log_path = base / "ngspice.log";
  if (fs::exists(log_path)) log.text = read_text(log_path);
  return log;
}

void check_log(const std::string& log, const std::string& what) {
  // Treat failed operating points as errors. ngspice falls back to a
  // transient start after them and still exits 0.
  static const std::regex error_word("\\berror\\b", std::regex::icase);
  static const char* const markers[] = {
      "singular matrix",        "gmin stepping failed", "source stepping failed", "transient op started",
      "simulation(s) aborted",  "timestep too small",   "too many iterations",
  };

  std::istringstream lines(log);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::string text = lower(line);
    bool bad = std::regex_search(line, error_word);
    for (const char* marker : markers) bad = bad || text.find(marker) != std::string::npos;
    if (bad) throw std::runtime_error(fmt::format("{}: ngspice log line {}: {}", what, number, line));
  }
}

Files run_deck(const std::string& folder, const std::string& deck, const std::vector<std::string>& outputs) {
  std::string what = (fs::path(folder) / "deck.sp").string();
  RunLog log = run_ngspice(folder, deck, outputs);
  if (log.exit_code != 0) {
    std::string tail = log.text.size() > 2000 ? log.text.substr(log.text.size() - 2000) : log.text;
    throw std::runtime_error(fmt::format("{}: ngspice exited with {}\n{}", what, log.exit_code, tail));
  }
  check_log(log.text, what);

  Files files;
  for (const std::string& name : outputs) {
    fs::path path = fs::path(folder) / name;
    if (!fs::exists(path)) throw std::runtime_error(fmt::format("{}: ngspice wrote no {}", what, name));
    files[name] = read_text(path);
    if (files[name].empty()) throw std::runtime_error(fmt::format("{}: {} is empty", what, name));
  }
  files["ngspice.log"] = log.text;
  return files;
}

}  // namespace luprox::spice
