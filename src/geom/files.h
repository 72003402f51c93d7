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

// Refuses what write_files would refuse, so that a command can check its outputs
// before it draws anything.
void check_outputs(const std::vector<std::string>& paths);

// The file that PATH names once the links of its last part are followed, spelt as
// the links spell it. A link that leads nowhere gives the missing file's path.
std::string link_target(const std::string& path);

// The whole of a regular file, or nothing with the reason in REASON.
std::optional<std::string> read_file(const std::string& path, std::string& reason);

}  // namespace indels::geom
