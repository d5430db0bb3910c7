// Function parser and arc enumeration
#include "characterise/logic.hpp"

#include <algorithm>
#include <cctype>
#include <stdexcept>

#include <fmt/core.h>

namespace luprox::characterise {

struct Function::Node {
  char op = 0;  // 'v' pin, '!' not, '&' and, '|' or, '^' xor, '0' or '1' constant
  std::string name;
  std::shared_ptr<const Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<const Function::Node>;

// Recursive descent: or := xor ('|' xor)*, xor := and ('^' and)*, and := unary (('&'|implicit) unary)*
class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePtr parse(std::vector<std::string>& names) {
    names_ = &names;
    NodePtr root = parse_or();
    skip();
    if (at_ < text_.size())
      throw std::runtime_error(fmt::format("function '{}': unexpected '{}' at {}", text_, text_[at_], at_));
    return root;
  }

 private:
  void skip() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }
  bool take(char c) {
    skip();
    if (at_ < text_.size() && text_[at_] == c) {
      ++at_;
      return true;
    }
    return false;
  }
  static NodePtr binary(char op, NodePtr left, NodePtr right) {
    auto node = std::make_shared<Function::Node>();
    node->op = op;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }
  NodePtr parse_or() {
    NodePtr left = parse_xor();
    while (take('|') || take('+')) left = binary('|', left, parse_xor());
    return left;
  }
  NodePtr parse_xor() {
    NodePtr left = parse_and();
    while (take('^')) left = binary('^', left, parse_and());
    return left;
  }
  bool starts_operand() {
    skip();
    if (at_ >= text_.size()) return false;
    const char c = text_[at_];
    return c == '(' || c == '!' || std::isalpha(static_cast<unsigned char>(c)) || c == '_' || c == '0' || c == '1';
  }
  NodePtr parse_and() {
    NodePtr left = parse_unary();
    for (;;) {
      if (take('&') || take('*')) {
        left = binary('&', left, parse_unary());
      } else if (starts_operand()) {
        left = binary('&', left, parse_unary());
      } else {
        return left;
      }
    }
  }
  NodePtr parse_unary() {
    NodePtr node;
    if (take('!')) {
      node = binary('!', parse_unary(), nullptr);
    } else if (take('(')) {
      node = parse_or();
      if (!take(')')) throw std::runtime_error(fmt::format("function '{}': missing ')'", text_));
    } else {
      skip();
      const std::size_t start = at_;
      while (at_ < text_.size() &&
             (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
        ++at_;
      if (start == at_) throw std::runtime_error(fmt::format("function '{}': operand expected at {}", text_, start));
      auto leaf = std::make_shared<Function::Node>();
      leaf->name = text_.substr(start, at_ - start);
      if (leaf->name == "0" || leaf->name == "1") {
        leaf->op = leaf->name[0];
      } else {
        leaf->op = 'v';
        if (std::find(names_->begin(), names_->end(), leaf->name) == names_->end()) names_->push_back(leaf->name);
      }
      node = leaf;
    }
    while (take('\'')) node = binary('!', node, nullptr);
    return node;
  }

  const std::string& text_;
  std::size_t at_ = 0;
  std::vector<std::string>* names_ = nullptr;
};

bool value_of(const Function::Node& node, const std::map<std::string, bool>& state) {
  switch (node.op) {
    case '0': return false;
    case '1': return true;
    case 'v': {
      const auto found = state.find(node.name);
      if (found == state.end()) throw std::runtime_error(fmt::format("function: no level for pin {}", node.name));
      return found->second;
    }
    case '!': return !value_of(*node.left, state);
    case '&': return value_of(*node.left, state) && value_of(*node.right, state);
    case '|': return value_of(*node.left, state) || value_of(*node.right, state);
    case '^': return value_of(*node.left, state) != value_of(*node.right, state);
  }
  throw std::runtime_error("function: bad node");
}

}  // namespace

Function::Function(const std::string& text) {
  Parser parser(text);
  root_ = parser.parse(names_);
}

bool Function::operator()(const std::map<std::string, bool>& state) const { return value_of(*root_, state); }

const char* sense_name(Sense sense) {
  switch (sense) {
    case Sense::positive_unate: return "positive_unate";
    case Sense::negative_unate: return "negative_unate";
    case Sense::non_unate: return "non_unate";
  }
  return "non_unate";
}

std::vector<std::map<std::string, bool>> input_states(const std::vector<std::string>& inputs) {
  std::vector<std::map<std::string, bool>> states;
  const std::size_t count = std::size_t{1} << inputs.size();
  for (std::size_t code = 0; code < count; ++code) {
    std::map<std::string, bool> state;
    for (std::size_t i = 0; i < inputs.size(); ++i) state[inputs[i]] = (code >> (inputs.size() - 1 - i)) & 1u;
    states.push_back(state);
  }
  return states;
}

std::string when_string(const std::vector<std::string>& inputs, const std::map<std::string, bool>& state) {
  std::string text;
  for (const auto& pin : inputs) {
    if (!text.empty()) text += "&";
    text += (state.at(pin) ? "" : "!") + pin;
  }
  return text;
}

std::string when_condition(const std::vector<std::string>& inputs, const std::string& pin,
                           const std::vector<std::map<std::string, bool>>& states) {
  if (states.empty()) throw std::runtime_error(fmt::format("condition of {} without side states", pin));
  std::vector<std::string> others;
  for (const auto& input : inputs)
    if (input != pin) others.push_back(input);
  if (others.empty()) throw std::runtime_error(fmt::format("{} has no side input to condition on", pin));
  std::string text;
  for (const auto& state : states) text += (text.empty() ? "" : " | ") + when_string(others, state);
  return text;
}

std::string when_condition(const std::vector<std::string>& inputs, const ArcCase& arc) {
  std::vector<std::map<std::string, bool>> states;
  for (const auto& state : arc.states) states.push_back(state.others);
  return when_condition(inputs, arc.pin, states);
}

std::vector<ArcCase> arc_cases(const Function& function, const std::vector<std::string>& inputs) {
  for (const auto& name : function.names())
    if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
      throw std::runtime_error(fmt::format("function names {}, which is not an input pin", name));

  std::vector<ArcCase> arcs;
  for (const auto& pin : inputs) {
    std::vector<std::string> others;
    for (const auto& other : inputs)
      if (other != pin) others.push_back(other);
    ArcCase arc;
    arc.pin = pin;
    bool rises = false, falls = false;
    for (auto state : input_states(others)) {
      auto low = state, high = state;
      low[pin] = false;
      high[pin] = true;
      const bool out_low = function(low), out_high = function(high);
      if (out_low == out_high) {
        arc.quiet.push_back(state);
        continue;
      }
      arc.states.push_back({state, out_high == false});
      (out_high ? rises : falls) = true;
    }
    if (arc.states.empty()) continue;
    arc.sense = rises && falls ? Sense::non_unate : (rises ? Sense::positive_unate : Sense::negative_unate);
    arcs.push_back(arc);
  }
  return arcs;
}

}  // namespace luprox::characterise
