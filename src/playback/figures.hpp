// Judged counts of the playback per cell and input state
#pragma once

#include <map>
#include <string>
#include <vector>

namespace zoset::playback {

// Judged points of one cell and input state. Cases are the direct run's: a
// Case 3 point counts only with a nonzero direct width, and Case 2 counts only
// the points that the Case 2 search placed.
struct StateCounts {
    std::map<std::string, int> cases;
    int lookups = 0;
    int band = 0;
    int refused = 0, dropped = 0;   // named in the report, and never judged
    int past_rating = 0;            // judged points whose direct peak lies past the devices' rating
    bool served = true;             // false for a state that the table leaves out, which needs no points
    bool case2_exists = false;
    bool case3_exists = true;     // false only where direct runs showed no Case 3 outside the band
};

constexpr int min_case_points = 5;
constexpr int min_lookup_points = 5;

// Each count that falls short, named with the cell and state; empty when every
// case that exists has its points, the lookups theirs and the band one
std::vector<std::string> count_shortfalls(const std::string& name, const StateCounts& counts);

}  // namespace zoset::playback
