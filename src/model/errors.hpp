// Errors of the estimator
#pragma once

#include <stdexcept>

namespace zoset::model {

// A fit, a root or a crossing that can't be found. Nothing is estimated then.
struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The node would leave the stack table. Such a point is refused, never extrapolated.
struct PeakOutsideTable : ModelError {
    using ModelError::ModelError;
};

}  // namespace zoset::model
