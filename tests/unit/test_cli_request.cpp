#include "cli/answers.hpp"

#include "characterise/characterise.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"
#include "recorded.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;
using namespace zoset;
using namespace zoset::cli;

namespace {

std::size_t line_count(const std::string& text)
{
    return static_cast<std::size_t>(std::count(text.begin(), text.end(), '\n'));
}

const fs::path sample_table = fs::path(ZOSET_SOURCE_DIR) / "lib" / "seu" / "tt_025C" / "zs_inv_1.seu.csv";

class CliRequest : public ::testing::Test {
protected:
    void SetUp() override
    {
        auto records =
            spice::parse_log(slurp(fs::path(ZOSET_SOURCE_DIR) / "tests" / "cases" / "char_inv_1_tt_025.txt"));
        auto data = characterise::parse_session(records, "tt", ZOSET_SOURCE_DIR).at(0).data;
        characterise::write_cell_data(characterise::cell_data_path(dir / "char", "tt", 25, "zs_inv_1"), data);
        std::ofstream(dir / "zoset.toml") << "[vars]\nqcrit_delta_pct = \"3.0\"\n";
        std::ofstream(dir / "modes.csv") << "corner,cell,state,mode,reason\n";
    }

    fs::path write(const std::string& name, const std::string& text)
    {
        std::ofstream(dir / name, std::ios::binary | std::ios::trunc) << text;
        return dir / name;
    }

    Request estimate_request()
    {
        Request request;
        request.command = Command::Estimate;
        request.char_dir = dir / "char";
        request.config = dir / "zoset.toml";
        request.modes = dir / "modes.csv";
        return request;
    }

    Request lookup_request()
    {
        Request request;
        request.command = Command::Lookup;
        request.table = sample_table;
        return request;
    }

    static void set_point(Request& request)
    {
        request.cell = request.command == Command::Estimate ? "zs_inv_1" : "";
        request.state = "A";
        request.load = "5fF";
        request.q = "150fC";
        request.tau_alpha = "150ps";
        request.tau_beta = "50ps";
    }

    ScratchFolder dir{"zoset_cli_request"};
    std::ostringstream out, log;
};

}  // namespace

TEST_F(CliRequest, LookupPointsAnswerEveryRowInOrderAndRefusalsSetTheExitCode)
{
    Request request = lookup_request();
    request.points = write("points.csv", "state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\n"
                                         "A,5,150,150,50\n"
                                         "A,50,80,150,50\n"
                                         "A,5,12,150,50\n");
    request.out = dir / "answers" / "lookup.csv";
    EXPECT_EQ(answer(request, out, log), 3);
    EXPECT_EQ(out.str(), "");
    EXPECT_FALSE(fs::exists(dir / "answers" / "lookup.csv.partial"));

    std::string csv = slurp(request.out);
    ASSERT_EQ(line_count(csv), 4u) << csv;
    std::istringstream lines(csv);
    std::string line;
    std::getline(lines, line);
    std::getline(lines, line);
    EXPECT_EQ(line.rfind("zs_inv_1,A,0,5,150,150,50,1,", 0), 0u) << line;
    std::getline(lines, line);
    EXPECT_NE(line.find("load 50 fF is outside the grid"), std::string::npos) << line;
    std::getline(lines, line);
    EXPECT_EQ(line.rfind("zs_inv_1,A,0,5,12,150,50,0,,,0,", 0), 0u) << line;
}

// 3 where a point is refused, else 4 where an estimate is unproved, with the list named in the answer
TEST_F(CliRequest, UnprovedEstimatesExitWithFourAndRefusalsWithThree)
{
    Request request = estimate_request();
    write("modes.csv", "corner,cell,state,mode,reason\ntt,zs_inv_1,A,none,misses\n");
    request.points = write("points.csv", "cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\n"
                                         "zs_inv_1,!A,5,150,150,50\n"
                                         "zs_inv_1,A,5,150,150,50\n");
    EXPECT_EQ(answer(request, out, log), 4);
    EXPECT_NE(out.str().find(",zs_inv_1 A is left out by " + (dir / "modes.csv").string() + ": misses,\n"),
              std::string::npos)
        << out.str();

    request.points = write("points.csv", "cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\n"
                                         "zs_inv_1,A,5,150,150,50\n"
                                         "zs_inv_1,!A,-5,150,150,50\n");
    EXPECT_EQ(answer(request, out, log), 3);

    request.modes.clear();
    EXPECT_THROW(answer(request, out, log), std::runtime_error);
}

TEST_F(CliRequest, AnsweredPointsExitWithZero)
{
    Request request = lookup_request();
    request.points = write("points.csv", "state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\nA,5,150,150,50\n");
    EXPECT_EQ(answer(request, out, log), 0);
    EXPECT_EQ(line_count(out.str()), 2u);
}

