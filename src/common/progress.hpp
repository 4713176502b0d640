// Progress lines of the long subcommands on stderr
#pragma once

#include <atomic>
#include <cstddef>
#include <ostream>
#include <string>

namespace zoset::progress {

// Lines go to stream, each starting with the subcommand's name. Until this is
// called, and with a null stream, the stages print nothing, so the unit tests
// and a quiet run stay silent.
void start(std::ostream* stream, const std::string& command);

// Counts finished items of one job and prints "command: done/total what" at
// most max_lines times, always at the last item. Safe to call from workers.
class Counter {
public:
    static constexpr std::size_t max_lines = 20;

    Counter(std::string what, std::size_t total);

    // One more item finished; detail names it on the line, e.g. a deck
    void add(const std::string& detail = "");

private:
    std::string what_;
    std::size_t total_;
    std::size_t interval_;
    std::atomic<std::size_t> done_{0};
};

}  // namespace zoset::progress
