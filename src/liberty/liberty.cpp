// Liberty writer
#include "liberty/liberty.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/core.h>

namespace luprox::liberty {

namespace {

using characterise::Table;

std::string number(double value) {
  if (!std::isfinite(value)) throw std::runtime_error("Liberty value not finite");
  if (std::abs(value) < 5e-13) value = 0.0;
  return fmt::format("{:.7g}", value);
}

std::string row(const std::vector<double>& values) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : ", ") + number(value);
  return "\"" + text + "\"";
}

void write_table(std::string& out, const char* group, const char* template_name, const Table& table,
                 const std::string& what) {
  characterise::check_table(table, what);
  out += fmt::format("        {} ({}) {{\n", group, template_name);
  out += fmt::format("          index_1 ({});\n", row(table.index1));
  out += fmt::format("          index_2 ({});\n", row(table.index2));
  out += "          values ( \\\n";
  for (std::size_t i = 0; i < table.index1.size(); ++i) {
    std::vector<double> values(table.values.begin() + i * table.index2.size(),
                               table.values.begin() + (i + 1) * table.index2.size());
    out += fmt::format("            {}{}\n", row(values), i + 1 < table.index1.size() ? ", \\" : " \\");
  }
  out += "          );\n        }\n";
}

// One value per input transition of the index
void write_input_table(std::string& out, const char* group, const std::vector<double>& slews,
                       const std::vector<double>& values, const std::string& what) {
  if (values.size() != slews.size())
    throw std::runtime_error(fmt::format("{}: {} values for {} input transitions", what, values.size(), slews.size()));
  out += fmt::format("        {} (luprox_input_energy) {{\n", group);
  out += fmt::format("          index_1 ({});\n", row(slews));
  out += fmt::format("          values ({});\n", row(values));
  out += "        }\n";
}

// Text that cannot end a Liberty comment
std::string comment_text(std::string text) {
  for (std::size_t at = text.find("*/"); at != std::string::npos; at = text.find("*/", at)) text.replace(at, 2, "* /");
  return text;
}

}  // namespace

std::string point_folder(const Point& point) { return point.name.empty() ? point_label(point) : point.name; }

std::string library_name(const Point& point) { return "luprox_" + point_folder(point); }

