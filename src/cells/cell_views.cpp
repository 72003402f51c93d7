#include "cells/cell_views.h"

#include <set>

#include "cells/delay_line.h"
#include "cells/filler.h"
#include "cells/pdly4.h"

namespace indels::cells {

namespace {

const std::set<std::string>& delay_lines() {
    static const std::set<std::string> names = {"dly_hf1", "dly_hf2"};
    return names;
}

const std::set<std::string>& fillers() {
    static const std::set<std::string> names = {"fill_s"};
    return names;
}

}  // namespace

bool is_leaf_cell(const std::string& name) {
    return delay_lines().count(name) > 0 || fillers().count(name) > 0 || name == "pdly4";
}

CellViews build_cell(const std::string& name, const CellSources& sources,
                     const tech::LayerMap& layer_map) {
    if (!is_leaf_cell(name)) {
        throw SchematicError("no generator for a cell named '" + name + "'");
    }
    std::string schematic = sources.schematic.empty() ? "cells/" + name + ".spice" : sources.schematic;
    Subcircuit subcircuit = read_subcircuit(schematic, name);
    if (fillers().count(name) > 0) {
        return build_filler(subcircuit, layer_map);
    }
    if (name == "pdly4") {
        return build_pdly4(subcircuit, layer_map);
    }
    return build_delay_line(subcircuit, layer_map);
}

}  // namespace indels::cells
