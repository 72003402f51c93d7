#include "cells/filler.h"

#include "cells/frame.h"

namespace indels::cells {

CellViews build_filler(const Subcircuit& schematic, const tech::LayerMap& layer_map) {
    if (!schematic.devices.empty()) {
        const Device& first = schematic.devices.front();
        throw SchematicError(schematic.path + ":" + std::to_string(first.line) + ": " + first.name +
                             " is a device, and a filler holds none");
    }
    tech::Layers layers(layer_map);
    CellViews views;
    views.layout = std::make_unique<geom::Cell>(schematic.name);
    geom::Coord width = tech::slice::kSiteWidth;
    frame::Rails rails = frame::draw(*views.layout, layers, width, false);
    views.abstract = frame::abstract(*views.layout, layers, schematic, rails, {}, width, "CORE SPACER");
    return views;
}

}  // namespace indels::cells
