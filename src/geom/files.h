#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace indels::geom {

class FileError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct OutputFile {
    std::string path;
    std::string bytes;
};

// Checks every path, writes each file to PATH.partial beside its target, and moves
// them into place only once all are written. A failure leaves every earlier file as
// it was. A link is followed, so that it points at the new file.
void write_files(const std::vector<OutputFile>& files);
void write_file(const std::string& path, const std::string& bytes);

// The whole of a regular file, or nothing with the reason in REASON.
std::optional<std::string> read_file(const std::string& path, std::string& reason);

}  // namespace indels::geom