std::string write_library(const Library& library) {
  const auto& point = library.point;
  const auto& index = library.index;
  if (index.slew_ns.size() < 2 || index.load_pf.size() < 2) throw std::runtime_error("library index too small");
  const double vdd = characterise::kSupply;
  std::string out;

  // Header
  out += fmt::format("/* {} written by luprox liberty from the luprox compact models at {} */\n", library.name,
                     characterise::format_point(point));
  for (const auto& item : library.left_out)
    out += fmt::format("/* {} is left out: {} */\n", item.cell, comment_text(item.reason));
  out += fmt::format("library ({}) {{\n", library.name);
  out += "  technology (cmos);\n";
  out += "  delay_model : table_lookup;\n";
  out += "  time_unit : \"1ns\";\n";
  out += "  voltage_unit : \"1V\";\n";
  out += "  current_unit : \"1mA\";\n";
  out += "  pulling_resistance_unit : \"1kohm\";\n";
  out += "  leakage_power_unit : \"1nW\";\n";
  out += "  capacitive_load_unit (1, pf);\n";
  out += "  nom_process : 1;\n";
  out += fmt::format("  nom_voltage : {};\n", number(vdd));
  out += fmt::format("  nom_temperature : {};\n", number(point.temp));
  out += fmt::format("  operating_conditions ({}) {{\n", library.name);
  out += "    process : 1;\n";
  out += fmt::format("    voltage : {};\n", number(vdd));
  out += fmt::format("    temperature : {};\n", number(point.temp));
  out += "  }\n";
  out += fmt::format("  default_operating_conditions : {};\n", library.name);
  for (const char* edge : {"rise", "fall"}) {
    out += fmt::format("  input_threshold_pct_{} : 50;\n", edge);
    out += fmt::format("  output_threshold_pct_{} : 50;\n", edge);
    out += fmt::format("  slew_lower_threshold_pct_{} : 20;\n", edge);
    out += fmt::format("  slew_upper_threshold_pct_{} : 80;\n", edge);
  }
  out += "  slew_derate_from_library : 1.0;\n";
  out += fmt::format("  default_max_transition : {};\n", number(index.slew_ns.back()));
  out += "  default_cell_leakage_power : 0;\n";
  out += "  default_fanout_load : 1;\n";
  out += "  default_inout_pin_cap : 0;\n";
  out += "  default_input_pin_cap : 0;\n";
  out += "  default_output_pin_cap : 0;\n";
  out += fmt::format("  voltage_map (VPWR, {});\n", number(vdd));
  out += fmt::format("  voltage_map (VPB, {});\n", number(vdd));
  out += "  voltage_map (VGND, 0);\n";
  out += "  voltage_map (VNB, 0);\n";

  // Templates
  out += "  lu_table_template (luprox_delay) {\n";
  out += "    variable_1 : input_net_transition;\n";
  out += "    variable_2 : total_output_net_capacitance;\n";
  out += fmt::format("    index_1 ({});\n", row(index.slew_ns));
  out += fmt::format("    index_2 ({});\n", row(index.load_pf));
  out += "  }\n";
  out += "  power_lut_template (luprox_input_energy) {\n";
  out += "    variable_1 : input_transition_time;\n";
  out += fmt::format("    index_1 ({});\n", row(index.slew_ns));
  out += "  }\n";
  out += "  power_lut_template (luprox_energy) {\n";
  out += "    variable_1 : input_transition_time;\n";
  out += "    variable_2 : total_output_net_capacitance;\n";
  out += fmt::format("    index_1 ({});\n", row(index.slew_ns));
  out += fmt::format("    index_2 ({});\n", row(index.load_pf));
  out += "  }\n";

  // Cells
  for (const auto& cell : library.cells) {
    const std::string where = library.name + " " + cell.name;
    if (cell.leakage.empty()) throw std::runtime_error(where + ": no leakage states");
    out += fmt::format("  cell ({}) {{\n", cell.name);
    out += fmt::format("    area : {};\n", number(cell.area));
    double mean = 0.0;
    for (const auto& state : cell.leakage) mean += state.power / static_cast<double>(cell.leakage.size());
    out += fmt::format("    cell_leakage_power : {};\n", number(mean));
    for (const auto& state : cell.leakage) {
      out += "    leakage_power () {\n";
      out += fmt::format("      when : \"{}\";\n", state.when);
      out += fmt::format("      value : {};\n", number(state.power));
      out += "    }\n";
    }
    out += "    pg_pin (VPWR) {\n      pg_type : primary_power;\n      voltage_name : VPWR;\n    }\n";
    out += "    pg_pin (VGND) {\n      pg_type : primary_ground;\n      voltage_name : VGND;\n    }\n";
    out += "    pg_pin (VPB) {\n      pg_type : nwell;\n      physical_connection : device_layer;\n"
           "      voltage_name : VPB;\n    }\n";
    out += "    pg_pin (VNB) {\n      pg_type : pwell;\n      physical_connection : device_layer;\n"
           "      voltage_name : VNB;\n    }\n";

    for (const auto& pin : cell.inputs) {
      if (!(pin.rise_capacitance > 0.0) || !(pin.fall_capacitance > 0.0))
        throw std::runtime_error(fmt::format("{}: input {} has no positive capacitance", where, pin.name));
      out += fmt::format("    pin ({}) {{\n", pin.name);
      out += "      direction : input;\n";
      out += "      related_power_pin : VPWR;\n";
      out += "      related_ground_pin : VGND;\n";
      out += fmt::format("      capacitance : {};\n", number(std::max(pin.rise_capacitance, pin.fall_capacitance)));
      out += fmt::format("      rise_capacitance : {};\n", number(pin.rise_capacitance));
      out += fmt::format("      fall_capacitance : {};\n", number(pin.fall_capacitance));
      out += fmt::format("      max_transition : {};\n", number(index.slew_ns.back()));
      out += "      internal_power () {\n";
      if (!pin.when.empty()) out += fmt::format("        when : \"{}\";\n", pin.when);
      write_input_table(out, "rise_power", index.slew_ns, pin.rise_power, where + " " + pin.name + " rise_power");
      write_input_table(out, "fall_power", index.slew_ns, pin.fall_power, where + " " + pin.name + " fall_power");
      out += "      }\n";
      if (!pin.quiet_when.empty()) {
        out += "      internal_power () {\n";
        out += fmt::format("        when : \"{}\";\n", pin.quiet_when);
        write_input_table(out, "rise_power", index.slew_ns, pin.quiet_rise_power,
                          where + " " + pin.name + " rise_power with no output edge");
        write_input_table(out, "fall_power", index.slew_ns, pin.quiet_fall_power,
                          where + " " + pin.name + " fall_power with no output edge");
        out += "      }\n";
      }
      out += "    }\n";
    }

    out += fmt::format("    pin ({}) {{\n", cell.output);
    out += "      direction : output;\n";
    out += fmt::format("      function : \"{}\";\n", cell.function);
    out += "      related_power_pin : VPWR;\n";
    out += "      related_ground_pin : VGND;\n";
    out += fmt::format("      max_capacitance : {};\n", number(index.load_pf.back()));
    for (const auto& arc : cell.arcs) {
      const std::string name = fmt::format("{} {}->{}", where, arc.pin, cell.output);
      if (!arc.has_rise && !arc.has_fall) throw std::runtime_error(name + ": arc without tables");
      out += "      timing () {\n";
      out += fmt::format("        related_pin : \"{}\";\n", arc.pin);
      out += fmt::format("        timing_sense : {};\n", characterise::sense_name(arc.sense));
      out += "        timing_type : combinational;\n";
      if (!arc.when.empty()) out += fmt::format("        when : \"{}\";\n", arc.when);
      if (arc.has_rise) {
        write_table(out, "cell_rise", "luprox_delay", arc.cell_rise, name + " cell_rise");
        write_table(out, "rise_transition", "luprox_delay", arc.rise_transition, name + " rise_transition");
      }
      if (arc.has_fall) {
        write_table(out, "cell_fall", "luprox_delay", arc.cell_fall, name + " cell_fall");
        write_table(out, "fall_transition", "luprox_delay", arc.fall_transition, name + " fall_transition");
      }
      out += "      }\n";
    }
    for (const auto& arc : cell.arcs) {
      const std::string name = fmt::format("{} {}->{}", where, arc.pin, cell.output);
      out += "      internal_power () {\n";
      out += fmt::format("        related_pin : \"{}\";\n", arc.pin);
      if (arc.has_rise) write_table(out, "rise_power", "luprox_energy", arc.rise_power, name + " rise_power");
      if (arc.has_fall) write_table(out, "fall_power", "luprox_energy", arc.fall_power, name + " fall_power");
      out += "      }\n";
    }
    out += "    }\n";
    out += "  }\n";
  }
  out += "}\n";
  return out;
}

}  // namespace luprox::liberty
