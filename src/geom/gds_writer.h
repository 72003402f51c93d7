#pragma once

#include <string>
#include <vector>

#include "geom/geometry.h"

namespace indels::geom {

// Writes the cells, children before parents, with one fixed timestamp so that a
// rebuilt file is byte for byte equal. The file appears only once it is whole.
void write_gds(const std::string& path, const std::string& library,
               const std::vector<const Cell*>& cells);

// The same stream in memory, for tests.
std::string gds_bytes(const std::string& library, const std::vector<const Cell*>& cells);

}  // namespace indels::geom
