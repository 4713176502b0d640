#include "common/files.hpp"

#include <unistd.h>

#include <algorithm>
#include <fstream>
#include <set>

namespace fs = std::filesystem;

namespace zoset {

namespace {

bool present(const fs::path& path)
{
    std::error_code error;
    return fs::exists(path, error);
}

bool is_folder(const fs::path& path)
{
    std::error_code error;
    return fs::is_directory(path, error);
}

// The path itself or its nearest ancestor that exists
fs::path nearest_existing(const fs::path& path)
{
    fs::path folder = path;
    while (!folder.empty() && !present(folder))
        folder = folder.parent_path();
    return folder.empty() ? fs::path(".") : folder;
}

void check_writable_folder(const fs::path& path, const std::string& what)
{
    fs::path folder = nearest_existing(path);
    if (!is_folder(folder))
        throw FileError("the " + what + " " + path.string() + " lies under the file " + folder.string());
    if (access(folder.c_str(), W_OK | X_OK) != 0)
        throw FileError("the " + what + " " + path.string() + " can't be made, because " + folder.string() +
                        " is not writable");
}

fs::path key_of(const fs::path& path) { return fs::absolute(path).lexically_normal(); }

}  // namespace

fs::path temporary_path(const fs::path& path)
{
    fs::path temporary = path;
    temporary += ".tmp." + std::to_string(getpid());
    return temporary;
}

void write_file_atomic(const fs::path& path, const std::string& text)
{
    StagedFiles files;
    files.stage(path, text);
    files.commit();
}

StagedFiles::~StagedFiles() { discard(); }

void StagedFiles::stage(const fs::path& path, const std::string& text)
{
    check_output_file(path, "output");
    fs::path temporary = temporary_path(path);
    {
        std::lock_guard<std::mutex> lock(mutex_);
        for (const auto& entry : staged_)
            if (key_of(entry.second) == key_of(path))
                throw FileError(path.string() + " is written twice");

        // Folders made here are listed outermost first, so discard() can remove them innermost first
        std::vector<fs::path> missing;
        for (fs::path folder = path.parent_path(); !folder.empty() && !present(folder); folder = folder.parent_path())
            missing.push_back(folder);
        for (auto folder = missing.rbegin(); folder != missing.rend(); ++folder) {
            std::error_code error;
            if (fs::create_directory(*folder, error))
                made_folders_.push_back(*folder);
            else if (error)
                throw FileError("cannot make the folder " + folder->string() + ": " + error.message());
        }

        // Listed before it is written, so that a half-written temporary is removed too
        staged_.push_back({temporary, path});
    }

    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    bool written = false;
    if (out) {
        out << text;
        out.close();
        written = static_cast<bool>(out);
    }
    if (!written) {
        std::lock_guard<std::mutex> lock(mutex_);
        failed_ = true;
        throw FileError("cannot write " + temporary.string());
    }
}

void StagedFiles::commit()
{
    std::lock_guard<std::mutex> lock(mutex_);
    if (failed_)
        throw FileError("a staged file could not be written, so none is put in place");
    for (const auto& [temporary, path] : staged_)
        if (is_folder(path))
            throw FileError("cannot write " + path.string() + ", which is a folder");

    std::string placed;
    while (!staged_.empty()) {
        const auto& [temporary, path] = staged_.front();
        std::error_code error;
        fs::rename(temporary, path, error);
        if (error)
            throw FileError("cannot rename " + temporary.string() + " to " + path.string() + ": " + error.message() +
                            (placed.empty() ? "" : " (already in place:" + placed + ")"));
        placed += " " + path.string();
        staged_.erase(staged_.begin());
    }
    made_folders_.clear();
}

void StagedFiles::discard()
{
    std::lock_guard<std::mutex> lock(mutex_);
    // Only a plain file is removed, never a folder that happens to carry the name
    std::error_code ignored;
    for (const auto& entry : staged_)
        if (fs::is_regular_file(fs::symlink_status(entry.first, ignored)))
            fs::remove(entry.first, ignored);
    staged_.clear();

    // Only an empty folder is removed
    for (auto folder = made_folders_.rbegin(); folder != made_folders_.rend(); ++folder)
        fs::remove(*folder, ignored);
    made_folders_.clear();
}

void check_output_file(const fs::path& path, const std::string& what)
{
    if (path.empty())
        throw FileError("no path given for the " + what);
    if (is_folder(path))
        throw FileError("the " + what + " " + path.string() + " is an existing folder");
    std::error_code error;
    if (present(path) && !fs::is_regular_file(path, error))
        throw FileError("the " + what + " " + path.string() + " exists and is not a plain file");
    check_writable_folder(path.parent_path().empty() ? fs::path(".") : path.parent_path(), what);
}

void check_output_folder(const fs::path& path, const std::string& what)
{
    if (path.empty())
        throw FileError("no path given for the " + what);
    if (present(path) && !is_folder(path))
        throw FileError("the " + what + " " + path.string() + " is an existing file");
    check_writable_folder(path, what);
}

void check_input_file(const fs::path& path, const std::string& what)
{
    if (path.empty())
        throw FileError("no path given for the " + what);
    if (!present(path))
        throw FileError("the " + what + " " + path.string() + " does not exist");
    if (is_folder(path))
        throw FileError("the " + what + " " + path.string() + " is a folder");
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw FileError("cannot read the " + what + " " + path.string());
}

void check_unique(const std::vector<std::string>& names, const std::string& what)
{
    if (names.empty())
        throw FileError("no " + what + " given");
    std::set<std::string> seen;
    for (const auto& name : names)
        if (!seen.insert(name).second)
            throw FileError(what + " " + name + " is named twice");
}

}  // namespace zoset
