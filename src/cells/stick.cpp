#include "cells/stick.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <sstream>

#include "cells/frame.h"
#include "devices/devices.h"
#include "tech/rules.h"
#include "tech/template.h"

namespace indels::cells::stick {

namespace r = tech::rules;
namespace slice = tech::slice;
using geom::Rect;

namespace {

// CONTACTED GEOMETRY
constexpr Coord kContactHalf = r::Cnt_a / 2;
constexpr Coord kContactToGate = kContactHalf + r::Cnt_f;     // contact centre to gate edge
constexpr Coord kBreakPitch = 2 * (kContactHalf + r::Cnt_c) + r::Act_b;  // contacts across a break
constexpr Coord kEdgeMargin = 110;  // Activ from the cell side, inside the pSD overhang
constexpr Coord kPadSize = r::Cnt_a + 2 * r::Cnt_d;  // poly under a gate contact
constexpr Coord kWireHalf = r::M1_a / 2;
constexpr Coord kViaHalf = r::V1_a / 2;
constexpr Coord kViaPadAlong = kViaHalf + r::V1_c1;   // Metal1 past a Via1, along a wire
constexpr Coord kViaPadAcross = kViaHalf + r::V1_c;   // and across it
constexpr Coord kJumperHalf = r::M2_a / 2;

// JUMPER PIECES
// A contact column that a jumper joins holds a Metal1 piece in its row, which keeps
// M1.b from the VSS rail below and from a Via1 pad on the lowest band track above,
// and is long enough for M1.d.
constexpr Coord kPieceBottom = frame::kRailHalf + r::M1_b;
constexpr Coord kPieceTop =
    slice::kMetal1Offset + kFirstBandTrack * slice::kMetal1Pitch - kViaPadAcross - r::M1_b;
constexpr Coord kPieceLength = 320;
constexpr Coord kNmosViaY = kNmosBottom + kMaxNmosWidth / 2;
constexpr Coord kPmosViaY = kPmosBottom + r::Cnt_c - r::M1_c1 + kViaPadAlong;
constexpr Coord kReach = 240;  // a jumper's Metal2 track from its column, at most
constexpr Coord kStubY = slice::kMetal1Offset + kStubTrack * slice::kMetal1Pitch;
// A PMOS strip whose jumper climbs to the top tracks reaches down to M1.b above the
// stub track's wire, for M1.d.
constexpr Coord kPmosStripBottom = kStubY + kWireHalf + r::M1_b;
static_assert(kPieceLength * (kPieceTop - kPieceBottom) >= r::M1_d, "the piece keeps M1.d");

// A Via1 on a top track sits 25 nm above the track's centre, so that its Metal1 pad
// stands no lower than the wire and keeps M1.b from the PMOS strips below.
Coord via_y(int track) {
    Coord y = slice::kMetal1Offset + track * slice::kMetal1Pitch;
    return track >= kFirstTopTrack ? y + (kViaHalf + r::V1_c) - kWireHalf : y;
}

Rect via_pad(Coord x, int track) {
    Coord y = via_y(track);
    return Rect(x - kViaPadAlong, y - kViaPadAcross, x + kViaPadAlong, y + kViaPadAcross);
}

Coord floor_to_grid(Coord value) {
    Coord rest = value % geom::kGrid;
    return rest < 0 ? value - rest - geom::kGrid : value - rest;
}

// The least phase + k * step at or above value.
Coord ceil_to(Coord value, Coord step, Coord phase) {
    Coord offset = value - phase;
    Coord k = offset >= 0 ? (offset + step - 1) / step : -((-offset) / step);
    return phase + k * step;
}

bool is_rail(const std::string& net) { return net == "VSS" || net == "VDDQ" || net == "VDD"; }

std::vector<std::string> split_contact(const std::string& token) {
    std::vector<std::string> parts;
    std::size_t bar = token.find('|');
    if (bar == std::string::npos) {
        parts.push_back(token);
    } else {
        parts.push_back(token.substr(0, bar));
        parts.push_back(token.substr(bar + 1));
    }
    return parts;
}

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

Hold hold(const RowContact& row, std::size_t part) {
    if (row.nets.empty() || (row.nets.size() == 1 && part != 0)) {
        return Hold::none;
    }
    std::size_t index = row.nets.size() == 2 ? part : 0;
    if (!row.contacted[index]) {
        return Hold::shared;
    }
    return is_rail(row.nets[index]) ? Hold::rail : Hold::joined;
}

const std::string& net_at(const RowContact& row, std::size_t part) {
    return row.nets[row.nets.size() == 2 ? part : 0];
}

struct PlacedRun {
    std::vector<Position> contacts;  // contacts[i] before gates[i]
    std::vector<Gate> gates;
};

class Planner {
public:
    Planner(const Diagram& diagram, const tech::Layers& layers)
        : diagram_(diagram), schematic_(diagram.schematic()), layers_(layers) {}

    CellViews build();

private:
    const Diagram& diagram_;
    const Subcircuit& schematic_;
    const tech::Layers& layers_;
    std::vector<PlacedRun> runs_;
    std::vector<Shape> shapes_;
    std::map<std::string, std::set<Coord>> jumpers_;   // net -> jumper x
    std::map<std::string, std::vector<std::pair<Coord, Coord>>> terminals_;  // net -> x spans on its track
    std::map<std::string, int> uses_;  // device name -> times placed
    Coord right_edge_ = 0;
    Coord pitch_ = 0;                   // of the tiles, once measured
    std::vector<Coord> tile_starts_, tile_ends_;

