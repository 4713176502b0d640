#include "playback/bench.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using namespace zoset::playback;
namespace model = zoset::model;
namespace spice = zoset::spice;

namespace {

model::StateData state_of(const std::string& name, int output_level, double vt_opposing)
{
    model::StateData state;
    state.state = name;
    state.output_level = output_level;
    state.vt_opposing = vt_opposing;
    return state;
}

// The four states of a NAND2 with |VT| past 0.6 V, so that none has a Case 2 band
std::vector<model::StateData> nand2_states()
{
    return {state_of("!A&!B", 1, 0.7), state_of("!A&B", 1, 0.7), state_of("A&!B", 1, 0.7), state_of("A&B", 0, 0.7)};
}

CellRun nand2_run(const std::vector<model::StateData>& states)
{
    CellRun run;
    run.cell = "zs_nand2_1";
    run.kind = "nand2";
    run.netlist = std::filesystem::path(ZOSET_SOURCE_DIR) / "cells" / "spice" / "zs_nand2_1.sp";
    run.ports.all = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    run.ports.inputs = {"A", "B"};
    run.ports.output = "Y";
    run.data.cell = "zs_nand2_1";
    run.data.corner = "tt";
    run.data.vdd = 1.8;
    run.data.temp_c = 25;
    run.data.states = states;
    run.modes.assign(states.size(), model::Mode::Converged);
    run.in_table.assign(states.size(), true);

    Shape shape;
    shape.source = Source::Estimate;
    shape.load_ff = 5;
    shape.tau_alpha_ps = 150;
    shape.tau_beta_ps = 50;
    run.shapes.push_back(shape);
    return run;
}

std::size_t index_of(const CellRun& run, const std::string& state)
{
    for (std::size_t s = 0; s < run.data.states.size(); ++s)
        if (run.data.states[s].state == state)
            return s;
    throw std::runtime_error("no state " + state);
}

void add_combo(CellRun& run, const std::string& state, double model_qcrit, double spice_qcrit)
{
    Combo combo;
    combo.id = static_cast<int>(run.combos.size());
    combo.state = index_of(run, state);
    combo.load_ff = 5;
    combo.tau_alpha_ps = 150;
    combo.tau_beta_ps = 50;
    combo.model_qcrit = model_qcrit;
    combo.bracket_qcrit = model_qcrit;
    combo.spice_qcrit = spice_qcrit;
    combo.spice_found = true;
    run.combos.push_back(combo);
}

// A direct peak in u inside the case at 1.8 V with |VT| of 0.7 V, and within the devices' rating below Case 2
double peak_in(const std::string& kase)
{
    if (kase == "case1")
        return 2.6;
    if (kase == "case2")
        return 2.35;
    if (kase == "case3")
        return 1.85;
    return 0.5;
}

Point ran_point(CellRun& run, const std::string& state, Source source, const std::string& kase, double model_pw,
                double spice_pw)
{
    Point point;
    point.id = static_cast<int>(run.points.size());
    point.state = index_of(run, state);
    point.combo = 0;
    point.source = source;
    point.load_ff = 5;
    point.q_fc = 100 + point.id;
    point.tau_alpha_ps = 150;
    point.tau_beta_ps = 50;
    point.model_case = kase;
    point.model_pw = model_pw;
    point.ran = true;
    point.spice_case = kase;
    point.u_peak = peak_in(kase);
    point.spice_pw = spice_pw;
    return point;
}

Options two_percent()
{
    Options options;
    options.delta = 0.02;
    return options;
}

bool has_problem(const Judged& judged, const std::string& text)
{
    return std::any_of(judged.problems.begin(), judged.problems.end(),
                       [&](const std::string& problem) { return problem.find(text) != std::string::npos; });
}

// A session's levels line as the deck prints it
spice::Result levels_line(std::size_t state, double a, double b, double out)
{
    spice::Record record;
    record.fields = {{"kind", "levels"},
                     {"state", std::to_string(state)},
                     {"in_A", std::to_string(a)},
                     {"in_B", std::to_string(b)},
                     {"out", std::to_string(out)}};
    spice::Result result;
    result.records.push_back(record);
    return result;
}

}  // namespace

