// ngspice model card of the BSIM4 model
#include "model/card.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>

#include <fmt/core.h>

namespace luprox::bsim4 {

namespace fs = std::filesystem;

namespace {

const char* const scale_option = "scale=1.0u";
const char* const subckt_parameters = "w=0 l=0 nf=1 ad=0 as=0 pd=0 ps=0";
const char* const bin_suffix = ".1";
const char* const bin_names[] = {"lmin", "lmax", "wmin", "wmax"};

const char* kind_name(Kind kind) { return kind == Kind::nfet ? "nfet" : "pfet"; }
const char* polarity(Kind kind) { return kind == Kind::nfet ? "nmos" : "pmos"; }

std::string number_text(double value) { return fmt::format("{:.16e}", value); }

// The device's W is zero, which no bin admits, at any other L, W or finger count, because
// ngspice admits a device up to 1 nm outside a bin
std::string instance_parameters(Kind kind, double l_um) {
  return fmt::format("w={{nf == 1 && abs(l - {}) <= {} && abs(w - {}) <= {} ? w : 0}} l={{l}} ad={{ad}} as={{as}} "
                     "pd={{pd}} ps={{ps}} nrd=1 nrs=1",
                     l_um, bin_margin_um, device_width_um(kind), bin_margin_um);
}

// lmin, lmax, wmin and wmax in metres, which ngspice compares with the scaled L and W
double bin_limit(const std::string& name, Kind kind, double l_um) {
  double centre = name[0] == 'l' ? l_um : device_width_um(kind);
  double sign = name.substr(1) == "min" ? -1.0 : 1.0;
  return (centre + sign * bin_margin_um) * 1e-6;
}

bool is_bin_name(const std::string& name) {
  return std::find(std::begin(bin_names), std::end(bin_names), name) != std::end(bin_names);
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string trim(const std::string& text) {
  std::size_t begin = text.find_first_not_of(" \t\r");
  if (begin == std::string::npos) return "";
  std::size_t end = text.find_last_not_of(" \t\r");
  return text.substr(begin, end - begin + 1);
}

// Split on blanks, with "name = value" joined to "name=value"
std::vector<std::string> tokens_of(const std::string& line) {
  std::string joined;
  for (std::size_t i = 0; i < line.size(); ++i) {
    char c = line[i];
    if (c == '=') {
      while (!joined.empty() && (joined.back() == ' ' || joined.back() == '\t')) joined.pop_back();
      joined += '=';
      while (i + 1 < line.size() && (line[i + 1] == ' ' || line[i + 1] == '\t')) ++i;
    } else {
      joined += c;
    }
  }
  std::vector<std::string> tokens;
  std::istringstream stream(joined);
  std::string token;
  while (stream >> token) tokens.push_back(token);
  return tokens;
}

std::string joined(const std::vector<std::string>& tokens, std::size_t from) {
  std::string text;
  for (std::size_t i = from; i < tokens.size(); ++i) text += (text.empty() ? "" : " ") + tokens[i];
  return text;
}

// A finite number in plain C form, with no SPICE scale suffix; false otherwise
bool plain_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  for (char c : text) {
    if (!std::isdigit(static_cast<unsigned char>(c)) && c != '+' && c != '-' && c != '.' && c != 'e' && c != 'E')
      return false;
  }
  errno = 0;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  if (end != text.c_str() + text.size() || !std::isfinite(value)) return false;

  // Take subnormal values, which strtod flags as a range error, but no overflow or underflow to zero
  return errno == 0 || std::fpclassify(value) == FP_SUBNORMAL;
}

// The model's fixed selectors, with binunit, which the table carries as a value
const std::vector<Selector>& card_selectors() {
  static const std::vector<Selector> selectors = [] {
    std::vector<Selector> list = {{"binunit", 1}};
    list.insert(list.end(), fixed_selectors().begin(), fixed_selectors().end());
    return list;
  }();
  return selectors;
}

int selector_value(const std::string& name) {
  for (const Selector& selector : card_selectors()) {
    if (name == selector.name) return selector.value;
  }
  return -1;
}

bool is_kit_device(const std::string& name, Kind& kind) {
  for (Kind candidate : {Kind::nfet, Kind::pfet}) {
    if (name == device_name(candidate)) {
      kind = candidate;
      return true;
    }
  }
  return false;
}

[[noreturn]] void refuse(const std::string& path, int line, const std::string& subject, const std::string& problem) {
  throw std::runtime_error(fmt::format("{}:{}: {}: {}", path, line, subject, problem));
}

// One subcircuit while it is read
struct ModelReader {
  CardModel model;
  int subckt_line = 0;
  int instance_line = 0;
  int model_line = 0;
  std::map<std::string, int> given;  // name -> line
  std::map<std::string, std::pair<double, std::string>> bins;  // name -> value, as written
};

class CardReader {
 public:
  explicit CardReader(std::string path) : path_(std::move(path)) {}

