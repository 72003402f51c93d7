#include <algorithm>
#include <cmath>

#include "cells/stick_layer.h"

namespace indels::cells::stick::layer {

namespace {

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

class Placer {
public:
    explicit Placer(const Diagram& diagram) : diagram_(diagram), schematic_(diagram.schematic()) {}

    Placement run() {
        resolve();
        place();
        lay_diffusion();
        return {runs_, right_edge_};
    }

private:
    const Diagram& diagram_;
    const Subcircuit& schematic_;
    std::vector<PlacedRun> runs_;
    std::map<std::string, int> uses_;  // device name -> times placed
    Coord right_edge_ = 0;
    Coord pitch_ = 0;  // of the tiles, once measured
    Coord phase_ = 0;  // of the first tile's start past a Metal2 track
    std::vector<Coord> tile_starts_, tile_ends_;

    std::string where(const Device& device) const { return cells::where(schematic_, device); }
    static std::string fingers(const Device& device) { return "ng=" + std::to_string(device.fingers); }
    static std::string times(int count) {
        return count == 1 ? "once" : count == 2 ? "twice" : std::to_string(count) + " times";
    }
    void check_width(const Device& device, bool nmos) const;
    Coord stack_offset(const Gate& left, const Gate& right) const;
    const Device& device(const std::string& name, bool nmos) const;
    bool internal(const std::string& net) const;