TEST(PlaybackStates, CountsAreKeptPerCellAndState)
{
    CellRun run = nand2_run(nand2_states());
    add_combo(run, "A&!B", 40, 40);
    for (int k = 0; k < 5; ++k) {
        run.points.push_back(ran_point(run, "A&!B", Source::Estimate, "case1", 101, 100));
        run.points.push_back(ran_point(run, "A&!B", Source::Lookup, "case3", 41, 40));
        run.points.push_back(ran_point(run, "A&B", Source::Estimate, "case4", 0, 0));
    }
    Point refused = ran_point(run, "!A&B", Source::Lookup, "refused", 0, 0);
    refused.ran = false;
    refused.refusal = "charge outside the grid";
    run.points.push_back(refused);
    Point dropped = ran_point(run, "!A&B", Source::Estimate, "dropped", 0, 0);
    dropped.ran = false;
    dropped.refusal = "the model's peak leaves the stack table";
    run.points.push_back(dropped);
    Point search = ran_point(run, "A&B", Source::Case3, "case3", 0, 0);
    search.ran = false;
    search.search = search.id;
    search.q_fc = 0;
    search.refusal = "the direct peak at the band's top charge is already past Case 3";
    run.points.push_back(search);

    std::vector<CellRun> runs = {run};
    Judged judged = judge(runs, two_percent(), Stated{});

    auto& a_not_b = judged.counts["zs_nand2_1 A&!B"];
    EXPECT_EQ(a_not_b.cases["case1"], 5);
    EXPECT_EQ(a_not_b.cases["case3"], 5);
    EXPECT_EQ(a_not_b.cases["case4"], 0);
    EXPECT_EQ(a_not_b.lookups, 5);
    auto& both = judged.counts["zs_nand2_1 A&B"];
    EXPECT_EQ(both.cases["case4"], 5);
    EXPECT_EQ(both.lookups, 0);
    EXPECT_EQ(both.dropped, 1);
    auto& b_only = judged.counts["zs_nand2_1 !A&B"];
    EXPECT_EQ(b_only.refused, 1);
    EXPECT_EQ(b_only.dropped, 1);
    EXPECT_EQ(judged.refused.size(), 1u);
    EXPECT_EQ(judged.dropped.size(), 2u);
    EXPECT_NE(judged.dropped[1].find("zs_nand2_1 A&B load 5.00 fF q not placed"), std::string::npos)
        << judged.dropped[1];

    // each shortfall names its own state, and only that state's
    EXPECT_TRUE(has_problem(judged, "zs_nand2_1 A&!B has 0 judged points in case4"));
    EXPECT_FALSE(has_problem(judged, "zs_nand2_1 A&!B has 5"));
    EXPECT_TRUE(has_problem(judged, "zs_nand2_1 A&B has 0 judged lookups"));
    EXPECT_TRUE(has_problem(judged, "zs_nand2_1 !A&!B has 0 judged points in case1"));
    EXPECT_FALSE(has_problem(judged, "case2"));

    // figures per state and per source
    EXPECT_NEAR(judged.per_source["estimate"].second.worst, 1, 1e-12);
    EXPECT_NEAR(judged.per_source["lookup"].first.worst, 0.5, 1e-12);
    EXPECT_EQ(judged.per_state["zs_nand2_1 A&B"].size(), 5u);
    EXPECT_EQ(judged.per_state_high["zs_nand2_1 A&!B"].size(), 5u);
}

