// The mapped design: its netlist, the cells' logic, and the input vector that sensitises a timed path
#pragma once

#include "flow/error.hpp"
#include "flow/report.hpp"

#include <cstddef>
#include <cstdint>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace zoset::flow {

// Yosys numbers the bits of a netlist from 2 and writes the constants as "0" and "1"
constexpr int net_low = 0;
constexpr int net_high = 1;

struct Instance {
    std::string name;                      // _41_
    std::string cell;                      // zs_nand2_1
    std::map<std::string, int> pins;       // pin -> net
};

struct MappedDesign {
    std::string top;
    std::vector<std::string> inputs;       // port bits in OpenSTA's names: a[0], a[1], cin
    std::vector<std::string> outputs;
    std::map<std::string, int> port_net;
    std::vector<Instance> instances;       // in the netlist's order
    int net_count = 2;                     // every net is below it
};

// The top module of a Yosys write_json netlist. Only library cells may be
// instantiated. A missing or garbled file, a missing top module, an inout
// port, a port written upto, and an instance without connections throw
// FlowError.
MappedDesign read_mapped_json(const std::filesystem::path& file, const std::string& top);
MappedDesign read_mapped_json_text(const std::string& text, const std::string& top, const std::string& what);

// A cell's output as a truth table over its inputs, the first input as bit 0
struct CellLogic {
    std::vector<std::string> inputs;
    std::string output;
    std::string function;
    std::vector<bool> truth;
};

// The logic of each cell of the design, from the Liberty's function of its
// output pin and the pins of its description. A cell that the Liberty lacks
// throws.
std::map<std::string, CellLogic> design_logic(const MappedDesign& design, const std::string& liberty_text,
                                              const std::filesystem::path& root);

// The instances in an order where every input is settled before it is read.
// A net driven twice, an input or output left open, a pin that the cell
// lacks, a combinational loop and an output port driven by nothing throw.
std::vector<std::size_t> evaluation_order(const MappedDesign& design, const std::map<std::string, CellLogic>& logic);

// Every net's level for one input vector, given in the order of design.inputs
std::vector<std::uint8_t> simulate(const MappedDesign& design, const std::map<std::string, CellLogic>& logic,
                                   const std::vector<std::size_t>& order, const std::vector<bool>& inputs);

// A timed path on the netlist: the launch port, then each stage's instance,
// input pin and the edges of its input and output
struct Stage {
    std::size_t instance = 0;
    std::string input;
    Edge input_edge = Edge::Rise;
    Edge output_edge = Edge::Rise;
    double delay_ns = 0;          // OpenSTA's delay of the stage
    double input_slew_ns = 0;
    double output_slew_ns = 0;
    double load_pf = 0;           // OpenSTA's Cap at the stage's output
};

struct Trace {
    std::string launch;
    Edge launch_edge = Edge::Rise;
    std::vector<Stage> stages;
    std::string end;
    Edge end_edge = Edge::Rise;
};

// Ties the report's points to the netlist: the first is an input port, then
// pairs of an instance's input and output pin, the last an output port, and
// each point's net is the one the previous point drives. Anything else
// throws naming the path and the point.
Trace trace_path(const TimedPath& path, const MappedDesign& design, const std::map<std::string, CellLogic>& logic);

// Greatest count of input bits other than the launch port that a search
// enumerates (2^20 vectors)
constexpr std::size_t max_free_inputs = 20;

// The first vector, counting the other inputs in design.inputs order with
// the first as the low bit, under which the launch edge carries every stage
// in its edges while every side input of a stage stays at its level. The
// returned vector holds the launch port at its level before the edge. No
// such vector gives nothing; more than max_free_inputs other inputs throw.
std::optional<std::vector<bool>> sensitising_vector(const MappedDesign& design,
                                                    const std::map<std::string, CellLogic>& logic,
                                                    const std::vector<std::size_t>& order, const Trace& trace);

}  // namespace zoset::flow
