// ngspice batch runs: filled decks, zs lines, cache and a fixed worker pool
#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <mutex>
#include <stdexcept>
#include <string>
#include <vector>

namespace zoset::spice {

struct RunError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Another process holds the run folders of the build folder
struct LockError : RunError {
    using RunError::RunError;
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
    std::string models;                             // model_key of the models it loads, for the cache key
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

// The library, the section and models_sha256 of the kit's combined models at
// a corner, worked out once per process for each library and section
std::string model_key(const std::string& kit, const std::string& corner);

// SHA-256 over the content of the library and of every model file that its
// section includes, nested .include and .lib lines followed relative to the
// including file. A missing file or section throws RunError.
std::string models_sha256(const std::filesystem::path& library, const std::string& section);

// SHA-256 over the content of a file and of every file that it includes, as
// models_sha256 follows them, e.g. a deck header with its .lib line
std::string included_sha256(const std::filesystem::path& file);

// Temporary name of a cache entry while it is written, unique to the host,
// process and thread, so processes sharing a cache never write the same file
std::string cache_partial_name(const std::string& key);

// Parses the zs lines of an ngspice log. Any ngspice error, a garbled zs
// line or a missing final "zs kind=end" line throws RunError.
std::vector<Record> parse_log(const std::string& log);

std::string ngspice_version();
std::string sha256_hex(const std::string& data);

class Runner {
public:
    // Work folders are build_dir/run/wNN, the cache build_dir/cache
    Runner(std::filesystem::path build_dir, int workers, bool use_cache = true);
    ~Runner();
    Runner(const Runner&) = delete;
    Runner& operator=(const Runner&) = delete;

    // Runs on worker 0's folder, one call at a time
    Result run(const Deck& deck);
    // Runs every deck on the fixed pool. If any run fails, all are still
    // finished and then RunError names every failed deck. A LockError stops
    // the pool and is thrown alone.
    std::vector<Result> run_all(const std::vector<Deck>& decks);

    // Locks build_dir/run/wNN.lock of every worker with flock and writes this
    // process's pid and command line into each. The first ngspice run calls
    // it, so a runner that only reads the cache takes no lock. Where another
    // process holds a lock, LockError names that process.
    void lock_run_folders();

    int workers() const { return workers_; }

private:
    Result run_in(const Deck& deck, int worker);

    std::filesystem::path build_dir_;
    int workers_;
    bool use_cache_;
    std::mutex lock_mutex_;
    std::vector<int> lock_files_;
    std::unique_ptr<std::mutex[]> folder_mutexes_;
};

}  // namespace zoset::spice
