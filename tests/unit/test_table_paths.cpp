#include "table/table.hpp"

#include <gtest/gtest.h>

#include <filesystem>

using namespace zoset::table;

TEST(TableGrid, PathNamesCornerAndTemperature)
{
    EXPECT_EQ(table_path("build/seu", "tt", 25, "zs_inv_1"),
              std::filesystem::path("build/seu/tt_025C/zs_inv_1.seu.csv"));
    EXPECT_EQ(table_path("seu", "ff", -40, "zs_inv_8"),
              std::filesystem::path("seu/ff_n40C/zs_inv_8.seu.csv"));
    EXPECT_EQ(table_path("seu", "ss", 37.5, "zs_nor2_2"),
              std::filesystem::path("seu/ss_037p5C/zs_nor2_2.seu.csv"));
    EXPECT_EQ(table_path("seu", "tt", 125, "zs_inv_1").parent_path().filename(), "tt_125C");
}
