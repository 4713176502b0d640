// Committed comma-separated lists with '#' comments and a column line
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace zoset {

// The rows of the list, each split into exactly `fields` fields. A missing
// file, a column line other than `columns`, or a row with another number of
// fields throws, naming `what`.
std::vector<std::vector<std::string>> read_list(const std::filesystem::path& path, const std::string& columns,
                                                std::size_t fields, const std::string& what);

// Fields of one CSV line. Double quotes keep commas, and "" inside them is a
// quote. An unbalanced quote or text after a closing quote returns false.
bool split_csv_line(const std::string& line, std::vector<std::string>& fields);

// The field quoted where it holds a comma, a quote or a line break
std::string quote_csv(const std::string& field);

}  // namespace zoset
