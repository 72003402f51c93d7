#include <algorithm>
#include <cmath>

#include "cells/stick_layer.h"

namespace indels::cells::stick::layer {

namespace {

bool climbs(const Diagram& diagram, const std::string& net) {
    auto track = diagram.tracks().find(net);
    return track != diagram.tracks().end() && track->second >= kFirstTopTrack;
}

class Router {
public:
    Router(const Diagram& diagram, const Placement& placement)
        : diagram_(diagram), schematic_(diagram.schematic()), placement_(placement) {}

    Routing run() {
        place_gate_contacts();
        link_columns();
        place_pins();
        lay_wires();
        check_covered_tracks();
        return routing_;
    }

private:
    const Diagram& diagram_;
    const Subcircuit& schematic_;
    const Placement& placement_;
    Routing routing_;
    std::map<std::string, std::set<Coord>> jumpers_;  // net -> jumper x
    std::map<std::string, std::vector<std::pair<Coord, Coord>>> terminals_;  // net -> x spans on its track
    std::vector<Rect> metal2_;  // drawn so far, for the pins

    void place_gate_contacts();
    void link_columns();
    void place_pins();
    void lay_wires();
    void check_covered_tracks();
    Strip strip(const PlacedRun& run, std::size_t contact, std::size_t part, bool nmos, const Link& link) const;
};

// GATE CONTACTS
void Router::place_gate_contacts() {
    for (const PlacedRun& run : placement_.runs) {
        for (const Gate& gate : run.gates) {
            for (const GatePad& pad : gate_pads(diagram_, gate)) {
                routing_.pads.push_back(pad);
                terminals_[pad.device->gate].push_back({pad.contact.x0 - r::M1_c1, pad.contact.x1 + r::M1_c1});
            }
        }
    }
}

// JUMPERS
// Every contact column of a signal reaches the Metal2 jumper on its track: the
// NMOS through a piece in the row, the PMOS through a stub down to the stub track,
// or through a piece in the row when the jumper climbs to the top tracks.
void Router::link_columns() {
    for_each_column(placement_, [&](std::size_t k, std::size_t i, std::size_t part) {
        const PlacedRun& run = placement_.runs[k];
        const Position& position = run.contacts[i];
        Coord x = position.x[part];
        if (hold(position.pmos, part) == Hold::rail && net_at(position.pmos, part) == "VDDQ") {
            metal2_.push_back(Rect(x - frame::kStackPadHalfX, slice::kVddqY - frame::kStackPadHalfY,
                                   x + frame::kStackPadHalfX, slice::kVddqY + frame::kStackPadHalfY));
        }
        Link link;
        link.x = position.jumper[part];
        for (bool nmos : {true, false}) {
            const RowContact& row = nmos ? position.nmos : position.pmos;
            if (hold(row, part) != Hold::joined) continue;
            const std::string& net = net_at(row, part);
            if (!link.net.empty() && link.net != net) {
                throw SchematicError(schematic_.path + ": the floor plan puts " + link.net + " and " + net +
                                     " in one column, which joins one net");
            }
            link.net = net;
            link.climbs = climbs(diagram_, net);
        }
        for (bool nmos : {true, false}) {
            Hold h = hold(nmos ? position.nmos : position.pmos, part);
            if (h == Hold::rail || h == Hold::joined) {
                routing_.strips[{k, i, part, nmos}] = strip(run, i, part, nmos, link);
            }
        }
        if (link.net.empty()) {
            return;
        }
        if (hold(position.nmos, part) == Hold::joined) {
            link.vias.push_back(kNmosViaY);
        }
        if (hold(position.pmos, part) == Hold::joined) {
            link.vias.push_back(link.climbs ? kPmosViaY : kStubY);
        }

        // A net of one column with no gate, such as a dummy's output, needs no track.
        auto track = diagram_.tracks().find(link.net);
        if (track != diagram_.tracks().end()) {
            Coord y = via_y(track->second);
            if (std::find(link.vias.begin(), link.vias.end(), y) == link.vias.end()) link.vias.push_back(y);
            terminals_[link.net].push_back({link.x - kViaPadAlong, link.x + kViaPadAlong});
        }
        if (link.vias.size() >= 2) {
            Coord low = *std::min_element(link.vias.begin(), link.vias.end()) - kViaHalf - r::M2_c1;
            Coord high = *std::max_element(link.vias.begin(), link.vias.end()) + kViaHalf + r::M2_c1;
            Coord shortest = ceil_to_grid((r::M2_d + 2 * kJumperHalf - 1) / (2 * kJumperHalf));
            if (high - low < shortest) {
                high = low + shortest;
            }
            link.metal2 = Rect(link.x - kJumperHalf, low, link.x + kJumperHalf, high);
            link.drawn = true;
            metal2_.push_back(link.metal2);
            jumpers_[link.net].insert(link.x);
        }
        routing_.links[{k, i, part}] = link;
    });
}

// Rails leave their rows for the rails and the VDDQ track. A signal's NMOS reaches
// its jumper through a piece in the row, and its PMOS through a stub down to the
// stub track, or through a piece in the row when the jumper climbs to the top tracks.
Strip Router::strip(const PlacedRun& run, std::size_t contact, std::size_t part, bool nmos,
                    const Link& link) const {
    const Position& position = run.contacts[contact];
    Strip strip;
    strip.net = net_at(nmos ? position.nmos : position.pmos, part);
    strip.device = device_beside(run, contact, part, nmos);
    strip.bottom = nmos ? kNmosBottom : kPmosBottom;
    strip.top = strip.bottom + finger_width(*strip.device);
    Coord x = position.x[part];
    Coord jumper = link.x;
    Coord strip_bottom = strip.bottom - kStripOverhang;
    Coord strip_top = strip.top + kStripOverhang;
    if (strip.net == "VSS") {
        strip.metal1 = {Rect(x - kContactHalf, 0, x + kContactHalf, strip_top)};
    } else if (strip.net == "VDDQ") {
        Coord via_low = slice::kVddqY - kViaHalf - r::V1_c1;
        Coord via_high = slice::kVddqY + kViaHalf + r::V1_c1;
        strip.metal1 = {Rect(x - kViaPadAcross, std::min(strip_bottom, via_low), x + kViaPadAcross,
                             std::max(strip_top, via_high))};
    } else if (nmos) {
        // Carry a tall finger's contacts up on a plain strip. A piece that long would be a
        // wide line beside the next column and need M1.e's 220 nm.
        strip.metal1 = {Rect(position.piece_left[part], kPieceBottom, position.piece_right[part], kPieceTop)};
        if (strip_top > kPieceTop) {
            strip.metal1.push_back(Rect(x - kContactHalf, kPieceBottom, x + kContactHalf, strip_top));
        }
    } else if (link.climbs) {
        strip.metal1 = {Rect(x - kContactHalf, kPmosStripBottom, x + kContactHalf, strip_top),
                        Rect(std::min(x - kContactHalf, jumper - kViaPadAcross), strip_bottom,
                             std::max(x + kContactHalf, jumper + kViaPadAcross), kPmosViaY + kViaPadAlong)};
    } else {
        strip.metal1 = {Rect(x - kContactHalf, kStubY - kViaPadAcross, x + kContactHalf, strip_top),
                        Rect(std::min(x - kContactHalf, jumper - kViaPadAlong), kStubY - kViaPadAcross,
                             std::max(x + kContactHalf, jumper + kViaPadAlong), kStubY + kViaPadAcross)};
    }
    return strip;
}

// PINS
// An output's pin is its jumper. An input takes the first free Metal2 track at or
// left of its leftmost gate, over the band or above the VDDQ track for a top track.
void Router::place_pins() {
    for (const std::string& port : schematic_.ports) {
        if (is_rail(port)) {
            continue;
        }
        if (jumpers_.count(port)) {
            Coord x = *jumpers_[port].begin();
            for (const auto& [key, link] : routing_.links) {
                if (link.drawn && link.net == port && link.x == x) {
                    routing_.pins.push_back({port, "OUTPUT", link.metal2});
                    break;
                }
            }
            continue;
        }
        auto spans = terminals_.find(port);
        if (spans == terminals_.end()) {
            throw SchematicError(schematic_.path + ": port " + port + " of " + schematic_.name +
                                 " reaches no device in the floor plan");
        }
        int track = track_of(diagram_, port, "is a port");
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
            return std::any_of(metal2_.begin(), metal2_.end(), [&](const Rect& t) {
                return t.x0 < pin.x1 && t.x1 > pin.x0 && t.y0 < pin.y1 + r::M2_b && t.y1 > pin.y0 - r::M2_b;
            });
        };

        // The nearest free track, left before right
        Coord right_edge = placement_.right_edge;
        Coord x = -1;
        for (Coord step = 0; x < 0 && step <= right_edge; step += slice::kMetal2Pitch) {
            for (Coord candidate : {nearest - step, nearest + step}) {
                bool inside = candidate - kJumperHalf >= r::M2_b / 2 && candidate + kJumperHalf <= right_edge;
                if (x < 0 && inside && !clashes(candidate)) {
                    x = candidate;
                }
            }
        }
        if (x < 0) {
            throw geom::GeometryError("no free Metal2 track for pin " + port + " of " + schematic_.name);
        }
        Rect pin(x - kJumperHalf, low, x + kJumperHalf, high);
        metal2_.push_back(pin);
        terminals_[port].push_back({x - kViaPadAlong, x + kViaPadAlong});
        routing_.inputs.push_back({port, track, x, pin});
        routing_.pins.push_back({port, "INPUT", pin});
    }
}

// TRACK WIRES
void Router::lay_wires() {
    for (const auto& [net, columns] : jumpers_) {
        if (columns.size() > 1 && !diagram_.tracks().count(net)) {
            track_of(diagram_, net, "joins " + std::to_string(columns.size()) + " contact columns");
        }
    }
    routing_.right_edge = placement_.right_edge;
    for (const auto& [net, spans] : terminals_) {
        Wire wire;
        wire.net = net;
        wire.track = track_of(diagram_, net, "has terminals");
        wire.left = spans.front().first;
        wire.right = spans.front().second;
        for (const auto& [a, b] : spans) {
            wire.left = std::min(wire.left, a);
            wire.right = std::max(wire.right, b);
        }
        Coord shortest = ceil_to_grid((r::M1_d + r::M1_a - 1) / r::M1_a);
        if (wire.right - wire.left < shortest) {
            wire.right = wire.left + shortest;
        }
        if (jumpers_.count(net)) {
            wire.jumpers = jumpers_.at(net);
        }
        routing_.right_edge = std::max(routing_.right_edge, wire.right);
        routing_.wires.push_back(wire);
    }
}

// COVERED TRACKS
// A wide finger's contacts reach over the lowest band tracks or the top tracks.
// A wire of another net there, or a gate contact over its diffusion, is refused
// before the drawing could short it. A strip that ends just short of its own net's
// wire would leave a notch, so it is drawn on to meet the wire.
void Router::check_covered_tracks() {
    struct TrackMetal {
        std::string net;
        int track;
        Rect rect;
    };
    std::vector<TrackMetal> on_tracks;
    for (const Wire& wire : routing_.wires) {
        Coord y = track_y(wire.track);
        on_tracks.push_back({wire.net, wire.track, Rect(wire.left, y - kWireHalf, wire.right, y + kWireHalf)});
        for (Coord x : wire.jumpers) on_tracks.push_back({wire.net, wire.track, via_pad(x, wire.track)});
    }
    for (const InputPin& pin : routing_.inputs) {
        on_tracks.push_back({pin.port, pin.track, via_pad(pin.x, pin.track)});
    }
    auto gaps = [](const Rect& a, const Rect& b) {
        return std::make_pair(std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1}),
                              std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1}));
    };

    for (const GatePad& pad : routing_.pads) {
        for (const PlacedRun& run : placement_.runs) {
            for (const Diffusion& diffusion : run.diffusions) {
                auto [dx, dy] = gaps(pad.contact, diffusion.rect);
                if (dx * dx + dy * dy >= r::Cnt_e * r::Cnt_e) continue;
                Coord distance = static_cast<Coord>(std::sqrt(static_cast<double>(dx * dx + dy * dy)));
                const Device& d = *diffusion.device;
                throw SchematicError(where(schematic_, d) + " brings its " + std::to_string(finger_width(d)) +
                                     " nm finger within " + std::to_string(distance) +
                                     " nm of the gate contact of net " +
                                     pad.device->gate + " on track " + std::to_string(pad.track) +
                                     ", under Cnt.e of " + std::to_string(r::Cnt_e) + " nm");
            }
        }
    }

    for (auto& [key, strip] : routing_.strips) {
        for (Rect& metal : strip.metal1) {
            for (const TrackMetal& wire : on_tracks) {
                auto [dx, dy] = gaps(metal, wire.rect);
                if (dx * dx + dy * dy >= r::M1_b * r::M1_b) continue;
                if (wire.net != strip.net) {
                    Coord distance = static_cast<Coord>(std::sqrt(static_cast<double>(dx * dx + dy * dy)));
                    const Device& d = *strip.device;
                    throw SchematicError(where(schematic_, d) + " brings the contacts of " + strip.net + " in its " +
                                         std::to_string(finger_width(d)) + " nm finger within " +
                                         std::to_string(distance) + " nm of net " + wire.net +
                                         " on track " + std::to_string(wire.track) + ", under M1.b of " +
                                         std::to_string(r::M1_b) + " nm");
                }
                if (dx == 0 && dy > 0 && metal.y1 < wire.rect.y0) {
                    metal.y1 = wire.rect.y0;
                }
            }
        }
    }
}

}  // namespace

