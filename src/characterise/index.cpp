// Index selection from a dense characterisation
#include "characterise/index.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <stdexcept>

#include <fmt/core.h>
#include <nlohmann/json.hpp>

namespace luprox::characterise {

namespace {

double allowed(double value, const IndexBound& bound) { return std::max(bound.relative * std::abs(value), bound.absolute); }

// Whether linear interpolation between positions a and b of one axis holds every point between
bool span_holds(const std::vector<Table>& dense, bool along_rows, std::size_t a, std::size_t b, double share,
                const IndexBound& bound) {
  for (const auto& table : dense) {
    const auto& axis = along_rows ? table.index1 : table.index2;
    const std::size_t across = along_rows ? table.index2.size() : table.index1.size();
    for (std::size_t k = a + 1; k < b; ++k) {
      const double f = (axis[k] - axis[a]) / (axis[b] - axis[a]);
      for (std::size_t m = 0; m < across; ++m) {
        const double va = along_rows ? table.at(a, m) : table.at(m, a);
        const double vb = along_rows ? table.at(b, m) : table.at(m, b);
        const double vk = along_rows ? table.at(k, m) : table.at(m, k);
        if (std::abs(va + f * (vb - va) - vk) > share * allowed(vk, bound)) return false;
      }
    }
  }
  return true;
}

// Shortest chain of positions from the first to the last whose every span holds
std::vector<std::size_t> fewest(const std::vector<Table>& dense, bool along_rows, double share,
                                const IndexBound& bound) {
  const std::size_t size = along_rows ? dense.front().index1.size() : dense.front().index2.size();
  std::vector<std::size_t> count(size, std::numeric_limits<std::size_t>::max()), from(size, 0);
  count[0] = 1;
  for (std::size_t b = 1; b < size; ++b)
    for (std::size_t a = 0; a < b; ++a)
      if (count[a] + 1 < count[b] && span_holds(dense, along_rows, a, b, share, bound)) {
        count[b] = count[a] + 1;
        from[b] = a;
      }
  std::vector<std::size_t> chain{size - 1};
  while (chain.back() != 0) chain.push_back(from[chain.back()]);
  std::reverse(chain.begin(), chain.end());
  return chain;
}

Table subset(const Table& table, const std::vector<std::size_t>& rows, const std::vector<std::size_t>& columns) {
  std::vector<double> index1, index2;
  for (auto i : rows) index1.push_back(table.index1[i]);
  for (auto j : columns) index2.push_back(table.index2[j]);
  Table out = make_table(index1, index2);
  for (std::size_t i = 0; i < rows.size(); ++i)
    for (std::size_t j = 0; j < columns.size(); ++j) out.at(i, j) = table.at(rows[i], columns[j]);
  return out;
}

}  // namespace

std::vector<double> geometric(double low, double high, int count) {
  if (!(low > 0.0) || !(high > low) || count < 2) throw std::runtime_error("geometric axis needs 0 < low < high and 2 values");
  std::vector<double> values(count);
  for (int k = 0; k < count; ++k) values[k] = low * std::pow(high / low, static_cast<double>(k) / (count - 1));
  values.back() = high;
  return values;
}

Index dense_index(const ProcessSpace& space) {
  return {geometric(space.dense_slew_low_ns, space.dense_slew_high_ns, space.dense_count),
          geometric(space.dense_load_low_pf, space.dense_load_high_pf, space.dense_count)};
}

double interpolation_error(const std::vector<Table>& dense, const std::vector<std::size_t>& rows,
                           const std::vector<std::size_t>& columns, const IndexBound& bound) {
  double worst = 0.0;
  for (const auto& table : dense) {
    check_table(table, "dense table");
    const Table chosen = subset(table, rows, columns);
    for (std::size_t i = 0; i < table.index1.size(); ++i)
      for (std::size_t j = 0; j < table.index2.size(); ++j) {
        const double value = table.at(i, j);
        const double error = std::abs(lookup(chosen, table.index1[i], table.index2[j]) - value);
        worst = std::max(worst, error / allowed(value, bound));
      }
  }
  return worst;
}

Selection select_index(const std::vector<Table>& dense, const IndexBound& bound) {
  if (dense.empty()) throw std::runtime_error("index selection without tables");
  for (const auto& table : dense) {
    check_table(table, "dense table");
    if (table.index1 != dense.front().index1 || table.index2 != dense.front().index2)
      throw std::runtime_error("index selection: dense tables on different grids");
    if (table.index1.size() < 2 || table.index2.size() < 2)
      throw std::runtime_error("index selection needs two values on each axis");
  }

  // Each axis is chosen alone with a share of the bound; the share shrinks until the
  // combined bilinear error holds at every dense point
  Selection selection;
  for (double share = 1.0;; share *= 0.8) {
    selection.rows = fewest(dense, true, share, bound);
    selection.columns = fewest(dense, false, share, bound);
    selection.worst = interpolation_error(dense, selection.rows, selection.columns, bound);
    if (selection.worst <= 1.0) break;
    if (selection.rows.size() == dense.front().index1.size() && selection.columns.size() == dense.front().index2.size())
      throw std::runtime_error("index selection: the full dense grid does not reproduce itself");
  }
  for (auto i : selection.rows) selection.index.slew_ns.push_back(dense.front().index1[i]);
  for (auto j : selection.columns) selection.index.load_pf.push_back(dense.front().index2[j]);
  return selection;
}

std::vector<Table> timing_tables(const std::vector<CellResult>& cells) {
  std::vector<Table> tables;
  for (const auto& cell : cells)
    for (const auto& arc : cell.arcs) {
      if (arc.has_rise) {
        tables.push_back(arc.cell_rise);
        tables.push_back(arc.rise_transition);
      }
      if (arc.has_fall) {
        tables.push_back(arc.cell_fall);
        tables.push_back(arc.fall_transition);
      }
    }
  return tables;
}

void save_index(const std::string& path, const Selection& selection, const std::string& source) {
  nlohmann::json json;
  json["generator"] = "luprox liberty, index selection from a dense characterisation";
  json["source"] = source;
  json["slew_ns"] = selection.index.slew_ns;
  json["load_pf"] = selection.index.load_pf;
  json["worst_error_share"] = selection.worst;
  std::filesystem::create_directories(std::filesystem::path(path).parent_path());
  std::ofstream file(path);
  if (!file) throw std::runtime_error(fmt::format("cannot write {}", path));
  file << json.dump(2) << "\n";
  if (!file) throw std::runtime_error(fmt::format("cannot write {}", path));
}

Index load_index(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(fmt::format("cannot open index file {}", path));
  Index index;
  try {
    const auto json = nlohmann::json::parse(file);
    index.slew_ns = json.at("slew_ns").get<std::vector<double>>();
    index.load_pf = json.at("load_pf").get<std::vector<double>>();
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(fmt::format("index file {}: {}", path, error.what()));
  }
  for (const auto* axis : {&index.slew_ns, &index.load_pf}) {
    if (axis->size() < 2) throw std::runtime_error(fmt::format("index file {}: fewer than two values on an axis", path));
    for (std::size_t k = 0; k < axis->size(); ++k)
      if (!((*axis)[k] > 0.0) || (k > 0 && !((*axis)[k] > (*axis)[k - 1])))
        throw std::runtime_error(fmt::format("index file {}: values must be positive and rise", path));
  }
  return index;
}

}  // namespace luprox::characterise