TEST(PlaybackStates, GateQcritTakesTheLeastOfFourStatesInEitherOrder)
{
    // model least at !A&B (40 fC), ngspice least at A&!B (38.5 fC)
    for (bool reversed : {false, true}) {
        auto states = nand2_states();
        if (reversed)
            std::reverse(states.begin(), states.end());
        std::vector<CellRun> runs = {nand2_run(states)};
        add_combo(runs[0], "!A&!B", 70, 69);
        add_combo(runs[0], "!A&B", 40, 39);
        add_combo(runs[0], "A&!B", 41, 38.5);
        add_combo(runs[0], "A&B", 55, 54);

        GateComparison gate = compare_gate(runs[0], runs[0].shapes[0]);
        EXPECT_EQ(gate.model_fc, 40) << reversed;
        EXPECT_EQ(gate.model_state, "!A&B") << reversed;
        EXPECT_EQ(gate.spice_fc, 38.5) << reversed;
        EXPECT_EQ(gate.spice_state, "A&!B") << reversed;
        EXPECT_NEAR(gate.ratio, 1.5 / 1.925, 1e-12) << reversed;
        EXPECT_TRUE(gate.missing.empty());
        EXPECT_TRUE(gate.lacking.empty());

        Judged judged = judge(runs, two_percent(), Stated{});
        ASSERT_EQ(judged.gates.size(), 1u) << reversed;
        EXPECT_EQ(judged.gates[0].model_state, "!A&B") << reversed;
        EXPECT_EQ(judged.gates[0].spice_state, "A&!B") << reversed;
        EXPECT_EQ(judged.qcrit_ratio.count, 5) << reversed;
        EXPECT_NEAR(judged.qcrit_per_state["zs_nand2_1 A&!B"].worst, 2.5 / 38.5 * 100, 1e-9) << reversed;
    }
}

TEST(PlaybackStates, GateQcritWithAStateLeftOutIsIncompleteAndNamed)
{
    std::vector<CellRun> runs = {nand2_run(nand2_states())};
    runs[0].in_table[index_of(runs[0], "A&B")] = false;
    add_combo(runs[0], "!A&!B", 70, 69);
    add_combo(runs[0], "!A&B", 40, 39);
    add_combo(runs[0], "A&!B", 41, 38.5);

    Judged judged = judge(runs, two_percent(), Stated{});
    EXPECT_TRUE(judged.gates.empty());
    ASSERT_EQ(judged.incomplete_gates.size(), 1u);
    EXPECT_EQ(judged.incomplete_gates[0].missing, std::vector<std::string>{"A&B"});
    EXPECT_EQ(judged.incomplete_gates[0].model_state, "!A&B");
    EXPECT_TRUE(std::isnan(judged.incomplete_gates[0].ratio));
    EXPECT_FALSE(has_problem(judged, "gate"));
    EXPECT_EQ(judged.qcrit_ratio.count, 3);

    // a bisection that failed is a problem, not a state left out
    runs[0].combos[1].spice_found = false;
    judged = judge(runs, two_percent(), Stated{});
    EXPECT_TRUE(has_problem(judged, "lacks a state (!A&B)"));
}

TEST(PlaybackStates, TableNamingOtherLeftOutStatesIsAProblem)
{
    std::vector<CellRun> runs = {nand2_run(nand2_states())};
    runs[0].shapes[0].source = Source::Table;
    runs[0].shapes[0].written_gate_missing = {"A&!B"};
    runs[0].in_table[index_of(runs[0], "A&B")] = false;
    add_combo(runs[0], "!A&!B", 70, 69);
    add_combo(runs[0], "!A&B", 40, 39);
    add_combo(runs[0], "A&!B", 41, 38.5);
    Judged judged = judge(runs, two_percent(), Stated{});
    EXPECT_TRUE(has_problem(judged, "names the states (A&!B) as left out, where it leaves out (A&B)"));

    runs[0].shapes[0].written_gate_missing = {"A&B"};
    runs[0].shapes[0].written_served_fc = 40;
    runs[0].shapes[0].written_served_state = "!A&B";
    judged = judge(runs, two_percent(), Stated{});
    EXPECT_FALSE(has_problem(judged, "left out"));
    EXPECT_FALSE(has_problem(judged, "gate"));
}

