#include "spice/runner.hpp"

#include "common/text.hpp"

#include <openssl/evp.h>

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <mutex>
#include <regex>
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

std::string model_key(const std::string& kit, const std::string& corner)
{
    fs::path library = kit_library(kit);
    check_corner(corner);
    return library.string() + " " + corner;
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

Runner::Runner(fs::path build_dir, int workers, bool use_cache)
    : build_dir_(std::move(build_dir)), workers_(workers), use_cache_(use_cache)
{
    if (workers_ < 1)
        throw RunError("worker count must be at least 1");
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

    char folder_name[16];
    std::snprintf(folder_name, sizeof folder_name, "w%02d", worker);
    fs::path folder = build_dir_ / "run" / folder_name;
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
        fs::path partial = cache_dir / (key + ".part" + folder_name);
        write_file(partial, kept);
        fs::rename(partial, cached);
    }
    return result;
}

std::vector<Result> Runner::run_all(const std::vector<Deck>& decks)
{
    std::vector<Result> results(decks.size());
    std::vector<std::string> errors(decks.size());
    std::atomic<std::size_t> next{0};

    auto work = [&](int worker) {
        for (;;) {
            std::size_t index = next++;
            if (index >= decks.size())
                return;
            try {
                results[index] = run_in(decks[index], worker);
            } catch (const std::exception& error) {
                errors[index] = error.what();
            }
        }
    };

    int count = std::min<int>(workers_, static_cast<int>(std::max<std::size_t>(decks.size(), 1)));
    std::vector<std::thread> threads;
    for (int worker = 0; worker < count; ++worker)
        threads.emplace_back(work, worker);
    for (auto& thread : threads)
        thread.join();

    std::string failed;
    for (std::size_t i = 0; i < decks.size(); ++i)
        if (!errors[i].empty())
            failed += "\n  " + errors[i];
    if (!failed.empty())
        throw RunError("failed runs:" + failed);
    return results;
}

}  // namespace zoset::spice
