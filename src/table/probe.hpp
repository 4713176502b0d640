// Lookup in a written SEU table against the model at random points of its grid
#pragma once

#include "model/cases.hpp"
#include "model/figures.hpp"

#include <filesystem>
#include <limits>
#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace zoset::table {

struct ProbeError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Width error of a lookup against the model's width. Cases 3 and 4 give a
// ratio of max(5% of the model width, 2 ps), Cases 1 and 2 a percentage.
double probe_error(model::Case kase, double lookup_pw_ps, double model_pw_ps);

// A lookup refusal without its point and hint, e.g. "the grid cell spans Qcrit"
std::string refusal_kind(const std::string& reason);

// Points of one class: a model case, the model's threshold band, or points
// whose model peak leaves the stack table. Of equal errors the first is kept,
// and a NaN error throws ProbeError.
struct ProbeClass {
    int drawn = 0;
    model::Stats judged;               // the worst error, its point and the count
    std::map<std::string, int> refused;   // lookup refusals by kind

    void refuse(const std::string& reason);
    void judge(double error, const std::string& point);
    int refused_count() const;
};

// Class names in print order. Only the four cases are judged.
const std::vector<std::string>& probe_classes();

struct ProbeOptions {
    std::filesystem::path table;       // a written SEU table
    std::filesystem::path char_dir;    // device tables (build/char)
    std::filesystem::path root;        // project root, for cells/spice/CELL.sp
    int count = 3000;
    unsigned seed = 1;
    int workers = 1;                   // threads that score points
};

struct ProbeResult {
    std::string cell, corner;
    double temp_c = 0;
    int count = 0;
    unsigned seed = 0;
    std::map<std::string, std::string> mode_per_state;
    std::map<std::string, ProbeClass> classes;   // every name of probe_classes()
};

// Draws count points uniformly inside each state's grid (log in load and
// charge, linear in both taus, the state drawn first), looks each up and
// evaluates the model in the state's table mode. The result does not depend on
// the worker count. A missing or garbled table or
// device table, a table that is not a full grid, a table whose cell, corner,
// temperature, supply or netlist hash differs from the device tables or the
// netlist in use, a count outside 1 to 1,000,000 or a model failure at a
// point throws.
ProbeResult probe(const ProbeOptions& options);

// The checks that probe() makes before it reads the table: the count, the
// workers and a readable table file. The probe runs no ngspice and writes
// nothing.
void check_inputs(const ProbeOptions& options);

void print(const ProbeResult& result, std::ostream& out);

}  // namespace zoset::table
