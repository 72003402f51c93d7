#pragma once

#include "cells/cell_views.h"
#include "cells/schematic.h"

namespace indels::cells {

// pdly4: a buffered line of three equal stages, whose four taps reach X through
// equal pass legs, each selected by its own decode of S0 and S1.
CellViews build_pdly4(const Subcircuit& schematic, const tech::LayerMap& layer_map);

}  // namespace indels::cells