// Where a state is left out the table writes no gate Qcrit, and its served minimum is the least of the others
TEST(PlaybackStates, TableGateQcritDespiteALeftOutStateIsAProblem)
{
    std::vector<CellRun> runs = {nand2_run(nand2_states())};
    runs[0].shapes[0].source = Source::Table;
    runs[0].shapes[0].written_gate_missing = {"A&B"};
    runs[0].shapes[0].written_served_fc = 40;
    runs[0].shapes[0].written_served_state = "!A&B";
    runs[0].in_table[index_of(runs[0], "A&B")] = false;
    add_combo(runs[0], "!A&!B", 70, 69);
    add_combo(runs[0], "!A&B", 40, 39);
    add_combo(runs[0], "A&!B", 41, 38.5);
    EXPECT_FALSE(has_problem(judge(runs, two_percent(), Stated{}), "gate"));

    runs[0].shapes[0].written_gate_fc = 40;
    runs[0].shapes[0].written_gate_state = "!A&B";
    EXPECT_TRUE(has_problem(judge(runs, two_percent(), Stated{}),
                            "the table gives a gate Qcrit for zs_nand2_1 load 5.00 fF"));

    runs[0].shapes[0].written_gate_fc = std::numeric_limits<double>::quiet_NaN();
    runs[0].shapes[0].written_gate_state.clear();
    runs[0].shapes[0].written_served_fc = 41;
    runs[0].shapes[0].written_served_state = "A&!B";
    EXPECT_TRUE(has_problem(judge(runs, two_percent(), Stated{}),
                            "served minimum Qcrit for zs_nand2_1 load 5.00 fF tau 150.0/50.0 ps (table) (41.000 fC, "
                            "A&!B) is not the least of its states (40.000 fC, !A&B)"));
}

TEST(PlaybackStates, PaperModeMeanPerStateAndKind)
{
    std::vector<CellRun> runs = {nand2_run(nand2_states())};
    add_combo(runs[0], "A&B", 55, 54);
    // A&B: 10% and 30% at 150/50 ps, 50% at 100/20 ps; A&!B: 4%; no glitch in ngspice is left out
    auto paper_point = [&](const std::string& state, double paper_pw, double ta, double tb) {
        Point point = ran_point(runs[0], state, Source::Estimate, "case3", 100, 100);
        point.paper_pw = paper_pw;
        point.tau_alpha_ps = ta;
        point.tau_beta_ps = tb;
        runs[0].points.push_back(point);
    };
    paper_point("A&B", 110, 150, 50);
    paper_point("A&B", 70, 150, 50);
    paper_point("A&B", 150, 100, 20);
    paper_point("A&!B", 104, 150, 50);
    Point quiet = ran_point(runs[0], "A&B", Source::Estimate, "case4", 0, 0);
    quiet.paper_pw = 20;
    runs[0].points.push_back(quiet);

    Judged judged = judge(runs, two_percent(), Stated{});
    EXPECT_EQ(judged.paper_per_state["zs_nand2_1 A&B"].count, 3);
    EXPECT_NEAR(judged.paper_per_state["zs_nand2_1 A&B"].value(), 30, 1e-9);
    EXPECT_NEAR(judged.paper_per_state["zs_nand2_1 A&!B"].value(), 4, 1e-9);
    const auto& kind = judged.paper_per_kind["nand2 A&B"];
    EXPECT_EQ(kind.first.count, 3);
    EXPECT_NEAR(kind.first.value(), 30, 1e-9);
    EXPECT_EQ(kind.second.count, 2);
    EXPECT_NEAR(kind.second.value(), 20, 1e-9);
    EXPECT_EQ(judged.paper_count, 4);
    EXPECT_NEAR(judged.paper_sum / judged.paper_count, 23.5, 1e-9);
    EXPECT_EQ(judged.paper_per_state.count("zs_nand2_1 !A&B"), 0u);
}

TEST(PlaybackStates, LevelsAtTheStatePass)
{
    CellRun run = nand2_run(nand2_states());
    check_levels(run, index_of(run, "A&!B"), levels_line(index_of(run, "A&!B"), 1.8, 0, 1.79));
    check_levels(run, index_of(run, "A&B"), levels_line(index_of(run, "A&B"), 1.8, 1.8, 0.01));
    EXPECT_TRUE(run.run_problems.empty());
    EXPECT_TRUE(run.levels_checked[index_of(run, "A&!B")]);
    EXPECT_TRUE(run.levels_checked[index_of(run, "A&B")]);
    EXPECT_FALSE(run.levels_checked[index_of(run, "!A&B")]);
}

