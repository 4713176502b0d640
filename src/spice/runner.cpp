#include "spice/runner.hpp"

#include "common/progress.hpp"
#include "common/text.hpp"

#include <openssl/evp.h>

#include <fcntl.h>
#include <sys/file.h>
#include <sys/syscall.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iomanip>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

namespace fs = std::filesystem;

namespace zoset::spice {

namespace {

std::string read_file(const fs::path& path) { return read_text<RunError>(path); }

void write_file(const fs::path& path, const std::string& text)
{
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    out << text;
    if (!out)
        throw RunError("cannot write " + path.string());
}

std::string sha256(const std::string& data)
{
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    EVP_MD_CTX* context = EVP_MD_CTX_new();
    EVP_DigestInit_ex(context, EVP_sha256(), nullptr);
    EVP_DigestUpdate(context, data.data(), data.size());
    EVP_DigestFinal_ex(context, digest, &length);
    EVP_MD_CTX_free(context);
    std::ostringstream hex;
    for (unsigned int i = 0; i < length; ++i)
        hex << std::hex << std::setw(2) << std::setfill('0') << static_cast<int>(digest[i]);
    return hex.str();
}

// Runs a shell command and returns its exit status; output goes to the log file
int run_command(const std::string& command)
{
    int status = std::system(command.c_str());
    if (status == -1)
        return -1;
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    return 128;
}

std::string shell_quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text) {
        if (c == '\'')
            quoted += "'\\''";
        else
            quoted += c;
    }
    return quoted + "'";
}

// Lines of an ngspice log that void a run
bool is_error_line(const std::string& line)
{
    static const std::regex pattern(
        R"((^|\s)(Error|ERROR)\b|error:|Fatal|fatal error|Timestep too small|doAnalyses|simulation\(s\) aborted|no such vector|measure.*failed|failed to converge|singular matrix|could not find|unknown (subckt|model|parameter))",
        std::regex::icase);
    return std::regex_search(line, pattern);
}

}  // namespace

std::string sha256_hex(const std::string& data) { return sha256(data); }

bool Record::has(const std::string& key) const { return fields.count(key) != 0; }

double Record::number(const std::string& key) const
{
    auto found = fields.find(key);
    if (found == fields.end())
        throw RunError("zs line has no field '" + key + "'");
    const std::string& text = found->second;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw RunError("zs field '" + key + "' is not a number: '" + text + "'");
    return value;
}

const std::string& Record::text(const std::string& key) const
{
    auto found = fields.find(key);
    if (found == fields.end())
        throw RunError("zs line has no field '" + key + "'");
    return found->second;
}

std::vector<const Record*> Result::of_kind(const std::string& kind) const
{
    std::vector<const Record*> found;
    for (const auto& record : records)
        if (record.has("kind") && record.text("kind") == kind)
            found.push_back(&record);
    return found;
}

std::string read_template(const fs::path& root, const std::string& name)
{
    return read_file(root / "decks" / name);
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values)
{
    // {name} is a placeholder; {{expression}} stays in the deck as SPICE's {expression}
    static const std::regex token(R"(\{\{([^{}]*)\}\}|\{([A-Za-z_][A-Za-z0-9_]*)\})");
    std::string filled;
    std::size_t last = 0;
    for (auto match = std::sregex_iterator(text.begin(), text.end(), token); match != std::sregex_iterator(); ++match) {
        filled.append(text, last, match->position() - last);
        if ((*match)[1].matched) {
            filled += "{" + (*match)[1].str() + "}";
        } else {
            auto value = values.find((*match)[2].str());
            if (value == values.end())
                throw RunError("deck placeholder {" + (*match)[2].str() + "} has no value");
            filled += value->second;
        }
        last = match->position() + match->length();
    }
    filled.append(text, last, std::string::npos);
    return filled;
}

