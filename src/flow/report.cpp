#include "flow/report.hpp"

#include "common/text.hpp"
#include "flow/error.hpp"

#include <algorithm>
#include <array>
#include <charconv>
#include <cmath>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace zoset::flow {

namespace {

// Every value is printed to 4 digits, so a Time may differ from the previous Time plus its Delay
// by three roundings of half a unit in the last digit
constexpr double time_tolerance_ns = 0.00015;

// The 1e-12 only absorbs the binary rounding of the printed decimals
bool same_time(double time, double expected)
{
    return std::abs(time - expected) <= time_tolerance_ns + 1e-12;
}

struct Line {
    std::size_t number = 0;
    std::string text;
};

std::vector<Line> split_lines(const std::string& text)
{
    std::vector<Line> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back({lines.size() + 1, line});
    }
    return lines;
}

bool is_space(char c)
{
    return c == ' ' || c == '\t';
}

std::string left_trimmed(const std::string& text)
{
    std::size_t start = 0;
    while (start < text.size() && is_space(text[start]))
        ++start;
    return text.substr(start);
}

std::string trimmed(const std::string& text)
{
    std::string left = left_trimmed(text);
    std::size_t end = left.size();
    while (end > 0 && is_space(left[end - 1]))
        --end;
    return left.substr(0, end);
}

bool starts_with(const std::string& text, const std::string& head)
{
    return text.compare(0, head.size(), head) == 0;
}

