#pragma once

#include <map>
#include <set>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "cells/frame.h"
#include "cells/stick.h"
#include "tech/rules.h"
#include "tech/template.h"

namespace indels::cells::stick::layer {

namespace r = tech::rules;
namespace slice = tech::slice;
using geom::Rect;

// CONTACTED GEOMETRY
constexpr Coord kContactHalf = r::Cnt_a / 2;
constexpr Coord kContactToGate = kContactHalf + r::Cnt_f;  // contact centre to gate edge
constexpr Coord kBreakPitch = 2 * (kContactHalf + r::Cnt_c) + r::Act_b;  // contacts across a break
constexpr Coord kEdgeMargin = 110;  // Activ from the cell side, inside the pSD overhang
constexpr Coord kPadSize = r::Cnt_a + 2 * r::Cnt_d;  // poly under a gate contact
constexpr Coord kWireHalf = r::M1_a / 2;
constexpr Coord kViaHalf = r::V1_a / 2;
constexpr Coord kViaPadAlong = kViaHalf + r::V1_c1;  // Metal1 past a Via1, along a wire
constexpr Coord kViaPadAcross = kViaHalf + r::V1_c;  // and across it
constexpr Coord kJumperHalf = r::M2_a / 2;

// JUMPER PIECES
// A contact column that a jumper joins holds a Metal1 piece in its row, which keeps
// M1.b from the VSS rail below and from a Via1 pad on the lowest band track above,
// and is long enough for M1.d.
constexpr Coord kPieceBottom = frame::kRailHalf + r::M1_b;
constexpr Coord kPieceTop =
    slice::kMetal1Offset + kFirstBandTrack * slice::kMetal1Pitch - kViaPadAcross - r::M1_b;
constexpr Coord kPieceLength = 320;
constexpr Coord kNarrowest = r::Cnt_a + 2 * r::Cnt_c;  // one contact's Activ
constexpr Coord kNmosViaY = kNmosBottom + kNarrowest / 2;
constexpr Coord kPmosViaY = kPmosBottom + r::Cnt_c - r::M1_c1 + kViaPadAlong;
constexpr Coord kReach = 240;  // a jumper's Metal2 track from its column, at most
constexpr Coord kStubY = slice::kMetal1Offset + kStubTrack * slice::kMetal1Pitch;
// A PMOS strip whose jumper climbs to the top tracks reaches down to M1.b above the
// stub track's wire, for M1.d.
constexpr Coord kPmosStripBottom = kStubY + kWireHalf + r::M1_b;
static_assert(kPieceLength * (kPieceTop - kPieceBottom) >= r::M1_d, "the piece keeps M1.d");

// WIDEST FINGERS
// A contact strip ends M1.c1 past the last contact, which sits Cnt.c inside the Activ.
constexpr Coord kStripOverhang = r::M1_c1 - r::Cnt_c;
static_assert(kNmosBottom + kMaxNmosWidth + kStripOverhang + r::M1_b ==
                  slice::kMetal1Offset + kGateTrack * slice::kMetal1Pitch - kViaPadAcross,
              "the widest NMOS keeps M1.b to a Via1 pad on the gate track");
static_assert(kPmosBottom + kMaxPmosWidth + r::pSD_i == frame::kPsdTop, "the widest PMOS keeps pSD.i");
static_assert(kPmosBottom + kMaxPmosWidth + kStripOverhang + r::M1_b <= tech::slice::kHeight - frame::kRailHalf,
              "the widest PMOS keeps M1.b to the VDD rail");

// A Via1 on a top track sits 25 nm above the track's centre, so that its Metal1 pad
// stands no lower than the wire and keeps M1.b from the PMOS strips below.
inline Coord via_y(int track) {
    Coord y = track_y(track);
    return track >= kFirstTopTrack ? y + (kViaHalf + r::V1_c) - kWireHalf : y;
}

inline Rect via_pad(Coord x, int track) {
    Coord y = via_y(track);
    return Rect(x - kViaPadAlong, y - kViaPadAcross, x + kViaPadAlong, y + kViaPadAcross);
}

inline Coord floor_to_grid(Coord value) {
    Coord rest = value % geom::kGrid;
    return rest < 0 ? value - rest - geom::kGrid : value - rest;
}

inline Coord ceil_to_grid(Coord value) { return floor_to_grid(value + geom::kGrid - 1); }

// The least phase + k * step at or above value.
inline Coord ceil_to(Coord value, Coord step, Coord phase) {
    Coord offset = value - phase;
    Coord k = offset >= 0 ? (offset + step - 1) / step : -((-offset) / step);
    return phase + k * step;
}

// The kit's model card takes w as the total width of all fingers and sizes each
// finger's diffusion from w/ng, so each finger is drawn w/ng wide.
inline Coord finger_width(const Device& device) { return device.width / device.fingers; }

inline bool is_rail(const std::string& net) { return net == "VSS" || net == "VDDQ" || net == "VDD"; }

// PLACEMENT
// One row of one contact position: its contact or two contacts across a break.
struct RowContact {
    std::vector<std::string> nets;  // empty: no diffusion
    std::vector<bool> contacted;
};

struct Gate {
    const Device* nmos = nullptr;
    const Device* pmos = nullptr;
    Coord left = 0;
    Coord length = 0;
};

struct Position {
    RowContact nmos, pmos;
    std::vector<Coord> x;       // one or two contact centres, left to right
    std::vector<Coord> jumper;  // the Metal2 track of each part's jumper, or -1
    std::vector<Coord> piece_left, piece_right;  // the NMOS piece of each part, if any
};

// What a row holds at one part of a contact position.
enum class Hold { none, shared, rail, joined };

inline Hold hold(const RowContact& row, std::size_t part) {
    if (row.nets.empty() || (row.nets.size() == 1 && part != 0)) {
        return Hold::none;
    }
    std::size_t index = row.nets.size() == 2 ? part : 0;
    if (!row.contacted[index]) {
        return Hold::shared;
    }
    return is_rail(row.nets[index]) ? Hold::rail : Hold::joined;
}

inline const std::string& net_at(const RowContact& row, std::size_t part) {
    return row.nets[row.nets.size() == 2 ? part : 0];
}

struct Diffusion {
    Rect rect;
    const Device* device = nullptr;  // one that stands in it
};

struct PlacedRun {
    std::vector<Position> contacts;  // contacts[i] before gates[i]
    std::vector<Gate> gates;
    std::vector<Diffusion> diffusions;  // NMOS first
};

struct Placement {
    std::vector<PlacedRun> runs;
    Coord right_edge = 0;  // of the last contact's Activ
};

Placement place(const Diagram& diagram);

// Calls visit(run index, contact index, part) for every part of every contact column,
// left to right.
template <typename Visit>
void for_each_column(const Placement& placement, Visit visit) {
    for (std::size_t k = 0; k < placement.runs.size(); ++k) {
        const PlacedRun& run = placement.runs[k];
        for (std::size_t i = 0; i < run.contacts.size(); ++i) {
            for (std::size_t part = 0; part < run.contacts[i].x.size(); ++part) {
                visit(k, i, part);
            }
        }
    }
}

// The device whose diffusion a contact of one row stands in, or nullptr.
const Device* device_beside(const PlacedRun& run, std::size_t contact, std::size_t part, bool nmos);

// Gate poly over each row of a column, joined through the band where the column
// shares its gate, and the gate contacts on their tracks.
struct Poly {
    Rect rect;
    std::string net;
};
std::vector<Poly> gate_poly(const Gate& gate);

// TRACKS
// A gate's contact on its net's track, with the poly from its row to the pad.
struct GatePad {
    const Device* device = nullptr;
    int track = 0;
    Rect pad, poly, contact;
};

// The contact column part that a jumper joins to its net's track.
struct Link {
    std::string net;
    Coord x = 0;              // the jumper's Metal2 track
    bool climbs = false;      // to a top track
    std::vector<Coord> vias;  // Via1 centres, bottom first as found
    Rect metal2;
    bool drawn = false;  // a jumper needs two Via1 at least
};

using ColumnKey = std::tuple<std::size_t, std::size_t, std::size_t>;  // run, contact, part

// The Metal1 of a contact column in one row, from its contacts to its rail or jumper.
struct Strip {
    std::string net;
    const Device* device = nullptr;
    Coord bottom = 0, top = 0;  // of the Activ
    std::vector<Rect> metal1;
};

using RowKey = std::tuple<std::size_t, std::size_t, std::size_t, bool>;  // run, contact, part, NMOS

struct Wire {
    std::string net;
    int track = 0;
    Coord left = 0, right = 0;
    std::set<Coord> jumpers;  // Via1 pads on the wire
};

struct InputPin {
    std::string port;
    int track = 0;
    Coord x = 0;
    Rect rect;
};

struct Routing {
    std::vector<GatePad> pads;            // run by run, gate by gate
    std::map<ColumnKey, Link> links;
    std::map<RowKey, Strip> strips;
    std::vector<frame::SignalPin> pins;   // in port order
    std::vector<InputPin> inputs;
    std::vector<Wire> wires;              // by net
    Coord right_edge = 0;
};

std::vector<GatePad> gate_pads(const Diagram& diagram, const Gate& gate);
Routing assign_tracks(const Diagram& diagram, const Placement& placement);

int track_of(const Diagram& diagram, const std::string& net, const std::string& why);

}  // namespace indels::cells::stick::layer
