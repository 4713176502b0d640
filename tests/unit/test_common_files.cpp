#include "common/files.hpp"
#include "scratch.hpp"
#include "recorded.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

using Names = std::vector<std::string>;

}  // namespace

TEST(CommonFiles, TemporaryLiesBesideTheFileAndNamesTheProcess)
{
    fs::path temporary = temporary_path("/some/folder/zs_inv_1.seu.csv");
    EXPECT_EQ(temporary.parent_path(), fs::path("/some/folder"));
    EXPECT_EQ(temporary.filename().string(), "zs_inv_1.seu.csv.tmp." + std::to_string(getpid()));
}

TEST(CommonFiles, WrittenFileReplacesTheOldOneAndLeavesNoTemporary)
{
    ScratchFolder folder;
    write_file_atomic(folder / "out.txt", "first\n");
    write_file_atomic(folder / "out.txt", "second\n");
    EXPECT_EQ(slurp(folder / "out.txt"), "second\n");
    EXPECT_EQ(entries(folder.path()), (Names{"out.txt"}));
}

TEST(CommonFiles, MissingFoldersAreMade)
{
    ScratchFolder folder;
    write_file_atomic(folder / "a" / "b" / "out.txt", "text");
    EXPECT_EQ(slurp(folder / "a" / "b" / "out.txt"), "text");
}

TEST(CommonFiles, FailedWriteLeavesNoTemporaryAndTheOldFile)
{
    // A folder in the temporary's place makes the write fail
    ScratchFolder folder;
    write_file_atomic(folder / "out.txt", "old");
    fs::create_directory(temporary_path(folder / "out.txt"));
    try {
        write_file_atomic(folder / "out.txt", "new");
        FAIL() << "the write went through";
    } catch (const FileError& error) {
        EXPECT_NE(std::string(error.what()).find("cannot write"), std::string::npos) << error.what();
    }
    EXPECT_EQ(slurp(folder / "out.txt"), "old");
    fs::remove(temporary_path(folder / "out.txt"));
    EXPECT_EQ(entries(folder.path()), (Names{"out.txt"}));
}

TEST(CommonFiles, WriteToAFolderIsRefusedAndLeavesNothing)
{
    ScratchFolder folder;
    fs::create_directory(folder / "out.lib");
    try {
        write_file_atomic(folder / "out.lib", "text");
        FAIL() << "the write went through";
    } catch (const FileError& error) {
        EXPECT_NE(std::string(error.what()).find("is an existing folder"), std::string::npos) << error.what();
    }
    EXPECT_EQ(entries(folder.path()), (Names{"out.lib"}));
}

TEST(CommonFiles, ThrowBeforeCommitLeavesNoFileNorMadeFolder)
{
    ScratchFolder folder;
    try {
        StagedFiles files;
        files.stage(folder / "new" / "deep" / "a.csv", "a");
        files.stage(folder / "b.csv", "b");
        EXPECT_EQ(entries(folder.path()).size(), 4u);
        throw std::runtime_error("a later cell failed");
    } catch (const std::runtime_error&) {
    }
    EXPECT_TRUE(entries(folder.path()).empty());
}

TEST(CommonFiles, CommitPutsEveryFileInPlace)
{
    ScratchFolder folder;
    {
        StagedFiles files;
        files.stage(folder / "a.csv", "a");
        files.stage(folder / "sub" / "b.csv", "b");
        files.commit();
    }
    EXPECT_EQ(slurp(folder / "a.csv"), "a");
    EXPECT_EQ(slurp(folder / "sub" / "b.csv"), "b");
    EXPECT_EQ(entries(folder.path()), (Names{"a.csv", "sub", "sub/b.csv"}));
}

TEST(CommonFiles, StagingFromSeveralThreads)
{
    ScratchFolder folder;
    StagedFiles files;
    std::vector<std::thread> threads;
    for (int i = 0; i < 8; ++i)
        threads.emplace_back([&, i] { files.stage(folder / "t" / (std::to_string(i) + ".csv"), std::to_string(i)); });
    for (auto& thread : threads)
        thread.join();
    files.commit();
    for (int i = 0; i < 8; ++i)
        EXPECT_EQ(slurp(folder / "t" / (std::to_string(i) + ".csv")), std::to_string(i));
    EXPECT_EQ(entries(folder / "t").size(), 8u);
}

