#pragma once

#include <string>

namespace indels::geom {

// Writes the bytes to PATH.partial and moves that into place, so a reader never
// meets a half-written file and a failure leaves nothing behind.
void write_file(const std::string& path, const std::string& bytes);

}  // namespace indels::geom
