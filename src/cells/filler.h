#pragma once

#include "cells/cell_views.h"
#include "cells/schematic.h"

namespace indels::cells {

// fill_s: one site of the frame alone, with its taps, rails and wells, so that a
// gap in a row keeps the wells and implants of its neighbours joined.
CellViews build_filler(const Subcircuit& schematic, const tech::LayerMap& layer_map);

}  // namespace indels::cells