  Card read() {
    std::ifstream in(path_);
    if (!in) throw std::runtime_error("cannot open card " + path_);

    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
      ++number;
      read_line(trim(line), number);
    }

    if (number == 0) throw std::runtime_error(path_ + ": empty card");
    if (open_) refuse(path_, open_->subckt_line, open_->model.device, "no .ends for this subcircuit");
    if (!has_scale_)
      throw std::runtime_error(fmt::format("{}: no '.option {}', without which the cell netlists' lengths read as metres",
                                           path_, scale_option));
    if (card_.models.empty()) throw std::runtime_error(path_ + ": no model in the card");
    return card_;
  }

 private:
  void read_line(const std::string& line, int number) {
    // Take the card name from the title comment
    if (number == 1) {
      if (line.empty() || line[0] != '*') refuse(path_, number, "title", "the first line must be a '* NAME' comment");
      card_.name = trim(line.substr(1));
      if (card_.name.empty()) refuse(path_, number, "title", "the title names no card");
      return;
    }
    if (!line.empty() && line[0] == '*') read_comment(trim(line.substr(1)), number);
    if (line.empty() || line[0] == '*') return;

    // Keep the values as written for messages, and compare names in lower case
    std::vector<std::string> raw = tokens_of(line);
    if (raw[0] == "+") raw.erase(raw.begin());
    else if (raw[0][0] == '+') raw[0].erase(0, 1);
    else in_model_ = false;
    bool continuation = line[0] == '+';
    std::vector<std::string> tokens = raw;
    for (std::string& token : tokens) token = lower(token);

    if (continuation) {
      if (!in_model_) refuse(path_, number, tokens.empty() ? "+" : tokens[0], "continuation line outside a .model");
      read_values(raw, 0, number);
    } else if (tokens[0] == ".option" || tokens[0] == ".options") {
      read_option(tokens, number);
    } else if (tokens[0] == ".subckt") {
      open_subckt(tokens, number);
    } else if (tokens[0] == ".ends") {
      close_subckt(tokens, number);
    } else if (tokens[0] == ".model") {
      open_model(tokens, raw, number);
    } else if (open_ && tokens[0][0] == 'm') {
      read_instance(tokens, number);
    } else {
      refuse(path_, number, tokens[0], "not a line of a luprox card");
    }
  }

  // Take the point and its length from their comments
  void read_comment(const std::string& comment, int number) {
    if (comment.rfind("Point:", 0) == 0) {
      if (point_line_) refuse(path_, number, "point", fmt::format("given twice, first on line {}", point_line_));
      card_.point = trim(comment.substr(6));
      if (card_.point.empty()) refuse(path_, number, "point", "the line names no point");
      point_line_ = number;
    } else if (comment.rfind("Length:", 0) == 0) {
      if (length_line_) refuse(path_, number, "length", fmt::format("given twice, first on line {}", length_line_));
      std::vector<std::string> tokens = tokens_of(comment.substr(7));
      double value = 0.0;
      if (tokens.size() != 2 || tokens[1] != "um" || !plain_number(tokens[0], value))
        refuse(path_, number, "length", "must read '* Length: NUMBER um'");
      if (!(value > 0.0)) refuse(path_, number, "length", fmt::format("{} um is not a positive length", tokens[0]));
      card_.l_um = value;
      length_line_ = number;
    }
  }

  void read_option(const std::vector<std::string>& tokens, int number) {
    if (open_) refuse(path_, number, tokens[0], "options belong outside the subcircuits");
    for (std::size_t i = 1; i < tokens.size(); ++i) {
      if (tokens[i] != scale_option)
        refuse(path_, number, tokens[i], fmt::format("the only option a card sets is {}", scale_option));
      has_scale_ = true;
    }
  }

