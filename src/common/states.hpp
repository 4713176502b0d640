// Input states spelled as Liberty's when (A&!B)
#pragma once

#include <map>
#include <string>
#include <vector>

namespace zoset {

// Each input in pin order, with ! where its level is 0
std::string state_name(const std::vector<std::string>& inputs, const std::vector<int>& levels);

// "A&!B" to the level of each pin. An empty state, an empty or repeated pin,
// or a character outside a pin name throws std::invalid_argument.
std::map<std::string, int> parse_state(const std::string& state);

}  // namespace zoset
