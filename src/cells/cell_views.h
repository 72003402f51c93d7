#pragma once

#include <memory>
#include <string>

#include "geom/geometry.h"
#include "geom/lef_writer.h"
#include "tech/layers.h"

namespace indels::cells {

struct CellViews {
    std::unique_ptr<geom::Cell> layout;
    geom::LefMacro abstract;
};

struct CellSources {
    std::string schematic;  // cells/NAME.spice unless given
};

// Every leaf cell the tool can draw, by name.
bool is_leaf_cell(const std::string& name);
CellViews build_cell(const std::string& name, const CellSources& sources,
                     const tech::LayerMap& layer_map);

}  // namespace indels::cells