  void open_subckt(const std::vector<std::string>& tokens, int number) {
    if (open_) refuse(path_, number, ".subckt", "subcircuit inside " + open_->model.device);
    if (!point_line_) refuse(path_, number, "point", "no '* Point: ' line ahead of the subcircuits");
    if (!length_line_) refuse(path_, number, "length", "no '* Length: ' line ahead of the subcircuits");
    std::string name = tokens.size() > 1 ? tokens[1] : "";
    Kind kind = Kind::nfet;
    if (!is_kit_device(name, kind))
      refuse(path_, number, name.empty() ? ".subckt" : name,
             fmt::format("subcircuit name is neither {} nor {}", device_name(Kind::nfet), device_name(Kind::pfet)));
    for (const CardModel& model : card_.models) {
      if (model.kind == kind) refuse(path_, number, name, "second subcircuit of this device");
    }

    std::string expected = fmt::format("d g s b {}", subckt_parameters);
    if (joined(tokens, 2) != expected) refuse(path_, number, name, fmt::format("pins and parameters must read '{}'", expected));

    open_.emplace();
    open_->model.kind = kind;
    open_->model.device = name;
    open_->model.values.assign(parameter_table().size(), std::nan(""));
    open_->subckt_line = number;
  }

  void read_instance(const std::vector<std::string>& tokens, int number) {
    ModelReader& reader = *open_;
    std::string expected_name = "m" + reader.model.device;
    if (reader.instance_line) refuse(path_, number, tokens[0], "second device in " + reader.model.device);
    if (tokens[0] != expected_name) refuse(path_, number, tokens[0], "the device must be named " + expected_name);
    if (tokens.size() < 6 || joined(tokens, 1).rfind("d g s b ", 0) != 0)
      refuse(path_, number, tokens[0], "the device must connect d g s b in that order");
    const std::string parameters = instance_parameters(reader.model.kind, card_.l_um);
    if (joined(tokens, 6) != joined(tokens_of(lower(parameters)), 0))
      refuse(path_, number, tokens[0], fmt::format("the device parameters must read '{}'", parameters));

    const std::string& model_name = tokens[5];
    if (reader.model_line && model_name != reader.model.model_name)
      refuse(path_, number, model_name, "the device names another model than " + reader.model.model_name);
    reader.model.model_name = model_name;
    reader.instance_line = number;
  }

  void open_model(const std::vector<std::string>& tokens, const std::vector<std::string>& raw, int number) {
    if (!open_) refuse(path_, number, ".model", "a model belongs inside its device's subcircuit");
    ModelReader& reader = *open_;
    if (reader.model_line) refuse(path_, number, ".model", "second model in " + reader.model.device);
    if (tokens.size() < 3) refuse(path_, number, ".model", "no model name or type");

    const std::string& binned_name = tokens[1];
    const std::size_t suffix = binned_name.size() - std::min(binned_name.size(), std::strlen(bin_suffix));
    if (suffix == 0 || binned_name.substr(suffix) != bin_suffix)
      refuse(path_, number, binned_name, fmt::format("the model name needs the bin suffix {}", bin_suffix));
    const std::string model_name = binned_name.substr(0, suffix);
    if (reader.instance_line && model_name != reader.model.model_name)
      refuse(path_, number, binned_name, fmt::format("the device uses model {}{}", reader.model.model_name, bin_suffix));
    if (tokens[2] != polarity(reader.model.kind))
      refuse(path_, number, binned_name, fmt::format("model type must be {} for {}", polarity(reader.model.kind),
                                                    reader.model.device));

    reader.model.model_name = model_name;
    reader.model_line = number;
    in_model_ = true;
    read_values(raw, 3, number);
  }

  void read_values(const std::vector<std::string>& tokens, std::size_t from, int number) {
    for (std::size_t i = from; i < tokens.size(); ++i) {
      const std::string& token = tokens[i];
      std::size_t equals = token.find('=');
      if (equals == std::string::npos || equals == 0)
        refuse(path_, number, token, "not a name=value pair");
      read_value(lower(token.substr(0, equals)), token.substr(equals + 1), number);
    }
  }

