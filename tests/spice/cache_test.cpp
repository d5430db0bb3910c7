// Result cache and its key
#include <filesystem>
#include <stdexcept>

#include <gtest/gtest.h>

#include "spice/cache.hpp"
#include "spice/wrdata.hpp"
#include "support.hpp"

namespace luprox::spice {
namespace {

namespace fs = std::filesystem;
using testing::case_path;
using testing::fresh_work_root;
using testing::slurp;
using testing::spill;
using testing::step;

// Copy of the cached divider case in the test's own folder
std::string divider_copy(const std::string& root) {
  fs::path folder = fs::path(root) / "case";
  fs::create_directories(folder);
  fs::copy_file(case_path("cache/divider_top.sp"), folder / "divider_top.sp");
  fs::copy_file(case_path("cache/lower.inc"), folder / "lower.inc");
  return folder.string();
}

double lower_voltage(const Files& files) { return read_wrdata(files.at("out.txt"), 2, "out.txt").at(0).at(1); }

TEST(Dependencies, FollowsIncludeLibAndOsdiLines) {
  std::string dir = case_path("deps");
  step("follow tests/cases/spice/deps/top.sp");
  std::vector<std::string> found = deck_dependencies(slurp(dir + "/top.sp"), dir);
  std::vector<std::string> names;
  for (const std::string& path : found) {
    step(path);
    names.push_back(fs::relative(path, fs::absolute(dir)).string());
  }
  std::vector<std::string> expected{"parts/first.inc", "second.inc", "parts/library.lib", "parts/section.inc",
                                    "parts/model.osdi"};
  EXPECT_EQ(names, expected);
}

TEST(Dependencies, MissingFileFails) {
  step("include a file that does not exist");
  EXPECT_THROW(deck_dependencies("* deck\n.include \"absent.inc\"\n.end\n", case_path("deps")), std::runtime_error);
  step("osdi file that does not exist");
  EXPECT_THROW(deck_dependencies("* deck\n.control\nosdi absent.osdi\n.endc\n", case_path("deps")), std::runtime_error);
}

TEST(Cache, EditedIncludeIsAMiss) {
  std::string root = fresh_work_root();
  std::string source = divider_copy(root);
  std::string deck = slurp(source + "/divider_top.sp");
  // Name the include by absolute path, as luprox decks do
  deck.replace(deck.find("\"lower.inc\""), 11, "\"" + source + "/lower.inc\"");
  std::string folder = worker_folder(0);
  auto read = [](const Files& files) { lower_voltage(files); };

  step("first run is a miss");
  CachedRun first = run_cached(folder, deck, {"out.txt"}, read);
  EXPECT_FALSE(first.hit);
  EXPECT_DOUBLE_EQ(lower_voltage(first.files), 0.75);

  step("same deck again is a hit");
  CachedRun second = run_cached(folder, deck, {"out.txt"}, read);
  EXPECT_TRUE(second.hit);
  EXPECT_EQ(second.key, first.key);

  step("edit the included resistor to 1k");
  spill(source + "/lower.inc", "* lower resistor of the divider\nR2 b 0 1k\n");
  CachedRun third = run_cached(folder, deck, {"out.txt"}, read);
  EXPECT_FALSE(third.hit);
  EXPECT_NE(third.key, first.key);
  EXPECT_DOUBLE_EQ(lower_voltage(third.files), 0.5);
}

TEST(Cache, KeyCoversDeckAndSpiceinit) {
  fresh_work_root();
  std::string deck = slurp(case_path("divider.sp"));
  step("one changed character in the deck changes the key");
  std::string edited = deck;
  edited.replace(edited.find("3k"), 2, "4k");
  EXPECT_NE(cache_key(deck, case_path("")), cache_key(edited, case_path("")));
  step("the key is a SHA-256 in hex");
  EXPECT_EQ(cache_key(deck, case_path("")).size(), 64u);
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Cache, FailedReadStoresNothing) {
  fresh_work_root();
  std::string folder = worker_folder(0);
  std::string deck = slurp(case_path("divider.sp"));

  step("the reader throws after a good run");
  EXPECT_THROW(run_cached(folder, deck, {"out.txt"}, [](const Files&) { throw std::runtime_error("refused"); }),
               std::runtime_error);
  EXPECT_FALSE(fs::exists(fs::path(cache_root()) / cache_key(deck, folder)));

  step("a failed run stores nothing either");
  std::string singular = slurp(case_path("singular.sp"));
  EXPECT_THROW(run_cached(folder, singular, {"out.txt"}, [](const Files&) {}), std::runtime_error);
  EXPECT_FALSE(fs::exists(fs::path(cache_root()) / cache_key(singular, folder)));
}

TEST(Cache, EntryWithoutItsOutputFails) {
  fresh_work_root();
  std::string folder = worker_folder(0);
  std::string deck = slurp(case_path("divider.sp"));
  CachedRun run = run_cached(folder, deck, {"out.txt"}, [](const Files&) {});

  step("remove out.txt from the stored entry");
  fs::remove(fs::path(cache_root()) / run.key / "out.txt");
  EXPECT_THROW(run_cached(folder, deck, {"out.txt"}, [](const Files&) {}), std::runtime_error);

  step("a garbled stored output fails in the reader");
  spill((fs::path(cache_root()) / run.key / "out.txt").string(), " 1 zz\n");
  EXPECT_THROW(run_cached(folder, deck, {"out.txt"}, [](const Files& files) { lower_voltage(files); }),
               std::runtime_error);
}

}  // namespace
}  // namespace luprox::spice
