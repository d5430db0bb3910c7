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
  std::vector<std::map<std::string, bool>> quiet;  // side states in which the pin moves no output
};

// Arcs of every input that moves the output; throws when the function names a pin not in `inputs`
std::vector<ArcCase> arc_cases(const Function& function, const std::vector<std::string>& inputs);

// Every full assignment of the inputs, the first input as the most significant bit
std::vector<std::map<std::string, bool>> input_states(const std::vector<std::string>& inputs);

// Liberty when string of a full state, as "!A&B"
std::string when_string(const std::vector<std::string>& inputs, const std::map<std::string, bool>& state);

// Liberty when string that allows exactly the given side states of a pin, as "A0&!A1 | !A0&A1"
std::string when_condition(const std::vector<std::string>& inputs, const std::string& pin,
                           const std::vector<std::map<std::string, bool>>& states);

// The same for the side states of an arc
std::string when_condition(const std::vector<std::string>& inputs, const ArcCase& arc);

}  // namespace luprox::characterise