namespace {

fs::path kit_library(const std::string& kit)
{
    if (kit != "sky130")
        throw RunError("unknown kit '" + kit + "' (this build knows sky130)");
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw RunError("PDK_ROOT is not set");
    fs::path library = fs::path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice";
    if (!fs::exists(library))
        throw RunError("model library not found: " + library.string());
    return library;
}

void check_corner(const std::string& corner)
{
    static const std::vector<std::string> known = {"tt", "ss", "ff", "sf", "fs"};
    if (std::find(known.begin(), known.end(), corner) == known.end())
        throw RunError("unknown process corner '" + corner + "'");
}

}  // namespace

std::string model_line(const std::string& kit, const std::string& corner)
{
    fs::path library = kit_library(kit);
    check_corner(corner);

    // The corner's section is written out with absolute includes. ngspice reads
    // these in well under a second, where .lib on the whole library takes about 9 s.
    std::istringstream lines(read_file(library));
    std::string line, section;
    bool inside = false, closed = false;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        std::transform(keyword.begin(), keyword.end(), keyword.begin(), ::tolower);
        if (!inside) {
            inside = keyword == ".lib" && name == corner;
            continue;
        }
        if (keyword == ".endl") {
            closed = true;
            break;
        }
        if (keyword == ".include") {
            std::string file = name;
            if (file.size() > 1 && (file.front() == '"' || file.front() == '\''))
                file = file.substr(1, file.size() - 2);
            fs::path path = fs::path(file).is_absolute() ? fs::path(file) : library.parent_path() / file;
            if (!fs::exists(path))
                throw RunError("the models' section " + corner + " includes a missing file " + path.string());
            section += ".include \"" + path.string() + "\"\n";
        } else if (keyword == ".lib") {
            throw RunError("the models' section " + corner + " nests a .lib, which this reader does not follow");
        } else {
            section += line + "\n";
        }
    }
    if (!closed)
        throw RunError("the model library has no complete section " + corner);
    return "* " + kit + " models, section " + corner + "\n" + section;
}

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// Operands of an .include or .lib line after its keyword, a quoted file name kept whole
std::vector<std::string> operands(const std::string& rest)
{
    std::vector<std::string> found;
    std::size_t at = 0;
    while (at < rest.size()) {
        if (std::isspace(static_cast<unsigned char>(rest[at]))) {
            ++at;
            continue;
        }
        if (rest[at] == '"' || rest[at] == '\'') {
            std::size_t end = rest.find(rest[at], at + 1);
            if (end == std::string::npos)
                end = rest.size();
            found.push_back(rest.substr(at + 1, end - at - 1));
            at = end + 1;
            continue;
        }
        std::size_t end = at;
        while (end < rest.size() && !std::isspace(static_cast<unsigned char>(rest[end])))
            ++end;
        found.push_back(rest.substr(at, end - at));
        at = end;
    }
    return found;
}

// Every file that a model file includes, or that one section of it includes
// where section is not empty. Section definitions inside a file read whole are
// skipped, as ngspice reads them only when a .lib line names them.
class ModelFiles {
public:
    void follow(const fs::path& file, const std::string& section, const fs::path& from)
    {
        fs::path path = file.lexically_normal();
        if (!fs::is_regular_file(path))
            throw RunError("the models include a missing file " + path.string() +
                           (from.empty() ? "" : " (from " + from.string() + ")"));
        if (!visited_.insert(path.string() + "\n" + lower(section)).second)
            return;
        std::string text = read_file(path);
        if (hashed_.insert(path.string()).second)
            listing_ += path.string() + " " + sha256(text) + "\n";

        std::istringstream lines(text);
        std::string line;
        bool wanted = section.empty(), found = false;
        int depth = 0;
        while (std::getline(lines, line)) {
            std::size_t start = line.find_first_not_of(" \t");
            if (start == std::string::npos || line[start] != '.')
                continue;
            if (line.back() == '\r')
                line.pop_back();
            std::istringstream words(line);
            std::string keyword;
            words >> keyword;
            keyword = lower(keyword);
            std::string rest;
            std::getline(words, rest);
            auto names = operands(rest);

            if (keyword == ".endl") {
                if (depth > 0 && --depth == 0 && !section.empty() && wanted)
                    return;
                continue;
            }
            if (keyword == ".lib" && names.size() == 1) {
                if (++depth == 1 && !section.empty()) {
                    wanted = lower(names[0]) == lower(section);
                    found = found || wanted;
                }
                continue;
            }
            bool inside = section.empty() ? depth == 0 : depth == 1 && wanted;
            if (!inside)
                continue;
            if ((keyword == ".include" || keyword == ".inc") && !names.empty())
                follow(resolve(names[0], path), "", path);
            else if (keyword == ".lib" && names.size() >= 2)
                follow(resolve(names[0], path), names[1], path);
            else if (keyword == ".include" || keyword == ".inc" || keyword == ".lib")
                throw RunError(path.string() + ": garbled line '" + line + "'");
        }
        if (!section.empty())
            throw RunError(path.string() + (found ? " has no .endl closing section " : " has no section ") + section);
    }