  void read_value(const std::string& name, const std::string& text, int number) {
    ModelReader& reader = *open_;
    auto [previous, first] = reader.given.emplace(name, number);
    if (!first) refuse(path_, number, name, fmt::format("given twice, first on line {}", previous->second));

    // Check the model selection
    if (name == "version") {
      if (text != "4.5" && text != "4.5.0") refuse(path_, number, name, "'" + text + "' is not 4.5");
      return;
    }
    double value = 0.0;
    if (!plain_number(text, value)) refuse(path_, number, name, "'" + text + "' is not a plain number");
    if (name == "level") {
      if (value != 54.0) refuse(path_, number, name, "'" + text + "' is not 54");
      return;
    }
    if (is_bin_name(name)) {
      reader.bins[name] = {value, text};
      return;
    }
    int index = find_parameter(name);
    int selector = selector_value(name);
    if (selector >= 0 && value != selector)
      refuse(path_, number, name, fmt::format("'{}' is not {}, the only value luprox evaluates", text, selector));
    if (selector >= 0 && index < 0) return;

    // Check the parameter and its bounds
    if (index < 0) refuse(path_, number, name, "unknown parameter of the BSIM4 v4.5 model");
    const ParameterInfo& info = parameter_table()[index];
    const Bound& limits = bound(info, reader.model.kind);
    if (value < limits.low || value > limits.high)
      refuse(path_, number, name, fmt::format("{} lies outside [{}, {}] for the {}", text, number_text(limits.low),
                                              number_text(limits.high), kind_name(reader.model.kind)));
    reader.model.values[index] = value;
  }

  void close_subckt(const std::vector<std::string>& tokens, int number) {
    if (!open_) refuse(path_, number, ".ends", "no subcircuit is open");
    ModelReader& reader = *open_;
    const std::string& device = reader.model.device;
    if (tokens.size() > 2 || (tokens.size() == 2 && tokens[1] != device))
      refuse(path_, number, ".ends", "must close " + device);
    if (!reader.instance_line) refuse(path_, reader.subckt_line, device, "no device line in the subcircuit");
    if (!reader.model_line) refuse(path_, reader.subckt_line, device, "no .model in the subcircuit");

    // Check that nothing falls back to a default the C++ does not share
    std::vector<std::string> required = {"level", "version", "tnom", "binunit"};
    required.insert(required.end(), std::begin(bin_names), std::end(bin_names));
    for (int index : free_parameters(reader.model.kind)) required.push_back(parameter_table()[index].name);
    for (const std::string& name : required) {
      if (!reader.given.count(name))
        refuse(path_, reader.model_line, name, "no line for it in model " + reader.model.model_name + bin_suffix);
    }

    // Check that the bin holds the card's length and the type's width, to the last bit
    for (const char* name : bin_names) {
      const auto& [value, text] = reader.bins.at(name);
      Kind kind = reader.model.kind;
      double expected = bin_limit(name, kind, card_.l_um);
      if (value == expected) continue;
      std::string measure = name[0] == 'l' ? fmt::format("the card's length of {} um", card_.l_um)
                                           : fmt::format("the {} width of {} um", kind_name(kind), device_width_um(kind));
      refuse(path_, reader.given.at(name), name,
             fmt::format("{} m does not match {}, which gives {} m", text, measure, number_text(expected)));
    }

    card_.models.push_back(std::move(reader.model));
    open_.reset();
    in_model_ = false;
  }

  std::string path_;
  Card card_;
  std::optional<ModelReader> open_;
  bool in_model_ = false;
  bool has_scale_ = false;
  int point_line_ = 0;
  int length_line_ = 0;
};

[[noreturn]] void refuse_model(const Card& card, const CardModel& model, const std::string& subject,
                               const std::string& problem) {
  throw std::runtime_error(fmt::format("card {}, model {}: {}: {}", card.name, model.model_name, subject, problem));
}

void check_model(const Card& card, const CardModel& model) {
  if (model.device != device_name(model.kind))
    refuse_model(card, model, model.device, fmt::format("the {} device is {}", kind_name(model.kind), device_name(model.kind)));
  if (model.model_name.empty() || model.model_name.find_first_of(" \t\r\n=.") != std::string::npos)
    refuse_model(card, model, "model name", "'" + model.model_name + "' is not a SPICE name without a bin suffix");
  if (model.values.size() != parameter_table().size())
    refuse_model(card, model, "values",
                 fmt::format("{} values for {} parameters", model.values.size(), parameter_table().size()));

  for (std::size_t i = 0; i < model.values.size(); ++i) {
    const ParameterInfo& info = parameter_table()[i];
    double value = model.values[i];
    if (std::isnan(value)) {
      if (is_free(static_cast<int>(i), model.kind) || static_cast<int>(i) == P::tnom) refuse_model(card, model, info.name, "no value");
      continue;
    }
    const Bound& limits = bound(info, model.kind);
    if (!std::isfinite(value) || value < limits.low || value > limits.high)
      refuse_model(card, model, info.name, fmt::format("{} lies outside [{}, {}]", number_text(value),
                                                       number_text(limits.low), number_text(limits.high)));
    int selector = selector_value(info.name);
    if (selector >= 0 && value != selector)
      refuse_model(card, model, info.name, fmt::format("{} is not {}", number_text(value), selector));
  }
}

}  // namespace

