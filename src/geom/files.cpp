#include "geom/files.h"

#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace indels::geom {

void write_file(const std::string& path, const std::string& bytes) {
    std::string partial = path + ".partial";
    {
        std::ofstream out(partial, std::ios::binary | std::ios::trunc);
        if (!out) {
            throw std::runtime_error(path + ": cannot open for writing");
        }
        out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
        if (!out) {
            std::remove(partial.c_str());
            throw std::runtime_error(path + ": write failed");
        }
    }
    if (std::rename(partial.c_str(), path.c_str()) != 0) {
        std::remove(partial.c_str());
        throw std::runtime_error(path + ": cannot move the finished file into place");
    }
}

}  // namespace indels::geom
