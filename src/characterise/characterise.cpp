#include "characterise/characterise.hpp"
#include "characterise/detail.hpp"
#include "common/files.hpp"
#include "model/grid.hpp"

#include <cmath>

namespace zoset::characterise {

double clamp_target_ma(int drive)
{
    return model::largest_strike_peak_ma(model::default_grid(drive));
}

void check_inputs(const Options& options)
{
    if (options.temps_c.empty())
        throw CharacteriseError("no temperatures to characterise at");
    try {
        check_unique(options.cells, "cell");
        check_output_folder(options.out_dir, "device table folder");
    } catch (const FileError& error) {
        throw CharacteriseError(error.what());
    }

    // Tables are kept at whole temperatures only
    for (double temp : options.temps_c)
        cell_data_path(options.out_dir, options.corner, temp, "check");

    std::string failed;
    for (const auto& cell : options.cells) {
        try {
            Options one = options;
            one.cells = {cell};
            session_deck(one, options.temps_c.front());
            for (double temp : options.temps_c)
                check_output_file(cell_data_path(options.out_dir, options.corner, temp, cell), "device table");
        } catch (const std::exception& error) {
            failed += "\n  " + cell + ": " + error.what();
        }
    }
    if (!failed.empty())
        throw CharacteriseError("nothing characterised, because inputs are missing or wrong:" + failed);
}

std::vector<model::CellData> run(const Options& options, spice::Runner& runner)
{
    check_inputs(options);

    // One session per cell and temperature, so that the sessions spread over the workers and each
    // plot holds only its own cell's vectors, which keeps ngspice's control loops fast
    std::vector<spice::Deck> decks;
    for (double temp : options.temps_c)
        for (const auto& cell : options.cells) {
            Options one = options;
            one.cells = {cell};
            decks.push_back(session_deck(one, temp));
        }
    std::vector<spice::Result> results = runner.run_all(decks);

    std::vector<model::CellData> written;
    std::string failed;
    for (std::size_t t = 0; t < options.temps_c.size(); ++t) {
        double temp = options.temps_c[t];
        for (std::size_t c = 0; c < options.cells.size(); ++c) {
            const std::string& cell = options.cells[c];
            try {
                CellResult result =
                    parse_cell(results[t * options.cells.size() + c].records,
                               cells::describe_cell(options.root, cell, options.descriptions), options.process);

                // The session must be the one that was asked for
                if (result.data.corner != options.corner || std::fabs(result.data.vdd - options.vdd) > 1e-9 ||
                    std::fabs(result.data.temp_c - temp) > 1e-9)
                    throw CharacteriseError(cell + ": the session ran at " + result.data.corner + ", " +
                                            detail::number(result.data.vdd) + " V, " +
                                            detail::number(result.data.temp_c) + " C");

                write_cell_data(cell_data_path(options.out_dir, options.corner, temp, cell), result);
                if (options.log)
                    *options.log << summary(result);
                written.push_back(std::move(result.data));
            } catch (const std::runtime_error& error) {
                failed += "\n  " + std::string(error.what()) + " (at " + detail::number(temp) + " C, not written)";
            }
        }
    }
    if (!failed.empty())
        throw CharacteriseError("characterisation failed:" + failed);
    return written;
}

}  // namespace zoset::characterise
