#include "cells/netlist.hpp"

#include "common/text.hpp"
#include "spice/runner.hpp"

#include <cctype>
#include <cmath>
#include <sstream>

namespace fs = std::filesystem;

namespace zoset::cells {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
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
        throw CellError("function '" + text_ + "': " + what);
    }

    const std::string& text_;
    const std::map<std::string, bool>& inputs_;
    std::size_t at_ = 0;
};

}  // namespace

double spice_number(const std::string& text)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw CellError("'" + text + "' is not a number");
    }
    std::string suffix = lower(text.substr(used));
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
    if (suffix.empty())
        return value;
    for (const auto& [name, scale] : scales)
        if (suffix == name)
            return value * scale;
    throw CellError("'" + text + "' has an unknown scale suffix");
}

Netlist read_netlist(const fs::path& path, const std::string& cell)
{
    std::string text = zoset::read_text<CellError>(path);

    // Continuation lines joined
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }

    Netlist netlist;
    netlist.sha256 = spice::sha256_hex(text);
    bool inside = false, found = false;
    for (const auto& joined : lines) {
        std::istringstream words(joined);
        std::vector<std::string> tokens;
        std::string word;
        while (words >> word)
            tokens.push_back(word);
        if (tokens.empty() || tokens[0][0] == '*')
            continue;
        std::string head = lower(tokens[0]);
        if (head == ".subckt") {
            inside = tokens.size() >= 2 && tokens[1] == cell;
            if (inside) {
                if (found)
                    throw CellError(path.string() + " defines subcircuit " + cell + " twice");
                found = true;
                netlist.ports.assign(tokens.begin() + 2, tokens.end());
            }
        } else if (head == ".ends") {
            inside = false;
        } else if (inside && (head[0] == 'x' || head[0] == 'm')) {
            std::size_t model = 1;
            while (model < tokens.size() && tokens[model].find('=') == std::string::npos)
                ++model;
            if (model != 6)
                throw CellError(path.string() + ": a device line needs four nodes and a model: " + joined);
            Device device;
            device.name = tokens[0];
            device.drain = tokens[1];
            device.gate = tokens[2];
            device.source = tokens[3];
            device.body = tokens[4];
            device.model = tokens[5];
            std::string model_name = lower(device.model);
            if (model_name.find("nfet") != std::string::npos)
                device.type = 'n';
            else if (model_name.find("pfet") != std::string::npos)
                device.type = 'p';
            else
                throw CellError(path.string() + ": " + device.name + " is neither an nfet nor a pfet");
            bool has_w = false, has_l = false;
            for (std::size_t k = 6; k < tokens.size(); ++k) {
                auto equals = tokens[k].find('=');
                std::string key = lower(tokens[k].substr(0, equals));
                std::string value = tokens[k].substr(equals + 1);
                if (key == "w") {
                    device.w_um = spice_number(value);
                    has_w = true;
                } else if (key == "l") {
                    device.l_um = spice_number(value);
                    has_l = true;
                } else if (key == "m" || key == "mult") {
                    device.m = spice_number(value);
                } else if (key == "ad") {
                    device.ad_um2 = spice_number(value);
                } else if (key == "as") {
                    device.as_um2 = spice_number(value);
                }
            }
            if (!has_w || !has_l || !(device.w_um > 0) || !(device.l_um > 0) || !(device.m > 0))
                throw CellError(path.string() + ": " + device.name + " needs a positive w, l and m");
            if (!netlist.devices.emplace(upper(device.name), device).second)
                throw CellError(path.string() + ": device " + device.name + " appears twice");
        }
    }
    if (!found)
        throw CellError(path.string() + " has no subcircuit " + cell);
    if (inside)
        throw CellError("subcircuit " + cell + " in " + path.string() + " has no .ends");
    return netlist;
}

double device_area_um2(const Netlist& netlist, const std::string& cell)
{
    double area = 0;
    for (const auto& [name, device] : netlist.devices) {
        if (device.ad_um2 < 0 || device.as_um2 < 0)
            throw CellError("device " + device.name + " of " + cell + " has no ad or as");
        area += device.m * (device.w_um * device.l_um + device.ad_um2 + device.as_um2);
    }
    if (!(area > 0))
        throw CellError(cell + " has no devices");
    return area;
}

bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs)
{
    return Evaluator(function, inputs).run();
}

}  // namespace zoset::cells