TEST(CommonFiles, TargetThatBecameAFolderStopsTheCommitBeforeAnyRename)
{
    ScratchFolder folder;
    {
        StagedFiles files;
        files.stage(folder / "a.csv", "a");
        files.stage(folder / "b.csv", "b");
        fs::create_directory(folder / "b.csv");
        EXPECT_THROW(files.commit(), FileError);
    }
    EXPECT_EQ(entries(folder.path()), (Names{"b.csv"}));
}

TEST(CommonFiles, FileStagedTwiceIsRefused)
{
    ScratchFolder folder;
    StagedFiles files;
    files.stage(folder / "a.csv", "a");
    EXPECT_THROW(files.stage(folder / "." / "a.csv", "again"), FileError);
}

TEST(CommonFiles, FailedStageBlocksTheCommit)
{
    ScratchFolder folder;
    {
        StagedFiles files;
        files.stage(folder / "a.csv", "a");
        fs::create_directory(temporary_path(folder / "b.csv"));
        EXPECT_THROW(files.stage(folder / "b.csv", "b"), FileError);
        EXPECT_THROW(files.commit(), FileError);
    }
    fs::remove(temporary_path(folder / "b.csv"));
    EXPECT_TRUE(entries(folder.path()).empty());
}

TEST(CommonFiles, OutputFileChecks)
{
    ScratchFolder folder;
    std::ofstream(folder / "plain") << "x";
    fs::create_directory(folder / "sub");

    EXPECT_NO_THROW(check_output_file(folder / "plain", "output"));
    EXPECT_NO_THROW(check_output_file(folder / "new" / "deeper" / "file", "output"));
    EXPECT_THROW(check_output_file("", "output"), FileError);
    EXPECT_THROW(check_output_file(folder / "sub", "output"), FileError);
    EXPECT_THROW(check_output_file(folder / "plain" / "file", "output"), FileError);
    EXPECT_THROW(check_output_file(folder / "plain" / "a" / "file", "output"), FileError);
    EXPECT_THROW(check_output_file("/dev/null", "output"), FileError);

    // The checks make nothing
    EXPECT_EQ(entries(folder.path()), (Names{"plain", "sub"}));
}

TEST(CommonFiles, OutputFolderChecks)
{
    ScratchFolder folder;
    std::ofstream(folder / "plain") << "x";

    EXPECT_NO_THROW(check_output_folder(folder.path(), "folder"));
    EXPECT_NO_THROW(check_output_folder(folder / "new" / "deeper", "folder"));
    EXPECT_THROW(check_output_folder("", "folder"), FileError);
    EXPECT_THROW(check_output_folder(folder / "plain", "folder"), FileError);
    EXPECT_THROW(check_output_folder(folder / "plain" / "below", "folder"), FileError);
    EXPECT_EQ(entries(folder.path()), (Names{"plain"}));
}

TEST(CommonFiles, InputFileChecks)
{
    ScratchFolder folder;
    std::ofstream(folder / "plain") << "x";

    EXPECT_NO_THROW(check_input_file(folder / "plain", "list"));
    EXPECT_THROW(check_input_file("", "list"), FileError);
    EXPECT_THROW(check_input_file(folder / "missing", "list"), FileError);
    EXPECT_THROW(check_input_file(folder.path(), "list"), FileError);
}

TEST(CommonFiles, ListNamedTwiceOrEmptyIsRefused)
{
    EXPECT_NO_THROW(check_unique({"zs_inv_1", "zs_inv_2"}, "cell"));
    EXPECT_THROW(check_unique({}, "cell"), FileError);
    try {
        check_unique({"zs_inv_1", "zs_inv_2", "zs_inv_1"}, "cell");
        FAIL() << "a repeated cell passed";
    } catch (const FileError& error) {
        EXPECT_STREQ(error.what(), "cell zs_inv_1 is named twice");
    }
}
