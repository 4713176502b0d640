#include "table/batch.hpp"

#include "cells/description.hpp"
#include "characterise/characterise.hpp"
#include "common/files.hpp"
#include "common/project.hpp"
#include "table/modes.hpp"

#include <atomic>
#include <thread>

namespace fs = std::filesystem;

namespace zoset::table {

std::vector<Job> check_inputs(const Request& request)
{
    if (request.grid != "default" && request.grid != "sample")
        throw TableError("unknown grid '" + request.grid + "' (default or sample)");
    check_unique(request.cells, "cell");
    double delta = qcrit_delta(request.config);
    check_output_folder(request.out_dir, "table folder");

    std::vector<Job> jobs;
    std::string failed;
    for (const auto& cell : request.cells) {
        try {
            Job job;
            job.cell = cell;
            cells::CellKind kind = cells::describe_cell(request.root, cell, request.descriptions);
            int drive = kind.drive;
            check_input_file(kind.netlist, "netlist");
            job.data = characterise::read_current_cell_data(request.char_dir, kind, request.corner, request.temp_c);
            job.grid = request.grid == "sample" ? model::sample_grid(drive) : model::default_grid(drive);
            job.options.delta = delta;
            job.options.generator = request.generator;
            job.options.mode_per_state =
                read_served_modes(request.modes, request.corner, cell, job.options.left_out);
            check_build(job.data, job.grid, job.options);
            check_drives_alike(request.modes, request.corner, kind.drives);
            job.path = table_path(request.out_dir, request.corner, request.temp_c, cell);
            check_output_file(job.path, "table");
            jobs.push_back(std::move(job));
        } catch (const std::exception& error) {
            failed += "\n  " + cell + ": " + error.what();
        }
    }
    if (!failed.empty())
        throw TableError("no table written, because inputs are missing or wrong:" + failed);
    return jobs;
}

std::vector<std::string> build_all(const std::vector<Job>& jobs, int workers, std::vector<std::string>& written)
{
    StagedFiles staged;
    std::vector<std::string> reports(jobs.size()), errors(jobs.size());

    // One cell a thread, at most `workers` at once
    std::atomic<std::size_t> next{0};
    auto work = [&] {
        for (std::size_t i = next++; i < jobs.size(); i = next++) {
            try {
                Table table = build(jobs[i].data, jobs[i].grid, jobs[i].options);
                staged.stage(jobs[i].path, csv_text(jobs[i].path, table));
                reports[i] = "table: " + jobs[i].path.string() + " (" + std::to_string(table.rows.size()) + " rows)";
            } catch (const std::exception& error) {
                errors[i] = jobs[i].cell + ": " + error.what();
            }
        }
    };
    std::vector<std::thread> threads;
    for (int t = 0; t < std::min<int>(std::max(workers, 1), static_cast<int>(jobs.size())); ++t)
        threads.emplace_back(work);
    for (auto& thread : threads)
        thread.join();

    std::vector<std::string> failed;
    for (const auto& error : errors)
        if (!error.empty())
            failed.push_back(error);
    if (!failed.empty())
        return failed;
    staged.commit();
    written.insert(written.end(), reports.begin(), reports.end());
    return failed;
}

}  // namespace zoset::table