    std::string where(const Device& device) const { return cells::where(schematic_, device); }
    const Device& device(const std::string& name, bool nmos) const;
    bool internal(const std::string& net) const;
    int track_of(const std::string& net, const std::string& why) const;

    void resolve();
    void place();
    void place_pass();
    void draw_devices();
    void draw_gate_pads();
    void draw_contacts();
    void draw_wires();
    std::vector<frame::SignalPin> draw_pins();
    void check_spacing() const;

    void add(const geom::Layer& layer, const Rect& rect, const std::string& net) {
        shapes_.push_back({layer, rect, net});
    }
};

const Device& Planner::device(const std::string& name, bool nmos) const {
    const Device* found = find_device(schematic_, name);
    if (!found) {
        throw SchematicError(schematic_.path + ": the floor plan of " + schematic_.name + " places " +
                             name + ", which the schematic does not hold");
    }
    const char* model = nmos ? "sg13_lv_nmos" : "sg13_lv_pmos";
    if (found->model != model) {
        throw SchematicError(where(*found) + " is a " + found->model + ", and the floor plan puts it in the " +
                             (nmos ? "NMOS" : "PMOS") + " row");
    }
    return *found;
}

// A net that joins the drain and source of two devices and nothing else sits in
// shared diffusion with no contact.
bool Planner::internal(const std::string& net) const {
    if (std::find(schematic_.ports.begin(), schematic_.ports.end(), net) != schematic_.ports.end()) {
        return false;
    }
    int touching = 0;
    std::set<std::string> models;
    for (const Device& d : schematic_.devices) {
        if (d.gate == net) {
            return false;
        }
        int here = (d.drain == net) + (d.source == net);
        touching += here;
        if (here) models.insert(d.model);
    }
    return touching == 2 && models.size() == 1;
}

int Planner::track_of(const std::string& net, const std::string& why) const {
    auto found = diagram_.tracks().find(net);
    if (found == diagram_.tracks().end()) {
        throw SchematicError(schematic_.path + ": net " + net + " of " + schematic_.name + " " + why +
                             ", and the floor plan gives it no track");
    }
    return found->second;
}

// RESOLVE
// Each device must sit between contacts of its own source and drain, with the
// bulk, size and form that the rows draw.
void Planner::resolve() {
    for (const Run& run : diagram_.runs()) {
        PlacedRun placed;
        std::size_t count = run.nmos.size();
        if (count != run.pmos.size() || count % 2 == 0) {
            throw geom::GeometryError("the floor plan of " + schematic_.name +
                                      " has a run whose rows are not contact, gate, ..., contact");
        }
        for (std::size_t i = 0; i < count; i += 2) {
            Position position;
            for (bool nmos : {true, false}) {
                const std::string& token = nmos ? run.nmos[i] : run.pmos[i];
                RowContact& row = nmos ? position.nmos : position.pmos;
                if (!token.empty()) {
                    row.nets = split_contact(token);
                    for (const std::string& net : row.nets) {
                        row.contacted.push_back(!internal(net));
                    }
                }
            }
            placed.contacts.push_back(position);
        }
        for (std::size_t i = 1; i < count; i += 2) {
            Gate gate;
            for (bool nmos : {true, false}) {
                const std::string& name = nmos ? run.nmos[i] : run.pmos[i];
                if (name.empty()) {
                    continue;
                }
                const Device& d = device(name, nmos);
                uses_[d.name] += 1;
                if (uses_[d.name] > 1) {
                    throw SchematicError(where(d) + " is placed twice in the floor plan");
                }
                const RowContact& left = nmos ? placed.contacts[i / 2].nmos : placed.contacts[i / 2].pmos;
                const RowContact& right =
                    nmos ? placed.contacts[i / 2 + 1].nmos : placed.contacts[i / 2 + 1].pmos;
                if (left.nets.empty() || right.nets.empty()) {
                    throw SchematicError(where(d) + " has no diffusion on one side in the floor plan");
                }
                std::string a = left.nets.back();
                std::string b = right.nets.front();
                bool fits = (d.source == a && d.drain == b) || (d.source == b && d.drain == a);
                if (!fits) {
                    throw SchematicError(where(d) + " joins " + d.source + " and " + d.drain +
                                         ", and the floor plan puts it between " + a + " and " + b);
                }
                if (d.bulk != (nmos ? "VSS" : "VDD")) {
                    throw SchematicError(where(d) + " bulk must be " + (nmos ? "VSS" : "VDD"));
                }
                if (d.fingers != 1 || d.multiplier != 1) {
                    throw SchematicError(where(d) +
                                         " has fingers or a multiplier, which the floor plan does not draw");
                }
                if (d.length < r::Gat_a) {
                    throw SchematicError(where(d) + " length " + std::to_string(d.length) +
                                         " nm is below Gat.a, " + std::to_string(r::Gat_a) + " nm");
                }
                Coord widest = nmos ? kMaxNmosWidth : kMaxPmosWidth;
                std::string written = width_as_written(schematic_, d);
                if (d.width < r::Cnt_a + 2 * r::Cnt_c) {
                    throw SchematicError(written + ", narrower than the " +
                                         std::to_string(r::Cnt_a + 2 * r::Cnt_c) +
                                         " nm that one contact needs");
                }
                if (d.width > widest) {
                    throw SchematicError(written + ", wider than the " + std::to_string(widest) + " nm that " +
                                         (nmos ? "the lowest band track leaves for an NMOS"
                                               : "the lowest top track leaves for a PMOS"));
                }
                (nmos ? gate.nmos : gate.pmos) = &d;
            }
            if (!gate.nmos && !gate.pmos) {
                throw geom::GeometryError("the floor plan of " + schematic_.name + " has an empty gate column");
            }
            if (gate.nmos && gate.pmos && gate.nmos->gate == gate.pmos->gate &&
                gate.nmos->length != gate.pmos->length) {
                throw SchematicError(where(*gate.pmos) + " differs in length from " + gate.nmos->name +
                                     ", whose gate it shares");
            }
            gate.length = std::max(gate.nmos ? gate.nmos->length : 0, gate.pmos ? gate.pmos->length : 0);
            placed.gates.push_back(gate);
        }

        // One width a row in each piece of diffusion
        for (bool nmos : {true, false}) {
            const Device* first = nullptr;
            for (std::size_t g = 0; g < placed.gates.size(); ++g) {
                const RowContact& left = nmos ? placed.contacts[g].nmos : placed.contacts[g].pmos;
                if (left.nets.size() == 2) {
                    first = nullptr;
                }
                const Device* d = nmos ? placed.gates[g].nmos : placed.gates[g].pmos;
                if (!d) {
                    first = nullptr;
                    continue;
                }
                if (first && d->width != first->width) {
                    throw SchematicError(where(*d) + " differs in width from " + first->name +
                                         " in the same diffusion");
                }
                if (!first) {
                    first = d;
                }
            }
        }
        runs_.push_back(placed);
    }
    for (const Device& d : schematic_.devices) {
        if (!uses_.count(d.name)) {
            throw SchematicError(where(d) + " has no place in the floor plan of " + schematic_.name);
        }
    }
}

// PLACE
// Columns stand as close as the rules allow. Each contact column that a jumper joins
// takes the nearest Metal2 track within reach, and moves right until its Metal1
// pieces keep M1.b from the columns before it and its jumper keeps M2.b from the
// VDDQ stacks. A first pass lets each tile start where the last one ended and
// measures the longest, and the second starts every tile a whole number of that
// pitch after the first, on a Metal2 track, so that all tiles are equal.
void Planner::place() {
    pitch_ = 0;
    place_pass();
    Coord longest = 0;
    for (std::size_t i = 0; i + 1 < tile_starts_.size(); ++i) {
        longest = std::max(longest, tile_ends_[i] - tile_starts_[i]);
    }
    if (longest > 0) {
        pitch_ = ceil_to(longest, slice::kMetal2Pitch, 0);
        place_pass();
    }
}

void Planner::place_pass() {
    Coord cursor = kEdgeMargin + r::Cnt_c + kContactHalf;
    tile_starts_.clear();
    tile_ends_.clear();
    right_edge_ = 0;
    Coord nmos_edge = -r::M1_b, pmos_edge = -r::M1_b, stub_edge = -r::M1_b, zone_edge = -r::M2_b;
    const std::vector<Run>& runs = diagram_.runs();
    for (std::size_t k = 0; k < runs_.size(); ++k) {
        PlacedRun& run = runs_[k];
        if (runs[k].tile) {
            Coord start = ceil_to(cursor, slice::kMetal2Pitch, slice::kMetal2Offset);
            if (!tile_starts_.empty()) {
                tile_ends_.push_back(cursor);
                if (pitch_ > 0) {
                    start = tile_starts_.front() + static_cast<Coord>(tile_starts_.size()) * pitch_;
                    if (start < cursor) {
                        throw geom::GeometryError("tile " + std::to_string(tile_starts_.size()) + " of " +
                                                  schematic_.name + " overruns the pitch of " +
                                                  std::to_string(pitch_) + " nm");
                    }
                }
            }
            tile_starts_.push_back(start);
            cursor = start;
        }
        Coord gate_end = 0;
        for (std::size_t i = 0; i < run.contacts.size(); ++i) {
            Position& position = run.contacts[i];
            bool split = position.nmos.nets.size() == 2 || position.pmos.nets.size() == 2;
            bool any_contact = false;
            for (std::size_t part = 0; part < (split ? 2u : 1u); ++part) {
                for (const RowContact* row : {&position.nmos, &position.pmos}) {
                    Hold h = hold(*row, part);
                    any_contact = any_contact || h == Hold::rail || h == Hold::joined;
                }
            }
            Coord x;
            if (i == 0) {
                x = cursor;
            } else if (any_contact) {
                x = gate_end + kContactToGate;
            } else {
                x = gate_end + r::Gat_b / 2;
            }
            x = floor_to_grid(x + geom::kGrid - 1);
            position.x.clear();
            position.jumper.clear();
            position.piece_left.clear();
            position.piece_right.clear();
            for (std::size_t part = 0; part < (split ? 2u : 1u); ++part) {
                if (part == 1) {
                    x = position.x[0] + kBreakPitch;
                }
                Hold n = hold(position.nmos, part);
                Hold p = hold(position.pmos, part);
                bool top = false;
                if (n == Hold::joined || p == Hold::joined) {
                    const std::string& net = n == Hold::joined ? net_at(position.nmos, part) : net_at(position.pmos, part);
                    auto track = diagram_.tracks().find(net);
                    top = track != diagram_.tracks().end() && track->second >= kFirstTopTrack;
                }
                bool joined = n == Hold::joined || p == Hold::joined;
                Coord chosen = -1, chosen_jumper = -1, chosen_piece_left = 0;
                Coord n_right = 0, p_right = 0, s_right = 0, z_right = 0;
                for (Coord candidate = x; candidate < x + 2 * slice::kMetal2Pitch; candidate += geom::kGrid) {
                    std::vector<Coord> tracks;
                    if (joined) {
                        Coord below = ceil_to(candidate - kReach, slice::kMetal2Pitch, slice::kMetal2Offset);
                        for (Coord t = below; t <= candidate + kReach; t += slice::kMetal2Pitch) tracks.push_back(t);
                    } else {
                        tracks.push_back(-1);
                    }
                    for (Coord jumper : tracks) {
                        Coord nl = 0, nr = nmos_edge, pl = 0, pr = pmos_edge, sl = 0, sr = stub_edge, zl = 0,
                              zr = zone_edge;
                        bool fits = true;
                        if (n == Hold::rail) {
                            nl = candidate - kContactHalf;
                            nr = candidate + kContactHalf;
                        } else if (n == Hold::joined) {
                            nl = std::min(candidate - kContactHalf, jumper - kViaPadAlong);
                            nr = std::max(candidate + kContactHalf, jumper + kViaPadAlong);
                            // A short piece grows left first, where the columns before it leave room.
                            Coord missing = kPieceLength - (nr - nl);
                            if (missing > 0) {
                                Coord room = std::max<Coord>(0, nl - (nmos_edge + r::M1_b));
                                nl -= std::min(missing, room);
                                nr = std::max(nr, nl + kPieceLength);
                            }
                        }
                        if (n == Hold::rail || n == Hold::joined) fits = fits && nl >= nmos_edge + r::M1_b;
                        if (p == Hold::rail) {
                            pl = candidate - kViaPadAcross;
                            pr = candidate + kViaPadAcross;
                            zl = candidate - frame::kStackPadHalfX;
                            zr = candidate + frame::kStackPadHalfX;
                            fits = fits && pl >= pmos_edge + r::M1_b && zl >= zone_edge + r::M2_b;
                        } else if (p == Hold::joined && top) {
                            pl = std::min(candidate - kContactHalf, jumper - kViaPadAcross);
                            pr = std::max(candidate + kContactHalf, jumper + kViaPadAcross);
                            fits = fits && pl >= pmos_edge + r::M1_b;
                        } else if (p == Hold::joined) {
                            pl = candidate - kContactHalf;
                            pr = candidate + kContactHalf;
                            sl = std::min(candidate - kContactHalf, jumper - kViaPadAlong);
                            sr = std::max(candidate + kContactHalf, jumper + kViaPadAlong);
                            fits = fits && pl >= pmos_edge + r::M1_b && sl >= stub_edge + r::M1_b;
                        }
                        if (joined && top) {
                            zl = jumper - kJumperHalf;
                            zr = jumper + kJumperHalf;
                            fits = fits && zl >= zone_edge + r::M2_b;
                        }
                        if (fits) {
                            chosen = candidate;
                            chosen_jumper = jumper;
                            chosen_piece_left = nl;
                            n_right = (n == Hold::rail || n == Hold::joined) ? nr : nmos_edge;
                            p_right = (p == Hold::rail || p == Hold::joined) ? pr : pmos_edge;
                            s_right = (p == Hold::joined && !top) ? sr : stub_edge;
                            z_right = (p == Hold::rail || (joined && top)) ? zr : zone_edge;
                            break;
                        }
                    }
                    if (chosen >= 0) break;
                }
                if (chosen < 0) {
                    throw geom::GeometryError("the floor plan of " + schematic_.name +
                                              " finds no place for a contact column near x = " +
                                              std::to_string(x) + " nm");
                }
                nmos_edge = n_right;
                pmos_edge = p_right;
                stub_edge = s_right;
                zone_edge = z_right;
                position.x.push_back(chosen);
                position.jumper.push_back(chosen_jumper);
                position.piece_left.push_back(n == Hold::joined ? chosen_piece_left : 0);
                position.piece_right.push_back(n == Hold::joined ? n_right : 0);
            }
            Coord right = position.x.back();
            if (i < run.gates.size()) {
                Gate& gate = run.gates[i];
                gate.left = any_contact ? right + kContactToGate : right + r::Gat_b / 2;
                gate.left = floor_to_grid(gate.left + geom::kGrid - 1);
                gate_end = gate.left + gate.length;
            }
        }
        cursor = run.contacts.back().x.back() + kBreakPitch;
        right_edge_ = std::max(right_edge_, run.contacts.back().x.back() + kContactHalf + r::Cnt_c);
    }
}

// DEVICES
void Planner::draw_devices() {
    constexpr Coord kHalfActive = kContactHalf + r::Cnt_c;
    for (const PlacedRun& run : runs_) {
        for (bool nmos : {true, false}) {
            Coord bottom = nmos ? kNmosBottom : kPmosBottom;
            Coord start = -1;
            Coord width = 0;
            auto close = [&](Coord right, const std::string& net) {
                if (width == 0) {
                    throw SchematicError(schematic_.path + ": the floor plan of " + schematic_.name +
                                         " has a contact of " + net + " with no device beside it");
                }
                add(layers_.activ, Rect(start, bottom, right, bottom + width), "");
                start = -1;
                width = 0;
            };
            for (std::size_t i = 0; i < run.contacts.size(); ++i) {
                const Position& position = run.contacts[i];
                const RowContact& row = nmos ? position.nmos : position.pmos;
                if (row.nets.empty()) {
                    continue;
                }
                if (start < 0) {
                    start = position.x.front() - kHalfActive;
                }
                if (row.nets.size() == 2) {
                    close(position.x[0] + kHalfActive, row.nets[0]);
                    start = position.x[1] - kHalfActive;
                }
                const Device* d = nullptr;
                if (i < run.gates.size()) {
                    d = nmos ? run.gates[i].nmos : run.gates[i].pmos;
                }
                if (d) {
                    width = d->width;
                } else {
                    close(position.x.back() + kHalfActive, row.nets.back());
                }
            }
        }

        // Gate poly over each row, joined through the band where the column shares its gate
        for (const Gate& gate : run.gates) {
            Coord n_top = 0, p_bottom = 0;
            if (gate.nmos) {
                add(layers_.gatpoly,
                    Rect(gate.left, kNmosBottom - r::Gat_c, gate.left + gate.nmos->length,
                         kNmosBottom + gate.nmos->width + r::Gat_c),
                    gate.nmos->gate);
                n_top = kNmosBottom + gate.nmos->width + r::Gat_c;
            }
            if (gate.pmos) {
                add(layers_.gatpoly,
                    Rect(gate.left, kPmosBottom - r::Gat_c, gate.left + gate.pmos->length,
                         kPmosBottom + gate.pmos->width + r::Gat_c),
                    gate.pmos->gate);
                p_bottom = kPmosBottom - r::Gat_c;
            }
            if (gate.nmos && gate.pmos && gate.nmos->gate == gate.pmos->gate) {
                add(layers_.gatpoly, Rect(gate.left, n_top, gate.left + gate.length, p_bottom),
                    gate.nmos->gate);
            }
        }
    }
}

// GATE CONTACTS
// A gate takes its contact on its net's track. Poly runs from the row to the pad,
// and a column whose rows have two gate nets keeps its two pieces Gat.b apart.
void Planner::draw_gate_pads() {
    for (const PlacedRun& run : runs_) {
        for (const Gate& gate : run.gates) {
            std::vector<const Device*> rows;
            if (gate.nmos && gate.pmos && gate.nmos->gate == gate.pmos->gate) {
                rows = {gate.nmos};
            } else {
                if (gate.nmos) rows.push_back(gate.nmos);
                if (gate.pmos) rows.push_back(gate.pmos);
            }
            bool shared = rows.size() == 1 && gate.nmos && gate.pmos;
            for (const Device* d : rows) {
                bool nmos = d->model == "sg13_lv_nmos";
                int track = track_of(d->gate, "drives the gate of " + d->name);
                Coord y = track_y(track);
                bool top = track >= kFirstTopTrack;
                if (!shared && nmos && top) {
                    throw SchematicError(where(*d) + " takes its gate from track " + std::to_string(track) +
                                         ", above the PMOS row of its column");
                }
                Coord pad_width = std::max(kPadSize, d->length);
                Coord pad_left = gate.left - floor_to_grid((pad_width - d->length) / 2);
                Rect pad(pad_left, y - kPadSize / 2, pad_left + pad_width, y + kPadSize / 2);
                add(layers_.gatpoly, pad, d->gate);

                // Poly from the row to the pad
                Coord row_bottom = nmos ? kNmosBottom : kPmosBottom;
                Coord row_top = row_bottom + d->width;
                Coord from, to;
                if (shared) {
                    from = std::min(pad.y0, kNmosBottom - r::Gat_c);
                    to = std::max(pad.y1, kPmosBottom + gate.pmos->width + r::Gat_c);
                } else if (pad.y0 >= row_top) {
                    from = row_bottom - r::Gat_c;
                    to = pad.y1;
                } else {
                    from = pad.y0;
                    to = row_top + r::Gat_c;
                }
                add(layers_.gatpoly, Rect(gate.left, from, gate.left + d->length, to), d->gate);
                Coord contact_left = pad.x0 + r::Cnt_d;
                add(layers_.cont, Rect(contact_left, y - kContactHalf, contact_left + r::Cnt_a, y + kContactHalf),
                    d->gate);
                terminals_[d->gate].push_back(
                    {contact_left - r::M1_c1, contact_left + r::Cnt_a + r::M1_c1});
            }
        }
    }
}

// CONTACT COLUMNS
// Rails leave their rows for the rails and the VDDQ track. Every other contact
// column reaches the Metal2 jumper on its track: the NMOS through a piece in the
// row, the PMOS through a stub down to the stub track, or through a piece in the
// row when the jumper climbs to the top tracks.
void Planner::draw_contacts() {
    for (const PlacedRun& run : runs_) {
        for (std::size_t i = 0; i < run.contacts.size(); ++i) {
            const Position& position = run.contacts[i];
            for (std::size_t part = 0; part < position.x.size(); ++part) {
                Coord x = position.x[part];
                Coord jumper = position.jumper[part];
                std::string joined;
                std::vector<Coord> ys;
                bool top = false;
                for (bool nmos : {true, false}) {
                    const RowContact& row = nmos ? position.nmos : position.pmos;
                    Hold h = hold(row, part);
                    if (h != Hold::joined) continue;
                    const std::string& net = net_at(row, part);
                    if (!joined.empty() && joined != net) {
                        throw SchematicError(schematic_.path + ": the floor plan puts " + joined + " and " + net +
                                             " in one column, which joins one net");
                    }
                    joined = net;
                    auto track = diagram_.tracks().find(net);
                    top = track != diagram_.tracks().end() && track->second >= kFirstTopTrack;
                }
                for (bool nmos : {true, false}) {
                    const RowContact& row = nmos ? position.nmos : position.pmos;
                    Hold h = hold(row, part);
                    if (h != Hold::rail && h != Hold::joined) continue;
                    const std::string& net = net_at(row, part);

                    // Width from a device beside the contact in this row's diffusion
                    Coord width = 0;
                    bool split = row.nets.size() == 2;
                    if (i < run.gates.size() && !(split && part == 0)) {
                        const Device* d = nmos ? run.gates[i].nmos : run.gates[i].pmos;
                        if (d) width = d->width;
                    }
                    if (width == 0 && i > 0 && !(split && part == 1)) {
                        const Device* d = nmos ? run.gates[i - 1].nmos : run.gates[i - 1].pmos;
                        if (d) width = d->width;
                    }
                    if (width == 0) {
                        throw SchematicError(schematic_.path + ": the floor plan of " + schematic_.name +
                                             " has a contact of " + net + " with no device beside it");
                    }
                    Coord bottom = nmos ? kNmosBottom : kPmosBottom;
                    Coord top_edge = bottom + width;
                    Coord strip_bottom = bottom + r::Cnt_c - r::M1_c1;
                    Coord strip_top = top_edge - r::Cnt_c + r::M1_c1;
                    for (const Rect& contact : devices::contact_rects(x, bottom, top_edge)) {
                        add(layers_.cont, contact, net);
                    }

                    if (net == "VSS") {
                        if (!nmos) {
                            throw SchematicError(schematic_.path + ": the floor plan puts VSS in the PMOS row");
                        }
                        add(layers_.metal1, Rect(x - kContactHalf, 0, x + kContactHalf, strip_top), "VSS");
                    } else if (net == "VDDQ") {
                        if (nmos) {
                            throw SchematicError(schematic_.path + ": the floor plan puts VDDQ in the NMOS row");
                        }
                        Coord via_low = slice::kVddqY - kViaHalf - r::V1_c1;
                        Coord via_high = slice::kVddqY + kViaHalf + r::V1_c1;
                        add(layers_.metal1,
                            Rect(x - kViaPadAcross, std::min(strip_bottom, via_low), x + kViaPadAcross,
                                 std::max(strip_top, via_high)),
                            "VDDQ");
                        for (const frame::Shape& shape : frame::vddq_stack(layers_, x)) {
                            add(shape.layer, shape.rect, "VDDQ");
                        }
                    } else if (net == "VDD") {
                        throw SchematicError(schematic_.path + ": the floor plan takes a source from VDD, "
                                             "and the delay cells' sources sit on VDDQ");
                    } else if (nmos) {
                        add(layers_.metal1,
                            Rect(position.piece_left[part], kPieceBottom, position.piece_right[part], kPieceTop), net);
                        ys.push_back(kNmosViaY);
                    } else if (top) {
                        add(layers_.metal1, Rect(x - kContactHalf, kPmosStripBottom, x + kContactHalf, strip_top), net);
                        add(layers_.metal1,
                            Rect(std::min(x - kContactHalf, jumper - kViaPadAcross), strip_bottom,
                                 std::max(x + kContactHalf, jumper + kViaPadAcross), kPmosViaY + kViaPadAlong),
                            net);
                        ys.push_back(kPmosViaY);
                    } else {
                        add(layers_.metal1, Rect(x - kContactHalf, kStubY - kViaPadAcross, x + kContactHalf, strip_top),
                            net);
                        add(layers_.metal1,
                            Rect(std::min(x - kContactHalf, jumper - kViaPadAlong), kStubY - kViaPadAcross,
                                 std::max(x + kContactHalf, jumper + kViaPadAlong), kStubY + kViaPadAcross),
                            net);
                        ys.push_back(kStubY);
                    }
                }
                if (joined.empty()) {
                    continue;
                }

                // JUMPER
                // A net of one column with no gate, such as a dummy's output, needs no track.
                auto track = diagram_.tracks().find(joined);
                if (track != diagram_.tracks().end()) {
                    Coord y = via_y(track->second);
                    if (std::find(ys.begin(), ys.end(), y) == ys.end()) ys.push_back(y);
                    terminals_[joined].push_back({jumper - kViaPadAlong, jumper + kViaPadAlong});
                }
                if (ys.size() < 2) {
                    continue;
                }
                for (Coord y : ys) {
                    add(layers_.via1, Rect(jumper - kViaHalf, y - kViaHalf, jumper + kViaHalf, y + kViaHalf), joined);
                }
                Coord low = *std::min_element(ys.begin(), ys.end()) - kViaHalf - r::M2_c1;
                Coord high = *std::max_element(ys.begin(), ys.end()) + kViaHalf + r::M2_c1;
                Coord shortest = (r::M2_d + 2 * kJumperHalf - 1) / (2 * kJumperHalf);
                shortest = floor_to_grid(shortest + geom::kGrid - 1);
                if (high - low < shortest) {
                    high = low + shortest;
                }
                add(layers_.metal2, Rect(jumper - kJumperHalf, low, jumper + kJumperHalf, high), joined);
                jumpers_[joined].insert(jumper);
            }
        }
    }
}

// TRACK WIRES
void Planner::draw_wires() {
    for (const auto& [net, columns] : jumpers_) {
        if (columns.size() > 1 && !diagram_.tracks().count(net)) {
            track_of(net, "joins " + std::to_string(columns.size()) + " contact columns");
        }
    }
    for (const auto& [net, spans] : terminals_) {
        int track = track_of(net, "has terminals");
        Coord y = track_y(track);
        Coord left = spans.front().first, right = spans.front().second;
        for (const auto& [a, b] : spans) {
            left = std::min(left, a);
            right = std::max(right, b);
        }
        Coord shortest = floor_to_grid((r::M1_d + r::M1_a - 1) / r::M1_a + geom::kGrid - 1);
        if (right - left < shortest) {
            right = left + shortest;
        }
        add(layers_.metal1, Rect(left, y - kWireHalf, right, y + kWireHalf), net);
        for (Coord x : jumpers_.count(net) ? jumpers_.at(net) : std::set<Coord>{}) {
            add(layers_.metal1, via_pad(x, track), net);
        }
        right_edge_ = std::max(right_edge_, right);
    }
}

// PINS
// An output's pin is its jumper. An input takes the first free Metal2 track at or
// left of its leftmost gate, over the band or above the VDDQ track for a top track.
std::vector<frame::SignalPin> Planner::draw_pins() {
    std::vector<frame::SignalPin> pins;
    for (const std::string& port : schematic_.ports) {
        if (is_rail(port)) {
            continue;
        }
        bool output = jumpers_.count(port) > 0;
        if (output) {
            Coord x = *jumpers_[port].begin();
            auto found = std::find_if(shapes_.begin(), shapes_.end(), [&](const Shape& t) {
                return t.layer == layers_.metal2 && t.net == port && t.rect.x0 == x - kJumperHalf;
            });
            pins.push_back({port, "OUTPUT", found->rect});
            continue;
        }
        auto spans = terminals_.find(port);
        if (spans == terminals_.end()) {
            throw SchematicError(schematic_.path + ": port " + port + " of " + schematic_.name +
                                 " reaches no device in the floor plan");
        }
        int track = track_of(port, "is a port");
        Coord y = track_y(track);
        Coord low, high;
        if (track >= kFirstTopTrack) {
            low = slice::kVddqY + frame::kStackPadHalfY + r::M2_b;
            high = low + 1200;
        } else {
            high = std::min<Coord>(slice::kVddqY - frame::kStackPadHalfY - r::M2_b, y + 600);
            low = high - 1200;
        }
        Coord leftmost = spans->second.front().first;
        for (const auto& span : spans->second) leftmost = std::min(leftmost, span.first);
        Coord nearest = ceil_to(leftmost, slice::kMetal2Pitch, slice::kMetal2Offset);
        auto clashes = [&](Coord candidate) {
            Rect pin(candidate - kJumperHalf - r::M2_b, low, candidate + kJumperHalf + r::M2_b, high);
            return std::any_of(shapes_.begin(), shapes_.end(), [&](const Shape& t) {
                return t.layer == layers_.metal2 && t.rect.x0 < pin.x1 && t.rect.x1 > pin.x0 &&
                       t.rect.y0 < pin.y1 + r::M2_b && t.rect.y1 > pin.y0 - r::M2_b;
            });
        };
        // The nearest free track, left before right
        Coord x = -1;
        for (Coord step = 0; x < 0 && step <= right_edge_; step += slice::kMetal2Pitch) {
            for (Coord candidate : {nearest - step, nearest + step}) {
                bool inside = candidate - kJumperHalf >= r::M2_b / 2 && candidate + kJumperHalf <= right_edge_;
                if (x < 0 && inside && !clashes(candidate)) {
                    x = candidate;
                }
            }
        }
        if (x < 0) {
            throw geom::GeometryError("no free Metal2 track for pin " + port + " of " + schematic_.name);
        }
        Rect pin(x - kJumperHalf, low, x + kJumperHalf, high);
        add(layers_.metal2, pin, port);
        Coord via = via_y(track);
        add(layers_.via1, Rect(x - kViaHalf, via - kViaHalf, x + kViaHalf, via + kViaHalf), port);
        add(layers_.metal1, via_pad(x, track), port);
        auto& wire_spans = terminals_[port];
        wire_spans.push_back({x - kViaPadAlong, x + kViaPadAlong});
        pins.push_back({port, "INPUT", pin});
    }
    return pins;
}

void Planner::check_spacing() const {
    stick::check_spacing(shapes_,
                         {{layers_.metal1, r::M1_b, "Metal1"},
                          {layers_.metal2, r::M2_b, "Metal2"},
                          {layers_.gatpoly, r::Gat_b, "GatPoly"},
                          {layers_.via1, r::V1_b, "Via1"},
                          {layers_.cont, r::Cnt_b, "Cont"}},
                         schematic_.name);
}

CellViews Planner::build() {
    resolve();
    place();
    draw_devices();
    draw_gate_pads();
    draw_contacts();
    std::vector<frame::SignalPin> pins = draw_pins();
    draw_wires();
    check_spacing();

    Coord needed = right_edge_ + kEdgeMargin;
    for (const Shape& t : shapes_) {
        needed = std::max(needed, t.rect.x1 + r::M2_b / 2 + geom::kGrid);
    }
    Coord width = (needed + slice::kSiteWidth - 1) / slice::kSiteWidth * slice::kSiteWidth;

    CellViews views;
    views.layout = std::make_unique<geom::Cell>(schematic_.name);
    geom::Cell& cell = *views.layout;
    for (const Shape& t : shapes_) {
        cell.add(t.layer, t.rect);
    }
    frame::Rails rails = frame::draw(cell, layers_, width, true);
    views.abstract = frame::abstract(cell, layers_, schematic_, rails, pins, width, "CORE");
    return views;
}

}  // namespace

Coord track_y(int track) { return slice::kMetal1Offset + track * slice::kMetal1Pitch; }

void check_spacing(const std::vector<Shape>& shapes, const std::vector<Space>& rules, const std::string& cell) {
    auto gaps = [](const Rect& a, const Rect& b) {
        return std::make_pair(std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1}),
                              std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1}));
    };
    for (const Space& rule : rules) {
        std::vector<const Shape*> on_layer;
        for (const Shape& shape : shapes) {
            if (shape.layer == rule.layer) on_layer.push_back(&shape);
        }

        // Pieces of one net that touch form one polygon
        std::vector<std::size_t> group(on_layer.size());
        for (std::size_t i = 0; i < group.size(); ++i) group[i] = i;
        std::function<std::size_t(std::size_t)> root = [&](std::size_t i) {
            return group[i] == i ? i : group[i] = root(group[i]);
        };
        for (std::size_t a = 0; a < on_layer.size(); ++a) {
            for (std::size_t b = a + 1; b < on_layer.size(); ++b) {
                auto [dx, dy] = gaps(on_layer[a]->rect, on_layer[b]->rect);
                bool same = on_layer[a]->net == on_layer[b]->net || on_layer[a]->net.empty() ||
                            on_layer[b]->net.empty();
                if (dx == 0 && dy == 0 && same) group[root(a)] = root(b);
            }
        }

        for (std::size_t a = 0; a < on_layer.size(); ++a) {
            for (std::size_t b = a + 1; b < on_layer.size(); ++b) {
                if (root(a) == root(b)) continue;
                const Shape& s = *on_layer[a];
                const Shape& t = *on_layer[b];
                auto [dx, dy] = gaps(s.rect, t.rect);
                double distance = std::sqrt(static_cast<double>(dx * dx + dy * dy));
                if ((dx == 0 && dy == 0) || distance < rule.space) {
                    std::ostringstream message;
                    message << "the floor plan of " << cell << " brings " << rule.name << " of " << s.net << " at ("
                            << s.rect.x0 << ", " << s.rect.y0 << ") within " << static_cast<Coord>(distance)
                            << " nm of " << t.net << " at (" << t.rect.x0 << ", " << t.rect.y0 << "), under the "
                            << rule.space << " nm it needs";
                    throw geom::GeometryError(message.str());
                }
            }
        }
    }
}

Diagram::Diagram(const Subcircuit& schematic) : schematic_(schematic) {}

void Diagram::run(std::vector<std::string> nmos, std::vector<std::string> pmos) {
    runs_.push_back({std::move(nmos), std::move(pmos), next_tile_});
    next_tile_ = false;
}

void Diagram::tile() { next_tile_ = true; }

void Diagram::route(const std::string& net, int track) {
    bool band = track >= kFirstBandTrack && track <= kLastBandTrack;
    bool top = track >= kFirstTopTrack && track <= kLastTopTrack;
    if (!band && !top) {
        throw geom::GeometryError("track " + std::to_string(track) + " of net " + net +
                                  " is neither a band track nor a top track");
    }
    tracks_[net] = track;
}

CellViews draw(const Diagram& diagram, const tech::LayerMap& layer_map) {
    tech::Layers layers(layer_map);
    Planner planner(diagram, layers);
    return planner.build();
}

}  // namespace indels::cells::stick
