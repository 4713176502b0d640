// make playback-full, make run and make kit-seu refuse a tree with changes before anything runs
#include "recorded.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include <sys/wait.h>

namespace fs = std::filesystem;

namespace {

const fs::path source = ZOSET_SOURCE_DIR;

// Single-quoted for sh
std::string quoted(const std::string& text)
{
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

std::string quoted(const fs::path& path)
{
    return quoted(path.string());
}

}  // namespace

// A clone of the project with the Makefile in use, and stand-ins for the tools that the targets
// call. Each stand-in only leaves a mark and fails, so a broken check stops at the first recipe
// and never builds or starts a playback.
class MakePlaybackFull : public ::testing::Test {
protected:
    void SetUp() override
    {
        fs::create_directories(tools());
        for (const char* tool : {"cmake", "signoff", "ngspice"}) {
            fs::path stand_in = tools() / tool;
            std::ofstream(stand_in) << "#!/bin/sh\necho " << tool << " >> " << quoted(mark()) << "\nexit 1\n";
            fs::permissions(stand_in, fs::perms::owner_all);
        }
        ASSERT_EQ(shell("git clone -q " + quoted(source) + " " + quoted(clone())), 0) << output();

        // The working Makefile, committed in the clone where it differs from the source's commit
        fs::copy_file(source / "Makefile", clone() / "Makefile", fs::copy_options::overwrite_existing);
        ASSERT_EQ(shell("cd " + quoted(clone()) + " && { git diff --quiet || git -c user.name=zoset_tests "
                        "-c user.email=zoset_tests@localhost commit -q -am 'Makefile in use'; }"),
                  0)
            << output();
        ASSERT_EQ(shell("cd " + quoted(clone()) + " && test -z \"$(git status --porcelain)\""), 0) << output();
    }

    fs::path clone() const { return folder / "clone"; }
    fs::path tools() const { return folder / "tools"; }
    fs::path mark() const { return folder / "ran.txt"; }
    std::string output() const { return slurp(folder / "out.txt"); }

    // The command's exit status, its output in out.txt
    int shell(const std::string& command) const
    {
        std::string line = "env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS -u GIT_DIR -u GIT_WORK_TREE -u GIT_INDEX_FILE "
                           "GIT_CEILING_DIRECTORIES=" + quoted(folder.path()) + " PATH=" + quoted(tools()) +
                           ":\"$PATH\" sh -c " + quoted(command) + " > " + quoted(folder / "out.txt") + " 2>&1";
        int status = std::system(line.c_str());
        return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    }

    int make(const std::string& arguments, const fs::path& where) const
    {
        return shell("cd " + quoted(where) + " && make --no-print-directory JOBS=1 " + arguments);
    }

    // A refusal that names the file, before any recipe ran
    void expect_refusal(const std::string& goal, const std::string& file, const fs::path& where)
    {
        EXPECT_EQ(make(goal, where), 2);
        std::string said = output();
        EXPECT_NE(said.find(goal + " refused"), std::string::npos) << said;
        EXPECT_NE(said.find(file), std::string::npos) << said;
        EXPECT_FALSE(fs::exists(mark())) << slurp(mark());
        EXPECT_FALSE(fs::exists(where / "build"));
    }

    ScratchFolder folder{"zoset_make_full"};
};

TEST_F(MakePlaybackFull, ChangedTrackedFileIsRefused)
{
    std::ofstream(clone() / "README.md", std::ios::app) << "\nA line not committed.\n";
    expect_refusal("playback-full", "README.md", clone());
}

TEST_F(MakePlaybackFull, UntrackedFileIsRefused)
{
    std::ofstream(clone() / "tests" / "cases" / "not_committed.csv") << "load_ff\n";
    expect_refusal("playback-full", "tests/cases/not_committed.csv", clone());
}

TEST_F(MakePlaybackFull, MakeRunIsRefusedAsWell)
{
    fs::remove(clone() / "tests" / "cases" / "kept_points.csv");
    expect_refusal("run", "tests/cases/kept_points.csv", clone());
}

TEST_F(MakePlaybackFull, MakeKitSeuIsRefusedAsWell)
{
    std::ofstream(clone() / "tests" / "cases" / "kit_cells.json", std::ios::app) << "\n";
    expect_refusal("kit-seu", "tests/cases/kit_cells.json", clone());
}

// On a clean tree, shown with make -n, the kit's score names its run and commit and copies only
// the summary of a playback that ran
TEST_F(MakePlaybackFull, KitSeuOnACleanTreeNamesItsCommit)
{
    EXPECT_EQ(make("-n kit-seu", clone()), 0) << output();
    std::string said = output();
    EXPECT_NE(said.find("--descriptions cells/cells.json,cells/kit/cells.json --seed 1"), std::string::npos)
        << said;
    EXPECT_NE(said.find("--made-by \"make kit-seu JOBS=1 at commit $commit\""), std::string::npos) << said;
    EXPECT_NE(said.find("test $status -le 1 && cp build/kit_seu/summary.md doc/kit_seu_playback.md"),
              std::string::npos)
        << said;
    EXPECT_FALSE(fs::exists(mark()));
}

TEST_F(MakePlaybackFull, TreeOutsideGitIsRefused)
{
    fs::create_directories(folder / "plain");
    fs::copy_file(source / "Makefile", folder / "plain" / "Makefile");
    expect_refusal("playback-full", "git status failed", folder / "plain");
}

// A clean tree and an ignored file pass the check, shown with make -n so that nothing runs
TEST_F(MakePlaybackFull, CleanTreeAndIgnoredFilePass)
{
    EXPECT_EQ(make("-n playback-full", clone()), 0) << output();
    EXPECT_NE(output().find("signoff sim signoff/playback_full.toml"), std::string::npos) << output();

    std::ofstream(clone() / "notes.log") << "ignored\n";
    EXPECT_EQ(make("-n playback-full", clone()), 0) << output();
    EXPECT_FALSE(fs::exists(mark()));

    std::ofstream(clone() / "notes.txt") << "not ignored\n";
    EXPECT_EQ(make("-n playback-full", clone()), 2) << output();
    EXPECT_NE(output().find("notes.txt"), std::string::npos) << output();
}
