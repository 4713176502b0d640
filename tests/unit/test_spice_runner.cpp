#include "scratch.hpp"
#include "spice/runner.hpp"

#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <memory>
#include <set>
#include <string>
#include <thread>

using namespace zoset::spice;

TEST(SpiceParse, ReadsRecordsUpToTheEndLine)
{
    auto records = parse_log("Circuit: x\nzs kind=iv v=0.1 i=2.5e-4\nnoise\nzs kind=end\n");
    ASSERT_EQ(records.size(), 1u);
    EXPECT_DOUBLE_EQ(records[0].number("v"), 0.1);
    EXPECT_DOUBLE_EQ(records[0].number("i"), 2.5e-4);
}

TEST(SpiceParse, MissingEndLineFails)
{
    EXPECT_THROW(parse_log("zs kind=iv v=0.1\n"), RunError);
    EXPECT_THROW(parse_log(""), RunError);
}

TEST(SpiceParse, GarbledLineFails)
{
    EXPECT_THROW(parse_log("zs kind=iv v=\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("zs kind=iv 0.1\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("zs v=0.1\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("zs kind=iv v=1 v=2\nzs kind=end\n"), RunError);
}

TEST(SpiceParse, NgspiceErrorFails)
{
    EXPECT_THROW(parse_log("Error: unknown subckt: x1\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("tmax: no such vector.\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("Error: measure  tdel  (TRIG) failed\nzs kind=end\n"), RunError);
    EXPECT_THROW(parse_log("doAnalyses: TRAN:  Timestep too small\nzs kind=end\n"), RunError);
}

TEST(SpiceParse, FieldThatIsNotANumberFails)
{
    auto records = parse_log("zs kind=iv v=nan w=1.2x\nzs kind=end\n");
    EXPECT_THROW(records[0].number("v"), RunError);
    EXPECT_THROW(records[0].number("w"), RunError);
    EXPECT_THROW(records[0].number("missing"), RunError);
}

TEST(SpiceTemplate, FillsEveryPlaceholder)
{
    EXPECT_EQ(fill_template("c1 y 0 {load}f\n.tran {step} 1n", {{"load", "5"}, {"step", "1p"}}),
              "c1 y 0 5f\n.tran 1p 1n");
}

TEST(SpiceTemplate, DoubleBracesStaySpiceExpressions)
{
    EXPECT_EQ(fill_template("c1 y 0 {{cl*2}}\nv1 a 0 {vdd}", {{"vdd", "1.8"}}), "c1 y 0 {cl*2}\nv1 a 0 1.8");
}

TEST(SpiceTemplate, PlaceholderWithoutValueFails)
{
    EXPECT_THROW(fill_template("c1 y 0 {load}f", {}), RunError);
}

TEST(SpiceModels, UnknownKitOrCornerFails)
{
    EXPECT_THROW(model_line("nokit", "tt"), RunError);
    EXPECT_THROW(model_line("sky130", "xx"), RunError);
}

TEST(SpiceModels, CombinedLibraryAtCorner)
{
    if (!std::getenv("PDK_ROOT"))
        FAIL() << "PDK_ROOT is not set";
    std::string section = model_line("sky130", "tt");
    EXPECT_NE(section.find("continuous/parameters_fet_tt.spice\""), std::string::npos);
    EXPECT_EQ(section.find("parameters_fet_ss.spice"), std::string::npos);
    EXPECT_EQ(section.find(".lib"), std::string::npos);
    EXPECT_NE(model_line("sky130", "ss").find("continuous/parameters_fet_ss.spice\""), std::string::npos);
}

TEST(SpiceRunner, SecondRunComesFromTheCacheAndANetlistChangeMissesIt)
{
    namespace fs = std::filesystem;
    ScratchFolder dir("zoset_runner_test");
    fs::path netlist = dir / "part.sp";
    std::ofstream(netlist) << "r1 a 0 1k\n";

    Deck deck;
    deck.name = "divider";
    deck.text = "* divider\n.include part.sp\nv1 a 0 1\n.control\nop\nlet i1 = -i(v1)\necho zs kind=op i=$&i1\n"
                "echo zs kind=end\n.endc\n.end\n";
    deck.text.replace(deck.text.find("part.sp"), 7, netlist.string());
    deck.netlists = {netlist};
    deck.models = "none";

    Runner runner(dir.path(), 1);
    Result first = runner.run(deck);
    ASSERT_EQ(first.records.size(), 1u);
    EXPECT_NEAR(first.records[0].number("i"), 1e-3, 1e-9);
    EXPECT_FALSE(first.from_cache);
    EXPECT_TRUE(runner.run(deck).from_cache);

    std::ofstream(netlist) << "r1 a 0 2k\n";
    Result changed = runner.run(deck);
    EXPECT_FALSE(changed.from_cache);
    EXPECT_NEAR(changed.records[0].number("i"), 0.5e-3, 1e-9);
}

TEST(SpiceRunner, FailedRunWritesNothingToTheCache)
{
    namespace fs = std::filesystem;
    ScratchFolder dir("zoset_runner_fail");
    Deck deck{"broken", "* broken\nx1 a 0 nosuchcell\n.control\nop\necho zs kind=end\n.endc\n.end\n", {}, "none"};
    Runner runner(dir.path(), 2);
    EXPECT_THROW(runner.run_all({deck, deck}), RunError);
    EXPECT_FALSE(fs::exists(dir / "cache") && !fs::is_empty(dir / "cache"));
}

namespace {

namespace fs = std::filesystem;

void spit(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    std::ofstream(path, std::ios::binary) << text;
}

std::string slurp(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
}

// A small model library: section tt includes a corner file, which includes a
// nested file and calls a section of a second library
void write_fake_library(const fs::path& root, const std::string& folder = "lib", const std::string& name = "models.lib")
{
    fs::path lib = root / folder;
    spit(lib / name, "* fake models\n.lib tt\n.param corner=1\n.include \"corners/tt.spice\"\n"
                     ".endl tt\n.lib ss\n.include corners/missing_ss.spice\n.endl ss\n");
    spit(lib / "corners" / "tt.spice", "* tt\n.include \"../../ref/nested.spice\"\n.lib ../other.lib fast\n");
    spit(root / "ref" / "nested.spice", "* nested\n.model n1 nmos level=1\n");
    spit(lib / "other.lib", ".lib fast\n.include fast.spice\n.endl fast\n.lib slow\n.include gone.spice\n.endl slow\n");
    spit(lib / "fast.spice", ".param speed=2\n");
}

// The message of the RunError that the call throws, or a test failure
template <class Error, class Call>
std::string error_message(Call call)
{
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "nothing thrown";
    return "";
}

// One operating point whose current tells the resistor apart
Deck divider(const std::string& ohms)
{
    Deck deck;
    deck.name = "divider " + ohms;
    deck.text = "* divider\nr1 a 0 " + ohms + "\nv1 a 0 1\n.control\nop\nlet i1 = -i(v1)\necho zs kind=op i=$&i1\n"
                "echo zs kind=end\n.endc\n.end\n";
    deck.models = "none";
    return deck;
}

// A child process that holds the run folders of a build folder until told to go
class LockHolder {
public:
    explicit LockHolder(const fs::path& build)
    {
        if (pipe(ready_) != 0 || pipe(release_) != 0)
            throw std::runtime_error("no pipe");
        pid_ = fork();
        if (pid_ == 0) {
            char answer = 'L';
            std::unique_ptr<Runner> runner;
            try {
                runner = std::make_unique<Runner>(build, 2);
                runner->lock_run_folders();
            } catch (...) {
                answer = 'F';
            }
            if (write(ready_[1], &answer, 1) != 1)
                _exit(2);
            char go = 0;
            if (read(release_[0], &go, 1) != 1)
                _exit(3);
            _exit(answer == 'L' ? 0 : 1);
        }
        char answer = 0;
        if (pid_ < 0 || read(ready_[0], &answer, 1) != 1 || answer != 'L')
            throw std::runtime_error("the child could not take the lock");
    }

    ~LockHolder() { release(); }

    // Lets the child go and returns its exit status
    int release()
    {
        if (pid_ <= 0)
            return -1;
        char go = 'G';
        if (write(release_[1], &go, 1) != 1)
            return -1;
        int status = 0;
        waitpid(pid_, &status, 0);
        pid_ = 0;
        for (int end : {ready_[0], ready_[1], release_[0], release_[1]})
            close(end);
        return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    }

    pid_t pid() const { return pid_; }

private:
    int ready_[2] = {-1, -1}, release_[2] = {-1, -1};
    pid_t pid_ = 0;
};

}  // namespace

TEST(SpiceModels, NestedFilesOfTheSectionAreHashed)
{
    ScratchFolder dir("zoset_models");
    write_fake_library(dir.path());
    fs::path library = dir / "lib" / "models.lib";

    std::string first = models_sha256(library, "tt");
    EXPECT_EQ(first.size(), 64u);
    EXPECT_EQ(models_sha256(library, "tt"), first);

    spit(dir / "ref" / "nested.spice", "* nested\n.model n1 nmos level=1 vto=0.5\n");
    std::string nested_changed = models_sha256(library, "tt");
    EXPECT_NE(nested_changed, first);

    spit(dir / "lib" / "fast.spice", ".param speed=3\n");
    EXPECT_NE(models_sha256(library, "tt"), nested_changed);
}

TEST(SpiceModels, FilesOutsideTheSectionAreNotFollowed)
{
    ScratchFolder dir("zoset_models");
    write_fake_library(dir.path());
    std::string before = models_sha256(dir / "lib" / "models.lib", "tt");

    // other.lib's section slow names a missing file that tt never reaches
    spit(dir / "lib" / "unused.spice", "* not included\n");
    EXPECT_EQ(models_sha256(dir / "lib" / "models.lib", "tt"), before);

    std::string message = error_message<RunError>([&] { models_sha256(dir / "lib" / "models.lib", "ss"); });
    EXPECT_NE(message.find("missing_ss.spice"), std::string::npos) << message;
}

TEST(SpiceModels, MissingNestedFileFails)
{
    ScratchFolder dir("zoset_models");
    write_fake_library(dir.path());
    fs::remove(dir / "ref" / "nested.spice");
    std::string message = error_message<RunError>([&] { models_sha256(dir / "lib" / "models.lib", "tt"); });
    EXPECT_NE(message.find("missing file " + (dir / "ref" / "nested.spice").string()), std::string::npos) << message;
    EXPECT_NE(message.find("from " + (dir / "lib" / "corners" / "tt.spice").string()), std::string::npos) << message;

    write_fake_library(dir.path());
    fs::remove(dir / "lib" / "fast.spice");
    EXPECT_THROW(models_sha256(dir / "lib" / "models.lib", "tt"), RunError);
}

TEST(SpiceModels, MissingOrOpenSectionAndGarbledLinesFail)
{
    ScratchFolder dir("zoset_models");
    write_fake_library(dir.path());
    fs::path library = dir / "lib" / "models.lib";
    EXPECT_NE(error_message<RunError>([&] { models_sha256(library, "ff"); }).find("has no section ff"),
              std::string::npos);
    EXPECT_THROW(models_sha256(dir / "lib" / "nolib.lib", "tt"), RunError);
    EXPECT_THROW(models_sha256(library, ""), RunError);

    spit(dir / "lib" / "other.lib", ".lib fast\n.include fast.spice\n");
    EXPECT_NE(error_message<RunError>([&] { models_sha256(library, "tt"); }).find("no .endl closing section fast"),
              std::string::npos);

    write_fake_library(dir.path());
    spit(dir / "ref" / "nested.spice", ".include\n");
    EXPECT_NE(error_message<RunError>([&] { models_sha256(library, "tt"); }).find("garbled line"), std::string::npos);
}

TEST(SpiceModels, IncludeCycleEnds)
{
    ScratchFolder dir("zoset_models");
    write_fake_library(dir.path());
    spit(dir / "ref" / "nested.spice", ".include ../lib/corners/tt.spice\n");
    EXPECT_EQ(models_sha256(dir / "lib" / "models.lib", "tt").size(), 64u);
}

TEST(SpiceModels, KeyOfTheKitHoldsItsModelHashWorkedOutOnce)
{
    const char* kit_root = std::getenv("PDK_ROOT");
    if (!kit_root)
        FAIL() << "PDK_ROOT is not set";
    std::string saved = kit_root;
    fs::path library = fs::path(saved) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice";

    std::string keys[2];
    std::thread other([&] { keys[1] = model_key("sky130", "tt"); });
    keys[0] = model_key("sky130", "tt");
    other.join();
    EXPECT_EQ(keys[0], keys[1]);
    EXPECT_EQ(keys[0], library.string() + " tt models " + models_sha256(library, "tt"));
    EXPECT_NE(model_key("sky130", "ss"), keys[0]);

    // A fake kit: the key stays as first worked out within the process
    struct Restore {
        std::string value;
        ~Restore() { setenv("PDK_ROOT", value.c_str(), 1); }
    } restore{saved};
    ScratchFolder dir("zoset_models");
    fs::path tech = dir / "sky130A" / "libs.tech";
    write_fake_library(tech, "combined", "sky130.lib.spice");
    fs::path fake = tech / "combined" / "sky130.lib.spice";
    setenv("PDK_ROOT", dir.path().string().c_str(), 1);

    std::string before = models_sha256(fake, "tt");
    std::string first = model_key("sky130", "tt");
    EXPECT_EQ(first, fake.string() + " tt models " + before);
    spit(tech / "ref" / "nested.spice", "* changed\n");
    EXPECT_NE(models_sha256(fake, "tt"), before);
    EXPECT_EQ(model_key("sky130", "tt"), first);
}

TEST(SpiceLock, SecondProcessStopsNamingTheHolder)
{
    ScratchFolder dir("zoset_lock");
    LockHolder holder(dir.path());

    Runner runner(dir.path(), 1);
    std::string message = error_message<LockError>([&] { runner.lock_run_folders(); });
    EXPECT_NE(message.find("in use by pid " + std::to_string(holder.pid()) + " ("), std::string::npos) << message;
    EXPECT_NE(message.find("zoset_tests"), std::string::npos) << message;
    EXPECT_NE(message.find((dir / "run" / "w00.lock").string()), std::string::npos) << message;

    // A pool stops on the lock with its message once, not once a deck
    message = error_message<LockError>([&] { runner.run_all({divider("1k"), divider("2k"), divider("3k")}); });
    EXPECT_EQ(message.find("failed runs"), std::string::npos) << message;
    EXPECT_EQ(message.find("in use by"), message.rfind("in use by")) << message;
    EXPECT_FALSE(fs::exists(dir / "run" / "w00" / "deck.sp"));

    EXPECT_EQ(holder.release(), 0);
    runner.lock_run_folders();
    EXPECT_EQ(slurp(dir / "run" / "w00.lock").rfind("pid " + std::to_string(getpid()) + "\ncommand ", 0), 0u);
}

TEST(SpiceLock, HolderOfOneFolderOfMoreWorkersStopsTheSecond)
{
    ScratchFolder dir("zoset_lock");
    LockHolder holder(dir.path());

    // The holder has w00 and w01, so a runner of three workers finds w00 taken
    Runner runner(dir.path(), 3);
    EXPECT_THROW(runner.lock_run_folders(), LockError);
    EXPECT_FALSE(fs::exists(dir / "run" / "w02.lock") && !slurp(dir / "run" / "w02.lock").empty());
}

TEST(SpiceLock, OnlyAnNgspiceRunTakesTheLock)
{
    ScratchFolder dir("zoset_lock");
    {
        Runner idle(dir.path(), 2);
    }
    EXPECT_FALSE(fs::exists(dir / "run"));

    Runner first(dir.path(), 1);
    EXPECT_FALSE(first.run(divider("1k")).from_cache);
    EXPECT_TRUE(fs::exists(dir / "run" / "w00.lock"));

    // A second runner on the same build folder shares the cache without the lock
    Runner second(dir.path(), 1);
    Result cached = second.run(divider("1k"));
    EXPECT_TRUE(cached.from_cache);
    EXPECT_NEAR(cached.records.at(0).number("i"), 1e-3, 1e-9);

    std::string message = error_message<LockError>([&] { second.run(divider("4k")); });
    EXPECT_NE(message.find("in use by pid " + std::to_string(getpid())), std::string::npos) << message;
}

TEST(SpiceRunner, RunFromTwoThreadsAtOnce)
{
    ScratchFolder dir("zoset_runner_threads");
    Runner runner(dir.path(), 1, false);
    Result results[2];
    std::thread other([&] { results[1] = runner.run(divider("2k")); });
    results[0] = runner.run(divider("1k"));
    other.join();
    EXPECT_NEAR(results[0].records.at(0).number("i"), 1e-3, 1e-9);
    EXPECT_NEAR(results[1].records.at(0).number("i"), 0.5e-3, 1e-9);
}

TEST(SpiceCache, PartialNamesDifferByThreadAndProcess)
{
    const std::string key(64, 'c');
    std::string own = cache_partial_name(key), thread_name, child_name;
    std::thread other([&] { thread_name = cache_partial_name(key); });
    other.join();

    int channel[2];
    ASSERT_EQ(pipe(channel), 0);
    pid_t child = fork();
    if (child == 0) {
        std::string name = cache_partial_name(key);
        _exit(write(channel[1], name.data(), name.size()) == static_cast<ssize_t>(name.size()) ? 0 : 1);
    }
    close(channel[1]);
    char buffer[512];
    ssize_t length;
    while ((length = read(channel[0], buffer, sizeof buffer)) > 0)
        child_name.append(buffer, static_cast<std::size_t>(length));
    close(channel[0]);
    int status = 0;
    waitpid(child, &status, 0);
    ASSERT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0);

    std::set<std::string> names = {own, thread_name, child_name};
    EXPECT_EQ(names.size(), 3u);
    for (const auto& name : names)
        EXPECT_EQ(name.rfind(key + ".part.", 0), 0u) << name;
    EXPECT_EQ(cache_partial_name(key), own);
}

TEST(SpiceCache, OnlyFinishedEntriesStayInTheCache)
{
    ScratchFolder dir("zoset_cache");
    Runner runner(dir.path(), 2);
    runner.run_all({divider("1k"), divider("2k"), divider("5k")});
    int entries = 0;
    for (const auto& entry : fs::directory_iterator(dir / "cache")) {
        EXPECT_EQ(entry.path().extension(), ".zs") << entry.path();
        ++entries;
    }
    EXPECT_EQ(entries, 3);
}

// A deck header's own text and every model file it reaches count in its hash
TEST(SpiceModels, HeaderHashFollowsItsLibLine)
{
    ScratchFolder dir("zoset_header_models");
    std::ofstream(dir / "models.lib") << ".lib tt\n.include \"fets.spice\"\n.endl tt\n";
    std::ofstream(dir / "fets.spice") << "* fets\n.model n nmos level=1\n";
    std::ofstream(dir / "header.spice") << "* header\n.lib \"" << (dir / "models.lib").string() << "\" tt\n.temp 25\n";
    std::string first = included_sha256(dir / "header.spice");
    std::ofstream(dir / "fets.spice") << "* fets\n.model n nmos level=1 vto=0.5\n";
    EXPECT_NE(included_sha256(dir / "header.spice"), first);
    fs::remove(dir / "fets.spice");
    EXPECT_THROW(included_sha256(dir / "header.spice"), RunError);
}
