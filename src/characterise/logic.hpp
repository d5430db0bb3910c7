// Cell functions and the arcs they imply
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace luprox::characterise {

// Liberty function of pins with ! ' & * | + ^ and parentheses
class Function {
 public:
  explicit Function(const std::string& text);
  bool operator()(const std::map<std::string, bool>& state) const;
  const std::vector<std::string>& names() const { return names_; }

  struct Node;

 private:
  std::shared_ptr<const Node> root_;
  std::vector<std::string> names_;
};

enum class Sense { positive_unate, negative_unate, non_unate };

const char* sense_name(Sense sense);

// One side state under which an input moves the output
struct SideState {
  std::map<std::string, bool> others;  // every other input at its level
  bool inverting = false;              // the output falls as the input rises
};

struct ArcCase {
  std::string pin;
  Sense sense = Sense::non_unate;
  std::vector<SideState> states;
};

// Arcs of every input that moves the output; throws when the function names a pin not in `inputs`
std::vector<ArcCase> arc_cases(const Function& function, const std::vector<std::string>& inputs);

// Every full assignment of the inputs, the first input as the most significant bit
std::vector<std::map<std::string, bool>> input_states(const std::vector<std::string>& inputs);

// Liberty when string of a full state, as "!A&B"
std::string when_string(const std::vector<std::string>& inputs, const std::map<std::string, bool>& state);

}  // namespace luprox::characterise