// A gate takes its contact on its net's track. Poly runs from the row to the pad,
// and a column whose rows have two gate nets keeps its two pieces Gat.b apart.
std::vector<GatePad> gate_pads(const Diagram& diagram, const Gate& gate) {
    std::vector<const Device*> rows;
    if (gate.nmos && gate.pmos && gate.nmos->gate == gate.pmos->gate) {
        rows = {gate.nmos};
    } else {
        if (gate.nmos) rows.push_back(gate.nmos);
        if (gate.pmos) rows.push_back(gate.pmos);
    }
    bool shared = rows.size() == 1 && gate.nmos && gate.pmos;
    std::vector<GatePad> pads;
    for (const Device* d : rows) {
        bool nmos = d->model == "sg13_lv_nmos";
        GatePad pad;
        pad.device = d;
        pad.track = track_of(diagram, d->gate, "drives the gate of " + d->name);
        Coord y = track_y(pad.track);
        bool top = pad.track >= kFirstTopTrack;
        if (!shared && nmos && top) {
            throw SchematicError(where(diagram.schematic(), *d) + " takes its gate from track " +
                                 std::to_string(pad.track) + ", above the PMOS row of its column");
        }
        Coord pad_width = std::max(kPadSize, d->length);
        Coord pad_left = gate.left - floor_to_grid((pad_width - d->length) / 2);
        pad.pad = Rect(pad_left, y - kPadSize / 2, pad_left + pad_width, y + kPadSize / 2);

        // Poly from the row to the pad
        Coord row_bottom = nmos ? kNmosBottom : kPmosBottom;
        Coord row_top = row_bottom + finger_width(*d);
        Coord from, to;
        if (shared) {
            from = std::min(pad.pad.y0, kNmosBottom - r::Gat_c);
            to = std::max(pad.pad.y1, kPmosBottom + finger_width(*gate.pmos) + r::Gat_c);
        } else if (pad.pad.y0 >= row_top) {
            from = row_bottom - r::Gat_c;
            to = pad.pad.y1;
        } else {
            from = pad.pad.y0;
            to = row_top + r::Gat_c;
        }
        pad.poly = Rect(gate.left, from, gate.left + d->length, to);
        Coord contact_left = pad.pad.x0 + r::Cnt_d;
        pad.contact = Rect(contact_left, y - kContactHalf, contact_left + r::Cnt_a, y + kContactHalf);
        pads.push_back(pad);
    }
    return pads;
}

int track_of(const Diagram& diagram, const std::string& net, const std::string& why) {
    auto found = diagram.tracks().find(net);
    if (found == diagram.tracks().end()) {
        const Subcircuit& schematic = diagram.schematic();
        throw SchematicError(schematic.path + ": net " + net + " of " + schematic.name + " " + why +
                             ", and the floor plan gives it no track");
    }
    return found->second;
}

Routing assign_tracks(const Diagram& diagram, const Placement& placement) {
    return Router(diagram, placement).run();
}

}  // namespace indels::cells::stick::layer

namespace indels::cells::stick {

Coord track_y(int track) { return tech::slice::kMetal1Offset + track * tech::slice::kMetal1Pitch; }

void Diagram::route(const std::string& net, int track) {
    bool band = track >= kFirstBandTrack && track <= kLastBandTrack;
    bool top = track >= kFirstTopTrack && track <= kLastTopTrack;
    if (!band && !top) {
        throw geom::GeometryError("track " + std::to_string(track) + " of net " + net +
                                  " is neither a band track nor a top track");
    }
    tracks_[net] = track;
}

}  // namespace indels::cells::stick
