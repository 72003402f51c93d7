#pragma once

#include <string>
#include <vector>

#include "cells/schematic.h"
#include "devices/devices.h"
#include "geom/geometry.h"
#include "geom/lef_writer.h"
#include "tech/layers.h"
#include "tech/rules.h"
#include "tech/template.h"

namespace indels::cells {

// The parts that every row cell shares: taps, rails, wells and implants, the
// boundary, the VDDQ track, pins with their labels and LEF pins, and obstructions.
namespace frame {

constexpr geom::Coord kRailHalf = tech::slice::kRailWidth / 2;
constexpr geom::Coord kNtapY = tech::slice::kHeight;
constexpr geom::Coord kPsdTop = kNtapY - devices::kTapHalfHeight - tech::rules::pSD_d1;

struct Rails {
    geom::Rect vdd, vss, vddq;
    bool has_vddq = false;
};

// A signal pin on Metal2, INPUT or OUTPUT.
struct SignalPin {
    std::string name;
    std::string direction;
    geom::Rect rect;
};

Rails draw(geom::Cell& cell, const tech::Layers& layers, geom::Coord width, bool vddq);

// The stack that takes a PMOS source column at x down from the VDDQ track: Via1, a
// Metal2 pad of 300 by 500 nm that keeps M2.d, and Via2.
struct Shape {
    geom::Layer layer;
    geom::Rect rect;
};
constexpr geom::Coord kStackPadHalfX = 150;
constexpr geom::Coord kStackPadHalfY = 250;
std::vector<Shape> vddq_stack(const tech::Layers& layers, geom::Coord x);

// Labels each schematic port on its pin and returns the LEF abstract, with every
// other shape on Metal1 to Metal3 as an obstruction.
geom::LefMacro abstract(geom::Cell& cell, const tech::Layers& layers, const Subcircuit& schematic,
                        const Rails& rails, const std::vector<SignalPin>& signals,
                        geom::Coord width, const std::string& macro_class);

}  // namespace frame

}  // namespace indels::cells