TEST_F(CliRequest, GarbledPointsFileFailsWholeAndWritesNothing)
{
    for (auto request : {estimate_request(), lookup_request()}) {
        request.points = write("garbled.csv", "cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\n"
                                              "zs_inv_1,A,5,150,150,50\n"
                                              "zs_inv_1,A,5,1x0,150,50\n");
        request.out = dir / "answers.csv";
        EXPECT_THROW(answer(request, out, log), PointsError);
        EXPECT_FALSE(fs::exists(dir / "answers.csv"));
        EXPECT_FALSE(fs::exists(dir / "answers.csv.partial"));
        EXPECT_EQ(out.str(), "");
    }
}

TEST_F(CliRequest, EstimatePointsOfAMissingDeviceTableFailWithTheHint)
{
    Request request = estimate_request();
    request.points = write("points.csv", "cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\n"
                                         "zs_inv_1,A,5,150,150,50\n"
                                         "zs_inv_2,A,10,300,150,50\n");
    request.out = dir / "answers.csv";
    try {
        answer(request, out, log);
        FAIL() << "answered without a device table";
    } catch (const characterise::CharacteriseError& error) {
        EXPECT_NE(std::string(error.what()).find("run zoset characterise --corner tt --cells zs_inv_2 --temps 25C"),
                  std::string::npos)
            << error.what();
    }
    EXPECT_FALSE(fs::exists(dir / "answers.csv"));
}

TEST_F(CliRequest, EstimatePointsKeepGoingPastARefusal)
{
    Request request = estimate_request();
    request.points = write("points.csv", "cell,state,q_fC,load_fF,tau_alpha_ps,tau_beta_ps\n"
                                         "zs_inv_1,B=1,150,5,150,50\n"
                                         "zs_inv_1,!A,150,5,150,50\n");
    EXPECT_EQ(answer(request, out, log), 3);
    std::string csv = out.str();
    ASSERT_EQ(line_count(csv), 3u) << csv;
    EXPECT_NE(csv.find("zs_inv_1 has no input state 'B=1' (its states are !A, A)\"\n"), std::string::npos) << csv;
    EXPECT_NE(csv.find("\nzs_inv_1,!A,1,5,150,150,50,converged,case1,1,-"), std::string::npos) << csv;
}

TEST_F(CliRequest, OnePointAsCsvIsAColumnLineAndARow)
{
    for (auto request : {estimate_request(), lookup_request()}) {
        set_point(request);
        request.format = "csv";
        std::ostringstream answers;
        EXPECT_EQ(answer(request, answers, log), 0);
        EXPECT_EQ(line_count(answers.str()), 2u) << answers.str();
        EXPECT_EQ(answers.str().rfind("cell,state,output_level,load_fF,", 0), 0u) << answers.str();
    }
}

TEST_F(CliRequest, OnePointAsTextIsTheDefault)
{
    Request request = lookup_request();
    set_point(request);
    EXPECT_EQ(answer(request, out, log), 0);
    EXPECT_EQ(out.str().rfind("glitch 1 t1 ", 0), 0u) << out.str();
}

TEST_F(CliRequest, PointOptionsAndPointsFileDontMix)
{
    Request request = lookup_request();
    set_point(request);
    request.tau_beta.clear();
    try {
        answer(request, out, log);
        FAIL() << "answered a point without its tau_beta";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("missing --tau-beta"), std::string::npos) << error.what();
    }

    request = lookup_request();
    request.points = write("points.csv", "state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\nA,5,150,150,50\n");
    request.format = "text";
    request.format_given = true;
    EXPECT_THROW(answer(request, out, log), std::runtime_error);
    request.format_given = false;
    request.state = "A";
    EXPECT_THROW(answer(request, out, log), std::runtime_error);
    EXPECT_EQ(out.str(), "");
}

TEST_F(CliRequest, LookupPointOfAnotherCellIsRefused)
{
    Request request = lookup_request();
    request.points = write("points.csv", "cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\n"
                                         "zs_inv_2,A,5,150,150,50\nzs_inv_1,A,5,150,150,50\n");
    EXPECT_EQ(answer(request, out, log), 3);
    EXPECT_NE(out.str().find("the table is of zs_inv_1, not of zs_inv_2"), std::string::npos) << out.str();
}

TEST_F(CliRequest, RepeatTimesOneAnsweredPoint)
{
    Request request = estimate_request();
    set_point(request);
    request.repeat = 3;
    EXPECT_EQ(answer(request, out, log), 0);
    EXPECT_EQ(out.str().rfind("timing: 3 estimates, ", 0), 0u) << out.str();

    request.state = "B=1";
    try {
        answer(request, out, log);
        FAIL() << "timed a refused point";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("--repeat times an answered point"), std::string::npos)
            << error.what();
    }

    request = estimate_request();
    request.repeat = 3;
    request.points = write("points.csv", "cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\nzs_inv_1,A,5,150,150,50\n");
    EXPECT_THROW(answer(request, out, log), std::runtime_error);
}

TEST_F(CliRequest, UnknownFormatFails)
{
    Request request = lookup_request();
    set_point(request);
    request.format = "json";
    EXPECT_THROW(answer(request, out, log), std::runtime_error);
    EXPECT_EQ(out.str(), "");
}
