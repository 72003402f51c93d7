#include "cells/frame.h"

#include <algorithm>

namespace indels::cells::frame {

namespace r = tech::rules;
namespace slice = tech::slice;
using geom::Coord;
using geom::Point;
using geom::Rect;

Rails draw(geom::Cell& cell, const tech::Layers& layers, Coord width, bool vddq) {
    Rails rails;

    // TAPS AND RAILS
    devices::ptap1(cell, layers, 0, width, 0);
    devices::ntap1(cell, layers, 0, width, kNtapY);
    rails.vss = Rect(0, -kRailHalf, width, kRailHalf);
    rails.vdd = Rect(0, slice::kHeight - kRailHalf, width, slice::kHeight + kRailHalf);
    cell.add(layers.metal1, rails.vss);
    cell.add(layers.metal1, rails.vdd);

    // WELLS AND IMPLANTS
    cell.add(layers.nwell, Rect(-r::NW_e, slice::kWellLine, width + r::NW_e,
                                kNtapY + devices::kTapHalfHeight + r::NW_e));
    cell.add(layers.psd, Rect(-devices::kTapImplantOverhang, slice::kWellLine,
                              width + devices::kTapImplantOverhang, kPsdTop));

    // VDDQ TRACK
    if (vddq) {
        rails.vddq = Rect(0, slice::kVddqY - slice::kVddqWidth / 2, width,
                          slice::kVddqY + slice::kVddqWidth / 2);
        rails.has_vddq = true;
        cell.add(layers.metal3, rails.vddq);
    }

    cell.add(layers.boundary, Rect(0, 0, width, slice::kHeight));
    return rails;
}

std::vector<Shape> vddq_stack(const tech::Layers& layers, Coord x) {
    Coord via1_half = r::V1_a / 2;
    Coord via2_half = r::V2_a / 2;
    return {{layers.via1, Rect(x - via1_half, slice::kVddqY - via1_half, x + via1_half, slice::kVddqY + via1_half)},
            {layers.metal2, Rect(x - kStackPadHalfX, slice::kVddqY - kStackPadHalfY, x + kStackPadHalfX,
                                 slice::kVddqY + kStackPadHalfY)},
            {layers.via2, Rect(x - via2_half, slice::kVddqY - via2_half, x + via2_half, slice::kVddqY + via2_half)}};
}

geom::LefMacro abstract(geom::Cell& cell, const tech::Layers& layers, const Subcircuit& schematic,
                        const Rails& rails, const std::vector<SignalPin>& signals, Coord width,
                        const std::string& macro_class) {
    struct PinView {
        std::string name, direction, use, layer;
        Rect rect;
        geom::Layer drawn, pin, text;
    };
    std::vector<PinView> pins;
    for (const SignalPin& signal : signals) {
        pins.push_back({signal.name, signal.direction, "SIGNAL", "Metal2", signal.rect, layers.metal2,
                        layers.metal2_pin, layers.metal2_text});
    }
    pins.push_back({"VDD", "INOUT", "POWER", "Metal1", rails.vdd, layers.metal1, layers.metal1_pin,
                    layers.metal1_text});
    if (rails.has_vddq) {
        pins.push_back({"VDDQ", "INOUT", "POWER", "Metal3", rails.vddq, layers.metal3,
                        layers.metal3_pin, layers.metal3_text});
    }
    pins.push_back({"VSS", "INOUT", "GROUND", "Metal1", rails.vss, layers.metal1, layers.metal1_pin,
                    layers.metal1_text});

    // PINS AND LABELS
    geom::LefMacro lef;
    lef.name = schematic.name;
    lef.macro_class = macro_class;
    lef.site = slice::kSiteName;
    lef.width = width;
    lef.height = slice::kHeight;
    for (const std::string& port : schematic.ports) {
        auto found = std::find_if(pins.begin(), pins.end(),
                                  [&](const PinView& p) { return p.name == port; });
        if (found == pins.end()) {
            throw SchematicError(schematic.path + ": port " + port + " has no pin in the layout");
        }
        cell.add(found->pin, found->rect);
        Point centre = found->rect.centre();
        centre.x -= centre.x % geom::kGrid;
        centre.y -= centre.y % geom::kGrid;
        cell.add_label(found->text, found->name, centre);
        lef.pins.push_back({found->name, found->direction, found->use, {{found->layer, found->rect}}});
    }
    for (const PinView& pin : pins) {
        if (std::find(schematic.ports.begin(), schematic.ports.end(), pin.name) ==
            schematic.ports.end()) {
            throw SchematicError(schematic.path + ": .subckt " + schematic.name + " has no port " +
                                 pin.name + ", which the layout draws");
        }
    }

    // OBSTRUCTIONS
    const std::vector<std::pair<geom::Layer, std::string>> metals = {
        {layers.metal1, "Metal1"}, {layers.metal2, "Metal2"}, {layers.metal3, "Metal3"}};
    for (const auto& [layer, name] : metals) {
        auto found = cell.shapes().find(layer);
        if (found == cell.shapes().end()) {
            continue;
        }
        for (const geom::Polygon& polygon : found->second) {
            Rect bounds = polygon.bounds();
            bool is_pin = std::any_of(pins.begin(), pins.end(), [&](const PinView& p) {
                return p.drawn == layer && p.rect == bounds;
            });
            if (!is_pin) {
                lef.obstructions.push_back({name, bounds});
            }
        }
    }
    return lef;
}

}  // namespace indels::cells::frame
