// zoset: SEU pulse width, critical charge and NLDM characterisation of the zs cells
#include "characterise/characterise.hpp"
#include "common/project.hpp"
#include "common/units.hpp"
#include "liberty/liberty.hpp"
#include "model/estimator.hpp"
#include "playback/calibrate.hpp"
#include "playback/playback.hpp"
#include "spice/runner.hpp"
#include "table/batch.hpp"
#include "table/probe.hpp"
#include "table/table.hpp"

#include <CLI/CLI.hpp>

#include <sched.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <thread>

namespace fs = std::filesystem;
using namespace zoset;

namespace {

std::vector<std::string> split(const std::string& text)
{
    std::vector<std::string> parts;
    std::istringstream stream(text);
    std::string part;
    while (std::getline(stream, part, ','))
        if (!part.empty())
            parts.push_back(part);
    return parts;
}

// The command that wrote a file, less the options that can't change its content
std::string command_line(int argc, char** argv)
{
    std::string line = "zoset";
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--workers" && i + 1 < argc) {
            ++i;
            continue;
        }
        if (word == "--no-cache" || word.rfind("--workers=", 0) == 0)
            continue;
        line += " " + word;
    }
    return line;
}

std::string env(const char* name)
{
    const char* value = std::getenv(name);
    return value ? value : "";
}