    const std::string& listing() const { return listing_; }

private:
    static fs::path resolve(const std::string& name, const fs::path& including)
    {
        fs::path path(name);
        return path.is_absolute() ? path : including.parent_path() / path;
    }

    std::set<std::string> visited_;
    std::set<std::string> hashed_;
    std::string listing_;
};

}  // namespace

std::string models_sha256(const fs::path& library, const std::string& section)
{
    if (section.empty())
        throw RunError("no model section given for " + library.string());
    ModelFiles files;
    files.follow(fs::absolute(library), section, {});
    return sha256(files.listing());
}

std::string included_sha256(const fs::path& file)
{
    ModelFiles files;
    files.follow(fs::absolute(file), "", {});
    return sha256(files.listing());
}

std::string model_key(const std::string& kit, const std::string& corner)
{
    fs::path library = kit_library(kit);
    check_corner(corner);

    // The lock is held while a hash is worked out, so each is worked out once
    static std::mutex mutex;
    static std::map<std::pair<std::string, std::string>, std::string> known;
    std::lock_guard<std::mutex> guard(mutex);
    auto key = std::make_pair(library.string(), corner);
    auto found = known.find(key);
    if (found == known.end())
        found = known.emplace(key, models_sha256(library, corner)).first;
    return library.string() + " " + corner + " models " + found->second;
}

std::vector<Record> parse_log(const std::string& log)
{
    std::vector<Record> records;
    bool ended = false;
    std::istringstream lines(log);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (is_error_line(line))
            throw RunError("ngspice reported an error at log line " + std::to_string(number) + ": " + line);
        if (line.rfind("zs ", 0) != 0)
            continue;
        if (ended)
            throw RunError("zs line after the end line at log line " + std::to_string(number));

        Record record;
        std::istringstream words(line.substr(3));
        std::string word;
        while (words >> word) {
            auto equals = word.find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == word.size())
                throw RunError("garbled zs line at log line " + std::to_string(number) + ": " + line);
            std::string key = word.substr(0, equals);
            if (record.fields.count(key))
                throw RunError("repeated field '" + key + "' at log line " + std::to_string(number));
            record.fields[key] = word.substr(equals + 1);
        }
        if (!record.has("kind"))
            throw RunError("zs line without kind at log line " + std::to_string(number) + ": " + line);
        if (record.text("kind") == "end")
            ended = true;
        else
            records.push_back(std::move(record));
    }
    if (!ended)
        throw RunError("the log has no final 'zs kind=end' line, so the run did not finish");
    return records;
}

std::string ngspice_version()
{
    static std::once_flag once;
    static std::string version;
    std::call_once(once, [] {
        FILE* pipe = popen("ngspice --version 2>&1", "r");
        if (!pipe)
            return;
        char buffer[256];
        while (fgets(buffer, sizeof buffer, pipe)) {
            std::string line(buffer);
            if (line.find("ngspice-") != std::string::npos) {
                while (!line.empty() && (line.back() == '\n' || line.back() == '\r'))
                    line.pop_back();
                version = line;
                break;
            }
        }
        pclose(pipe);
    });
    if (version.empty())
        throw RunError("ngspice not found or it printed no version");
    return version;
}

