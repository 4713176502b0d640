// ngspice batch runs: filled decks, zs lines, cache and a fixed worker pool
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace zoset::spice {

struct RunError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One line that a deck prints as "zs key=value key=value ..."
struct Record {
    std::map<std::string, std::string> fields;

    bool has(const std::string& key) const;
    // Throws RunError when the key is missing or its value is not a finite number
    double number(const std::string& key) const;
    const std::string& text(const std::string& key) const;
};

struct Deck {
    std::string name;                               // run label, used in logs and errors
    std::string text;                               // the filled deck
    std::vector<std::filesystem::path> netlists;    // files it includes, hashed into the cache key
    std::string models;                             // model library path and section, for the cache key
};

struct Result {
    std::vector<Record> records;
    bool from_cache = false;

    // Records whose field "kind" equals the given value
    std::vector<const Record*> of_kind(const std::string& kind) const;
};

// Reads decks/NAME below the project root
std::string read_template(const std::filesystem::path& root, const std::string& name);

// Replaces every {name} placeholder; {{expression}} is written as {expression}.
// A placeholder without a value throws.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values);

// The .lib line for the kit's combined models at a process corner (tt, ss, ff,
// sf, fs), from $PDK_ROOT. An unknown kit or corner throws.
std::string model_line(const std::string& kit, const std::string& corner);
std::string model_key(const std::string& kit, const std::string& corner);

// Parses the zs lines of an ngspice log. Any ngspice error, a garbled zs
// line or a missing final "zs kind=end" line throws RunError.
std::vector<Record> parse_log(const std::string& log);

std::string ngspice_version();
std::string sha256_hex(const std::string& data);

class Runner {
public:
    // Work folders are build_dir/run/wNN, the cache build_dir/cache
    Runner(std::filesystem::path build_dir, int workers, bool use_cache = true);

    Result run(const Deck& deck);
    // Runs every deck on the fixed pool. If any run fails, all are still
    // finished and then RunError names every failed deck.
    std::vector<Result> run_all(const std::vector<Deck>& decks);

    int workers() const { return workers_; }

private:
    Result run_in(const Deck& deck, int worker);

    std::filesystem::path build_dir_;
    int workers_;
    bool use_cache_;
};

}  // namespace zoset::spice