// e.g. "gate qcrit 44.170 fC (A=0) incomplete (missing: A=1)"
std::string gate_line(double qcrit_fc, const std::string& state, const std::vector<std::string>& missing)
{
    char figure[64];
    std::snprintf(figure, sizeof figure, "%.3f", qcrit_fc);
    std::string line = "gate qcrit " + std::string(figure) + " fC (" + state + ")";
    if (!missing.empty()) {
        line += " incomplete (missing:";
        for (const auto& name : missing)
            line += " " + name;
        line += ")";
    }
    return line;
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"zoset: SEU pulse width and critical charge of the zs cells"};
    app.require_subcommand(1);

    std::string root = ".";
    std::string build = "build";
    // Cores this process may use, as nproc counts them
    cpu_set_t allowed;
    int workers = sched_getaffinity(0, sizeof allowed, &allowed) == 0
                      ? std::max(1, CPU_COUNT(&allowed))
                      : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    bool no_cache = false;
    app.add_option("--root", root, "project root");
    app.add_option("--build", build, "build folder (run folders, cache, device tables)");
    app.add_option("--workers", workers, "ngspice runs at once")->check(CLI::Range(1, 256));
    app.add_flag("--no-cache", no_cache, "run every deck again");

    std::string corner_name = "tt";
    std::string cells_text;
    std::string temps_text = "25C";
    std::string temp_text = "25C";

    // characterise
    auto* characterise_command = app.add_subcommand("characterise", "device tables of cells at a corner");
    characterise_command->add_option("--corner", corner_name);
    characterise_command->add_option("--cells", cells_text)->required();
    characterise_command->add_option("--temps", temps_text, "temperatures with unit, e.g. 25C,-40C");

    // liberty
    std::string lib_out;
    auto* liberty_command = app.add_subcommand("liberty", "NLDM Liberty of cells at a corner");
    liberty_command->add_option("--corner", corner_name);
    liberty_command->add_option("--cells", cells_text)->required();
    liberty_command->add_option("--temp", temp_text);
    liberty_command->add_option("--out", lib_out)->required();

    // table
    std::string grid_name = "default";
    std::string table_dir = "build/seu";
    std::string modes_list = "lib/seu/modes.csv";
    std::string config = "signoff/zoset.toml";
    auto* table_command = app.add_subcommand("table", "SEU tables of cells at a corner and temperature");
    table_command->add_option("--corner", corner_name);
    table_command->add_option("--cells", cells_text)->required();
    table_command->add_option("--temp", temp_text);
    table_command->add_option("--grid", grid_name)->check(CLI::IsMember({"default", "sample"}));
    table_command->add_option("--out-dir", table_dir);
    table_command->add_option("--modes", modes_list, "committed list of states served by another mode or left out");
    table_command->add_option("--config", config, "signoff configuration holding the stated Qcrit accuracy (qcrit_delta_pct in [vars])");

    // estimate
    std::string cell, state, load_text, q_text, tau_alpha_text, tau_beta_text, mode_name = "converged";
    auto* estimate_command = app.add_subcommand("estimate", "pulse width and Qcrit at any point");
    estimate_command->add_option("--corner", corner_name);
    estimate_command->add_option("--temp", temp_text);
    estimate_command->add_option("--cell", cell)->required();
    estimate_command->add_option("--mode", mode_name)->check(CLI::IsMember({"paper", "converged", "node"}));
    estimate_command->add_option("--config", config, "signoff configuration holding the stated Qcrit accuracy (qcrit_delta_pct in [vars])");
    int repeat = 0;
    estimate_command->add_option("--repeat", repeat, "time this many estimates of the point")->check(CLI::Range(1, 1000000));
    auto add_point_options = [&](CLI::App* command) {
        command->add_option("--state", state, "input state, e.g. A=1")->required();
        command->add_option("--load", load_text, "load with unit, e.g. 5fF")->required();
        command->add_option("--q", q_text, "charge with unit, e.g. 150fC")->required();
        command->add_option("--tau-alpha", tau_alpha_text, "e.g. 150ps")->required();
        command->add_option("--tau-beta", tau_beta_text, "e.g. 50ps")->required();
    };
    add_point_options(estimate_command);

    // lookup
    std::string table_file;
    auto* lookup_command = app.add_subcommand("lookup", "interpolate a written SEU table");
    lookup_command->add_option("--table", table_file)->required();
    add_point_options(lookup_command);

    // playback
    std::string out_dir, focused_points, reference;
    unsigned seed = 1;
    auto* playback_command = app.add_subcommand("playback", "SEU tables and estimates against direct ngspice runs");
    playback_command->add_option("--cells", cells_text)->required();
    playback_command->add_option("--corner", corner_name, "used where signoff sets no SIGNOFF_CORNER");
    playback_command->add_option("--temp", temp_text, "used where signoff sets no SIGNOFF_TEMP");
    playback_command->add_option("--tables", table_dir);
    playback_command->add_option("--config", config);
    playback_command->add_option("--out-dir", out_dir);
    playback_command->add_option("--seed", seed, "seed of the drawn points");
    std::string kept_list = "tests/cases/kept_points.csv";
    std::string pending_list = "signoff/pending";
    int lookup_shapes = 2, estimate_shapes = 2;
    playback_command->add_option("--kept", kept_list, "committed list of known misses played back on every run");
    playback_command->add_option("--pending", pending_list, "pending list that must name every kept case that misses");
    playback_command->add_option("--lookup-shapes", lookup_shapes, "drawn lookup shapes per cell")
        ->check(CLI::Range(1, 100));
    playback_command->add_option("--estimate-shapes", estimate_shapes, "drawn estimate shapes per cell")
        ->check(CLI::Range(0, 100));
    playback_command->add_option("--focused", focused_points, "point list: check one cell against the committed table");
    playback_command->add_option("--reference", reference, "committed sample table, with --focused");

    // calibrate
    std::vector<std::string> calibration_runs;
    std::string calibration_report = "doc/calibration.md";
    auto* calibrate_command =
        app.add_subcommand("calibrate", "stated Qcrit accuracy and width bounds from playbacks on calibration seeds");
    calibrate_command->add_option("--runs", calibration_runs, "playback folders, one per seed")->required();
    calibrate_command->add_option("--report", calibration_report, "report to write");
    calibrate_command->add_option("--config", config, "signoff configuration that receives the stated figures");

    // probe
    std::string probe_table;
    int probe_count = 3000;
    unsigned probe_seed = 1;
    auto* probe_command = app.add_subcommand("probe", "lookup against the model at random points of a written SEU table");
    probe_command->add_option("--table", probe_table)->required();
    probe_command->add_option("--count", probe_count, "points drawn");
    probe_command->add_option("--seed", probe_seed);

    CLI11_PARSE(app, argc, argv);

    try {
        spice::Runner runner(fs::path(build), workers, !no_cache);
        fs::path char_dir = fs::path(build) / "char";
        auto cells = split(cells_text);

        if (*characterise_command) {
            Corner corner = corner_of(corner_name);
            characterise::Options options;
            options.root = root;
            options.corner = corner.name;
            options.process = corner.process;
            options.vdd = corner.vdd;
            options.temps_c.clear();
            for (const auto& text : split(temps_text))
                options.temps_c.push_back(parse_quantity(text, Dimension::Temperature));
            options.cells = cells;
            options.out_dir = char_dir;
            characterise::check_inputs(options);
            auto written = characterise::run(options, runner);
            std::cout << "characterise: " << written.size() << " device tables in " << char_dir.string() << "\n";
            return 0;
        }

        if (*liberty_command) {
            Corner corner = corner_of(corner_name);
            liberty::Options options;
            options.root = root;
            options.corner = corner.process;
            options.vdd = corner.vdd;
            options.temp_c = parse_quantity(temp_text, Dimension::Temperature);
            options.cells = cells;
            options.out = lib_out;
            options.command_line = command_line(argc, argv);
            liberty::check_inputs(options);
            liberty::characterise_and_write(options, runner);
            std::cout << "liberty: wrote " << lib_out << "\n";
            return 0;
        }

        if (*table_command) {
            table::Request request;
            request.root = root;
            request.char_dir = char_dir;
            request.out_dir = table_dir;
            request.modes = fs::path(root) / modes_list;
            request.config = fs::path(root) / config;
            request.corner = corner_of(corner_name).name;
            request.temp_c = parse_quantity(temp_text, Dimension::Temperature);
            request.cells = cells;
            request.grid = grid_name;
            request.generator = command_line(argc, argv);
            auto jobs = table::check_inputs(request);

            std::vector<std::string> written;
            auto failed = table::build_all(jobs, workers, written);
            for (const auto& error : failed)
                std::cerr << "zoset: table of " << error << "\n";
            if (!failed.empty()) {
                std::cerr << "zoset: no table written\n";
                return 2;
            }
            for (const auto& line : written)
                std::cout << line << "\n";
            return 0;
        }

        if (*estimate_command) {
            Corner corner = corner_of(corner_name);
            double temp = parse_quantity(temp_text, Dimension::Temperature);
            auto data = characterise::read_current_cell_data(char_dir, root, corner.name, temp, cell);
            const model::StateData* found = nullptr;
            for (const auto& candidate : data.states)
                if (candidate.state == state)
                    found = &candidate;
            if (!found)
                throw std::runtime_error(cell + " has no input state '" + state + "'");
            double load = parse_quantity(load_text, Dimension::Capacitance);
            model::Strike strike{parse_quantity(q_text, Dimension::Charge),
                                 parse_quantity(tau_alpha_text, Dimension::Time),
                                 parse_quantity(tau_beta_text, Dimension::Time)};
            auto mode = model::mode_from_string(mode_name);
            auto node = model::make_node(*found, data.vdd, load);
            auto result = model::estimate(node, strike, mode);
            if (repeat > 0) {
                // The stack fit depends on the state alone, so a sweep makes it once per state
                using clock = std::chrono::steady_clock;
                auto micro = [](clock::duration span) { return std::chrono::duration<double, std::micro>(span).count(); };
                auto started = clock::now();
                model::StackFit fit{};
                for (int i = 0; i < repeat; ++i)
                    fit = model::fit_stack(node);
                double fit_us = micro(clock::now() - started) / repeat;
                started = clock::now();
                double sink = 0;
                for (int i = 0; i < repeat; ++i)
                    sink += model::estimate(node, fit, strike, mode).pw_ps;
                double each_us = micro(clock::now() - started) / repeat;
                std::printf("timing: %d estimates, %.2f us each after a stack fit of %.2f us (checksum %.6g)\n", repeat,
                            each_us, fit_us, sink / repeat);
            }
            double delta = qcrit_delta(fs::path(root) / config);

            // Qcrit of every state at this load and pulse shape
            double qc = 0;
            std::vector<model::StateQcrit> state_qcrits;
            std::vector<std::string> all_states;
            for (const auto& candidate : data.states) {
                double candidate_qcrit = 0;
                try {
                    candidate_qcrit = model::qcrit(model::make_node(candidate, data.vdd, load), strike.tau_alpha_ps,
                                                   strike.tau_beta_ps, mode);
                } catch (const std::exception& error) {
                    throw std::runtime_error("Qcrit of state " + candidate.state + ": " + error.what());
                }
                state_qcrits.push_back({candidate.state, candidate_qcrit});
                all_states.push_back(candidate.state);
                if (&candidate == found)
                    qc = candidate_qcrit;
            }
            auto gate = model::gate_minimum(state_qcrits, all_states);
            bool band = model::in_threshold_band(strike.q_fc, qc, delta, result.kase);

            const char* extrapolated = data.extrapolated ? " extrapolated" : "";
            std::printf("cell %s state %s output %d load %.4g fF q %.4g fC tau %.4g/%.4g ps mode %s\n", cell.c_str(),
                        state.c_str(), found->output_level, load, strike.q_fc, strike.tau_alpha_ps, strike.tau_beta_ps,
                        mode_name.c_str());
            std::printf("case %s glitch %d peak %.4f V t1 %.3f ps t2 %.3f ps pw %.3f ps qcrit %.3f fC band %d%s\n",
                        model::to_string(result.kase).c_str(), result.glitch ? 1 : 0, result.vgm, result.t1_ps,
                        result.t2_ps, result.pw_ps, qc, band ? 1 : 0, extrapolated);
            std::printf("%s%s\n", gate_line(gate.qcrit_fc, gate.state, gate.missing).c_str(), extrapolated);
            if (mode == model::Mode::Paper) {
                if (result.peak_unconverged)
                    std::printf("peak unconverged 1 (%s)\n", result.peak_reason.c_str());
                else
                    std::printf("peak unconverged 0\n");
            }
            return 0;
        }

        if (*lookup_command) {
            auto written = table::read_current_csv(table_file, root);
            auto result = table::lookup(written, state, parse_quantity(load_text, Dimension::Capacitance),
                                        parse_quantity(q_text, Dimension::Charge),
                                        parse_quantity(tau_alpha_text, Dimension::Time),
                                        parse_quantity(tau_beta_text, Dimension::Time));
            const char* extrapolated = written.header.extrapolated ? " extrapolated" : "";
            std::string gate = std::isnan(result.gate_qcrit_fc)
                                   ? "gate qcrit none (a state's rows give no Qcrit at this point)"
                                   : gate_line(result.gate_qcrit_fc, result.gate_state, result.gate_missing);
            if (!result.ok) {
                std::cout << "lookup: refused: " << result.reason << "\n";
                if (!std::isnan(result.qcrit_fc))
                    std::printf("qcrit %.3f fC\n%s%s\n", result.qcrit_fc, gate.c_str(), extrapolated);
                return 3;
            }
            std::printf("glitch %d t1 %.3f ps t2 %.3f ps pw %.3f ps qcrit %.3f fC%s\n", result.glitch ? 1 : 0,
                        result.t1_ps, result.t2_ps, result.pw_ps, result.qcrit_fc, extrapolated);
            std::printf("%s%s\n", gate.c_str(), extrapolated);
            return 0;
        }

        if (*calibrate_command) {
            playback::CalibrationOptions options;
            for (const auto& folder : calibration_runs)
                options.runs.push_back(folder);
            options.report = fs::path(root) / calibration_report;
            options.config = fs::path(root) / config;
            playback::check_inputs(options);
            playback::calibrate(options, std::cout);
            return 0;
        }

        if (*playback_command) {
            // signoff's corner, temperature, header and netlists where it sets them
            std::string corner_env = env("SIGNOFF_CORNER");
            Corner corner = corner_of(corner_env.empty() ? corner_name : corner_env);
            std::string temp_env = env("SIGNOFF_TEMP");
            double temp = temp_env.empty() ? parse_quantity(temp_text, Dimension::Temperature)
                                           : parse_quantity(temp_env + "C", Dimension::Temperature);
            std::string vdd_env = env("SIGNOFF_VDD");
            double vdd = vdd_env.empty() ? corner.vdd : parse_quantity(vdd_env + "V", Dimension::Voltage);
            fs::path out = out_dir.empty() ? (env("SIGNOFF_DIR").empty() ? fs::path(build) / "playback"
                                                                         : fs::path(env("SIGNOFF_DIR")))
                                           : fs::path(out_dir);
            // Outside signoff the header and the list of the cells' own netlists are written, after the checks
            playback::OwnFiles own;
            fs::path header = env("SIGNOFF_HEADER");
            own.header = header.empty();
            if (own.header)
                header = out / "header.spice";

            if (!focused_points.empty()) {
                if (cells.size() != 1 || reference.empty())
                    throw std::runtime_error("--focused takes one cell and a --reference table");
                playback::FocusedOptions options;
                options.root = root;
                options.corner = corner.name;
                options.vdd = vdd;
                options.temp_c = temp;
                options.header = header;
                options.cell = cells[0];
                options.char_dir = char_dir;
                options.reference_table = reference;
                options.points = focused_points;
                options.out_dir = out;
                playback::check_inputs(options, own);
                if (own.header)
                    playback::write_header(header, "sky130", corner.process, temp, vdd);
                return playback::run_focused(options, runner, std::cout);
            }

            fs::path netlist = env("SIGNOFF_NETLIST");
            own.netlist = netlist.empty();
            if (own.netlist)
                netlist = out / "netlists.spice";
            playback::Options options;
            options.root = root;
            options.corner = corner.name;
            options.vdd = vdd;
            options.temp_c = temp;
            options.header = header;
            options.netlist = netlist;
            options.cells = cells;
            options.char_dir = char_dir;
            options.table_dir = table_dir;
            options.out_dir = out;
            options.delta = qcrit_delta(fs::path(root) / config);
            options.seed = seed;
            options.lookup_shapes = lookup_shapes;
            options.estimate_shapes = estimate_shapes;
            options.config = fs::path(root) / config;
            if (!kept_list.empty()) {
                options.kept_points = fs::path(root) / kept_list;
                options.pending = fs::path(root) / pending_list;
            }
            playback::check_inputs(options, own);
            if (own.header)
                playback::write_header(header, "sky130", corner.process, temp, vdd);
            if (own.netlist)
                playback::write_netlists(netlist, root, cells);
            return playback::run_bench(options, runner, std::cout);
        }

        if (*probe_command) {
            table::ProbeOptions options;
            options.table = probe_table;
            options.char_dir = char_dir;
            options.root = root;
            options.count = probe_count;
            options.seed = probe_seed;
            options.workers = workers;
            table::check_inputs(options);
            table::print(table::probe(options), std::cout);
            return 0;
        }
    } catch (const std::exception& error) {
        std::cerr << "zoset: " << error.what() << "\n";
        return 2;
    }
    return 0;
}
