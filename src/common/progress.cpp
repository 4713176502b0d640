#include "common/progress.hpp"

#include <mutex>

namespace zoset::progress {

namespace {

std::ostream* sink = nullptr;
std::string prefix;
std::mutex lines;

}  // namespace

void start(std::ostream* stream, const std::string& command)
{
    std::lock_guard<std::mutex> lock(lines);
    sink = stream;
    prefix = command;
}

Counter::Counter(std::string what, std::size_t total)
    : what_(std::move(what)), total_(total), interval_(total / max_lines + (total % max_lines ? 1 : 0))
{
}

void Counter::add(const std::string& detail)
{
    std::size_t done = ++done_;
    if (done != total_ && (interval_ == 0 || done % interval_ != 0))
        return;
    std::lock_guard<std::mutex> lock(lines);
    if (!sink)
        return;
    *sink << prefix << ": " << done << "/" << total_ << " " << what_;
    if (!detail.empty())
        *sink << " (" << detail << ")";
    *sink << std::endl;
}

}  // namespace zoset::progress