const char* device_name(Kind kind) {
  return kind == Kind::nfet ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8";
}

double device_width_um(Kind kind) { return kind == Kind::nfet ? 0.65 : 1.00; }

Card read_card(const std::string& path) { return CardReader(path).read(); }

std::string card_text(const Card& card, const std::string& generator) {
  if (card.name.empty() || card.name.find_first_of("\r\n") != std::string::npos)
    throw std::runtime_error("a card needs a one-line name");
  if (trim(card.point).empty() || card.point.find_first_of("\r\n") != std::string::npos)
    throw std::runtime_error(fmt::format("card {}: the point needs a one-line description", card.name));
  if (!(card.l_um > 0.0) || !std::isfinite(card.l_um))
    throw std::runtime_error(fmt::format("card {}: length {} um is not a positive length", card.name, card.l_um));
  if (card.models.empty()) throw std::runtime_error(fmt::format("card {}: no model", card.name));
  for (std::size_t i = 0; i < card.models.size(); ++i) {
    check_model(card, card.models[i]);
    for (std::size_t j = 0; j < i; ++j) {
      if (card.models[j].kind == card.models[i].kind)
        refuse_model(card, card.models[i], card.models[i].device, "second model of this device");
    }
  }

  std::string text = fmt::format("* {}\n* Written by {}\n", card.name, generator);
  text += fmt::format("* Point: {}\n* Length: {} um\n", trim(card.point), card.l_um);
  text += fmt::format(".option {}\n", scale_option);
  text += "* W and L default to zero, so an instance line without them fails. Each model is a bin\n";
  text += "* that holds only the length above and the type's width, at one finger.\n";

  for (const CardModel& model : card.models) {
    text += fmt::format("\n.subckt {} d g s b {}\n", model.device, subckt_parameters);
    text += fmt::format("m{} d g s b {} {}\n", model.device, model.model_name,
                        instance_parameters(model.kind, card.l_um));
    text += fmt::format(".model {}{} {} level=54 version=4.5\n", model.model_name, bin_suffix, polarity(model.kind));

    // Write the bin, the selectors, tnom, then every given value in table order
    text += "+";
    for (const char* name : bin_names)
      text += fmt::format(" {}={}", name, number_text(bin_limit(name, model.kind, card.l_um)));
    text += "\n";
    for (const Selector& selector : card_selectors()) text += fmt::format("+ {}={}\n", selector.name, selector.value);
    text += fmt::format("+ tnom={}\n", number_text(model.values[P::tnom]));
    for (std::size_t i = 0; i < model.values.size(); ++i) {
      const ParameterInfo& info = parameter_table()[i];
      if (static_cast<int>(i) == P::tnom || selector_value(info.name) >= 0 || std::isnan(model.values[i])) continue;
      text += fmt::format("+ {}={}\n", info.name, number_text(model.values[i]));
    }
    text += fmt::format(".ends {}\n", model.device);
  }
  return text;
}

void write_card(const Card& card, const std::string& path, const std::string& generator) {
  std::string text = card_text(card, generator);
  fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path());

  // Write beside the target and rename, so a failed write leaves no half card
  fs::path partial = target;
  partial += ".partial";
  {
    std::ofstream out(partial, std::ios::binary);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + partial.string());
  }
  fs::rename(partial, target);
}

const CardModel& find_model(const Card& card, Kind kind) {
  for (const CardModel& model : card.models) {
    if (model.kind == kind) return model;
  }
  throw std::runtime_error(fmt::format("card {} has no {} model", card.name, kind_name(kind)));
}

}  // namespace luprox::bsim4
