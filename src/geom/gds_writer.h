#pragma once

#include <string>
#include <vector>

#include "geom/geometry.h"

namespace indels::geom {

// The GDSII stream of the cells, children before parents, with one fixed timestamp
// so that a rebuilt file is byte for byte equal.
std::string gds_bytes(const std::string& library, const std::vector<const Cell*>& cells);

}  // namespace indels::geom
