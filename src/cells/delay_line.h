#pragma once

#include <string>
#include <vector>

#include "cells/cell_views.h"
#include "cells/schematic.h"

namespace indels::cells {

// One inverting stage: NMOS in series from VSS and PMOS in series from VDDQ to the output.
struct Stage {
    std::string input;
    std::string output;
    std::vector<Device> nmos;  // rail first
    std::vector<Device> pmos;  // rail first
};

// The chain of stages from A to X, checked against the form the generator draws.
std::vector<Stage> trace_stages(const Subcircuit& schematic);

// dly_hf1, dly_hf2 and dly_hf4: stacked long-L inverters with PMOS sources on VDDQ.
CellViews build_delay_line(const Subcircuit& schematic, const tech::LayerMap& layer_map);

}  // namespace indels::cells
