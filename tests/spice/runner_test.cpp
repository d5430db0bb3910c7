// ngspice runner, log check, reader and pool
#include <atomic>
#include <cstdlib>
#include <set>
#include <stdexcept>
#include <thread>
#include <vector>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <gtest/gtest.h>

#include "spice/ngspice.hpp"
#include "spice/pool.hpp"
#include "spice/wrdata.hpp"
#include "support.hpp"

namespace luprox::spice {
namespace {

using testing::case_path;
using testing::fresh_work_root;
using testing::slurp;
using testing::step;

// Expect a throw whose message contains part
template <class Body>
void expect_failure(Body body, const std::string& part) {
  try {
    body();
  } catch (const std::exception& error) {
    step(std::string("failed as expected: ") + error.what());
    EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    return;
  }
  ADD_FAILURE() << "no failure, expected one naming '" << part << "'";
}

TEST(RunFolder, SpiceinitSetsOneThreadAndSixteenDigits) {
  fresh_work_root();
  step("prepare worker_2");
  std::string folder = worker_folder(2);
  EXPECT_EQ(slurp(folder + "/.spiceinit"), "set num_threads=1\nset numdgt=16\n");

  step("run the divider and check the printed digits");
  Files files = run_deck(folder, slurp(case_path("divider.sp")), {"out.txt"});
  auto rows = read_wrdata(files.at("out.txt"), 2, "out.txt");
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0][1], 0.75);
  EXPECT_NE(files.at("out.txt").find("7.5000000000000000e-01"), std::string::npos) << files.at("out.txt");
}

// Holds FOLDER/.lock on a descriptor of its own, as another process would; returns the descriptor
int hold_folder(const std::string& folder) {
  std::filesystem::create_directories(folder);
  const int fd = ::open((folder + "/.lock").c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
  if (fd < 0 || ::flock(fd, LOCK_EX | LOCK_NB) != 0) throw std::runtime_error("cannot hold " + folder);
  return fd;
}

TEST(RunFolder, HeldFolderIsPassedOverAndKept) {
  const std::string root = fresh_work_root();
  step("hold runs/shared and runs/shared.1 elsewhere, then ask for shared twice");
  const int first = hold_folder(root + "/runs/shared");
  const int second = hold_folder(root + "/runs/shared.1");
  const std::string folder = prepare_run_folder("shared");
  EXPECT_EQ(folder, root + "/runs/shared.2");
  ::close(first);
  EXPECT_EQ(prepare_run_folder("shared"), folder) << "a process keeps the folder it took";
  ::close(second);
  EXPECT_EQ(slurp(folder + "/.spiceinit"), spiceinit_text());
}

TEST(RunFolder, SecondProcessTakesAnotherFolder) {
  const std::string root = fresh_work_root();
  const std::string mine = prepare_run_folder("worker_0");
  step("this process holds " + mine + "; a second process asks for worker_0, then for worker_1");
  const auto probe = [&](const std::string& name) {
    const std::string command = fmt::format("{} {} {}", LUPROX_RUN_FOLDER_PROBE, root, name);
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot run " + command);
    std::string printed;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) printed += buffer;
    if (::pclose(pipe) != 0) throw std::runtime_error(command + " failed");
    step("the probe took " + printed);
    return printed;
  };
  EXPECT_EQ(mine, root + "/runs/worker_0");
  EXPECT_EQ(probe("worker_0"), root + "/runs/worker_0.1\n");
  EXPECT_EQ(probe("worker_1"), root + "/runs/worker_1\n") << "a free folder keeps its own name";
}

TEST(RunFolder, EveryFolderHeldFails) {
  const std::string root = fresh_work_root();
  step(fmt::format("hold busy and busy.1 to busy.{} elsewhere", max_folder_suffix - 1));
  std::vector<int> held;
  for (int suffix = 0; suffix < max_folder_suffix; ++suffix)
    held.push_back(hold_folder(root + "/runs/busy" + (suffix ? fmt::format(".{}", suffix) : std::string())));
  expect_failure([] { prepare_run_folder("busy"); }, "processes hold this run folder");
  step("free the last one: it is taken");
  ::close(held.back());
  held.pop_back();
  EXPECT_EQ(prepare_run_folder("busy"), root + fmt::format("/runs/busy.{}", max_folder_suffix - 1));
  for (int fd : held) ::close(fd);
}

TEST(RunFolder, NgspiceVersionLine) {
  step("read the version line");
  const std::string& version = ngspice_version();
  step(version);
  EXPECT_EQ(version.rfind("ngspice-", 0), 0u);
}

TEST(RunDeck, SingularDeckExitsZeroAndFails) {
  fresh_work_root();
  std::string folder = worker_folder(0);
  std::string deck = slurp(case_path("singular.sp"));

  step("ngspice alone exits 0 and writes its data");
  RunLog log = run_ngspice(folder, deck, {"out.txt"});
  EXPECT_EQ(log.exit_code, 0);
  EXPECT_TRUE(std::filesystem::exists(folder + "/out.txt"));

  step("the runner refuses it");
  expect_failure([&] { run_deck(folder, deck, {"out.txt"}); }, "singular matrix");
}

TEST(RunDeck, NonZeroExitFails) {
  fresh_work_root();
  std::string folder = worker_folder(0);
  expect_failure([&] { run_deck(folder, slurp(case_path("voltage_loop.sp")), {"out.txt"}); }, "exited with 1");
}

TEST(RunDeck, ErrorLineFails) {
  fresh_work_root();
  std::string folder = worker_folder(0);
  step("ngspice exits 0 after an unknown vector");
  EXPECT_EQ(run_ngspice(folder, slurp(case_path("missing_vector.sp")), {"out.txt"}).exit_code, 0);
  expect_failure([&] { run_deck(folder, slurp(case_path("missing_vector.sp")), {"out.txt"}); }, "no such vector");
}

