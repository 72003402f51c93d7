#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>

#include "cells/stick_layer.h"
#include "devices/devices.h"

namespace indels::cells::stick {

namespace {

using namespace layer;

class Painter {
public:
    Painter(const Diagram& diagram, const tech::Layers& layers, const Placement& placement, const Routing& routing)
        : schematic_(diagram.schematic()), layers_(layers), placement_(placement), routing_(routing) {}

    CellViews build();

private:
    const Subcircuit& schematic_;
    const tech::Layers& layers_;
    const Placement& placement_;
    const Routing& routing_;
    std::vector<Shape> shapes_;

    void draw_devices();
    void draw_gate_pads();
    void draw_contacts();
    void draw_jumper(const Link& link);
    void draw_pins();
    void draw_wires();
    void check_spacing() const;

    void add(const geom::Layer& layer, const Rect& rect, const std::string& net) {
        shapes_.push_back({layer, rect, net});
    }
};

// DEVICES
void Painter::draw_devices() {
    for (const PlacedRun& run : placement_.runs) {
        for (const Diffusion& diffusion : run.diffusions) {
            add(layers_.activ, diffusion.rect, "");
        }
        for (const Gate& gate : run.gates) {
            for (const Poly& poly : gate_poly(gate)) {
                add(layers_.gatpoly, poly.rect, poly.net);
            }
        }
    }
}

// GATE CONTACTS
void Painter::draw_gate_pads() {
    for (const GatePad& pad : routing_.pads) {
        const std::string& net = pad.device->gate;
        add(layers_.gatpoly, pad.pad, net);
        add(layers_.gatpoly, pad.poly, net);
        add(layers_.cont, pad.contact, net);
    }
}

// CONTACT COLUMNS
void Painter::draw_contacts() {
    for_each_column(placement_, [&](std::size_t k, std::size_t i, std::size_t part) {
        Coord x = placement_.runs[k].contacts[i].x[part];
        for (bool nmos : {true, false}) {
            auto found = routing_.strips.find({k, i, part, nmos});
            if (found == routing_.strips.end()) continue;
            const Strip& strip = found->second;
            for (const Rect& contact : devices::contact_rects(x, strip.bottom, strip.top)) {
                add(layers_.cont, contact, strip.net);
            }
            for (const Rect& metal : strip.metal1) {
                add(layers_.metal1, metal, strip.net);
            }
            if (strip.net == "VDDQ") {
                for (const frame::Shape& shape : frame::vddq_stack(layers_, x)) {
                    add(shape.layer, shape.rect, "VDDQ");
                }
            }
        }
        auto link = routing_.links.find({k, i, part});
        if (link != routing_.links.end() && link->second.drawn) {
            draw_jumper(link->second);
        }
    });
}

void Painter::draw_jumper(const Link& link) {
    Coord x = link.x;
    for (Coord y : link.vias) {
        add(layers_.via1, Rect(x - kViaHalf, y - kViaHalf, x + kViaHalf, y + kViaHalf), link.net);
    }
    add(layers_.metal2, link.metal2, link.net);
}

// PINS
void Painter::draw_pins() {
    for (const InputPin& pin : routing_.inputs) {
        add(layers_.metal2, pin.rect, pin.port);
        Coord via = via_y(pin.track);
        add(layers_.via1, Rect(pin.x - kViaHalf, via - kViaHalf, pin.x + kViaHalf, via + kViaHalf), pin.port);
        add(layers_.metal1, via_pad(pin.x, pin.track), pin.port);
    }
}

// TRACK WIRES
void Painter::draw_wires() {
    for (const Wire& wire : routing_.wires) {
        Coord y = track_y(wire.track);
        add(layers_.metal1, Rect(wire.left, y - kWireHalf, wire.right, y + kWireHalf), wire.net);
        for (Coord x : wire.jumpers) {
            add(layers_.metal1, via_pad(x, wire.track), wire.net);
        }
    }
}

void Painter::check_spacing() const {
    stick::check_spacing(shapes_,
                         {{layers_.metal1, r::M1_b, "Metal1"},
                          {layers_.metal2, r::M2_b, "Metal2"},
                          {layers_.gatpoly, r::Gat_b, "GatPoly"},
                          {layers_.via1, r::V1_b, "Via1"},
                          {layers_.cont, r::Cnt_b, "Cont"}},
                         schematic_.name);
}

CellViews Painter::build() {
    draw_devices();
    draw_gate_pads();
    draw_contacts();
    draw_pins();
    draw_wires();
    check_spacing();

    Coord needed = routing_.right_edge + kEdgeMargin;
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
    views.abstract = frame::abstract(cell, layers_, schematic_, rails, routing_.pins, width, "CORE");
    return views;
}

}  // namespace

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

CellViews draw(const Diagram& diagram, const tech::LayerMap& layer_map) {
    tech::Layers layers(layer_map);
    Placement placement = place(diagram);
    Routing routing = assign_tracks(diagram, placement);
    return Painter(diagram, layers, placement, routing).build();
}

}  // namespace indels::cells::stick
