// Output files written whole or not at all, and checks of paths before a run
#pragma once

#include <filesystem>
#include <mutex>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace zoset {

struct FileError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The temporary name of an output while it is written, NAME.tmp.PID beside
// the output
std::filesystem::path temporary_path(const std::filesystem::path& path);

// Writes the text to the temporary and renames it into place. On failure the
// temporary and any folder the call made are removed, the file is left as it
// was, and the call throws FileError.
void write_file_atomic(const std::filesystem::path& path, const std::string& text);

// Outputs that appear together or not at all. Each stage() writes a temporary,
// and commit() renames them all into place. Temporaries that are not committed
// are removed with the object, and so are the folders that staging made.
// stage() may be called from several threads.
class StagedFiles {
public:
    StagedFiles() = default;
    StagedFiles(const StagedFiles&) = delete;
    StagedFiles& operator=(const StagedFiles&) = delete;
    ~StagedFiles();

    void stage(const std::filesystem::path& path, const std::string& text);
    void commit();

private:
    void discard();

    std::mutex mutex_;
    std::vector<std::pair<std::filesystem::path, std::filesystem::path>> staged_;   // temporary, target
    std::vector<std::filesystem::path> made_folders_;
    bool failed_ = false;
};

// Refuses an output file that can't be written: an empty path, an existing
// folder, a parent that is a file, or a nearest existing folder that is not
// writable. Nothing is made. what names the output in the message.
void check_output_file(const std::filesystem::path& path, const std::string& what);

// The same for an output folder: an empty path, an existing file, or a
// nearest existing folder that is not writable
void check_output_folder(const std::filesystem::path& path, const std::string& what);

// Refuses an input file that is missing, a folder or unreadable
void check_input_file(const std::filesystem::path& path, const std::string& what);

// Refuses a list that names an entry twice or is empty
void check_unique(const std::vector<std::string>& names, const std::string& what);

}  // namespace zoset
