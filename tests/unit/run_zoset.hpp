// Commands run through the shell, and the built zoset run outside signoff with its build folder in a scratch folder
#pragma once

#include "scratch.hpp"

#include <sys/wait.h>

#include <cstdio>
#include <filesystem>
#include <string>

struct Outcome {
    int status = -1;
    std::string output;
};

// The command's exit status and its output, stderr included where the command sends it
inline Outcome run_command(const std::string& command)
{
    Outcome outcome;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return outcome;
    char buffer[4096];
    std::size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
        outcome.output.append(buffer, count);
    int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return outcome;
}

inline Outcome run_zoset(const ScratchFolder& folder, const std::string& arguments)
{
    const std::filesystem::path source = ZOSET_SOURCE_DIR;
    std::string command = "env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_CORNER -u SIGNOFF_TEMP "
                          "-u SIGNOFF_VDD '" ZOSET_BINARY "' --root '" +
                          source.string() + "' --build '" + (folder / "build").string() + "' --workers 2 " +
                          arguments + " 2>&1";
    return run_command(command);
}
