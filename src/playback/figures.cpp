#include "playback/figures.hpp"

namespace zoset::playback {

std::vector<std::string> count_shortfalls(const std::string& name, const StateCounts& counts)
{
    std::vector<std::string> shortfalls;
    if (!counts.served)
        return shortfalls;
    std::vector<std::string> needed = {"case1", "case4"};
    if (counts.case2_exists)
        needed.push_back("case2");
    if (counts.case3_exists)
        needed.push_back("case3");
    for (const auto& kase : needed) {
        auto found = counts.cases.find(kase);
        int count = found == counts.cases.end() ? 0 : found->second;
        if (count < min_case_points)
            shortfalls.push_back(name + " has " + std::to_string(count) + " judged points in " + kase +
                                 " (at least " + std::to_string(min_case_points) + " are needed)");
    }
    if (counts.lookups < min_lookup_points)
        shortfalls.push_back(name + " has " + std::to_string(counts.lookups) + " judged lookups (at least " +
                             std::to_string(min_lookup_points) + " are needed)");
    if (counts.band < 1)
        shortfalls.push_back(name + " has no point in the threshold band");
    return shortfalls;
}

}  // namespace zoset::playback
