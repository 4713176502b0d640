#include "common/progress.hpp"

#include <gtest/gtest.h>

#include <sstream>
#include <string>
#include <thread>
#include <vector>

using namespace zoset;

namespace {

std::vector<std::string> lines_of(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

// Progress to a string for one test, silent again after it
class CommonProgress : public ::testing::Test {
protected:
    void SetUp() override { progress::start(&text, "liberty"); }
    void TearDown() override { progress::start(nullptr, ""); }

    std::ostringstream text;
};

}  // namespace

TEST_F(CommonProgress, FewItemsGetALineEach)
{
    progress::Counter counter("ngspice runs", 3);
    counter.add("zs_inv_1 arcs, pass 1");
    counter.add();
    counter.add("zs_inv_4 arcs, pass 1");
    EXPECT_EQ(text.str(), "liberty: 1/3 ngspice runs (zs_inv_1 arcs, pass 1)\n"
                          "liberty: 2/3 ngspice runs\n"
                          "liberty: 3/3 ngspice runs (zs_inv_4 arcs, pass 1)\n");
}

TEST_F(CommonProgress, ManyItemsGetABoundedCountEndingAtTheLast)
{
    for (std::size_t total : {21u, 40u, 1001u, 3000u}) {
        text.str("");
        progress::Counter counter("points", total);
        std::vector<std::thread> workers;
        for (int t = 0; t < 2; ++t)
            workers.emplace_back([&] {
                for (std::size_t i = 0; i < total / 2; ++i)
                    counter.add();
            });
        for (auto& worker : workers)
            worker.join();
        for (std::size_t i = 2 * (total / 2); i < total; ++i)
            counter.add();
        auto lines = lines_of(text.str());
        EXPECT_LE(lines.size(), progress::Counter::max_lines) << total;
        EXPECT_GE(lines.size(), progress::Counter::max_lines / 2) << total;
        ASSERT_FALSE(lines.empty());
        EXPECT_EQ(lines.back(), "liberty: " + std::to_string(total) + "/" + std::to_string(total) + " points");
    }
}

TEST(CommonProgressSilent, NothingWithoutAStream)
{
    progress::start(nullptr, "table");
    progress::Counter counter("row blocks of zs_inv_1", 2);
    counter.add();
    counter.add();
    SUCCEED();
}
