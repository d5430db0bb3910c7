// sky130 kit set-up for decks
#include "spice/kit.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>

#include <unistd.h>

#include <fmt/core.h>

#include "spice/cache.hpp"
#include "spice/ngspice.hpp"
#include "spice/pool.hpp"
#include "spice/wrdata.hpp"

namespace luprox::spice {

namespace fs = std::filesystem;

namespace {

const DeviceSpec nfet_spec{Device::nfet_01v8, "sky130_fd_pr__nfet_01v8", "nfet_01v8", 0.65, 0.1885, 1.88};
const DeviceSpec pfet_spec{Device::pfet_01v8, "sky130_fd_pr__pfet_01v8", "pfet_01v8", 1.00, 0.29, 2.58};

// Lengths per read-back deck; each instance adds about 10 ms of parsing
constexpr std::size_t lengths_per_deck = 32;

std::string trim(const std::string& text) {
  std::size_t start = text.find_first_not_of(" \t\r");
  if (start == std::string::npos) return "";
  return text.substr(start, text.find_last_not_of(" \t\r") - start + 1);
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string threshold_parameter(Device device) { return "sw_vth0_" + device_spec(device).name; }

// Factor caches: memory, then one file per device and length
struct FactorCache {
  std::mutex mutex;
  std::map<std::string, double> factors;  // by the path of the factor file
  std::map<std::string, std::string> kit_keys;
};

FactorCache& factor_cache() {
  static FactorCache cache;
  return cache;
}

fs::path factor_file(const std::string& key, Device device, double l_um) {
  return fs::path(cache_root()) / "delvto" / key / fmt::format("{}_l{}.txt", device_spec(device).short_name, l_um);
}

bool cached_factor(const std::string& key, Device device, double l_um, double& factor) {
  fs::path path = factor_file(key, device, l_um);
  {
    std::lock_guard<std::mutex> lock(factor_cache().mutex);
    auto found = factor_cache().factors.find(path.string());
    if (found != factor_cache().factors.end()) {
      factor = found->second;
      return true;
    }
  }
  if (!fs::exists(path)) return false;

  std::ifstream in(path);
  std::string text;
  std::getline(in, text);
  errno = 0;
  char* end = nullptr;
  factor = std::strtod(text.c_str(), &end);
  if (text.empty() || errno != 0 || *end != '\0' || !std::isfinite(factor) || factor <= 0.0)
    throw std::runtime_error(fmt::format("garbled delvto factor file {}", path.string()));
  std::lock_guard<std::mutex> lock(factor_cache().mutex);
  factor_cache().factors[path.string()] = factor;
  return true;
}

void store_factor(const std::string& key, Device device, double l_um, double factor) {
  fs::path path = factor_file(key, device, l_um);
  fs::create_directories(path.parent_path());
  fs::path staging = path;
  staging += fmt::format(".tmp-{}-{}", static_cast<long>(getpid()), static_cast<int>(device));
  {
    std::ofstream out(staging);
    out << fmt::format("{}\n", factor);
    if (!out) throw std::runtime_error("cannot write " + staging.string());
  }
  fs::rename(staging, path);
  std::lock_guard<std::mutex> lock(factor_cache().mutex);
  factor_cache().factors[path.string()] = factor;
}

// Read-back deck of both devices at each length, with sw_vth0 at value
std::string readback_deck(const Kit& kit, const std::vector<double>& lengths, double value) {
  std::string deck = "* luprox delvto read-back\n" + model_lines(kit);
  deck += fmt::format(".param {} = {}\n.param {} = {}\n", threshold_parameter(Device::nfet_01v8), value,
                      threshold_parameter(Device::pfet_01v8), value);
  for (std::size_t i = 0; i < lengths.size(); ++i) {
    deck += instance_line(fmt::format("Xn{}", i), Device::nfet_01v8, lengths[i], "0 0 0 0") + "\n";
    deck += instance_line(fmt::format("Xp{}", i), Device::pfet_01v8, lengths[i], "0 0 0 0") + "\n";
  }
  return deck;
}

// Everything a read-back depends on except the length
std::string kit_key(const Kit& kit) {
  std::string models = model_lines(kit);
  {
    std::lock_guard<std::mutex> lock(factor_cache().mutex);
    auto found = factor_cache().kit_keys.find(models);
    if (found != factor_cache().kit_keys.end()) return found->second;
  }
  std::string key = cache_key(readback_deck(kit, {1.0}, 1.0), ".");
  std::lock_guard<std::mutex> lock(factor_cache().mutex);
  factor_cache().kit_keys[models] = key;
  return key;
}

std::vector<std::string> readback_paths(std::size_t count) {
  std::vector<std::string> paths;
  for (std::size_t i = 0; i < count; ++i) {
    paths.push_back(device_path(fmt::format("Xn{}", i), Device::nfet_01v8));
    paths.push_back(device_path(fmt::format("Xp{}", i), Device::pfet_01v8));
  }
  return paths;
}

// Read-back folders are shared, so one batch runs at a time
std::mutex readback_mutex;

std::string read_folder(int worker) { return prepare_run_folder(fmt::format("delvto_{}", worker)); }

}  // namespace

const DeviceSpec& device_spec(Device device) { return device == Device::nfet_01v8 ? nfet_spec : pfet_spec; }

Kit load_kit() {
  const char* pdk_root = std::getenv("PDK_ROOT");
  if (!pdk_root || !*pdk_root) throw std::runtime_error("PDK_ROOT is not set");

  Kit kit;
  kit.root = (fs::path(pdk_root) / "sky130A").string();
  fs::path lib = fs::path(kit.root) / "libs.tech" / "combined" / "sky130.lib.spice";
  kit.lib_file = lib.string();
  std::ifstream in(lib);
  if (!in) throw std::runtime_error("cannot open " + kit.lib_file);

  // Copy the tt section, one line at a time
  std::string line;
  int number = 0;
  bool inside = false, closed = false;
  while (std::getline(in, line)) {
    ++number;
    std::string text = trim(line);
    std::string head = lower(text);
    if (!inside) {
      if (head == ".lib tt") inside = true;
      continue;
    }
    if (head.rfind(".endl", 0) == 0) {
      closed = true;
      break;
    }
    if (text.empty() || text[0] == '*') continue;

    std::istringstream tokens(text);
    std::string command, path;
    tokens >> command;
    command = lower(command);
    if (command == ".param") {
      kit.param_lines.push_back(text);
    } else if (command == ".include" && (tokens >> path)) {
      if (path.size() >= 2 && path.front() == '"' && path.back() == '"') path = path.substr(1, path.size() - 2);
      fs::path file = (lib.parent_path() / path).lexically_normal();
      if (!fs::is_regular_file(file))
        throw std::runtime_error(fmt::format("{}:{}: {} does not exist", kit.lib_file, number, file.string()));
      kit.model_files.push_back(file.string());
    } else {
      throw std::runtime_error(fmt::format("{}:{}: cannot read '{}' in the tt section", kit.lib_file, number, text));
    }
  }
  if (!inside || !closed) throw std::runtime_error(kit.lib_file + ": no complete .lib tt section");
  if (kit.model_files.empty()) throw std::runtime_error(kit.lib_file + ": the tt section includes no files");
  return kit;
}

std::string model_lines(const Kit& kit) {
  std::string text = "* sky130 tt section\n";
  for (const std::string& line : kit.param_lines) text += line + "\n";
  for (const std::string& file : kit.model_files) text += fmt::format(".include \"{}\"\n", file);
  return text;
}

std::string instance_line(const std::string& name, Device device, double l_um, const std::string& nodes) {
  const DeviceSpec& spec = device_spec(device);
  return fmt::format("{} {} {} l={} w={} ad={} as={} pd={} ps={}", name, nodes, spec.name, l_um, spec.w_um,
                     spec.area_um2, spec.area_um2, spec.perimeter_um, spec.perimeter_um);
}

std::string device_path(const std::string& instance, Device device) {
  return lower(fmt::format("m.{}.m{}", instance, device_spec(device).name));
}

std::vector<double> read_delvto(const std::string& folder, const std::string& deck_body,
                                const std::vector<std::string>& paths) {
  if (paths.empty()) throw std::runtime_error("read_delvto needs a device");
  std::string deck = deck_body;
  if (!deck.empty() && deck.back() != '\n') deck += '\n';
  deck += ".control\nset wr_singlescale\nop\n";
  std::string vectors;
  for (std::size_t i = 0; i < paths.size(); ++i) {
    deck += fmt::format("let delvto{} = @{}[delvto]\n", i, paths[i]);
    vectors += fmt::format(" delvto{}", i);
  }
  deck += "wrdata delvto.txt" + vectors + "\n.endc\n.end\n";

  std::vector<double> values;
  run_cached(folder, deck, {"delvto.txt"}, [&](const Files& files) {
    auto rows = read_wrdata(files.at("delvto.txt"), paths.size() + 1, folder + "/delvto.txt");
    if (rows.size() != 1) throw std::runtime_error(folder + "/delvto.txt: expected one row");
    values.assign(rows[0].begin() + 1, rows[0].end());
  });
  return values;
}

void prefetch_delvto_factors(const Kit& kit, const std::vector<double>& lengths, int workers) {
  std::string key = kit_key(kit);
  std::lock_guard<std::mutex> lock(readback_mutex);

  // Lengths with a factor missing for either device
  std::vector<double> missing;
  for (double l_um : lengths) {
    double factor = 0.0;
    bool known = cached_factor(key, Device::nfet_01v8, l_um, factor) && cached_factor(key, Device::pfet_01v8, l_um, factor);
    if (!known && std::find(missing.begin(), missing.end(), l_um) == missing.end()) missing.push_back(l_um);
  }
  if (missing.empty()) return;

  // Two decks per group of lengths, at sw_vth0 = 0 and 1
  std::size_t groups = (missing.size() + lengths_per_deck - 1) / lengths_per_deck;
  auto readings = run_pool<std::vector<double>>(2 * groups, workers, [&](int worker, std::size_t job) {
    std::size_t group = job / 2;
    std::vector<double> part(missing.begin() + group * lengths_per_deck,
                             missing.begin() + std::min(missing.size(), (group + 1) * lengths_per_deck));
    return read_delvto(read_folder(worker), readback_deck(kit, part, static_cast<double>(job % 2)),
                       readback_paths(part.size()));
  });

  for (std::size_t i = 0; i < missing.size(); ++i) {
    std::size_t group = i / lengths_per_deck, slot = i % lengths_per_deck;
    const std::vector<double>& at_zero = readings[2 * group];
    const std::vector<double>& at_one = readings[2 * group + 1];
    for (Device device : {Device::nfet_01v8, Device::pfet_01v8}) {
      std::size_t column = 2 * slot + (device == Device::nfet_01v8 ? 0 : 1);
      double factor = at_one[column] - at_zero[column];
      if (!(factor > 0.0))
        throw std::runtime_error(fmt::format("{} at l = {} um: delvto factor {} read back, expected a positive value",
                                             device_spec(device).name, missing[i], factor));
      store_factor(key, device, missing[i], factor);
    }
  }
}

double delvto_factor(const Kit& kit, Device device, double l_um) {
  if (!std::isfinite(l_um) || l_um <= 0.0) throw std::runtime_error(fmt::format("no delvto factor at l = {} um", l_um));
  double factor = 0.0;
  if (cached_factor(kit_key(kit), device, l_um, factor)) return factor;

  prefetch_delvto_factors(kit, {l_um}, 1);
  if (!cached_factor(kit_key(kit), device, l_um, factor))
    throw std::runtime_error(fmt::format("no delvto factor stored for l = {} um", l_um));
  return factor;
}

std::string threshold_lines(const Kit& kit, const Point& point) {
  // The nfet receives delvto = +dvtn and the pfet delvto = -dvtp, because a positive delvto lowers the pfet's |Vth|
  double nfet_value = point.dvtn / delvto_factor(kit, Device::nfet_01v8, point.l_um);
  double pfet_value = -point.dvtp / delvto_factor(kit, Device::pfet_01v8, point.l_um);
  return fmt::format(
      "* threshold shift, these lines must follow the model includes because the kit sets both parameters\n"
      ".param {} = {}\n.param {} = {}\n",
      threshold_parameter(Device::nfet_01v8), nfet_value, threshold_parameter(Device::pfet_01v8), pfet_value);
}

std::string deck_header(const Kit& kit, const Point& point) {
  return model_lines(kit) + fmt::format(".temp {}\n", point.temp) + threshold_lines(kit, point);
}

ThresholdShift check_threshold_shift(const Kit& kit, const Point& point, const std::string& header,
                                     const std::string& folder) {
  auto body = [&](const std::string& lines) {
    return "* luprox threshold read-back\n" + lines + instance_line("Xn", Device::nfet_01v8, point.l_um, "0 0 0 0") +
           "\n" + instance_line("Xp", Device::pfet_01v8, point.l_um, "0 0 0 0") + "\n";
  };
  std::vector<std::string> paths{device_path("Xn", Device::nfet_01v8), device_path("Xp", Device::pfet_01v8)};

  Point unshifted = point;
  unshifted.dvtn = 0.0;
  unshifted.dvtp = 0.0;
  std::vector<double> shifted = read_delvto(folder, body(header), paths);
  std::vector<double> reference = read_delvto(folder, body(deck_header(kit, unshifted)), paths);

  ThresholdShift shift{shifted[0] - reference[0], shifted[1] - reference[1]};
  if (std::abs(shift.nfet - point.dvtn) > threshold_tolerance || std::abs(shift.pfet + point.dvtp) > threshold_tolerance)
    throw std::runtime_error(fmt::format(
        "threshold shift read back as {} V (nfet) and {} V (pfet) where the point asks for {} V and {} V",
        shift.nfet, shift.pfet, point.dvtn, -point.dvtp));
  return shift;
}

}  // namespace luprox::spice