std::string show(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

// Words that OpenSTA or a garbled file may print in place of a number
bool non_finite_word(const std::string& token)
{
    static const std::regex word(R"([-+]?(inf|infinity|nan)(\(.*\))?)", std::regex::icase);
    static const std::regex out_of_range(R"(-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)");
    return std::regex_match(token, word) || std::regex_match(token, out_of_range);
}

enum Column { Cap, Slew, Delay, Time, column_count };

constexpr unsigned bit(Column column)
{
    return 1u << column;
}

struct Row {
    std::array<std::optional<double>, column_count> values;
    std::optional<Edge> edge;
    std::string description;

    unsigned columns() const
    {
        unsigned mask = 0;
        for (int column = 0; column < column_count; ++column)
            if (values[column])
                mask |= bit(static_cast<Column>(column));
        return mask;
    }
    double value(Column column) const { return values[column].value_or(0.0); }
};

struct PointLine {
    PathPoint point;
    std::string direction;   // "in", "out" or empty for an instance pin
    const Line* line = nullptr;
};

class ReportReader {
public:
    ReportReader(const std::string& text, const std::string& what) : lines_(split_lines(text)), what_(what) {}

    std::vector<TimedPath> read()
    {
        // A path line among them means the Startpoint above it was garbled
        static const std::regex path_line(R"((Endpoint:|Path Group:|Path Type:|-{10,}$|\s+Cap\s+Slew).*)");
        for (; at_ < lines_.size() && !starts_with(lines_[at_].text, "Startpoint:"); ++at_)
            if (std::regex_match(lines_[at_].text, path_line))
                fail(lines_[at_], "a path's line before the first Startpoint");
        if (at_ == lines_.size())
            throw FlowError(what_ + " holds no path");

        std::vector<TimedPath> paths;
        for (;;) {
            paths.push_back(read_path());
            skip_blank();
            if (at_ == lines_.size())
                return paths;
            if (!starts_with(lines_[at_].text, "Startpoint:"))
                fail(lines_[at_], "not understood between paths");
        }
    }

private:
    [[noreturn]] void fail(const Line& line, const std::string& reason) const
    {
        throw FlowError(what_ + " line " + std::to_string(line.number) + ": " + reason + ": \"" + line.text + "\"");
    }

    const Line& next(const std::string& wanted)
    {
        if (at_ == lines_.size())
            throw FlowError(what_ + " ends where " + wanted + " of the path at line " +
                            std::to_string(path_line_) + " should be");
        return lines_[at_++];
    }

    void skip_blank()
    {
        while (at_ < lines_.size() && trimmed(lines_[at_].text).empty())
            ++at_;
    }

    // The next line, which must match `form`; its first group goes to `group`
    const Line& matched(const std::regex& form, const std::string& wanted, std::string& group)
    {
        const Line& line = next(wanted);
        std::string text = trimmed(line.text);
        std::smatch found;
        if (!std::regex_match(text, found, form))
            fail(line, "not understood where " + wanted + " should be");
        group = found.size() > 1 ? found[1].str() : std::string();
        return line;
    }

    void read_header()
    {
        const Line& line = next("the column header");
        static const std::array<std::string, 5> names{"Cap", "Slew", "Delay", "Time", "Description"};
        std::size_t k = 0;
        for (std::size_t column = 0; column < names.size(); ++column) {
            while (k < line.text.size() && is_space(line.text[k]))
                ++k;
            std::size_t start = k;
            while (k < line.text.size() && !is_space(line.text[k]))
                ++k;
            if (line.text.compare(start, k - start, names[column]) != 0)
                fail(line, "not the column header of -fields {slew cap input_pins}");
            if (column < column_count)
                column_ends_[column] = k;
        }
        if (!trimmed(line.text.substr(k)).empty())
            fail(line, "not the column header of -fields {slew cap input_pins}");
    }

    void read_dashes(const std::string& wanted)
    {
        static const std::regex dashes("-{10,}");
        std::string unused;
        matched(dashes, wanted, unused);
    }

    // The line as a row of numbers, each right-aligned to its column, then an edge and a
    // description, or nothing when it has another form. A number that is not finite throws.
    std::optional<Row> parse_row(const Line& line) const
    {
        const std::string& text = line.text;
        const std::size_t numbers_end = std::min(text.size(), column_ends_[Time]);
        Row row;
        std::size_t k = 0;
        while (k < numbers_end) {
            if (is_space(text[k])) {
                ++k;
                continue;
            }
            std::size_t start = k;
            while (k < text.size() && !is_space(text[k]))
                ++k;
            std::string token = text.substr(start, k - start);
            int column = -1;
            for (int c = 0; c < column_count; ++c)
                if (column_ends_[c] == k)
                    column = c;
            if (column < 0)
                return std::nullopt;
            std::optional<double> value = decimal_number(token);
            if (!value) {
                if (non_finite_word(token))
                    fail(line, "'" + token + "' is not a finite number");
                return std::nullopt;
            }
            row.values[column] = value;
        }

        std::string rest = left_trimmed(text.substr(std::max(k, numbers_end)));
        if (starts_with(rest, "^ ") || starts_with(rest, "v ")) {
            row.edge = rest[0] == '^' ? Edge::Rise : Edge::Fall;
            rest = rest.substr(2);
        }
        row.description = trimmed(rest);
        return row;
    }

    // The next line as the row that `form` describes, with the required columns and any of the
    // optional ones. Time follows the previous row's Time and the row's Delay.
    Row fixed_row(const std::regex& form, const std::string& wanted, bool edge, unsigned required,
                  unsigned optional = 0)
    {
        const Line& line = next(wanted);
        std::optional<Row> row = parse_row(line);
        if (!row || !std::regex_match(row->description, form) || row->edge.has_value() != edge)
            fail(line, "not understood where " + wanted + " should be");
        check_columns(line, *row, required, optional);
        follow(line, *row);
        return *row;
    }

    void check_columns(const Line& line, const Row& row, unsigned required, unsigned optional) const
    {
        unsigned columns = row.columns();
        if ((columns & required) != required || (columns & ~(required | optional)) != 0)
            fail(line, "the row's columns are not those of its kind");
    }

    void follow(const Line& line, const Row& row)
    {
        double expected = time_ + row.value(Delay);
        if (!same_time(row.value(Time), expected))
            fail(line, "Time " + show(row.value(Time)) + " is not the previous Time " + show(time_) +
                           " plus the Delay " + show(row.value(Delay)));
        time_ = row.value(Time);
    }

    std::vector<PointLine> read_points(double& arrival)
    {
        static const std::regex point_form(R"((\S+) \(([^()\s]+)\))");
        std::vector<PointLine> points;
        for (;;) {
            const Line& line = next("the data arrival time");
            std::optional<Row> row = parse_row(line);
            if (!row)
                fail(line, "not understood where a path point or the data arrival time should be");
            if (row->description == "data arrival time" && !row->edge) {
                check_columns(line, *row, bit(Time), 0);
                follow(line, *row);
                arrival = row->value(Time);
                if (points.empty())
                    fail(line, "the path has no points");
                return points;
            }

            std::smatch found;
            if (!row->edge || !std::regex_match(row->description, found, point_form))
                fail(line, "not understood where a path point or the data arrival time should be");
            check_columns(line, *row, bit(Slew) | bit(Delay) | bit(Time), bit(Cap));
            follow(line, *row);

            PointLine entry;
            entry.line = &line;
            PathPoint& point = entry.point;
            point.pin = found[1].str();
            std::string kind = found[2].str();
            if (kind == "in" || kind == "out") {
                point.port = true;
                entry.direction = kind;
            } else {
                std::size_t slash = point.pin.rfind('/');
                if (slash == std::string::npos || slash == 0 || slash + 1 == point.pin.size())
                    fail(line, "a cell's point that is not an instance pin");
                point.instance = point.pin.substr(0, slash);
                point.cell = kind;
            }
            point.edge = *row->edge;
            point.arrival_ns = row->value(Time);
            point.delay_ns = row->value(Delay);
            point.slew_ns = row->value(Slew);
            point.cap_pf = row->values[Cap];
            points.push_back(entry);
        }
    }

    void check_points(const std::vector<PointLine>& points, const Line& start, const Line& end,
                      const TimedPath& path) const
    {
        if (points.front().direction != "in")
            fail(*points.front().line, "the path does not start at an input port");
        if (points.back().direction != "out")
            fail(*points.back().line, "the path does not end at an output port");
        for (std::size_t k = 1; k + 1 < points.size(); ++k)
            if (points[k].point.port)
                fail(*points[k].line, "a port inside the path");
        if (points.front().point.pin != path.startpoint)
            fail(start, "the startpoint is not the path's first point " + points.front().point.pin);
        if (points.back().point.pin != path.endpoint)
            fail(end, "the endpoint is not the path's last point " + points.back().point.pin);
    }

    TimedPath read_path()
    {
        static const std::regex start_form(R"(Startpoint: (\S+) \(input port clocked by \S+\))");
        static const std::regex end_form(R"(Endpoint: (\S+) \(output port clocked by \S+\))");
        static const std::regex group_form(R"(Path Group: \S+)");
        static const std::regex type_form(R"(Path Type: (max|min))");
        static const std::regex clock_edge(R"(clock \S+ \((rise|fall) edge\))");
        static const std::regex network(R"(clock network delay \(ideal\))");
        static const std::regex input_delay(R"(input external delay)");
        static const std::regex pessimism(R"(clock reconvergence pessimism)");
        static const std::regex output_delay(R"(output external delay)");
        static const std::regex required_time(R"(data required time)");
        static const std::regex arrival_time(R"(data arrival time)");
        static const std::regex slack_form(R"(slack \((MET|VIOLATED)\))");

        TimedPath path;
        path_line_ = lines_[at_].number;
        const Line& start = matched(start_form, "the startpoint, an input port clocked by a clock", path.startpoint);
        const Line& end = matched(end_form, "the endpoint, an output port clocked by a clock", path.endpoint);
        std::string unused;
        matched(group_form, "the path group", unused);
        matched(type_form, "the path type, max or min", path.path_type);
        skip_blank();
        read_header();
        read_dashes("the line of dashes under the header");

        // Data arrival
        time_ = 0;
        fixed_row(clock_edge, "the clock edge of the arrival", false, bit(Delay) | bit(Time), bit(Slew));
        fixed_row(network, "the clock network delay of the arrival", false, bit(Delay) | bit(Time));
        path.input_delay_ns = fixed_row(input_delay, "the input external delay", true, bit(Delay) | bit(Time)).value(Delay);
        std::vector<PointLine> points = read_points(path.arrival_ns);
        check_points(points, start, end, path);
        for (PointLine& entry : points)
            path.points.push_back(std::move(entry.point));
        skip_blank();

        // Data required
        time_ = 0;
        fixed_row(clock_edge, "the clock edge of the required time", false, bit(Delay) | bit(Time), bit(Slew));
        fixed_row(network, "the clock network delay of the required time", false, bit(Delay) | bit(Time));
        fixed_row(pessimism, "the clock reconvergence pessimism", false, bit(Delay) | bit(Time));
        fixed_row(output_delay, "the output external delay", false, bit(Delay) | bit(Time));
        path.required_ns = fixed_row(required_time, "the data required time", false, bit(Time)).value(Time);

        // Summary and slack. OpenSTA prints the required time and the negated arrival for both path
        // types, and the slack as required minus arrival for max paths but arrival minus required for min.
        read_dashes("the line of dashes above the summary");
        summary_row(required_time, "the summary's data required time", path.required_ns);
        summary_row(arrival_time, "the summary's data arrival time", -path.arrival_ns);
        read_dashes("the line of dashes above the slack");
        double expected = path.path_type == "max" ? path.required_ns - path.arrival_ns
                                                  : path.arrival_ns - path.required_ns;
        const Line& slack_line = summary_row(slack_form, "the slack", expected);
        path.slack_ns = *parse_row(slack_line)->values[Time];
        bool met = slack_line.text.find("(MET)") != std::string::npos;
        if ((met && path.slack_ns < 0) || (!met && path.slack_ns > 0))
            fail(slack_line, "the slack's sign disagrees with its verdict");
        return path;
    }

    // A row of the summary, whose Time stands alone and must equal `expected`
    const Line& summary_row(const std::regex& form, const std::string& wanted, double expected)
    {
        const Line& line = next(wanted);
        std::optional<Row> row = parse_row(line);
        if (!row || !std::regex_match(row->description, form) || row->edge)
            fail(line, "not understood where " + wanted + " should be");
        check_columns(line, *row, bit(Time), 0);
        if (!same_time(row->value(Time), expected))
            fail(line, "Time " + show(row->value(Time)) + " is not " + show(expected) +
                           " from the arrival and required times above");
        return line;
    }

    std::vector<Line> lines_;
    std::string what_;
    std::size_t at_ = 0;
    std::size_t path_line_ = 0;
    std::array<std::size_t, column_count> column_ends_{};
    double time_ = 0;
};

}  // namespace

