#include "flow/design.hpp"

#include "cells/description.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "liberty/arcs.hpp"
#include "liberty/verilog.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <set>

namespace fs = std::filesystem;
using json = nlohmann::ordered_json;

namespace zoset::flow {

namespace {

int bit_net(const json& bit, const std::string& what)
{
    if (bit.is_number_integer()) {
        int net = bit.get<int>();
        if (net < 2)
            throw FlowError(what + ": net number " + std::to_string(net) + " below 2");
        return net;
    }
    if (bit.is_string() && bit.get<std::string>() == "0")
        return net_low;
    if (bit.is_string() && bit.get<std::string>() == "1")
        return net_high;
    throw FlowError(what + ": a bit that is neither a net nor 0 or 1: " + bit.dump());
}

std::string edge_name(Edge edge) { return edge == Edge::Rise ? "rise" : "fall"; }

}  // namespace

MappedDesign read_mapped_json_text(const std::string& text, const std::string& top, const std::string& what)
{
    json document;
    try {
        document = json::parse(text);
    } catch (const json::exception& error) {
        throw FlowError(what + ": not a JSON netlist (" + error.what() + ")");
    }
    if (!document.contains("modules") || !document["modules"].is_object())
        throw FlowError(what + ": no modules");
    if (!document["modules"].contains(top))
        throw FlowError(what + ": no module " + top);
    const json& module = document["modules"][top];
    if (!module.contains("ports") || !module["ports"].is_object() || !module.contains("cells") ||
        !module["cells"].is_object())
        throw FlowError(what + ": module " + top + " has no ports or no cells");

    MappedDesign design;
    design.top = top;
    int highest = net_high;
    auto note = [&](int net) { highest = std::max(highest, net); };

    // ports, in the file's order
    for (const auto& [name, port] : module["ports"].items()) {
        std::string where = what + ": port " + name;
        if (!port.contains("direction") || !port.contains("bits") || !port["bits"].is_array() ||
            port["bits"].empty())
            throw FlowError(where + " has no direction or no bits");
        if (port.value("upto", 0) != 0)
            throw FlowError(where + " is written upto, which the path check does not read");
        int offset = port.value("offset", 0);
        std::string direction = port["direction"].get<std::string>();
        if (direction != "input" && direction != "output")
            throw FlowError(where + " is " + direction + "; only inputs and outputs are read");
        const json& bits = port["bits"];
        for (std::size_t i = 0; i < bits.size(); ++i) {
            std::string bit_name = bits.size() == 1 && offset == 0 ? name
                                                                   : name + "[" + std::to_string(offset + (int)i) + "]";
            int net = bit_net(bits[i], where);
            note(net);
            if (direction == "input" && net < 2)
                throw FlowError(where + " has a constant bit");
            design.port_net[bit_name] = net;
            (direction == "input" ? design.inputs : design.outputs).push_back(bit_name);
        }
    }

    // instances
    for (const auto& [name, cell] : module["cells"].items()) {
        std::string where = what + ": instance " + name;
        if (!cell.contains("type") || !cell.contains("connections") || !cell["connections"].is_object() ||
            cell["connections"].empty())
            throw FlowError(where + " has no type or no connections");
        Instance instance;
        instance.name = name;
        instance.cell = cell["type"].get<std::string>();
        for (const auto& [pin, bits] : cell["connections"].items()) {
            if (!bits.is_array() || bits.size() != 1)
                throw FlowError(where + " pin " + pin + " is not one bit");
            int net = bit_net(bits[0], where + " pin " + pin);
            note(net);
            instance.pins[pin] = net;
        }
        design.instances.push_back(std::move(instance));
    }
    if (design.inputs.empty() || design.outputs.empty())
        throw FlowError(what + ": module " + top + " needs inputs and outputs");
    design.net_count = highest + 1;
    return design;
}

MappedDesign read_mapped_json(const fs::path& file, const std::string& top)
{
    if (!fs::is_regular_file(file))
        throw FlowError("mapped netlist " + file.string() + " is missing");
    return read_mapped_json_text(read_text<FlowError>(file), top, file.string());
}

std::map<std::string, CellLogic> design_logic(const MappedDesign& design, const std::string& liberty_text,
                                              const fs::path& root)
{
    std::map<std::string, CellLogic> logic;
    for (const auto& instance : design.instances) {
        if (logic.count(instance.cell))
            continue;
        cells::CellKind kind = cells::describe_cell(root, instance.cell);
        liberty::LibertyCell cell = liberty::read_liberty_cell(liberty_text, instance.cell, kind.output);
        CellLogic entry;
        entry.inputs = kind.inputs;
        entry.output = kind.output;
        entry.function = cell.function;
        for (std::size_t code = 0; code < (std::size_t{1} << kind.inputs.size()); ++code) {
            std::map<std::string, bool> levels;
            for (std::size_t i = 0; i < kind.inputs.size(); ++i)
                levels[kind.inputs[i]] = (code >> i) & 1;
            entry.truth.push_back(liberty::evaluate(cell.function, levels));
        }
        logic[instance.cell] = entry;
    }
    return logic;
}

std::vector<std::size_t> evaluation_order(const MappedDesign& design, const std::map<std::string, CellLogic>& logic)
{
    std::vector<int> driver(design.net_count, -1);     // instance index, or -2 for a port or a constant
    driver[net_low] = driver[net_high] = -2;
    for (const auto& name : design.inputs)
        driver[design.port_net.at(name)] = -2;

    for (std::size_t i = 0; i < design.instances.size(); ++i) {
        const Instance& instance = design.instances[i];
        const CellLogic& cell = logic.at(instance.cell);
        for (const auto& [pin, net] : instance.pins)
            if (pin != cell.output && std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
                throw FlowError("instance " + instance.name + " of " + instance.cell + " connects pin " + pin +
                                ", which the cell lacks");
        for (const auto& pin : cell.inputs)
            if (!instance.pins.count(pin))
                throw FlowError("instance " + instance.name + " of " + instance.cell + " leaves input " + pin +
                                " open");
        if (!instance.pins.count(cell.output))
            throw FlowError("instance " + instance.name + " of " + instance.cell + " leaves its output open");
        int net = instance.pins.at(cell.output);
        if (driver[net] != -1)
            throw FlowError("instance " + instance.name + " drives a net that is already driven");
        driver[net] = (int)i;
    }
    for (const auto& name : design.outputs)
        if (driver[design.port_net.at(name)] == -1)
            throw FlowError("output " + name + " is driven by nothing");
    for (const auto& instance : design.instances)
        for (const auto& pin : logic.at(instance.cell).inputs)
            if (driver[instance.pins.at(pin)] == -1)
                throw FlowError("input " + pin + " of instance " + instance.name + " is driven by nothing");

    // depth-first order, with a loop found by a net met again on the way down
    std::vector<std::size_t> order;
    std::vector<int> mark(design.instances.size(), 0);     // 0 new, 1 on the way, 2 placed
    for (std::size_t start = 0; start < design.instances.size(); ++start) {
        if (mark[start])
            continue;
        std::vector<std::pair<std::size_t, std::size_t>> stack{{start, 0}};
        mark[start] = 1;
        while (!stack.empty()) {
            auto& [index, next] = stack.back();
            const Instance& instance = design.instances[index];
            const CellLogic& cell = logic.at(instance.cell);
            if (next < cell.inputs.size()) {
                int source = driver[instance.pins.at(cell.inputs[next++])];
                if (source >= 0) {
                    if (mark[source] == 1)
                        throw FlowError("a combinational loop runs through instance " + instance.name);
                    if (mark[source] == 0) {
                        mark[source] = 1;
                        stack.push_back({(std::size_t)source, 0});
                    }
                }
                continue;
            }
            mark[index] = 2;
            order.push_back(index);
            stack.pop_back();
        }
    }
    return order;
}

std::vector<std::uint8_t> simulate(const MappedDesign& design, const std::map<std::string, CellLogic>& logic,
                                   const std::vector<std::size_t>& order, const std::vector<bool>& inputs)
{
    if (inputs.size() != design.inputs.size())
        throw FlowError("an input vector of " + std::to_string(inputs.size()) + " bits for " +
                        std::to_string(design.inputs.size()) + " inputs");
    std::vector<std::uint8_t> level(design.net_count, 0);
    level[net_high] = 1;
    for (std::size_t i = 0; i < inputs.size(); ++i)
        level[design.port_net.at(design.inputs[i])] = inputs[i];
    for (std::size_t index : order) {
        const Instance& instance = design.instances[index];
        const CellLogic& cell = logic.at(instance.cell);
        std::size_t code = 0;
        for (std::size_t i = 0; i < cell.inputs.size(); ++i)
            code |= std::size_t{level[instance.pins.at(cell.inputs[i])]} << i;
        level[instance.pins.at(cell.output)] = cell.truth[code];
    }
    return level;
}

Trace trace_path(const TimedPath& path, const MappedDesign& design, const std::map<std::string, CellLogic>& logic)
{
    std::string what = "path " + path.startpoint + " to " + path.endpoint;
    const auto& points = path.points;
    if (points.size() < 4 || points.size() % 2 != 0)
        throw FlowError(what + ": " + std::to_string(points.size()) +
                        " points are not an input port, pairs of cell pins and an output port");
    if (!points.front().port || !design.port_net.count(points.front().pin) ||
        std::find(design.inputs.begin(), design.inputs.end(), points.front().pin) == design.inputs.end())
        throw FlowError(what + ": the first point " + points.front().pin + " is not an input port of the netlist");
    if (!points.back().port ||
        std::find(design.outputs.begin(), design.outputs.end(), points.back().pin) == design.outputs.end())
        throw FlowError(what + ": the last point " + points.back().pin + " is not an output port of the netlist");

    std::map<std::string, std::size_t> by_name;
    for (std::size_t i = 0; i < design.instances.size(); ++i)
        by_name[design.instances[i].name] = i;

    Trace trace;
    trace.launch = points.front().pin;
    trace.launch_edge = points.front().edge;
    trace.end = points.back().pin;
    trace.end_edge = points.back().edge;
    int net = design.port_net.at(trace.launch);
    Edge edge = trace.launch_edge;
    for (std::size_t p = 1; p + 1 < points.size(); p += 2) {
        const PathPoint& in = points[p];
        const PathPoint& out = points[p + 1];
        std::string where = what + ", point " + in.pin;
        auto found = by_name.find(in.instance);
        if (in.port || out.port || found == by_name.end() || out.instance != in.instance)
            throw FlowError(where + ": not an input and output pin of one instance of the netlist");
        const Instance& instance = design.instances[found->second];
        const CellLogic& cell = logic.at(instance.cell);
        std::string input = in.pin.substr(in.pin.rfind('/') + 1);
        std::string output = out.pin.substr(out.pin.rfind('/') + 1);
        if (std::find(cell.inputs.begin(), cell.inputs.end(), input) == cell.inputs.end() || output != cell.output)
            throw FlowError(where + ": " + input + " to " + output + " is not an arc of " + instance.cell);
        if (instance.pins.at(input) != net || in.edge != edge)
            throw FlowError(where + ": not driven by the previous point's net with its " + edge_name(edge));
        Stage stage;
        stage.instance = found->second;
        stage.input = input;
        stage.input_edge = in.edge;
        stage.output_edge = out.edge;
        stage.delay_ns = out.delay_ns;
        stage.input_slew_ns = in.slew_ns;
        stage.output_slew_ns = out.slew_ns;
        if (!out.cap_pf)
            throw FlowError(where + ": the report gives no load at " + out.pin);
        stage.load_pf = *out.cap_pf;
        trace.stages.push_back(stage);
        net = instance.pins.at(output);
        edge = out.edge;
    }
    if (design.port_net.at(trace.end) != net || trace.end_edge != edge)
        throw FlowError(what + ": the output port is not on the last stage's net with its " + edge_name(edge));
    return trace;
}

std::optional<std::vector<bool>> sensitising_vector(const MappedDesign& design,
                                                    const std::map<std::string, CellLogic>& logic,
                                                    const std::vector<std::size_t>& order, const Trace& trace)
{
    std::size_t launch = std::find(design.inputs.begin(), design.inputs.end(), trace.launch) - design.inputs.begin();
    if (launch == design.inputs.size())
        throw FlowError("the launch " + trace.launch + " is not an input");
    std::size_t free_count = design.inputs.size() - 1;
    if (free_count > max_free_inputs)
        throw FlowError("a search over " + std::to_string(free_count) + " inputs other than " + trace.launch +
                        " is past the " + std::to_string(max_free_inputs) + " that the path check enumerates");

    // the nets that must change with their edges, and the side inputs that must hold
    std::vector<std::pair<int, bool>> moving;     // net, level after the edge
    std::vector<int> holding;
    moving.push_back({design.port_net.at(trace.launch), trace.launch_edge == Edge::Rise});
    for (const auto& stage : trace.stages) {
        const Instance& instance = design.instances[stage.instance];
        const CellLogic& cell = logic.at(instance.cell);
        moving.push_back({instance.pins.at(cell.output), stage.output_edge == Edge::Rise});
        for (const auto& pin : cell.inputs)
            if (pin != stage.input)
                holding.push_back(instance.pins.at(pin));
    }

    std::vector<bool> vector(design.inputs.size());
    for (std::uint64_t code = 0; code < (std::uint64_t{1} << free_count); ++code) {
        for (std::size_t i = 0, bit = 0; i < design.inputs.size(); ++i)
            if (i != launch)
                vector[i] = (code >> bit++) & 1;
        vector[launch] = trace.launch_edge != Edge::Rise;
        auto before = simulate(design, logic, order, vector);
        vector[launch] = !vector[launch];
        auto after = simulate(design, logic, order, vector);
        vector[launch] = !vector[launch];
        bool carried = std::all_of(moving.begin(), moving.end(), [&](const auto& net) {
            return before[net.first] == !net.second && after[net.first] == net.second;
        });
        bool held = std::all_of(holding.begin(), holding.end(),
                                [&](int net) { return before[net] == after[net]; });
        if (carried && held)
            return vector;
    }
    return std::nullopt;
}

}  // namespace zoset::flow
