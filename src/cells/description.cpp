#include "cells/description.hpp"

#include "common/states.hpp"
#include "common/text.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <set>
#include <system_error>

namespace fs = std::filesystem;

namespace zoset::cells {

namespace {

// zs_inv_1's devices, the unit of the width rule
constexpr double unit_nfet_w_um = 0.65;
constexpr double unit_pfet_w_um = 1.0;
constexpr double unit_l_um = 0.15;

// Stack expression: series binds tighter than parallel, as & does before | in Liberty
class StackParser {
public:
    explicit StackParser(const std::string& text) : text_(text) {}

    Stack run()
    {
        Stack stack = parallel();
        skip();
        if (at_ < text_.size())
            fail("unexpected '" + text_.substr(at_, 1) + "'");
        return stack;
    }

private:
    Stack group(Stack::Join join, char symbol, Stack (StackParser::*part)())
    {
        Stack first = (this->*part)();
        Stack joined;
        joined.join = join;
        joined.parts.push_back(first);
        while (skip(), at_ < text_.size() && text_[at_] == symbol) {
            ++at_;
            joined.parts.push_back((this->*part)());
        }
        return joined.parts.size() == 1 ? first : joined;
    }

    Stack parallel() { return group(Stack::Join::parallel, '|', &StackParser::series); }
    Stack series() { return group(Stack::Join::series, '&', &StackParser::primary); }

    Stack primary()
    {
        skip();
        if (at_ < text_.size() && text_[at_] == '(') {
            ++at_;
            Stack inner = parallel();
            skip();
            if (at_ >= text_.size() || text_[at_] != ')')
                fail("a parenthesis is not closed");
            ++at_;
            return inner;
        }
        std::size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        if (start == at_)
            fail("a device name is missing");
        Stack device;
        device.device = text_.substr(start, at_ - start);
        return device;
    }

