#include "cells/delay_line.h"

#include <algorithm>
#include <set>

#include "cells/frame.h"
#include "devices/devices.h"
#include "tech/rules.h"
#include "tech/template.h"

namespace indels::cells {

namespace r = tech::rules;
namespace slice = tech::slice;
using geom::Coord;
using geom::Point;
using geom::Rect;

namespace {

// FLOOR PLAN
// NMOS hang from the NMOS top edge and PMOS stand on the PMOS bottom edge, so that
// the band between them around the well line carries the gate contacts and the
// Metal1 that joins each stage output to the next stage's gate.
constexpr Coord kNmosTop = slice::kWellLine - r::NW_d;
constexpr Coord kPmosBottom = slice::kWellLine + r::NW_c;
constexpr Coord kBandY = slice::kWellLine;
constexpr Coord kBandHalf = 110;  // Metal1 of the band, 220 nm wide
constexpr Coord kPolyPadHalf = r::Cnt_a / 2 + r::Cnt_d;
constexpr Coord kRailHalf = frame::kRailHalf;
constexpr Coord kPsdTop = frame::kPsdTop;

// Drains keep M1.b from the rails. NMOS gates keep pSD.j from the ptap1 implant,
// and PMOS gates keep pSD.i and their Activ pSD.c inside the PMOS implant.
constexpr Coord kNmosBottomLimit = std::max(kRailHalf + r::M1_b - r::Cnt_c + r::M1_c1,
                                            devices::kTapImplantHalfHeight + r::pSD_j);
constexpr Coord kPmosTopLimit =
    std::min({slice::kHeight - kRailHalf - r::M1_b + r::Cnt_c - r::M1_c1, kPsdTop - r::pSD_c,
              kPsdTop - r::pSD_i});
constexpr Coord kMinWidth = r::Cnt_a + 2 * r::Cnt_c;

// PINS
// The 1.2 um pins stop M2.b below the Metal2 of the VDDQ stacks.
constexpr Coord kStackPadHalfX = frame::kStackPadHalfX;
constexpr Coord kStackPadHalfY = frame::kStackPadHalfY;
constexpr Coord kPinTop = slice::kVddqY - kStackPadHalfY - r::M2_b;
constexpr Coord kPinBottom = kPinTop - 1200;
constexpr Coord kPinHalf = r::M2_a / 2;
constexpr Coord kViaPadHalf = r::V1_a / 2 + r::V1_c1;  // along the band
constexpr Coord kSourceStripHalf = r::V1_a / 2 + r::V1_c;
constexpr Coord kContactStripHalf = r::Cnt_a / 2;
static_assert(kPinTop >= kBandY + r::V1_a / 2 + r::M2_c1, "the pin must hold its Via1");
static_assert((2 * kStackPadHalfX) * (2 * kStackPadHalfY) >= r::M2_d, "stack Metal2 below M2.d");
constexpr Coord kEdgeMargin = 110;  // Activ from the cell side, inside the pSD overhang

std::vector<Device> series_chain(const Subcircuit& schematic, std::vector<Device> devices,
                                 const std::string& rail, std::string& end) {
    std::vector<Device> chain;
    std::string net = rail;
    while (!devices.empty()) {
        auto next = std::find_if(devices.begin(), devices.end(), [&](const Device& d) {
            return d.source == net || d.drain == net;
        });
        if (next == devices.end()) {
            throw SchematicError(where(schematic, devices.front()) +
                                 " is not in series from " + rail);
        }
        int touching = static_cast<int>(std::count_if(
            devices.begin(), devices.end(),
            [&](const Device& d) { return d.source == net || d.drain == net; }));
        if (touching > 1) {
            throw SchematicError(schematic.path + ": net " + net +
                                 " joins devices in parallel, which this generator does not draw");
        }
        net = next->source == net ? next->drain : next->source;
        chain.push_back(*next);
        devices.erase(next);
    }
    end = net;
    return chain;
}

void check_uniform_width(const Subcircuit& schematic, const std::vector<Device>& devices) {
    for (const Device& d : devices) {
        if (d.width != devices.front().width) {
            throw SchematicError(where(schematic, d) + " differs in width from " +
                                 devices.front().name + " in the same stack");
        }
    }
}

void check_template_width(const Subcircuit& schematic, const Device& device) {
    bool nmos = device.model == "sg13_lv_nmos";
    Coord widest = nmos ? kNmosTop - kNmosBottomLimit : kPmosTopLimit - kPmosBottom;
    std::string written = width_as_written(schematic, device);
    if (device.width < kMinWidth) {
        throw SchematicError(written + ", narrower than the " + std::to_string(kMinWidth) +
                             " nm that one contact needs");
    }
    if (device.width > widest) {
        throw SchematicError(written + ", wider than the " + std::to_string(widest) +
                             " nm that the slice template holds for " + (nmos ? "an NMOS" : "a PMOS"));
    }
}

}  // namespace

std::vector<Stage> trace_stages(const Subcircuit& schematic) {
    for (const char* port : {"A", "X", "VDD", "VDDQ", "VSS"}) {
        if (std::find(schematic.ports.begin(), schematic.ports.end(), port) ==
            schematic.ports.end()) {
            throw SchematicError(schematic.path + ": .subckt " + schematic.name + " has no port " +
                                 port);
        }
    }
    for (const Device& d : schematic.devices) {
        bool nmos = d.model == "sg13_lv_nmos";
        if (d.bulk != (nmos ? "VSS" : "VDD")) {
            throw SchematicError(where(schematic, d) + " bulk must be " +
                                 (nmos ? "VSS" : "VDD"));
        }
        if (d.length < r::Gat_a) {
            throw SchematicError(where(schematic, d) + " length " + std::to_string(d.length) +
                                 " nm is below Gat.a, " + std::to_string(r::Gat_a) + " nm");
        }
        if (d.fingers != 1 || d.multiplier != 1) {
            throw SchematicError(where(schematic, d) +
                                 " has fingers or a multiplier, which this generator does not draw");
        }
    }

    std::vector<Stage> stages;
    std::set<std::string> used;
    std::string input = "A";
    while (input != "X") {
        if (stages.size() > schematic.devices.size()) {
            throw SchematicError(schematic.path + ": the stages from A loop without reaching X");
        }
        Stage stage;
        stage.input = input;
        std::vector<Device> nmos, pmos;
        for (const Device& d : schematic.devices) {
            if (d.gate == input) {
                (d.model == "sg13_lv_nmos" ? nmos : pmos).push_back(d);
            }
        }
        if (nmos.empty() || pmos.empty()) {
            throw SchematicError(schematic.path + ": net " + input +
                                 " does not drive both an NMOS and a PMOS, so X is not reached");
        }
        std::string nmos_end, pmos_end;
        stage.nmos = series_chain(schematic, nmos, "VSS", nmos_end);
        stage.pmos = series_chain(schematic, pmos, "VDDQ", pmos_end);
        if (nmos_end != pmos_end) {
            throw SchematicError(schematic.path + ": the stage driven by " + input +
                                 " ends on " + nmos_end + " and " + pmos_end);
        }
        if (stage.nmos.size() != stage.pmos.size()) {
            throw SchematicError(schematic.path + ": the stage driven by " + input +
                                 " stacks a different number of NMOS and PMOS");
        }
        check_uniform_width(schematic, stage.nmos);
        check_uniform_width(schematic, stage.pmos);
        for (const Device& d : stage.nmos) used.insert(d.name);
        for (const Device& d : stage.pmos) used.insert(d.name);
        stage.output = nmos_end;
        input = stage.output;
        stages.push_back(stage);
    }
    for (const Device& d : schematic.devices) {
        if (!used.count(d.name)) {
            throw SchematicError(where(schematic, d) + " is not on the chain from A to X");
        }
    }
    return stages;
}

CellViews build_delay_line(const Subcircuit& schematic, const tech::LayerMap& layer_map) {
    std::vector<Stage> stages = trace_stages(schematic);
    for (const Device& device : schematic.devices) {
        check_template_width(schematic, device);
    }
    tech::Layers layers(layer_map);
    CellViews views;
    views.layout = std::make_unique<geom::Cell>(schematic.name);
    geom::Cell& cell = *views.layout;

    std::vector<geom::LefShape> pins_a, pins_x, pins_vddq;

    // A PIN
    Coord pin_a_x = slice::metal2_track_x(0);
    Rect pin_a(pin_a_x - kPinHalf, kPinBottom, pin_a_x + kPinHalf, kPinTop);
    cell.add(layers.metal2, pin_a);
    devices::via1(cell, layers, {pin_a_x, kBandY});
    Coord band_from = pin_a_x - kViaPadHalf;

    // STAGES
    // The first band piece is short, so the first source column moves right until it has M1.d.
    Coord band_length = (r::M1_d / (2 * kBandHalf) + geom::kGrid - 1) / geom::kGrid * geom::kGrid;
    Coord source_x = std::max(kEdgeMargin + r::Cnt_c + r::Cnt_a / 2,
                              band_from + band_length - r::Cnt_a / 2 - r::M1_c1);
    Coord drain_x = 0;
    Coord active_right = 0;
    for (const Stage& stage : stages) {
        Coord nmos_bottom = kNmosTop - stage.nmos.front().width;
        Coord pmos_top = kPmosBottom + stage.pmos.front().width;

        std::vector<Coord> nmos_lengths, pmos_lengths, plan_lengths;
        for (std::size_t j = 0; j < stage.nmos.size(); ++j) {
            nmos_lengths.push_back(stage.nmos[j].length);
            pmos_lengths.push_back(stage.pmos[j].length);
            plan_lengths.push_back(std::max(nmos_lengths.back(), pmos_lengths.back()));
        }
        devices::StripPlan plan = devices::plan_strip(
            source_x, plan_lengths, std::vector<bool>(plan_lengths.size() - 1, false));
        drain_x = plan.column_x.back();
        active_right = plan.active_right;

        devices::draw_strip(cell, layers, plan, nmos_lengths, nmos_bottom, kNmosTop, kBandY);
        devices::draw_strip(cell, layers, plan, pmos_lengths, kPmosBottom, pmos_top, kBandY);

        // Gate bar and contact
        Coord last_gate_right = plan.gate_left.back() + plan.gate_length.back();
        cell.add(layers.gatpoly, Rect(source_x - kPolyPadHalf, kBandY - kPolyPadHalf,
                                      last_gate_right, kBandY + kPolyPadHalf));
        devices::contact(cell, layers, {source_x, kBandY});

        // Band from the previous output to this gate
        cell.add(layers.metal1, Rect(band_from, kBandY - kBandHalf,
                                     source_x + r::Cnt_a / 2 + r::M1_c1, kBandY + kBandHalf));

        // NMOS source to VSS
        Coord nmos_contact_top = kNmosTop - r::Cnt_c;
        cell.add(layers.metal1, Rect(source_x - kContactStripHalf, 0, source_x + kContactStripHalf,
                                     nmos_contact_top + r::M1_c1));

        // PMOS source to VDDQ
        Coord via_low = slice::kVddqY - r::V1_a / 2 - r::V1_c1;
        Coord via_high = slice::kVddqY + r::V1_a / 2 + r::V1_c1;
        cell.add(layers.metal1,
                 Rect(source_x - kSourceStripHalf, std::min(kPmosBottom + r::Cnt_c - r::M1_c1, via_low),
                      source_x + kSourceStripHalf, std::max(pmos_top - r::Cnt_c + r::M1_c1, via_high)));
        for (const frame::Shape& shape : frame::vddq_stack(layers, source_x)) {
            cell.add(shape.layer, shape.rect);
        }

        // Drain strip across the band
        cell.add(layers.metal1, Rect(drain_x - kContactStripHalf, nmos_bottom + r::Cnt_c - r::M1_c1,
                                     drain_x + kContactStripHalf, pmos_top - r::Cnt_c + r::M1_c1));

        band_from = drain_x - kContactStripHalf;
        source_x = drain_x + r::Cnt_a / 2 + r::Cnt_c + r::Act_b + r::Cnt_c + r::Cnt_a / 2;
    }

    // X PIN
    int track = 0;
    while (slice::metal2_track_x(track) < drain_x) {
        ++track;
    }
    Coord pin_x_x = slice::metal2_track_x(track);
    Rect pin_x(pin_x_x - kPinHalf, kPinBottom, pin_x_x + kPinHalf, kPinTop);
    cell.add(layers.metal2, pin_x);
    devices::via1(cell, layers, {pin_x_x, kBandY});
    cell.add(layers.metal1, Rect(band_from, kBandY - kBandHalf, pin_x_x + kViaPadHalf,
                                 kBandY + kBandHalf));

    // WIDTH
    Coord needed = std::max({pin_x_x + slice::kMetal2Offset, active_right + kEdgeMargin,
                             pin_x_x + kViaPadHalf + r::M1_b / 2});
    Coord width = (needed + slice::kSiteWidth - 1) / slice::kSiteWidth * slice::kSiteWidth;

    // FRAME
    frame::Rails rails = frame::draw(cell, layers, width, true);
    views.abstract = frame::abstract(cell, layers, schematic, rails,
                                     {{"A", "INPUT", pin_a}, {"X", "OUTPUT", pin_x}}, width, "CORE");
    return views;
}

}  // namespace indels::cells
