#include "cells/pdly4.h"

#include "cells/stick.h"

namespace indels::cells {

namespace {

// TRACKS
constexpr int kStageTrack = 2;  // A, and each leg's select, which also stops the next stage
constexpr int kTapTrack = 3;    // each tap, on to the next stage
constexpr int kLegTrack = 4;    // each leg's inverted select, the decodes' inversions, the middle nodes and X
constexpr int kOutputTrack = 8;
constexpr int kS0Track = 9;
constexpr int kS1Track = 10;

const Device& find(const Subcircuit& schematic, const std::string& name) {
    const Device* found = find_device(schematic, name);
    if (!found) {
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

// Tile 0 opens with the output stage where every other tile opens with a stage's
// first gate, so its NMOS fingers must be as wide as that gate's NMOS, or tap 0's
// contact would stand apart from the others in its tile.
void check_output_fingers(const Subcircuit& schematic) {
    const Device& output = find(schematic, "XMNO");
    const Device& first = find(schematic, "XMNF1");
    if (output.fingers != 2 || output.width != 2 * first.width || output.length != first.length) {
        throw SchematicError(schematic.path + ":" + std::to_string(output.line) + ": XMNO (w " +
                             std::to_string(output.width) + " nm, ng=" + std::to_string(output.fingers) + ", l " +
                             std::to_string(output.length) + " nm) must be two fingers of XMNF1's size (w " +
                             std::to_string(first.width) + " nm, l " + std::to_string(first.length) + " nm)");
    }
}

std::string indexed(const std::string& stem, int k, const std::string& rest = "") {
    return stem + std::to_string(k) + rest;
}

}  // namespace

CellViews build_pdly4(const Subcircuit& schematic, const tech::LayerMap& layer_map) {
    for (const std::string row : {"XMN", "XMP"}) {
        std::vector<std::string> first, stops, second, legs;
        for (int k = 0; k < 4; ++k) {
            first.push_back(row + indexed("F", k + 1));
            stops.push_back(row + indexed("S", k + 1));
            second.push_back(row + indexed("G", k));
            legs.push_back(row + indexed("T", k));
        }
        check_equal(schematic, first, "the first gates of the stages and the dummy load");
        check_equal(schematic, stops, "the stop devices of the stages and the dummy load");
        check_equal(schematic, second, "the inverters that drive the taps");
        check_equal(schematic, legs, "the four pass legs");
        check_equal(schematic, {row + "I0", row + "I1", row + "I2", row + "I3"}, "the legs' select inverters");
        check_equal(schematic,
                    {row + "E0H", row + "E0L", row + "E1H", row + "E1L", row + "E2H", row + "E2L", row + "E3H",
                     row + "E3L"},
                    "the gates of the four decodes");
        check_equal(schematic, {row + "R1", row + "R2"}, "the decodes' select inverters");
    }
    check_equal(schematic, {"XMPO", "XMPOS", "XMPF1", "XMPS1"}, "the output stage's PMOS and a stage's first gate");
    check_output_fingers(schematic);

    stick::Diagram plan(schematic);

    // DECODE
    // Legs 1 and 2 invert one select each. Leg 3 decodes with a NAND, so its inverter
    // drives sel3 where the others drive their inverted select.
    // The decodes of legs 1 and 2 open on a rail column and break after their
    // inverted select. Their signal jumpers then find tracks beside y's without a
    // push, and those tiles keep to 12 sites.
    const std::vector<stick::Run> decode = {
        {{"selb0", "XMNI0", "VSS", "XMNE0H", "sel0", "XMNE0L", "VSS"},
         {"selb0", "XMPI0", "VDDQ", "XMPE0H", "e0", "XMPE0L", "sel0"}},
        {{"VSS", "XMNI1", "selb1|r1", "XMNR1", "VSS", "XMNE1H", "sel1", "XMNE1L", "VSS"},
         {"VDDQ", "XMPI1", "selb1|r1", "XMPR1", "VDDQ", "XMPE1H", "e1", "XMPE1L", "sel1"}},
        {{"VSS", "XMNI2", "selb2|r2", "XMNR2", "VSS", "XMNE2H", "sel2", "XMNE2L", "VSS"},
         {"VDDQ", "XMPI2", "selb2|r2", "XMPR2", "VDDQ", "XMPE2H", "e2", "XMPE2L", "sel2"}},
        {{"sel3", "XMNI3", "VSS", "XMNE3H", "f3", "XMNE3L", "selb3"},
         {"sel3", "XMPI3", "VDDQ", "XMPE3H", "selb3", "XMPE3L", "VDDQ"}},
    };

    // TILES
    // Tile k holds stage k, whose tap contact G_k's drain shares with pass leg k, and
    // then the leg's decode. A stage opens with its NOR, whose stack of two PMOS is
    // wider than the tap driver and stands in a diffusion of its own. Tile 0 holds
    // the output stage, a NOR of y with itself, where a stage's NOR would stand, and
    // tile 4 the dummy load on tap 3 alone.
    for (int k = 0; k <= 4; ++k) {
        std::vector<std::string> nmos, pmos;
        if (k == 0) {
            nmos = {"VSS", "XMNO", "X", "XMNO", "VSS"};
            pmos = {"X", "XMPO", "po", "XMPOS", "VDDQ"};
        } else {
            std::string middle = indexed("m", k);
            nmos = {"VSS", indexed("XMNF", k), middle, indexed("XMNS", k), "VSS"};
            pmos = {middle, indexed("XMPF", k), indexed("pf", k), indexed("XMPS", k), "VDDQ"};
            plan.route(middle, kLegTrack);
        }
        if (k < 4) {
            std::string tap = indexed("t", k);
            pmos.back() = "VDDQ|VDDQ";
            for (auto* row : {&nmos, &pmos}) {
                std::string side = row == &nmos ? "XMN" : "XMP";
                row->insert(row->end(), {side + indexed("G", k), tap, side + indexed("T", k), "y"});
            }
        }
        plan.tile();
        plan.run(nmos, pmos);
        if (k == 4) {
            break;
        }
        plan.run(decode[k].nmos, decode[k].pmos);
        plan.route(indexed("t", k), kTapTrack);
        plan.route(indexed("sel", k), kStageTrack);
        plan.route(indexed("selb", k), kLegTrack);
    }
    plan.route("X", kLegTrack);
    plan.route("r1", kLegTrack);
    plan.route("r2", kLegTrack);
    plan.route("A", kStageTrack);
    plan.route("y", kOutputTrack);
    plan.route("S0", kS0Track);
    plan.route("S1", kS1Track);
    return stick::draw(plan, layer_map);
}

}  // namespace indels::cells