TEST(PlaybackStates, SideInputAtTheWrongLevelIsAProblem)
{
    CellRun run = nand2_run(nand2_states());
    std::size_t s = index_of(run, "A&!B");
    check_levels(run, s, levels_line(s, 1.8, 1.8, 1.79));
    ASSERT_EQ(run.run_problems.size(), 1u);
    EXPECT_EQ(run.run_problems[0], "input B of zs_nand2_1 A&!B stood at 1.800 V, where the state sets 0.000 V");
    EXPECT_FALSE(run.levels_checked[s]);

    // just past 1 mV
    run.run_problems.clear();
    check_levels(run, s, levels_line(s, 1.8, 0.0011, 1.79));
    EXPECT_EQ(run.run_problems.size(), 1u);
}

TEST(PlaybackStates, OutputAtTheWrongLevelIsAProblem)
{
    CellRun run = nand2_run(nand2_states());
    std::size_t s = index_of(run, "A&B");
    check_levels(run, s, levels_line(s, 1.8, 1.8, 1.79));
    ASSERT_EQ(run.run_problems.size(), 1u);
    EXPECT_NE(run.run_problems[0].find("the output of zs_nand2_1 A&B stood at 1.790 V"), std::string::npos);
}

TEST(PlaybackStates, MissingOrGarbledLevelsLineIsAProblem)
{
    CellRun run = nand2_run(nand2_states());
    std::size_t s = index_of(run, "A&B");
    check_levels(run, s, spice::Result{});
    ASSERT_EQ(run.run_problems.size(), 1u);
    EXPECT_EQ(run.run_problems[0], "the session of zs_nand2_1 A&B printed no line of the levels it ran at");

    // a line of another state
    run.run_problems.clear();
    check_levels(run, s, levels_line(0, 1.8, 1.8, 0));
    EXPECT_EQ(run.run_problems.size(), 1u);

    // a line without input B
    run.run_problems.clear();
    spice::Result result = levels_line(s, 1.8, 1.8, 0);
    result.records[0].fields.erase("in_B");
    check_levels(run, s, result);
    ASSERT_EQ(run.run_problems.size(), 1u);
    EXPECT_EQ(run.run_problems[0], "the session of zs_nand2_1 A&B set no level on input B");

    // problems of the runs fail the judgement
    std::vector<CellRun> runs = {run};
    EXPECT_TRUE(has_problem(judge(runs, two_percent(), Stated{}), "set no level on input B"));
}

TEST(PlaybackStates, SizesAgainstAReferenceElsewhereAreRefused)
{
    CellRun run = nand2_run(nand2_states());
    model::CellData inverter;
    inverter.cell = "zs_inv_1";
    inverter.corner = "tt";
    inverter.vdd = 1.6;
    inverter.temp_c = 25;
    try {
        measure_sizes(run, inverter);
        ADD_FAILURE() << "a reference at 1.6 V was taken";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("the reference zs_inv_1 is at tt, 25 C and 1.6 V"),
                  std::string::npos)
            << error.what();
    }
}

TEST(PlaybackStates, SummaryNamesEachStateAndTheMisses)
{
    ScratchFolder folder{"zoset_playback_states"};
    std::vector<CellRun> runs = {nand2_run(nand2_states())};
    runs[0].equivalent_size = {2, 1, 1, 0.594};
    runs[0].data.states[3].width_rule_size = 0.5;
    add_combo(runs[0], "A&B", 55, 54);
    runs[0].points.push_back(ran_point(runs[0], "A&B", Source::Lookup, "case1", 120, 100));

    Options options = two_percent();
    options.corner = "tt";
    options.temp_c = 25;
    options.out_dir = folder.path();
    options.command_line = "zoset playback --cells zs_nand2_1";
    options.made_by = "make playback-full at commit abc1234";
    Judged judged = judge(runs, options, Stated{});
    write_outputs(runs, judged, options, RunFacts{});

    std::ifstream in(folder / "summary.md");
    std::stringstream text;
    text << in.rdbuf();
    const std::string summary = text.str();
    EXPECT_NE(summary.find("This report was made by make playback-full at commit abc1234. The playback ran "
                           "`zoset playback --cells zs_nand2_1`"),
              std::string::npos)
        << summary;
    EXPECT_NE(summary.find("| zs_nand2_1 A&B | 0 | converged | 0.594 | 0.500 | 1 |"), std::string::npos) << summary;
    EXPECT_NE(summary.find("- zs_nand2_1 A&B load 5.00 fF q 100.00 fC tau 150.0/50.0 ps (lookup): case1, model 120.0 "
                           "ps, ngspice 100.0 ps, error 20.00%"),
              std::string::npos)
        << summary;
    EXPECT_TRUE(std::filesystem::exists(folder / "report.md"));
}