std::optional<double> decimal_number(const std::string& text)
{
    static const std::regex form(R"(-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)");
    if (!std::regex_match(text, form))
        return std::nullopt;
    double value = 0;
    const char* end = text.data() + text.size();
    auto [stop, error] = std::from_chars(text.data(), end, value);
    if (error != std::errc() || stop != end || !std::isfinite(value))
        return std::nullopt;
    return value;
}

std::vector<TimedPath> read_sta_report(const std::string& text, const std::string& what)
{
    if (text.find_first_not_of(" \t\r\n") == std::string::npos)
        throw FlowError(what + " is empty");
    return ReportReader(text, what).read();
}

std::vector<TimedPath> read_sta_report(const fs::path& file)
{
    if (!fs::is_regular_file(file))
        throw FlowError("the report " + file.string() + " is missing or not a file");
    return read_sta_report(read_text<FlowError>(file), file.string());
}

std::vector<std::string> complaints(const std::string& log_text)
{
    std::vector<std::string> found;
    for (const Line& line : split_lines(log_text)) {
        std::string text = left_trimmed(line.text);
        if (starts_with(text, "ABC:"))
            text = left_trimmed(text.substr(4));
        std::string head = upper(text.substr(0, 7));
        if (starts_with(head, "WARNING") || starts_with(head, "ERROR") || starts_with(text, "** cmd error"))
            found.push_back(line.text);
    }
    return found;
}

void check_tool_log(const fs::path& log, const std::string& tool, const std::vector<std::string>& expected)
{
    if (!fs::is_regular_file(log))
        throw FlowError("the " + tool + " log " + log.string() + " is missing or not a file");
    std::string text = read_text<FlowError>(log);
    if (text.find_first_not_of(" \t\r\n") == std::string::npos)
        throw FlowError("the " + tool + " log " + log.string() + " is empty");

    std::vector<std::string> lines;
    for (const std::string& line : complaints(text))
        if (std::find(expected.begin(), expected.end(), left_trimmed(line)) == expected.end())
            lines.push_back(line);
    if (lines.empty())
        return;
    std::string message = tool + " wrote " + std::to_string(lines.size()) + " warning or error line" +
                          (lines.size() == 1 ? "" : "s") + " in " + log.string() + ":";
    for (const std::string& line : lines)
        message += "\n    " + line;
    throw FlowError(message);
}

}  // namespace zoset::flow
