// zoset: SEU pulse-width estimation and NLDM characterisation of the zs cell set
#include <CLI/CLI.hpp>

#include <iostream>

int main(int argc, char** argv)
{
    CLI::App app{"zoset: SEU pulse width and critical charge of the zs cells"};
    app.require_subcommand(1);
    CLI11_PARSE(app, argc, argv);
    return 0;
}