TEST(PlaybackStates, KeptCaseWithAQcritMissMustStandInPending)
{
    // width within its bound, Qcrit 224.6 fC against 210.5 fC: 6.7%, past the stated 2%
    auto kept_run = [] {
        std::vector<CellRun> runs = {nand2_run(nand2_states())};
        add_combo(runs[0], "A&!B", 224.6, 210.5);
        runs[0].combos[0].shape = -1;
        runs[0].combos[0].kept_name = "nand2_qcrit_lookup";
        runs[0].combos[0].source = Source::Lookup;
        Point point = ran_point(runs[0], "A&!B", Source::Lookup, "case3", 101, 100);
        point.kept = true;
        point.kept_name = "nand2_qcrit_lookup";
        runs[0].points.push_back(point);
        return runs;
    };

    auto runs = kept_run();
    Judged judged = judge(runs, two_percent(), Stated{});
    ASSERT_EQ(judged.kept.size(), 1u);
    EXPECT_NEAR(judged.kept[0].error, 0.2, 1e-12);
    EXPECT_NEAR(judged.kept[0].qcrit_delta, 14.1 / 4.21, 1e-9);
    EXPECT_TRUE(judged.kept[0].misses_stated);
    EXPECT_TRUE(has_problem(judged, "kept case nand2_qcrit_lookup misses its stated figure"));

    // the locked row holds it, the stated row and the drawn figures don't
    EXPECT_EQ(judged.qcrit_ratio.count, 1);
    EXPECT_NEAR(judged.qcrit_ratio.worst, 14.1 / 10.525, 1e-9);
    EXPECT_EQ(judged.qcrit_delta.count, 0);
    EXPECT_EQ(judged.qcrit_pct.count, 0);
    EXPECT_TRUE(judged.qcrit_per_state.empty());
    EXPECT_TRUE(judged.gates.empty());
    ASSERT_EQ(judged.misses.size(), 1u);
    EXPECT_NE(judged.misses[0].find("(lookup, kept case nand2_qcrit_lookup): Qcrit model 224.60 fC, ngspice "
                                    "210.50 fC, error 1.340 of bound"),
              std::string::npos)
        << judged.misses[0];

    Stated listed;
    listed.pending_keys = {"kept:nand2_qcrit_lookup"};
    runs = kept_run();
    EXPECT_FALSE(has_problem(judge(runs, two_percent(), listed), "kept case"));
}

TEST(PlaybackStates, DeckSetsEverySideInputAndPrintsTheLevels)
{
    CellRun run = nand2_run(nand2_states());
    std::size_t s = index_of(run, "A&!B");
    Point point = ran_point(run, "A&!B", Source::Estimate, "case3", 0, 0);
    point.ran = false;
    run.points.push_back(point);

    ScratchFolder dir{"zoset_playback_deck"};
    std::ofstream(dir / "header.spice") << "* header\n.temp 25\n";
    auto deck = build_deck(run, s, ZOSET_SOURCE_DIR, dir / "header.spice", "cells.spice");
    const std::string& text = deck.text;
    EXPECT_NE(text.find("VA A 0 {lvl_A}\nVB B 0 {lvl_B}\n"), std::string::npos) << text;
    EXPECT_NE(text.find("XDUT A B vgnd vnb vpb vpwr Y zs_nand2_1\n"), std::string::npos) << text;
    std::size_t levels = text.find("alterparam lvl_A = 1.8\nalterparam lvl_B = 0\nalterparam pol = -1\n");
    std::size_t echo = text.find("echo zs kind=levels state=2 in_A=$&zs_input0 in_B=$&zs_input1 out=$&zs_output\n");
    std::size_t op = text.find("reset\nop\nlet zs_input0 = v(A)\nlet zs_input1 = v(B)\nlet zs_output = v(Y)\n");
    std::size_t strike = text.find("tran ");
    ASSERT_NE(levels, std::string::npos) << text;
    ASSERT_NE(echo, std::string::npos) << text;
    ASSERT_NE(op, std::string::npos) << text;
    EXPECT_LT(levels, op);
    EXPECT_LT(echo, strike);
}