    void skip()
    {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    [[noreturn]] void fail(const std::string& why) const
    {
        throw CellError("garbled stack '" + text_ + "': " + why);
    }

    std::string text_;
    std::size_t at_ = 0;
};

void collect(const Stack& stack, std::vector<std::string>& devices)
{
    if (stack.join == Stack::Join::device)
        devices.push_back(stack.device);
    for (const auto& part : stack.parts)
        collect(part, devices);
}

std::string expand_pdk_root(const std::string& path)
{
    const std::string name = "$PDK_ROOT";
    auto at = path.find(name);
    if (at == std::string::npos)
        return path;
    const char* value = std::getenv("PDK_ROOT");
    if (!value || !*value)
        throw CellError("the netlist path " + path + " needs PDK_ROOT, which is not set");
    return path.substr(0, at) + value + path.substr(at + name.size());
}

// Whether the devices that are on connect the output to the supply in the netlist
bool connected(const CellKind& kind, const std::vector<std::string>& devices, const std::map<std::string, bool>& on,
               const std::string& supply)
{
    std::set<std::string> reached = {kind.output};
    bool grew = true;
    while (grew) {
        grew = false;
        for (const auto& name : devices) {
            if (!on.at(name))
                continue;
            const Device& device = kind.devices.at(name);
            bool drain = reached.count(device.drain) > 0, source = reached.count(device.source) > 0;
            if (drain != source) {
                reached.insert(drain ? device.source : device.drain);
                grew = true;
            }
        }
    }
    return reached.count(supply) > 0;
}

// First device of the stack, in its own order, that is on and touches the output
std::string at_output(const CellKind& kind, const std::vector<std::string>& devices,
                      const std::map<std::string, bool>& on, bool need_on)
{
    for (const auto& name : devices) {
        const Device& device = kind.devices.at(name);
        if ((device.drain == kind.output || device.source == kind.output) && (!need_on || on.at(name)))
            return name;
    }
    throw CellError(kind.cell + ": no device of a stack touches the output " + kind.output);
}

}  // namespace

fs::path descriptions_path(const fs::path& root) { return root / "cells" / "cells.json"; }

bool conducts(const Stack& stack, const std::map<std::string, bool>& on)
{
    switch (stack.join) {
    case Stack::Join::device:
        return on.at(stack.device);
    case Stack::Join::series:
        return std::all_of(stack.parts.begin(), stack.parts.end(), [&](const Stack& part) { return conducts(part, on); });
    case Stack::Join::parallel:
        return std::any_of(stack.parts.begin(), stack.parts.end(), [&](const Stack& part) { return conducts(part, on); });
    }
    return false;
}

double stack_size(const Stack& stack, const std::map<std::string, double>& sizes, const std::map<std::string, bool>& on)
{
    if (!on.empty() && !conducts(stack, on))
        return 0;
    switch (stack.join) {
    case Stack::Join::device:
        return sizes.at(stack.device);
    case Stack::Join::series: {
        double reciprocal = 0;
        for (const auto& part : stack.parts)
            reciprocal += 1 / stack_size(part, sizes, on);
        return 1 / reciprocal;
    }
    case Stack::Join::parallel: {
        double sum = 0;
        for (const auto& part : stack.parts)
            sum += stack_size(part, sizes, on);
        return sum;
    }
    }
    return 0;
}

double stack_turn_on(const Stack& stack, const std::map<std::string, double>& device_turn_on)
{
    if (stack.join == Stack::Join::device)
        return device_turn_on.at(stack.device);
    std::vector<double> parts;
    for (const auto& part : stack.parts)
        parts.push_back(stack_turn_on(part, device_turn_on));
    return stack.join == Stack::Join::series ? *std::max_element(parts.begin(), parts.end())
                                             : *std::min_element(parts.begin(), parts.end());
}

CellKind describe_cell(const fs::path& root, const std::string& cell, const fs::path& descriptions)
{
    std::vector<fs::path> files;
    if (!descriptions.empty())
        files.push_back(descriptions);
    return describe_cell(root, cell, files);
}

CellKind describe_cell(const fs::path& root, const std::string& cell, const std::vector<fs::path>& descriptions)
{
    std::vector<fs::path> files = descriptions.empty() ? std::vector<fs::path>{descriptions_path(root)} : descriptions;
    for (std::size_t i = 0; i < files.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (files[i] == files[j])
                throw CellError("the descriptions file " + files[i].string() + " is given twice");

    // Every file is read, so that a garbled one fails even where another holds the cell
    nlohmann::json found;
    fs::path file;
    for (const auto& candidate : files) {
        nlohmann::json json;
        try {
            json = nlohmann::json::parse(zoset::read_text<CellError>(candidate));
            for (const auto& entry : json.at("kinds")) {
                if (!entry.at("cells").contains(cell))
                    continue;
                if (!found.is_null())
                    throw CellError(file == candidate ? file.string() + " describes " + cell + " twice"
                                                      : cell + " is described in both " + file.string() + " and " +
                                                            candidate.string());
                found = entry;
                file = candidate;
            }
        } catch (const nlohmann::json::exception& error) {
            throw CellError(candidate.string() + ": garbled cell descriptions: " + error.what());
        }
    }
    if (found.is_null()) {
        std::string names;
        for (const auto& candidate : files)
            names += (names.empty() ? "" : ", ") + candidate.string();
        throw CellError(cell + " is not described in " + names);
    }

    CellKind kind;
    kind.description = file;
    std::error_code ignored;
    kind.default_description = fs::equivalent(file, descriptions_path(root), ignored);
    try {
        const auto& entry = found;
        kind.cell = cell;
        kind.kind = entry.at("kind").get<std::string>();
        kind.function = entry.at("function").get<std::string>();
        kind.inputs = entry.at("inputs").get<std::vector<std::string>>();
        kind.output = entry.at("output").get<std::string>();
        kind.drive = entry.at("cells").at(cell).get<int>();
        for (const auto& [name, drive] : entry.at("cells").items())
            kind.drives.push_back(name);
        std::string netlist = entry.value("netlist", std::string("cells/spice/{cell}.sp"));
        auto at = netlist.find("{cell}");
        if (at != std::string::npos)
            netlist.replace(at, 6, cell);
        kind.netlist = fs::path(expand_pdk_root(netlist));
        if (kind.netlist.is_relative())
            kind.netlist = root / kind.netlist;
        kind.pulldown = StackParser(entry.at("pulldown").get<std::string>()).run();
        kind.pullup = StackParser(entry.at("pullup").get<std::string>()).run();
    } catch (const nlohmann::json::exception& error) {
        throw CellError(file.string() + ": " + cell + ": " + error.what());
    }
    if (kind.drive < 1)
        throw CellError(cell + " has drive " + std::to_string(kind.drive));
    if (kind.inputs.empty() || kind.inputs.size() > 6)
        throw CellError(cell + " has " + std::to_string(kind.inputs.size()) + " inputs, 1 to 6 are read");

    // Devices from the netlist, each in exactly one stack
    Netlist netlist = read_netlist(kind.netlist, cell);
    std::vector<std::string> expected = kind.inputs;
    for (const char* supply : {"VGND", "VNB", "VPB", "VPWR"})
        expected.push_back(supply);
    expected.push_back(kind.output);
    if (netlist.ports != expected) {
        std::string have, want;
        for (const auto& port : netlist.ports)
            have += (have.empty() ? "" : " ") + port;
        for (const auto& port : expected)
            want += (want.empty() ? "" : " ") + port;
        throw CellError(kind.netlist.string() + ": ports '" + have + "', expected '" + want + "'");
    }
    std::vector<std::string> pulldown, pullup;
    collect(kind.pulldown, pulldown);
    collect(kind.pullup, pullup);
    std::set<std::string> named;
    for (const auto* stack : {&pulldown, &pullup})
        for (const auto& name : *stack) {
            if (!named.insert(upper(name)).second)
                throw CellError(cell + ": device " + name + " is named twice in the stacks");
            auto device = netlist.devices.find(upper(name));
            if (device == netlist.devices.end())
                throw CellError(cell + ": the stacks name " + name + ", which is not in " +
                                        kind.netlist.string());
            kind.devices[name] = device->second;
            kind.devices[name].name = name;
        }
    for (const auto& [name, device] : netlist.devices)
        if (!named.count(name))
            throw CellError(cell + ": device " + device.name + " of the netlist is in no stack");
    for (const auto& [name, device] : kind.devices) {
        bool down = std::find(pulldown.begin(), pulldown.end(), name) != pulldown.end();
        if (device.type != (down ? 'n' : 'p'))
            throw CellError(cell + ": device " + name + " in the " + (down ? "pull-down" : "pull-up") +
                                    " stack is not " + (down ? "an nfet" : "a pfet"));
        if (std::find(kind.inputs.begin(), kind.inputs.end(), device.gate) == kind.inputs.end())
            throw CellError(cell + ": the gate of " + name + " is " + device.gate + ", not an input");
    }

    // Every input state, checked against the netlist's connections and the function
    std::map<std::string, double> sizes;
    for (const auto& [name, device] : kind.devices)
        sizes[name] = device.m * device.w_um / device.l_um /
                      ((device.type == 'n' ? unit_nfet_w_um : unit_pfet_w_um) / unit_l_um);
    std::size_t count = std::size_t(1) << kind.inputs.size();
    for (std::size_t bits = 0; bits < count; ++bits) {
        KindState state;
        std::map<std::string, bool> logic;
        for (std::size_t i = 0; i < kind.inputs.size(); ++i) {
            int level = static_cast<int>((bits >> (kind.inputs.size() - 1 - i)) & 1);
            state.levels.push_back(level);
            logic[kind.inputs[i]] = level != 0;
        }
        state.name = state_name(kind.inputs, state.levels);
        std::map<std::string, bool> on;
        for (const auto& [name, device] : kind.devices)
            on[name] = logic.at(device.gate) == (device.type == 'n');

        bool down = conducts(kind.pulldown, on), up = conducts(kind.pullup, on);
        if (down != connected(kind, pulldown, on, "VGND") || up != connected(kind, pullup, on, "VPWR"))
            throw CellError(cell + ": in state " + state.name +
                                    " the stacks as described disagree with the netlist's connections");
        if (down == up)
            throw CellError(cell + ": in state " + state.name + " both stacks " + (down ? "conduct" : "are off"));
        bool function = evaluate("(" + kind.function + ")", logic);
        if (function != up)
            throw CellError(cell + ": in state " + state.name + " the function " + kind.function +
                                    " gives " + (function ? "1" : "0") + ", the stacks the other level");
        state.output_level = up ? 1 : 0;
        const auto& restoring = up ? pullup : pulldown;
        const auto& opposing = up ? pulldown : pullup;
        state.restoring = at_output(kind, restoring, on, true);
        state.opposing = at_output(kind, opposing, on, false);
        state.width_rule_size = stack_size(up ? kind.pullup : kind.pulldown, sizes, on);
        kind.states.push_back(state);
    }

    // Gate capacitance of each pin at the first side state where the output follows it
    for (std::size_t p = 0; p < kind.inputs.size(); ++p) {
        const KindState* side = nullptr;
        for (const auto& state : kind.states) {
            if (state.levels[p] != 0)
                continue;
            auto flipped = state.levels;
            flipped[p] = 1;
            for (const auto& other : kind.states)
                if (other.levels == flipped && other.output_level != state.output_level)
                    side = &state;
            if (side)
                break;
        }
        if (!side)
            throw CellError(cell + ": the output never follows input " + kind.inputs[p]);
        kind.swings.push_back({kind.inputs[p], side->levels});
    }
    return kind;
}

std::vector<fs::path> netlist_files(const fs::path& root, const std::vector<std::string>& cells,
                                    const std::vector<fs::path>& descriptions)
{
    std::vector<fs::path> files;
    for (const auto& cell : cells) {
        fs::path netlist = fs::absolute(describe_cell(root, cell, descriptions).netlist);
        if (std::find(files.begin(), files.end(), netlist) == files.end())
            files.push_back(netlist);
    }
    return files;
}

}  // namespace zoset::cells
