// Errors of the mapping, timing and path check
#pragma once

#include <stdexcept>

namespace zoset::flow {

struct FlowError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

}  // namespace zoset::flow
