#include "spice/header.hpp"

#include "common/files.hpp"
#include "common/text.hpp"
#include "spice/runner.hpp"

#include <algorithm>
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
    std::vector<fs::path> netlists;
    for (const auto& name : cells)
        netlists.push_back(root / "cells" / "spice" / (name + ".sp"));
    write_netlist_list(path, netlists);
}

void write_netlist_list(const fs::path& path, const std::vector<fs::path>& netlists)
{
    std::string text = "* zoset: the cell netlists\n";
    std::vector<fs::path> written;
    for (const auto& netlist : netlists) {
        fs::path absolute = fs::absolute(netlist);
        if (std::find(written.begin(), written.end(), absolute) != written.end())
            continue;
        written.push_back(absolute);
        text += ".include \"" + absolute.string() + "\"\n";
    }
    write_file_atomic(path, text);
}

}  // namespace zoset::spice