std::string cache_partial_name(const std::string& key)
{
    char host[256] = "";
    if (gethostname(host, sizeof host - 1) != 0)
        std::strcpy(host, "host");
    return key + ".part." + host + "." + std::to_string(getpid()) + "." + std::to_string(syscall(SYS_gettid));
}

namespace {

std::string folder_name(int worker)
{
    char name[16];
    std::snprintf(name, sizeof name, "w%02d", worker);
    return name;
}

// This process's command line, as the lock files name it
std::string own_command_line()
{
    std::ifstream in("/proc/self/cmdline", std::ios::binary);
    std::string line((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::replace(line.begin(), line.end(), '\0', ' ');
    while (!line.empty() && line.back() == ' ')
        line.pop_back();
    return line.empty() ? "(command line unknown)" : line;
}

// The holder that a lock file names, e.g. "pid 4242 (zoset characterise --cells zs_inv_1)"
std::string lock_holder(int file)
{
    char buffer[4096];
    ssize_t length = pread(file, buffer, sizeof buffer - 1, 0);
    std::string text = length > 0 ? std::string(buffer, static_cast<std::size_t>(length)) : "";
    std::string pid, command;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("pid ", 0) == 0)
            pid = line.substr(4);
        else if (line.rfind("command ", 0) == 0)
            command = line.substr(8);
    }
    if (pid.empty())
        return "a process that has not yet written its pid";
    return "pid " + pid + " (" + (command.empty() ? "command line unknown" : command) + ")";
}

void release_locks(std::vector<int>& files)
{
    // Emptied before release, so a later reader never names a holder that has gone
    for (int file : files) {
        if (ftruncate(file, 0) != 0)
            std::perror("zoset: cannot empty a lock file");
        close(file);
    }
    files.clear();
}

}  // namespace

Runner::Runner(fs::path build_dir, int workers, bool use_cache)
    : build_dir_(std::move(build_dir)), workers_(workers), use_cache_(use_cache)
{
    if (workers_ < 1)
        throw RunError("worker count must be at least 1");
    folder_mutexes_ = std::make_unique<std::mutex[]>(static_cast<std::size_t>(workers_));
}

Runner::~Runner() { release_locks(lock_files_); }

void Runner::lock_run_folders()
{
    std::lock_guard<std::mutex> guard(lock_mutex_);
    if (!lock_files_.empty())
        return;

    fs::path run_dir = build_dir_ / "run";
    fs::create_directories(run_dir);
    std::string holder = "pid " + std::to_string(getpid()) + "\ncommand " + own_command_line() + "\n";
    std::vector<int> taken;
    for (int worker = 0; worker < workers_; ++worker) {
        fs::path path = run_dir / (folder_name(worker) + ".lock");
        int file = open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (file < 0) {
            std::string reason = std::strerror(errno);
            release_locks(taken);
            throw LockError("cannot open the lock file " + path.string() + ": " + reason);
        }
        if (flock(file, LOCK_EX | LOCK_NB) != 0) {
            int error = errno;
            std::string other = lock_holder(file);
            close(file);
            release_locks(taken);
            if (error == EWOULDBLOCK)
                throw LockError("the build folder " + build_dir_.string() + " is in use by " + other +
                                ", which holds " + path.string() +
                                ". Wait for it to finish or give this run its own --build folder.");
            throw LockError("cannot lock " + path.string() + ": " + std::strerror(error));
        }
        if (ftruncate(file, 0) != 0 ||
            pwrite(file, holder.data(), holder.size(), 0) != static_cast<ssize_t>(holder.size())) {
            std::string reason = std::strerror(errno);
            close(file);
            release_locks(taken);
            throw LockError("cannot write the lock file " + path.string() + ": " + reason);
        }
        taken.push_back(file);
    }
    lock_files_ = std::move(taken);
}

Result Runner::run(const Deck& deck) { return run_in(deck, 0); }

