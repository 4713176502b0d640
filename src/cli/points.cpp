#include "cli/points.hpp"

#include "common/text.hpp"
#include "common/units.hpp"
#include "model/strike.hpp"

#include <array>
#include <charconv>
#include <cmath>
#include <map>

namespace zoset::cli {

namespace {

struct Quantity {
    const char* name;
    Dimension dimension;
    double Point::*field;
};

const std::array<Quantity, 4> quantities = {{{"load", Dimension::Capacitance, &Point::load_ff},
                                             {"q", Dimension::Charge, &Point::q_fc},
                                             {"tau_alpha", Dimension::Time, &Point::tau_alpha_ps},
                                             {"tau_beta", Dimension::Time, &Point::tau_beta_ps}}};

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.data();
    const char* end = begin + text.size();
    if (begin != end && *begin == '+')
        ++begin;
    auto [stop, error] = std::from_chars(begin, end, value);
    return begin != end && error == std::errc() && stop == end && std::isfinite(value);
}

std::string trimmed(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

}  // namespace

std::string point_fault(const Point& point)
{
    return model::point_fault(point.load_ff, {point.q_fc, point.tau_alpha_ps, point.tau_beta_ps});
}

std::vector<Point> read_points(const std::filesystem::path& path, bool need_cell)
{
    std::vector<std::string> lines = read_lines<PointsError>(path);
    std::size_t line_number = 0;
    auto fail = [&](const std::string& what) {
        throw PointsError(path.string() + ":" + std::to_string(line_number) + ": " + what);
    };

    // Column line: the text columns and each quantity with its scale
    std::map<std::string, std::size_t> text_columns;
    std::array<std::size_t, 4> quantity_column{};
    std::array<double, 4> scale{};
    std::array<bool, 4> seen{};
    std::size_t column_count = 0;
    std::vector<std::string> fields;
    std::vector<Point> points;
    bool columns_read = false;
    for (const auto& raw : lines) {
        ++line_number;
        std::string line = raw;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (trimmed(line).empty() || line[0] == '#')
            continue;
        if (!split_csv_line(line, fields))
            fail("garbled line '" + line + "'");

        if (!columns_read) {
            columns_read = true;
            column_count = fields.size();
            for (std::size_t c = 0; c < fields.size(); ++c) {
                std::string name = trimmed(fields[c]);
                if (name == "cell" || name == "state") {
                    if (!text_columns.emplace(name, c).second)
                        fail("column " + name + " is given twice");
                    continue;
                }
                bool known = false;
                for (std::size_t k = 0; k < quantities.size(); ++k) {
                    const Quantity& quantity = quantities[k];
                    std::string stem = std::string(quantity.name);
                    if (name == stem)
                        fail("column " + name + " names no unit (e.g. " + stem + "_" +
                             unit_name(quantity.dimension) + ")");
                    if (name.compare(0, stem.size() + 1, stem + "_") != 0)
                        continue;
                    std::string unit = name.substr(stem.size() + 1);
                    try {
                        scale[k] = parse_quantity("1" + unit, quantity.dimension);
                    } catch (const UnitError&) {
                        fail("column " + name + " has no unit of " + unit_name(quantity.dimension));
                    }
                    if (seen[k])
                        fail("column " + stem + " is given twice");
                    seen[k] = true;
                    quantity_column[k] = c;
                    known = true;
                    break;
                }
                if (!known)
                    fail("unknown column '" + name + "'");
            }
            if (!text_columns.count("state"))
                fail("no column state");
            if (need_cell && !text_columns.count("cell"))
                fail("no column cell");
            for (std::size_t k = 0; k < quantities.size(); ++k)
                if (!seen[k])
                    fail(std::string("no column ") + quantities[k].name + " (with its unit, e.g. " +
                         quantities[k].name + "_" + unit_name(quantities[k].dimension) + ")");
            continue;
        }

        if (fields.size() != column_count)
            fail("a row of " + std::to_string(fields.size()) + " fields under " + std::to_string(column_count) +
                 " columns");
        Point point;
        point.state = trimmed(fields[text_columns["state"]]);
        if (point.state.empty())
            fail("a row without a state");
        if (text_columns.count("cell")) {
            point.cell = trimmed(fields[text_columns["cell"]]);
            if (point.cell.empty())
                fail("a row without a cell");
        }
        for (std::size_t k = 0; k < quantities.size(); ++k) {
            std::string text = trimmed(fields[quantity_column[k]]);
            double value = 0;
            if (!parse_number(text, value))
                fail(std::string(quantities[k].name) + " '" + text + "' is not a number");
            point.*quantities[k].field = value * scale[k];
        }
        points.push_back(point);
    }
    if (!columns_read)
        fail("no column line");
    if (points.empty())
        fail("no points");
    return points;
}

}  // namespace zoset::cli
