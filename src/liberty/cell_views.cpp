#include "liberty/cell_views.hpp"

#include "common/text.hpp"

#include "liberty/nldm_grid.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

namespace fs = std::filesystem;

namespace zoset::liberty {

namespace {

const std::vector<std::string> supply_ports = {"VGND", "VNB", "VPB", "VPWR"};

std::string read_text(const fs::path& path) { return zoset::read_text<LibertyError>(path); }

std::vector<std::string> words_of(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream in(line);
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

double device_parameter(const std::map<std::string, std::string>& parameters, const std::string& name,
                        const std::string& where)
{
    auto found = parameters.find(name);
    if (found == parameters.end())
        throw LibertyError(where + " has no " + name);
    char* end = nullptr;
    double value = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value) || value < 0)
        throw LibertyError(where + " has a garbled " + name + " '" + found->second + "'");
    return value;
}

// Recursive descent over | then ^ then & then ! and parentheses
class Evaluator {
public:
    Evaluator(const std::string& text, const std::map<std::string, bool>& inputs) : text_(text), inputs_(inputs) {}

    bool run()
    {
        bool value = any();
        skip();
        if (at_ != text_.size())
            fail("unexpected '" + text_.substr(at_, 1) + "'");
        return value;
    }

private:
    bool any()
    {
        bool value = exclusive();
        while (take('|'))
            value = exclusive() || value;
        return value;
    }

    bool exclusive()
    {
        bool value = all();
        while (take('^'))
            value = all() != value;
        return value;
    }

    bool all()
    {
        bool value = unary();
        while (take('&') || take('*'))
            value = unary() && value;
        return value;
    }

    bool unary()
    {
        if (take('!'))
            return !unary();
        if (take('(')) {
            bool value = any();
            if (!take(')'))
                fail("missing ')'");
            return value;
        }
        skip();
        std::size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        if (start == at_)
            fail("expected a name");
        std::string name = text_.substr(start, at_ - start);
        auto found = inputs_.find(name);
        if (found == inputs_.end())
            fail("unknown name '" + name + "'");
        return found->second;
    }

    void skip()
    {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool take(char c)
    {
        skip();
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }

    [[noreturn]] void fail(const std::string& what) const
    {
        throw LibertyError("function '" + text_ + "': " + what);
    }

    const std::string& text_;
    const std::map<std::string, bool>& inputs_;
    std::size_t at_ = 0;
};

}  // namespace

CellNetlist read_netlist(const fs::path& path, const std::string& cell)
{
    std::string text = read_text(path);
    CellNetlist netlist;
    netlist.cell = cell;

    bool inside = false, found = false;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::vector<std::string> words = words_of(line);
        if (words.empty() || words[0][0] == '*')
            continue;
        std::string head = upper(words[0]);
        if (head == ".SUBCKT") {
            if (words.size() < 2 || words[1] != cell)
                continue;
            inside = found = true;
            netlist.ports.assign(words.begin() + 2, words.end());
            continue;
        }
        if (!inside)
            continue;
        if (head == ".ENDS") {
            inside = false;
            continue;
        }
        if (head[0] != 'X' && head[0] != 'M')
            continue;

        std::map<std::string, std::string> parameters;
        for (const auto& word : words) {
            auto equals = word.find('=');
            if (equals != std::string::npos)
                parameters[upper(word.substr(0, equals))] = word.substr(equals + 1);
        }
        std::string where = "device " + words[0] + " of " + cell;
        double w = device_parameter(parameters, "W", where);
        double l = device_parameter(parameters, "L", where);
        double ad = device_parameter(parameters, "AD", where);
        double as = device_parameter(parameters, "AS", where);
        double m = device_parameter(parameters, "M", where);
        netlist.device_area_um2 += m * (w * l + ad + as);
    }
    if (!found)
        throw LibertyError("no subcircuit " + cell + " in " + path.string());
    if (inside)
        throw LibertyError("subcircuit " + cell + " in " + path.string() + " has no .ends");

    auto first_supply = std::find(netlist.ports.begin(), netlist.ports.end(), supply_ports.front());
    std::size_t supplies_at = static_cast<std::size_t>(first_supply - netlist.ports.begin());
    if (supplies_at == 0 || supplies_at + supply_ports.size() + 1 != netlist.ports.size() ||
        !std::equal(supply_ports.begin(), supply_ports.end(), first_supply))
        throw LibertyError("ports of " + cell + " are not inputs, VGND VNB VPB VPWR, then one output");
    netlist.inputs.assign(netlist.ports.begin(), first_supply);
    netlist.output = netlist.ports.back();
    if (!(netlist.device_area_um2 > 0))
        throw LibertyError(cell + " has no devices");
    return netlist;
}

bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs)
{
    return Evaluator(function, inputs).run();
}

}  // namespace zoset::liberty