TEST(RunDeck, MissingOutputFails) {
  fresh_work_root();
  std::string folder = worker_folder(0);
  expect_failure([&] { run_deck(folder, slurp(case_path("no_output.sp")), {"out.txt"}); }, "wrote no out.txt");
}

TEST(RunDeck, StaleOutputIsRemovedBeforeARun) {
  fresh_work_root();
  std::string folder = worker_folder(0);
  step("leave an out.txt behind, then run a deck that writes none");
  testing::spill(folder + "/out.txt", " 1 2\n");
  expect_failure([&] { run_deck(folder, slurp(case_path("no_output.sp")), {"out.txt"}); }, "wrote no out.txt");
}

TEST(RunDeck, MissingNgspiceFails) {
  fresh_work_root();
  std::string folder = worker_folder(0);
  step("run with an empty PATH");
  std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
  std::string empty = folder + "/empty_path";
  std::filesystem::create_directories(empty);
  setenv("PATH", empty.c_str(), 1);
  expect_failure([&] { run_deck(folder, slurp(case_path("divider.sp")), {"out.txt"}); }, "cannot start ngspice");
  setenv("PATH", path.c_str(), 1);
}

TEST(CheckLog, EachFailureMarker) {
  const char* bad[] = {
      "Error: no such vector nowhere",
      "Warning: singular matrix:  check node b",
      "Warning: Dynamic gmin stepping failed",
      "Warning: True gmin stepping failed",
      "Warning: source stepping failed",
      "Note: Transient op started",
      "op simulation(s) aborted",
      "doAnalyses: TRAN:  Timestep too small; cause unrecorded.",
      "Too many iterations without convergence",
  };
  for (const char* line : bad) {
    step(std::string("log with: ") + line);
    EXPECT_THROW(check_log(std::string("Note: No compatibility mode selected!\n") + line + "\n", "case"),
                 std::runtime_error);
  }
}

TEST(CheckLog, CleanLogsPass) {
  step("plain log");
  EXPECT_NO_THROW(check_log("Note: No compatibility mode selected!\nCircuit: * divider\nNo. of Data Rows : 1\n", "case"));
  step("gmin stepping that succeeds");
  EXPECT_NO_THROW(check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "case"));
  step("a word that only contains 'error'");
  EXPECT_NO_THROW(check_log("Circuit: * terrors and mirrors\n", "case"));
}

TEST(Wrdata, ReadsRows) {
  step("two rows of three");
  auto rows = read_wrdata(" 1.0 -2.5e-3 3\n 4 5 6e+00 \n", 3, "case");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0][1], -2.5e-3);
  EXPECT_EQ(rows[1][2], 6.0);
}

TEST(Wrdata, GarbledLineFails) {
  step("a token that is no number");
  expect_failure([] { read_wrdata(" 1 2 3\n 4 5x 6\n", 3, "case"); }, "line 2");
  step("a short row");
  expect_failure([] { read_wrdata(" 1 2 3\n 4 5\n", 3, "case"); }, "expected 3 columns, found 2");
  step("a long row");
  expect_failure([] { read_wrdata(" 1 2 3 4\n", 3, "case"); }, "found 4");
  step("a blank line");
  expect_failure([] { read_wrdata(" 1 2 3\n\n 4 5 6\n", 3, "case"); }, "line 2");
  step("nan and inf");
  expect_failure([] { read_wrdata(" 1 nan 3\n", 3, "case"); }, "nan");
  expect_failure([] { read_wrdata(" 1 inf 3\n", 3, "case"); }, "inf");
  step("no rows");
  expect_failure([] { read_wrdata("", 3, "case"); }, "no data");
}

TEST(Pool, GathersByIndexOnFixedWorkers) {
  for (int workers : {1, 3}) {
    step(fmt::format("{} workers", workers));
    std::atomic<int> highest_worker{-1};
    auto results = run_pool<std::size_t>(20, workers, [&](int worker, std::size_t index) {
      int seen = highest_worker.load();
      while (worker > seen && !highest_worker.compare_exchange_weak(seen, worker)) {
      }
      return index * index;
    });
    ASSERT_EQ(results.size(), 20u);
    for (std::size_t i = 0; i < results.size(); ++i) EXPECT_EQ(results[i], i * i);
    EXPECT_LT(highest_worker.load(), workers);
  }
}

TEST(Pool, LowestFailedIndexIsReportedInEitherOrder) {
  for (bool low_first : {true, false}) {
    step(low_first ? "index 3 fails before index 7" : "index 7 fails before index 3");
    std::atomic<bool> first_failed{false};
    auto job = [&](int, std::size_t index) -> int {
      bool is_first = (index == 3) == low_first;
      if (index != 3 && index != 7) return 0;
      if (!is_first) {
        while (!first_failed.load()) std::this_thread::yield();
      }
      if (is_first) first_failed.store(true);
      throw std::runtime_error(fmt::format("job {}", index));
    };
    // Index 3 waits for index 7 in the second order, so the workers take them together
    expect_failure([&] { run_pool<int>(8, 8, job); }, "job 3");
  }
}

TEST(Pool, NoNewJobAfterAFailure) {
  step("one worker, failure at index 2 of 10");
  std::atomic<int> started{0};
  EXPECT_THROW(run_pool<int>(10, 1,
                             [&](int, std::size_t index) {
                               ++started;
                               if (index == 2) throw std::runtime_error("stop");
                               return 0;
                             }),
               std::runtime_error);
  EXPECT_EQ(started.load(), 3);
}

}  // namespace
}  // namespace luprox::spice