    void resolve();
    void check_rails() const;
    void place();
    void place_pass();
    void lay_diffusion();
};

const Device& Placer::device(const std::string& name, bool nmos) const {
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
bool Placer::internal(const std::string& net) const {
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

// RESOLVE
// Each device must sit between contacts of its own source and drain, with the
// bulk, size and form that the rows draw.
void Placer::resolve() {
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
                if (uses_[d.name] > d.fingers) {
                    throw SchematicError(where(d) + " is placed " + times(uses_[d.name]) +
                                         " in the floor plan, more than its " + fingers(d) + " allows");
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
                if (d.multiplier != 1) {
                    throw SchematicError(where(d) + " has m=" + std::to_string(d.multiplier) +
                                         ", a multiplier, which the floor plan does not draw");
                }
                if (d.length < r::Gat_a) {
                    throw SchematicError(where(d) + " length " + std::to_string(d.length) +
                                         " nm is below Gat.a, " + std::to_string(r::Gat_a) + " nm");
                }
                check_width(d, nmos);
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
                if (first && finger_width(*d) != finger_width(*first)) {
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
        if (uses_[d.name] != d.fingers) {
            throw SchematicError(where(d) + " is placed " + times(uses_[d.name]) + " in the floor plan, and its " +
                                 fingers(d) + " asks for " + std::to_string(d.fingers) + " fingers");
        }
    }
    check_rails();
}

// Each finger is w/ng wide on the 5 nm grid, from one contact's Activ up to what its
// row holds.
void Placer::check_width(const Device& d, bool nmos) const {
    std::string written = width_as_written(schematic_, d);
    if (d.width % (static_cast<Coord>(d.fingers) * geom::kGrid) != 0) {
        throw SchematicError(written + ", which " + fingers(d) + " does not split into fingers on the " +
                             std::to_string(geom::kGrid) + " nm grid");
    }
    Coord width = finger_width(d);
    std::string each =
        d.fingers == 1 ? "" : ", " + std::to_string(width) + " nm in each of " + std::to_string(d.fingers) + " fingers";
    if (width < kNarrowest) {
        throw SchematicError(written + each + ", narrower than the " + std::to_string(kNarrowest) +
                             " nm that one contact needs");
    }
    Coord widest = nmos ? kMaxNmosWidth : kMaxPmosWidth;
    if (width > widest) {
        throw SchematicError(written + each + ", wider than the " + std::to_string(widest) + " nm that " +
                             (nmos ? "M1.b to the Via1 pads on track " + std::to_string(kGateTrack) +
                                         " leaves an NMOS finger"
                                   : std::string("pSD.i under the ntap1 implant leaves a PMOS finger")));
    }
}

// Rails leave the NMOS row for VSS and the PMOS row for VDDQ, and every contact
// stands beside a device of its row.
void Placer::check_rails() const {
    for (const PlacedRun& run : runs_) {
        for (std::size_t i = 0; i < run.contacts.size(); ++i) {
            const Position& position = run.contacts[i];
            std::size_t parts = std::max(position.nmos.nets.size(), position.pmos.nets.size());
            for (std::size_t part = 0; part < parts; ++part) {
                for (bool nmos : {true, false}) {
                    const RowContact& row = nmos ? position.nmos : position.pmos;
                    Hold h = hold(row, part);
                    if (h != Hold::rail && h != Hold::joined) continue;
                    const std::string& net = net_at(row, part);
                    if (!device_beside(run, i, part, nmos)) {
                        throw SchematicError(schematic_.path + ": the floor plan of " + schematic_.name +
                                             " has a contact of " + net + " with no device beside it");
                    }
                    if (net == "VSS" && !nmos) {
                        throw SchematicError(schematic_.path + ": the floor plan puts VSS in the PMOS row");
                    }
                    if (net == "VDDQ" && nmos) {
                        throw SchematicError(schematic_.path + ": the floor plan puts VDDQ in the NMOS row");
                    }
                    if (net == "VDD") {
                        throw SchematicError(schematic_.path + ": the floor plan takes a source from VDD, "
                                             "and the delay cells' sources sit on VDDQ");
                    }
                }
            }
        }
    }
}

// PLACE
// Columns stand as close as the rules allow. Each contact column that a jumper joins
// takes the nearest Metal2 track within reach, and moves right until its Metal1
// pieces keep M1.b from the columns before it and its jumper keeps M2.b from the
// VDDQ stacks. A jumper that climbs to the top tracks keeps a free Metal2 track on
// either side, since it runs the band's height beside its neighbours.
//
// A first pass lets each tile start where the last one ended and measures the
// longest, and the second starts every tile a whole number of that pitch after the
// first, so that all tiles are equal. Where a tile's columns find their tracks
// depends on where it starts between two Metal2 tracks, so the first pass is run
// at every start on the grid and the shortest longest tile sets the start.
void Placer::place() {
    auto longest_tile = [&] {
        Coord longest = 0;
        for (std::size_t i = 0; i + 1 < tile_starts_.size(); ++i) {
            longest = std::max(longest, tile_ends_[i] - tile_starts_[i]);
        }
        return longest;
    };

    pitch_ = 0;
    phase_ = 0;
    place_pass();
    if (tile_starts_.size() < 2) {
        return;
    }

    // Tile phase
    Coord best_phase = 0, best = longest_tile();
    for (Coord phase = geom::kGrid; phase < slice::kMetal2Pitch; phase += geom::kGrid) {
        phase_ = phase;
        try {
            place_pass();
        } catch (const geom::GeometryError&) {
            continue;  // a start where a column finds no place
        }
        if (longest_tile() < best) {
            best = longest_tile();
            best_phase = phase;
        }
    }

    phase_ = best_phase;
    pitch_ = ceil_to(best, slice::kMetal2Pitch, 0);
    place_pass();
}

void Placer::place_pass() {
    Coord cursor = kEdgeMargin + r::Cnt_c + kContactHalf;
    tile_starts_.clear();
    tile_ends_.clear();
    right_edge_ = 0;
    // A flipped neighbour brings its own shapes to the shared side, so the first
    // columns keep half of each space from it.
    Coord nmos_edge = -ceil_to_grid(r::M1_b / 2), pmos_edge = nmos_edge, stub_edge = nmos_edge;
    Coord zone_edge = -ceil_to_grid(r::M2_b / 2);
    Coord previous_jumper = -10 * slice::kMetal2Pitch;
    bool previous_climbs = false;
    const std::vector<Run>& runs = diagram_.runs();
    for (std::size_t k = 0; k < runs_.size(); ++k) {
        PlacedRun& run = runs_[k];
        if (runs[k].tile) {
            Coord start = ceil_to(cursor, slice::kMetal2Pitch, slice::kMetal2Offset + phase_);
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
            Coord stack_gap = 0;
            if (i == 0) {
                x = cursor;
            } else if (any_contact) {
                x = gate_end + kContactToGate;
            } else {
                stack_gap = stack_offset(run.gates[i - 1], run.gates[i]) - run.gates[i - 1].length;
                x = gate_end + stack_gap / 2;
            }
            x = ceil_to_grid(x);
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
                    const std::string& net =
                        n == Hold::joined ? net_at(position.nmos, part) : net_at(position.pmos, part);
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
                        if (joined && (top || previous_climbs)) {
                            fits = fits && jumper >= previous_jumper + 2 * slice::kMetal2Pitch;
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
                if (joined) {
                    previous_jumper = chosen_jumper;
                    previous_climbs = top;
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
                gate.left = ceil_to_grid(any_contact ? right + kContactToGate : right + stack_gap - stack_gap / 2);
                gate_end = gate.left + gate.length;
            }
        }
        cursor = run.contacts.back().x.back() + kBreakPitch;
        right_edge_ = std::max(right_edge_, run.contacts.back().x.back() + kContactHalf + r::Cnt_c);
    }
}

// STACKS
// Two gates with no contact between them stand as close as their poly, gate
// contacts and contact Metal1 allow, Gat.b apart at least. A gate contact is wider
// than its gate, so a pad beside a neighbour's poly, or two pads on neighbouring
// tracks, push the gates further apart. Returns the least distance from the left
// gate's left edge to the right one's.
Coord Placer::stack_offset(const Gate& left, const Gate& right) const {
    struct Piece {
        int layer;  // 0 poly, 1 contact, 2 Metal1
        Rect rect;
        std::string net;
    };
    const Coord spaces[] = {r::Gat_b, r::Cnt_b, r::M1_b};
    auto footprint = [&](Gate gate) {
        gate.left = 0;
        std::vector<Piece> pieces;
        for (const Poly& poly : gate_poly(gate)) pieces.push_back({0, poly.rect, poly.net});
        for (const GatePad& pad : gate_pads(diagram_, gate)) {
            const std::string& net = pad.device->gate;
            pieces.push_back({0, pad.pad, net});
            pieces.push_back({0, pad.poly, net});
            pieces.push_back({1, pad.contact, net});
            pieces.push_back({2,
                              Rect(pad.contact.x0 - r::M1_c1, pad.contact.y0, pad.contact.x1 + r::M1_c1,
                                   pad.contact.y1),
                              net});
        }
        return pieces;
    };

    Coord offset = left.length + r::Gat_b;
    for (const Piece& a : footprint(left)) {
        for (const Piece& b : footprint(right)) {
            if (a.layer != b.layer || a.net == b.net) continue;
            Coord space = spaces[a.layer];
            Coord dy = std::max<Coord>({0, a.rect.y0 - b.rect.y1, b.rect.y0 - a.rect.y1});
            if (dy >= space) continue;
            Coord dx = static_cast<Coord>(std::ceil(std::sqrt(static_cast<double>(space * space - dy * dy))));
            while (dx * dx + dy * dy < space * space) ++dx;
            offset = std::max(offset, a.rect.x1 - b.rect.x0 + dx);
        }
    }
    return ceil_to_grid(offset);
}

// DIFFUSION
// Activ runs from a run's first contact to its last, broken where a row's contact
// splits, at the finger width of the devices in each piece.
void Placer::lay_diffusion() {
    constexpr Coord kHalfActive = kContactHalf + r::Cnt_c;
    for (PlacedRun& run : runs_) {
        for (bool nmos : {true, false}) {
            Coord bottom = nmos ? kNmosBottom : kPmosBottom;
            Coord start = -1;
            const Device* device = nullptr;
            auto close = [&](Coord right, const std::string& net) {
                if (!device) {
                    throw SchematicError(schematic_.path + ": the floor plan of " + schematic_.name +
                                         " has a contact of " + net + " with no device beside it");
                }
                run.diffusions.push_back({Rect(start, bottom, right, bottom + finger_width(*device)), device});
                start = -1;
                device = nullptr;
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
                    device = d;
                } else {
                    close(position.x.back() + kHalfActive, row.nets.back());
                }
            }
        }
    }
}

}  // namespace

std::vector<Poly> gate_poly(const Gate& gate) {
    std::vector<Poly> poly;
    Coord n_top = 0, p_bottom = 0;
    if (gate.nmos) {
        n_top = kNmosBottom + finger_width(*gate.nmos) + r::Gat_c;
        poly.push_back({Rect(gate.left, kNmosBottom - r::Gat_c, gate.left + gate.nmos->length, n_top),
                        gate.nmos->gate});
    }
    if (gate.pmos) {
        p_bottom = kPmosBottom - r::Gat_c;
        poly.push_back({Rect(gate.left, p_bottom, gate.left + gate.pmos->length,
                             kPmosBottom + finger_width(*gate.pmos) + r::Gat_c),
                        gate.pmos->gate});
    }
    if (gate.nmos && gate.pmos && gate.nmos->gate == gate.pmos->gate) {
        poly.push_back({Rect(gate.left, n_top, gate.left + gate.length, p_bottom), gate.nmos->gate});
    }
    return poly;
}

const Device* device_beside(const PlacedRun& run, std::size_t contact, std::size_t part, bool nmos) {
    const Position& position = run.contacts[contact];
    bool split = (nmos ? position.nmos : position.pmos).nets.size() == 2;
    if (contact < run.gates.size() && !(split && part == 0)) {
        const Device* d = nmos ? run.gates[contact].nmos : run.gates[contact].pmos;
        if (d) return d;
    }
    if (contact > 0 && !(split && part == 1)) {
        return nmos ? run.gates[contact - 1].nmos : run.gates[contact - 1].pmos;
    }
    return nullptr;
}

Placement place(const Diagram& diagram) { return Placer(diagram).run(); }

}  // namespace indels::cells::stick::layer

namespace indels::cells::stick {

Diagram::Diagram(const Subcircuit& schematic) : schematic_(schematic) {}

void Diagram::run(std::vector<std::string> nmos, std::vector<std::string> pmos) {
    runs_.push_back({std::move(nmos), std::move(pmos), next_tile_});
    next_tile_ = false;
}

void Diagram::tile() { next_tile_ = true; }

}  // namespace indels::cells::stick
