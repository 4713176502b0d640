#include "scratch.hpp"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>

namespace fs = std::filesystem;

namespace {

struct Run {
    int status = -1;
    std::string output;
};

// The built binary with its stdout and stderr together
Run run_zoset(const std::string& arguments)
{
    Run run;
    std::string command = std::string("'") + ZOSET_BINARY + "' " + arguments + " 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return run;
    char buffer[4096];
    std::size_t count = 0;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        run.output.append(buffer, count);
    int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

}  // namespace

TEST(CliCommand, VersionAnswers)
{
    auto run = run_zoset("--version");
    EXPECT_EQ(run.status, 0);
    EXPECT_EQ(run.output, std::string("zoset ") + ZOSET_VERSION + "\n");
}

TEST(CliCommand, UnknownSubcommandIsNamed)
{
    auto run = run_zoset("foo");
    EXPECT_EQ(run.status, 2);
    EXPECT_EQ(run.output, "zoset: unknown subcommand 'foo'\n");

    run = run_zoset("--workers 2 estimat --cell zs_inv_1");
    EXPECT_EQ(run.status, 2);
    EXPECT_EQ(run.output, "zoset: unknown subcommand 'estimat'\n");
}

TEST(CliCommand, ParseErrorsExitWithTwo)
{
    EXPECT_EQ(run_zoset("").status, 2);
    EXPECT_EQ(run_zoset("lookup --state A").status, 2);
    EXPECT_EQ(run_zoset("estimate --points a.csv --cell zs_inv_1").status, 2);
}

TEST(CliCommand, HelpShowsEveryDefault)
{
    auto run = run_zoset("estimate --help");
    EXPECT_EQ(run.status, 0);
    for (const char* shown : {"[tt]", "[25C]", "[converged]", "[signoff/zoset.toml]", "[text]", "[0]"})
        EXPECT_NE(run.output.find(shown), std::string::npos) << shown << " in\n" << run.output;
}

TEST(CliCommand, GarbledPointsFileExitsWithTwoAndWritesNothing)
{
    ScratchFolder dir{"zoset_cli_command"};
    std::ofstream(dir / "points.csv") << "state,load,q_fC,tau_alpha_ps,tau_beta_ps\nA,5,150,150,50\n";
    auto run = run_zoset("lookup --table " + (fs::path(ZOSET_SOURCE_DIR) / "lib/seu/tt_025C/zs_inv_1.seu.csv").string() +
                         " --points " + (dir / "points.csv").string() + " --out " + (dir / "answers.csv").string());
    EXPECT_EQ(run.status, 2);
    EXPECT_NE(run.output.find("column load names no unit"), std::string::npos) << run.output;
    EXPECT_FALSE(fs::exists(dir / "answers.csv"));
    EXPECT_FALSE(fs::exists(dir / "answers.csv.partial"));
}
