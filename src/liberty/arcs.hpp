// Timing arcs of a cell from its function, and the slowest side state of each
#pragma once

#include "liberty/writer.hpp"

#include <map>
#include <string>
#include <vector>

namespace zoset::liberty {

// Levels of the side inputs under which the output follows the arc's pin
struct SideState {
    std::vector<int> levels;        // every input in pin order, the arc's own pin at 0
    std::string when;               // the side inputs in Liberty syntax (B&!C), empty for one input
};

struct ArcPlan {
    std::string pin;
    bool output_follows_input = false;   // positive unate
    std::vector<SideState> sides;        // counted with the first side pin as the high bit
};

// One arc per input, each with every side state in which a change of the pin
// changes the output. A pin that never changes the output, a pin that is
// positive unate in one side state and negative in another (which one
// timing group can't hold), and a garbled function throw LibertyError.
// A Liberty function (! & ^ | and parentheses) at the given inputs. An
// unknown name or a garbled expression throws LibertyError.
bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs);

std::vector<ArcPlan> plan_arcs(const std::string& function, const std::vector<std::string>& inputs);

// The candidate whose cell_rise and cell_fall tables add up to the most over
// the grid's points, the first of equals. Candidates must share one grid, and
// none at all throws.
std::size_t slowest_side(const std::vector<Arc>& candidates);

}  // namespace zoset::liberty
