// The SEU tables of several cells, written together or not at all
#pragma once

#include "table/table.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace zoset::table {

struct Request {
    std::filesystem::path root;       // project root
    std::vector<std::filesystem::path> descriptions;   // cell descriptions, root/cells/cells.json when empty
    std::filesystem::path char_dir;   // device tables
    std::filesystem::path out_dir;    // receives CORNER_TEMP/CELL.seu.csv
    std::filesystem::path modes;      // committed list of served states
    std::filesystem::path config;     // signoff configuration with the stated Qcrit accuracy
    std::string corner = "tt";
    double temp_c = 25;
    std::vector<std::string> cells;
    std::string grid = "default";     // default or sample
    std::string generator;
};

// One cell's inputs, read and checked
struct Job {
    std::string cell;
    model::CellData data;
    Grid grid;
    Build options;
    std::filesystem::path path;       // the table to write
};

// Reads and checks every input before any table is built: each cell's
// description, its netlist and device table, the list of served states, the configuration and
// the output folder. Every cell that fails is named in one TableError.
std::vector<Job> check_inputs(const Request& request);

// Builds the tables on up to `workers` threads and puts them all in place
// only when every one was built. Returns one line per failed cell, empty when
// every table was written, and adds one line per written table to `written`.
std::vector<std::string> build_all(const std::vector<Job>& jobs, int workers, std::vector<std::string>& written);

}  // namespace zoset::table