TEST(PlaybackStates, StateLeftOutNeedsNoPoints)
{
    // a kept case of the left-out state runs and is reported apart, and no count of that state falls short
    std::vector<CellRun> runs = {nand2_run(nand2_states())};
    std::size_t s = index_of(runs[0], "A&!B");
    runs[0].in_table[s] = false;
    Point kept = ran_point(runs[0], "A&!B", Source::Estimate, "case3", 101, 100);
    kept.combo = -1;
    kept.kept = true;
    kept.kept_name = "nand2_left_out";
    runs[0].points.push_back(kept);

    Judged judged = judge(runs, two_percent(), Stated{});
    EXPECT_FALSE(judged.counts["zs_nand2_1 A&!B"].served);
    EXPECT_EQ(judged.counts["zs_nand2_1 A&!B"].refused, 0);
    EXPECT_FALSE(has_problem(judged, "zs_nand2_1 A&!B has"));
    EXPECT_TRUE(has_problem(judged, "zs_nand2_1 A&B has 0 judged points"));
    EXPECT_TRUE(judged.refused.empty());
    EXPECT_TRUE(judged.kept.empty());
    ASSERT_EQ(judged.kept_left_out.size(), 1u);
    EXPECT_EQ(judged.kept_left_out[0].name, "nand2_left_out");
}

TEST(PlaybackStates, SummaryMarksTheGateWithAStateLeftOutAsNotJudged)
{
    ScratchFolder folder{"zoset_playback_states"};
    std::vector<CellRun> runs = {nand2_run(nand2_states())};
    runs[0].in_table[index_of(runs[0], "A&B")] = false;
    add_combo(runs[0], "!A&!B", 70, 69);
    add_combo(runs[0], "!A&B", 40, 39);
    add_combo(runs[0], "A&!B", 41, 38.5);

    Options options = two_percent();
    options.out_dir = folder.path();
    Judged judged = judge(runs, options, Stated{});
    write_outputs(runs, judged, options, RunFacts{});
    std::ifstream in(folder / "summary.md");
    std::stringstream text;
    text << in.rdbuf();
    EXPECT_NE(text.str().find("| zs_nand2_1 | 1 | not judged (0.779) | 40.00 fC | !A&B | 38.50 fC | A&!B | A&B |"),
              std::string::npos)
        << text.str();
    EXPECT_NE(text.str().find("| zs_nand2_1 A&B | 0 | left out |"), std::string::npos) << text.str();
}

// A state whose Case 3 window reaches past the band on one shape alone gets its
// whole count there, and one point fewer falls short
TEST(PlaybackStates, OneShapesCase3WindowGivesTheStateItsCount)
{
    for (int placed : {case3_points, case3_points - 1}) {
        CellRun run = nand2_run(nand2_states());
        add_combo(run, "A&!B", 40, 40);
        Point failed = ran_point(run, "A&!B", Source::Case3, "case3", 0, 0);
        failed.ran = false;
        failed.search = failed.id;
        failed.refusal = "the direct peak at the band's top charge is already past Case 3";
        run.points.push_back(failed);
        int first = static_cast<int>(run.points.size());
        for (int k = 0; k < placed; ++k) {
            Point point = ran_point(run, "A&!B", Source::Case3, "case3", 41, 40);
            point.search = first;
            run.points.push_back(point);
        }

        std::vector<CellRun> runs = {run};
        Judged judged = judge(runs, two_percent(), Stated{});
        EXPECT_EQ(judged.counts["zs_nand2_1 A&!B"].cases["case3"], placed);
        EXPECT_EQ(has_problem(judged, "zs_nand2_1 A&!B has " + std::to_string(placed) + " judged points in case3"),
                  placed < min_case_points)
            << placed;
    }
}