Result Runner::run_in(const Deck& deck, int worker)
{
    // Cache key: the filled deck, each included netlist's content, the models and ngspice
    std::string key_text = deck.text;
    key_text += "\nmodels " + deck.models + "\nngspice " + ngspice_version() + "\n";
    for (const auto& netlist : deck.netlists)
        key_text += "netlist " + netlist.string() + " " + sha256(read_file(netlist)) + "\n";
    std::string key = sha256(key_text);

    fs::path cache_dir = build_dir_ / "cache";
    fs::path cached = cache_dir / (key + ".zs");
    if (use_cache_ && fs::exists(cached)) {
        Result result;
        result.records = parse_log(read_file(cached));
        result.from_cache = true;
        return result;
    }

    lock_run_folders();
    std::lock_guard<std::mutex> folder_guard(folder_mutexes_[static_cast<std::size_t>(worker)]);
    fs::path folder = build_dir_ / "run" / folder_name(worker);
    fs::create_directories(folder);
    write_file(folder / ".spiceinit", "set num_threads=1\n");
    write_file(folder / "deck.sp", deck.text);
    fs::remove(folder / "ngspice.log");
    fs::remove(folder / "ngspice.err");

    // Standard error goes to its own file, because a model warning written into
    // the buffered standard output can split a zs line in two
    std::string command = "cd " + shell_quote(folder.string()) +
                          " && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2> ngspice.err < /dev/null";
    int status = run_command(command);
    std::string log = fs::exists(folder / "ngspice.log") ? read_file(folder / "ngspice.log") : "";
    std::string errors = fs::exists(folder / "ngspice.err") ? read_file(folder / "ngspice.err") : "";
    if (status != 0)
        throw RunError(deck.name + ": ngspice exited with status " + std::to_string(status) + " (log in " +
                       (folder / "ngspice.log").string() + ")");

    Result result;
    try {
        std::istringstream error_lines(errors);
        std::string line;
        while (std::getline(error_lines, line))
            if (is_error_line(line))
                throw RunError("ngspice reported an error: " + line);
        result.records = parse_log(log);
    } catch (const RunError& error) {
        throw RunError(deck.name + ": " + error.what() + " (log in " + (folder / "ngspice.log").string() + ")");
    }

    // Only the zs lines are cached, so a cache hit is parsed exactly as a fresh run
    if (use_cache_) {
        fs::create_directories(cache_dir);
        std::string kept;
        std::istringstream lines(log);
        std::string line;
        while (std::getline(lines, line))
            if (line.rfind("zs ", 0) == 0)
                kept += line + "\n";
        fs::path partial = cache_dir / cache_partial_name(key);
        try {
            write_file(partial, kept);
            fs::rename(partial, cached);
        } catch (const std::exception& error) {
            std::error_code ignored;
            fs::remove(partial, ignored);
            throw RunError(deck.name + ": cannot write the cache entry " + cached.string() + ": " + error.what());
        }
    }
    return result;
}

std::vector<Result> Runner::run_all(const std::vector<Deck>& decks)
{
    std::vector<Result> results(decks.size());
    std::vector<std::string> errors(decks.size());
    std::atomic<std::size_t> next{0};
    std::mutex lock_failure_mutex;
    std::string lock_failure;
    progress::Counter finished("ngspice runs", decks.size());

    auto work = [&](int worker) {
        for (;;) {
            std::size_t index = next++;
            if (index >= decks.size())
                return;
            try {
                results[index] = run_in(decks[index], worker);
            } catch (const LockError& error) {
                std::lock_guard<std::mutex> guard(lock_failure_mutex);
                lock_failure = error.what();
                next = decks.size();
                return;
            } catch (const std::exception& error) {
                errors[index] = error.what();
            }
            finished.add(decks[index].name);
        }
    };

    int count = std::min<int>(workers_, static_cast<int>(std::max<std::size_t>(decks.size(), 1)));
    std::vector<std::thread> threads;
    for (int worker = 0; worker < count; ++worker)
        threads.emplace_back(work, worker);
    for (auto& thread : threads)
        thread.join();
    if (!lock_failure.empty())
        throw LockError(lock_failure);

    std::string failed;
    for (std::size_t i = 0; i < decks.size(); ++i)
        if (!errors[i].empty())
            failed += "\n  " + errors[i];
    if (!failed.empty())
        throw RunError("failed runs:" + failed);
    return results;
}

}  // namespace zoset::spice
