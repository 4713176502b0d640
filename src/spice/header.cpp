#include "spice/header.hpp"

#include "common/files.hpp"
#include "common/text.hpp"
#include "spice/runner.hpp"

#include <cstdio>

namespace fs = std::filesystem;

namespace zoset::spice {

void write_header(const fs::path& path, const std::string& kit, const std::string& corner, double temp_c, double vdd)
{
    std::string text = "* zoset header: " + kit + " " + corner + " models\n" + model_line(kit, corner) + "\n" +
                       ".temp " + number(temp_c) + "\n" + ".param vdd=" + number(vdd) + "\n";
    write_file_atomic(path, text);
}

void write_netlists(const fs::path& path, const fs::path& root, const std::vector<std::string>& cells)
{
    std::string text = "* zoset: the cell netlists\n";
    for (const auto& name : cells)
        text += ".include \"" + fs::absolute(root / "cells" / "spice" / (name + ".sp")).string() + "\"\n";
    write_file_atomic(path, text);
}

}  // namespace zoset::spice
