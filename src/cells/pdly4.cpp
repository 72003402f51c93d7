#include "cells/pdly4.h"

#include <algorithm>

#include "cells/stick.h"

namespace indels::cells {

namespace {

// TRACKS
constexpr int kStageTrack = 2;  // a stage's middle node, and each leg's select
constexpr int kTapTrack = 3;    // each tap, on to the next stage
constexpr int kLegTrack = 4;    // each leg's inverted select, and A
constexpr int kOutputTrack = 8;
constexpr int kS0Track = 9;
constexpr int kS1Track = 10;

// One tile for each tap: the stage that drives the tap, its pass leg and the
// leg's decode. Equal tiles give every tap the same wire to its leg and to the
// next stage.
constexpr geom::Coord kTilePitch = 12 * 480;

const Device& find(const Subcircuit& schematic, const std::string& name) {
    auto found = std::find_if(schematic.devices.begin(), schematic.devices.end(),
                              [&](const Device& d) { return d.name == name; });
    if (found == schematic.devices.end()) {
        throw SchematicError(schematic.path + ": .subckt " + schematic.name + " has no device " + name +
                             ", which the floor plan of pdly4 places");
    }
    return *found;
}

// Devices that stand for one another in the four taps or the four legs must be
// equal, or a tap would be favoured by its place in the row.
void check_equal(const Subcircuit& schematic, const std::vector<std::string>& names, const std::string& role) {
    const Device& first = find(schematic, names.front());
    for (const std::string& name : names) {
        const Device& d = find(schematic, name);
        if (d.width != first.width || d.length != first.length) {
            auto size = [](const Device& device) {
                return "w " + std::to_string(device.width) + " nm, l " + std::to_string(device.length) + " nm";
            };
            throw SchematicError(schematic.path + ":" + std::to_string(d.line) + ": " + d.name + " (" + size(d) +
                                 ") differs from " + first.name + " (" + size(first) + "), and " + role +
                                 " must be equal");
        }
    }
}

std::string indexed(const std::string& stem, int k, const std::string& rest = "") {
    return stem + std::to_string(k) + rest;
}

}  // namespace

CellViews build_pdly4(const Subcircuit& schematic, const tech::LayerMap& layer_map) {
    for (const char* row : {"XMN", "XMP"}) {
        std::string r(row);
        check_equal(schematic, {r + "B1", r + "L1A", r + "L2A", r + "L3A", r + "L4A"},
                    "the first inverters of the stages and the dummy load");
        check_equal(schematic, {r + "B2", r + "L1B", r + "L2B", r + "L3B"}, "the inverters that drive the taps");
        check_equal(schematic, {r + "T0", r + "T1", r + "T2", r + "T3"}, "the four pass legs");
    }

    stick::Diagram plan(schematic);

    // INPUT BUFFER
    plan.run({"VSS", "XMNB0", "b0"}, {"VDDQ", "XMPB0", "b0"});

    // DECODE
    // Legs 1 and 2 invert one select each. Leg 3 decodes with a NAND, so its inverter
    // drives sel3 where the others drive their inverted select.
    const std::vector<stick::Run> decode = {
        {{"selb0", "XMNI0", "VSS", "XMNE0H", "sel0", "XMNE0L", "VSS"},
         {"selb0", "XMPI0", "VDDQ", "XMPE0H", "e0", "XMPE0L", "sel0"}},
        {{"selb1", "XMNI1", "VSS", "XMNE1H", "sel1", "XMNE1L", "VSS", "XMNR1", "r1"},
         {"selb1", "XMPI1", "VDDQ", "XMPE1H", "e1", "XMPE1L", "sel1|VDDQ", "XMPR1", "r1"}},
        {{"selb2", "XMNI2", "VSS", "XMNE2H", "sel2", "XMNE2L", "VSS", "XMNR2", "r2"},
         {"selb2", "XMPI2", "VDDQ", "XMPE2H", "e2", "XMPE2L", "sel2|VDDQ", "XMPR2", "r2"}},
        {{"sel3", "XMNI3", "VSS", "XMNE3H", "f3", "XMNE3L", "selb3"},
         {"sel3", "XMPI3", "VDDQ", "XMPE3H", "selb3", "XMPE3L", "VDDQ"}},
    };

    // TILES
    // Tile 0's stage is the buffer's B1 and B2, and tile 4 holds the dummy load on
    // tap 3 where tile 4's stage would start, and the output stage.
    plan.tile_pitch(kTilePitch);
    for (int k = 0; k < 4; ++k) {
        std::string middle = k == 0 ? "b1" : indexed("m", k);
        std::string first = k == 0 ? "B1" : indexed("L", k, "A");
        std::string second = k == 0 ? "B2" : indexed("L", k, "B");
        std::string tap = indexed("t", k);
        plan.tile();
        plan.run({middle, "XMN" + first, "VSS", "XMN" + second, tap, indexed("XMNT", k), "y"},
                 {middle, "XMP" + first, "VDDQ", "XMP" + second, tap, indexed("XMPT", k), "y"});
        plan.run(decode[k].nmos, decode[k].pmos);
        plan.route(middle, kStageTrack);
        plan.route(tap, kTapTrack);
        plan.route(indexed("sel", k), kStageTrack);
        plan.route(indexed("selb", k), kLegTrack);
    }
    plan.route("r1", kLegTrack);
    plan.route("r2", kLegTrack);
    plan.tile();
    plan.run({"m4", "XMNL4A", "VSS", "XMNO", "X"}, {"m4", "XMPL4A", "VDDQ", "XMPO", "X"});

    plan.route("A", kLegTrack);
    plan.route("b0", kTapTrack);
    plan.route("y", kOutputTrack);
    plan.route("S0", kS0Track);
    plan.route("S1", kS1Track);
    return stick::draw(plan, layer_map);
}

}  // namespace indels::cells
