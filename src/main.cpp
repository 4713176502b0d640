// zoset: SEU pulse width, critical charge and NLDM characterisation of the zs cells
#include "characterise/characterise.hpp"
#include "cli/answers.hpp"
#include "common/progress.hpp"
#include "common/project.hpp"
#include "common/units.hpp"
#include "flow/path_check.hpp"
#include "liberty/liberty.hpp"
#include "liberty/verilog.hpp"
#include "model/estimator.hpp"
#include "playback/calibrate.hpp"
#include "playback/playback.hpp"
#include "spice/header.hpp"
#include "spice/runner.hpp"
#include "table/batch.hpp"
#include "table/probe.hpp"
#include "table/table.hpp"

#include <CLI/CLI.hpp>

#include <sched.h>

#include <atomic>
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

// The command that wrote a file, less the options that can't change its figures
std::string command_line(int argc, char** argv)
{
    std::string line = "zoset";
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if ((word == "--workers" || word == "--made-by") && i + 1 < argc) {
            ++i;
            continue;
        }
        if (word == "--no-cache" || word.rfind("--workers=", 0) == 0 || word.rfind("--made-by=", 0) == 0)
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

// A word in the subcommand's place that names none, e.g. "zoset foo"
std::string unknown_subcommand(CLI::App& app)
{
    if (!app.get_subcommands().empty())
        return "";
    for (const auto& word : app.remaining())
        if (!word.empty() && word[0] != '-')
            return word;
    return "";
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"zoset: SEU pulse width and critical charge of the zs cells"};
    app.require_subcommand(1);
    app.option_defaults()->always_capture_default();
    app.set_version_flag("--version", std::string("zoset ") + ZOSET_VERSION);

    std::string root = ".";
    std::string build = "build";
    // Cores this process may use, as nproc counts them
    cpu_set_t allowed;
    int workers = sched_getaffinity(0, sizeof allowed, &allowed) == 0
                      ? std::max(1, CPU_COUNT(&allowed))
                      : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    bool no_cache = false;
    bool quiet = false;
    app.add_option("--root", root, "project root");
    app.add_option("--build", build, "build folder (run folders, cache, device tables)");
    app.add_option("--workers", workers, "ngspice runs at once, by default the cores this process may use")
        ->check(CLI::Range(1, 256));
    app.add_flag("--no-cache", no_cache, "run every deck again, where by default a cached result is read");
    app.add_flag("--quiet", quiet, "print no progress lines on stderr, which are printed by default");

    std::string corner_name = "tt";
    std::string cells_text;
    std::string temps_text = "25C";
    std::string temp_text = "25C";
    const std::string corner_help = "process corner (tt, ss or ff)";
    const std::string cells_help = "cells separated by commas, e.g. zs_inv_1,zs_inv_2";
    const std::string temp_help = "temperature with unit, e.g. 25C";
    const std::string config_help = "signoff configuration holding the stated Qcrit accuracy (qcrit_delta_pct in [vars])";

    // characterise
    auto* characterise_command = app.add_subcommand("characterise", "device tables of cells at a corner");
    characterise_command->add_option("--corner", corner_name, corner_help);
    characterise_command->add_option("--cells", cells_text, cells_help)->required();
    characterise_command->add_option("--temps", temps_text, "temperatures with unit separated by commas, e.g. 25C,-40C");
    std::vector<std::string> descriptions;
    const std::string descriptions_help = "cell description files (function, pins, stacks) separated by commas, each "
                                          "cell described in exactly one, default ROOT/cells/cells.json";
    characterise_command->add_option("--descriptions", descriptions, descriptions_help)->delimiter(',');
    bool state_summary = false;
    characterise_command->add_flag("--summary", state_summary,
                                   "print one line per state with the figures beside the stored ones");

    // liberty
    std::string lib_out;
    auto* liberty_command = app.add_subcommand("liberty", "NLDM Liberty of cells at a corner");
    liberty_command->add_option("--corner", corner_name, corner_help);
    liberty_command->add_option("--cells", cells_text, cells_help)->required();
    liberty_command->add_option("--temp", temp_text, temp_help);
    liberty_command->add_option("--out", lib_out, "Liberty file to write")->required();
    liberty_command->add_option("--descriptions", descriptions, descriptions_help)->delimiter(',');

    // verilog
    std::string verilog_liberty = "lib/zoset_tt_025C_1v80.lib";
    std::string verilog_dir = "cells/verilog";
    auto* verilog_command =
        app.add_subcommand("verilog", "Verilog views of cells from their descriptions and the Liberty's delays");
    verilog_command->add_option("--cells", cells_text, cells_help)->required();
    verilog_command->add_option("--liberty", verilog_liberty, "Liberty file below the root whose delays are written");
    verilog_command->add_option("--out-dir", verilog_dir, "folder below the root that receives CELL.v");

    // table
    std::string grid_name = "default";
    std::string table_dir;   // BUILD/seu unless given
    std::string modes_list = "lib/seu/modes.csv";
    std::string config = "signoff/zoset.toml";
    auto* table_command = app.add_subcommand("table", "SEU tables of cells at a corner and temperature");
    table_command->add_option("--corner", corner_name, corner_help);
    table_command->add_option("--cells", cells_text, cells_help)->required();
    table_command->add_option("--temp", temp_text, temp_help);
    table_command->add_option("--grid", grid_name, "grid of the table, default or the small sample grid")
        ->check(CLI::IsMember({"default", "sample"}));
    table_command->add_option("--out-dir", table_dir, "folder that receives CORNER_TEMP/CELL.seu.csv, else BUILD/seu");
    table_command->add_option("--modes", modes_list, "committed list of states served by another mode or left out");
    table_command->add_option("--config", config, config_help);
    table_command->add_option("--descriptions", descriptions, descriptions_help)->delimiter(',');

    // Points of estimate and lookup, one from the options or a points file
    cli::Request estimate_request, lookup_request;
    estimate_request.command = cli::Command::Estimate;
    lookup_request.command = cli::Command::Lookup;
    std::string points_estimate, points_lookup, out_estimate, out_lookup;
    auto add_point_options = [&](CLI::App* command, cli::Request& request, std::string& points, std::string& out,
                                 const std::string& columns) {
        auto* points_option =
            command->add_option("--points", points, "CSV of points, one a row, with the columns " + columns);
        for (auto* option : {command->add_option("--state", request.state, "input state as Liberty's when, e.g. A&!B"),
                             command->add_option("--load", request.load, "load with unit, e.g. 5fF"),
                             command->add_option("--q", request.q, "charge with unit, e.g. 150fC"),
                             command->add_option("--tau-alpha", request.tau_alpha, "pulse time constant, e.g. 150ps"),
                             command->add_option("--tau-beta", request.tau_beta, "pulse time constant, e.g. 50ps")})
            option->excludes(points_option);
        command->add_option("--format", request.format, "answer format, text or csv (--points writes csv)")
            ->check(CLI::IsMember({"text", "csv"}));
        command->add_option("--out", out, "file that receives the answers through a temporary name, else stdout");
        return points_option;
    };

    // estimate
    auto* estimate_command = app.add_subcommand("estimate", "pulse width and Qcrit at any point");
    estimate_command->add_option("--corner", estimate_request.corner, corner_help);
    estimate_command->add_option("--temp", estimate_request.temp, temp_help);
    estimate_command->add_option("--mode", estimate_request.mode, "estimator mode")
        ->check(CLI::IsMember({"paper", "converged", "node"}));
    estimate_command->add_option("--config", config, config_help);
    estimate_command->add_option("--modes", modes_list,
                                 "committed list of states left out, whose estimates are marked unproved");
    auto* cell_option = estimate_command->add_option("--cell", estimate_request.cell, "cell, e.g. zs_inv_1");
    auto* repeat_option = estimate_command->add_option("--repeat", estimate_request.repeat,
                                                       "time this many estimates of the point, 0 for none")
                              ->check(CLI::Range(0, 1000000));
    auto* estimate_points = add_point_options(estimate_command, estimate_request, points_estimate, out_estimate,
                                              "cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps");
    cell_option->excludes(estimate_points);
    repeat_option->excludes(estimate_points);

    // lookup
    std::string table_file;
    auto* lookup_command = app.add_subcommand("lookup", "interpolate a written SEU table");
    lookup_command->add_option("--table", table_file, "SEU table to interpolate")->required();
    add_point_options(lookup_command, lookup_request, points_lookup, out_lookup,
                      "state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps");

    // playback
    std::string out_dir, focused_points, reference;
    unsigned seed = playback::ci_seed;
    auto* playback_command = app.add_subcommand("playback", "SEU tables and estimates against direct ngspice runs");
    playback_command->add_option("--cells", cells_text, cells_help)->required();
    playback_command->add_option("--corner", corner_name, "process corner, used where signoff sets no SIGNOFF_CORNER");
    playback_command->add_option("--temp", temp_text, "temperature with unit, used where signoff sets no SIGNOFF_TEMP");
    playback_command->add_option("--tables", table_dir, "folder holding CORNER_TEMP/CELL.seu.csv, else BUILD/seu");
    playback_command->add_option("--config", config, config_help);
    playback_command->add_option("--out-dir", out_dir,
                                 "output folder, else signoff's SIGNOFF_DIR, else BUILD/playback");
    playback_command->add_option("--seed", seed, "seed of the drawn points");
    playback_command->add_option("--descriptions", descriptions, descriptions_help)->delimiter(',');
    std::string kept_list = "tests/cases/kept_points.csv";
    std::string pending_list = "signoff/pending";
    int lookup_shapes = 2, estimate_shapes = 2;
    playback_command->add_option("--kept", kept_list,
                                 "committed list of known misses played back on every run, '' for none");
    playback_command->add_option("--pending", pending_list, "pending list that must name every kept case that misses");
    std::string full_playback = "signoff/playback_full.toml";
    playback_command->add_option("--full-playback", full_playback,
                                 "signoff configuration of the full playback, whose cells cover the kept cases of "
                                 "cells left out of this run");
    playback_command->add_option("--lookup-shapes", lookup_shapes, "drawn lookup shapes per cell")
        ->check(CLI::Range(1, 100));
    playback_command->add_option("--estimate-shapes", estimate_shapes, "drawn estimate shapes per cell")
        ->check(CLI::Range(0, 100));
    playback_command->add_option("--focused", focused_points,
                                 "point list of a focused check of one cell against the committed table, none by default");
    playback_command->add_option("--reference", reference, "committed sample table, with --focused");
    std::string made_by;
    playback_command->add_option("--made-by", made_by,
                                 "what ran the playback (a make target and its commit), named in summary.md");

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
    probe_command->add_option("--table", probe_table, "SEU table to score")->required();
    probe_command->add_option("--count", probe_count, "points drawn");
    probe_command->add_option("--seed", probe_seed, "seed of the drawn points");

    // paths
    std::string paths_liberty, paths_run_dir, paths_top, paths_sdc;
    auto* paths_command =
        app.add_subcommand("paths", "OpenSTA's worst paths of a mapped design against ngspice runs of the whole netlist");
    paths_command->add_option("--liberty", paths_liberty, "Liberty that the design was mapped onto and timed with")
        ->required();
    paths_command->add_option("--run-dir", paths_run_dir, "the flow's run folder of the design")->required();
    paths_command->add_option("--top", paths_top, "top module")->required();
    paths_command->add_option("--sdc", paths_sdc, "the design's constraints")->required();
    paths_command->add_option("--corner", corner_name, "corner outside signoff");

    // Every failure to parse exits with 2, help and --version with 0
    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        if (error.get_exit_code() == 0)
            return app.exit(error);
        std::string word = unknown_subcommand(app);
        if (!word.empty()) {
            std::cerr << "zoset: unknown subcommand '" << word << "'\n";
            return 2;
        }
        app.exit(error);
        return 2;
    }
    if (!quiet)
        progress::start(&std::cerr, app.get_subcommands().front()->get_name());

    try {
        spice::Runner runner(fs::path(build), workers, !no_cache);
        fs::path char_dir = fs::path(build) / "char";
        if (table_dir.empty())
            table_dir = (fs::path(build) / "seu").string();
        auto cells = split(cells_text);
        std::vector<fs::path> description_files(descriptions.begin(), descriptions.end());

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
            options.descriptions = description_files;
            options.out_dir = char_dir;
            if (state_summary)
                options.log = &std::cout;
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
            options.descriptions = description_files;
            options.out = lib_out;
            options.command_line = command_line(argc, argv);
            liberty::check_inputs(options);
            liberty::characterise_and_write(options, runner);
            std::cout << "liberty: wrote " << lib_out << "\n";
            return 0;
        }

        if (*verilog_command) {
            liberty::VerilogOptions options;
            options.root = root;
            options.liberty = verilog_liberty;
            options.out_dir = verilog_dir;
            options.cells = cells;
            auto written = liberty::write_verilog(options);
            std::cout << "verilog: wrote " << written.size() << " files in " << (fs::path(root) / verilog_dir).string()
                      << "\n";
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
            request.descriptions = description_files;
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

        if (*estimate_command || *lookup_command) {
            bool estimate = estimate_command->parsed();
            cli::Request& request = estimate ? estimate_request : lookup_request;
            request.points = estimate ? points_estimate : points_lookup;
            request.out = estimate ? out_estimate : out_lookup;
            request.format_given = (estimate ? estimate_command : lookup_command)->count("--format") > 0;
            request.root = root;
            request.char_dir = char_dir;
            request.config = fs::path(root) / config;
            request.modes = fs::path(root) / modes_list;
            request.table = table_file;
            return cli::answer(request, std::cout, std::cerr);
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
                options.descriptions = description_files;
                options.char_dir = char_dir;
                options.reference_table = reference;
                options.points = focused_points;
                options.out_dir = out;
                playback::check_inputs(options, own);
                if (own.header)
                    spice::write_header(header, "sky130", corner.process, temp, vdd);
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
            options.descriptions = description_files;
            options.char_dir = char_dir;
            options.table_dir = table_dir;
            options.out_dir = out;
            options.delta = qcrit_delta(fs::path(root) / config);
            options.seed = seed;
            options.lookup_shapes = lookup_shapes;
            options.estimate_shapes = estimate_shapes;
            options.config = fs::path(root) / config;
            options.own_header = own.header;
            options.own_netlist = own.netlist;
            options.command_line = command_line(argc, argv);
            options.made_by = made_by;
            if (!kept_list.empty()) {
                options.kept_points = fs::path(root) / kept_list;
                options.pending = fs::path(root) / pending_list;
                options.full_playback = fs::path(root) / full_playback;
            }
            playback::check_inputs(options, own);
            if (own.header)
                spice::write_header(header, "sky130", corner.process, temp, vdd);
            if (own.netlist)
                playback::write_netlist_list(options);
            return playback::run_bench(options, runner, std::cout);
        }

        if (*paths_command) {
            // signoff's corner, header and netlists where it sets them, else our own in the run folder
            Corner corner = corner_of(env("SIGNOFF_CORNER").empty() ? corner_name : env("SIGNOFF_CORNER"));
            std::string vdd_env = env("SIGNOFF_VDD");
            std::string temp_env = env("SIGNOFF_TEMP");
            flow::PathOptions options;
            options.root = root;
            options.liberty = paths_liberty;
            options.run_dir = paths_run_dir;
            options.top = paths_top;
            options.sdc = paths_sdc;
            options.process = corner.process;
            if (!vdd_env.empty())
                options.vdd = parse_quantity(vdd_env + "V", Dimension::Voltage);
            if (!temp_env.empty())
                options.temp_c = parse_quantity(temp_env + "C", Dimension::Temperature);
            options.header = env("SIGNOFF_HEADER");
            options.netlist = env("SIGNOFF_NETLIST");
            options.command_line = command_line(argc, argv);
            return flow::check_paths(options, runner, std::cout);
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
