#include "devices/devices.h"

#include "tech/rules.h"
#include "tech/template.h"

namespace indels::devices {

namespace r = tech::rules;
using geom::GeometryError;

namespace {

Rect square(const Point& centre, Coord size) {
    return Rect(centre.x - size / 2, centre.y - size / 2, centre.x + size / 2, centre.y + size / 2);
}

Coord floor_to_grid(Coord value) {
    Coord rest = value % geom::kGrid;
    return rest < 0 ? value - rest - geom::kGrid : value - rest;
}

void tap_strip(Cell& cell, const tech::Layers& layers, Coord left, Coord right, Coord centre_y) {
    cell.add(layers.activ,
             Rect(left, centre_y - kTapHalfHeight, right, centre_y + kTapHalfHeight));
    for (Coord x = left + tech::slice::kSiteWidth / 2; x < right; x += tech::slice::kSiteWidth) {
        contact(cell, layers, {x, centre_y});
    }
}

}  // namespace

Rect contact(Cell& cell, const tech::Layers& layers, const Point& centre) {
    Rect r = square(centre, r::Cnt_a);
    cell.add(layers.cont, r);
    return r;
}

Rect via1(Cell& cell, const tech::Layers& layers, const Point& centre) {
    Rect r = square(centre, r::V1_a);
    cell.add(layers.via1, r);
    return r;
}

Rect via2(Cell& cell, const tech::Layers& layers, const Point& centre) {
    Rect r = square(centre, r::V2_a);
    cell.add(layers.via2, r);
    return r;
}

std::vector<Rect> contact_rects(Coord x, Coord bottom, Coord top) {
    Coord room = top - bottom - 2 * r::Cnt_c;
    if (room < r::Cnt_a) {
        throw GeometryError("diffusion of " + std::to_string(top - bottom) +
                            " nm is too narrow for a contact");
    }
    Coord pitch = r::Cnt_a + r::Cnt_b;
    Coord count = (room + r::Cnt_b) / pitch;
    Coord used = count * r::Cnt_a + (count - 1) * r::Cnt_b;
    Coord first = bottom + r::Cnt_c + floor_to_grid((room - used) / 2);
    std::vector<Rect> contacts;
    for (Coord i = 0; i < count; ++i) {
        Coord y = first + i * pitch;
        contacts.push_back(Rect(x - r::Cnt_a / 2, y, x + r::Cnt_a / 2, y + r::Cnt_a));
    }
    return contacts;
}

std::vector<Rect> contact_column(Cell& cell, const tech::Layers& layers, Coord x, Coord bottom,
                                 Coord top) {
    std::vector<Rect> contacts = contact_rects(x, bottom, top);
    for (const Rect& c : contacts) {
        cell.add(layers.cont, c);
    }
    return contacts;
}

StripPlan plan_strip(Coord first_column_x, const std::vector<Coord>& gate_lengths,
                     const std::vector<bool>& contacted_gaps) {
    if (gate_lengths.empty()) {
        throw GeometryError("a strip needs at least one gate");
    }
    if (contacted_gaps.size() + 1 != gate_lengths.size()) {
        throw GeometryError("a strip of " + std::to_string(gate_lengths.size()) + " gates has " +
                            std::to_string(gate_lengths.size() - 1) + " gaps, not " +
                            std::to_string(contacted_gaps.size()));
    }
    StripPlan plan;
    plan.active_left = first_column_x - r::Cnt_a / 2 - r::Cnt_c;
    plan.column_x.push_back(first_column_x);
    Coord x = first_column_x + r::Cnt_a / 2 + r::Cnt_f;
    for (std::size_t j = 0; j < gate_lengths.size(); ++j) {
        if (gate_lengths[j] < r::Gat_a) {
            throw GeometryError("gate length " + std::to_string(gate_lengths[j]) +
                                " nm is below Gat.a");
        }
        plan.gate_left.push_back(x);
        plan.gate_length.push_back(gate_lengths[j]);
        x += gate_lengths[j];
        if (j + 1 < gate_lengths.size()) {
            if (contacted_gaps[j]) {
                Coord column = x + r::Cnt_f + r::Cnt_a / 2;
                plan.column_x.push_back(column);
                x = column + r::Cnt_a / 2 + r::Cnt_f;
            } else {
                x += r::Gat_b;
            }
        }
    }
    Coord last_column = x + r::Cnt_f + r::Cnt_a / 2;
    plan.column_x.push_back(last_column);
    plan.active_right = last_column + r::Cnt_a / 2 + r::Cnt_c;
    return plan;
}

void draw_strip(Cell& cell, const tech::Layers& layers, const StripPlan& plan,
                const std::vector<Coord>& lengths, Coord bottom, Coord top, Coord poly_reach) {
    if (lengths.size() != plan.gate_left.size()) {
        throw GeometryError("strip drawn with " + std::to_string(lengths.size()) +
                            " gate lengths on a plan of " +
                            std::to_string(plan.gate_left.size()) + " gates");
    }
    if (top - bottom < r::Act_a) {
        throw GeometryError("transistor width below Act.a");
    }
    cell.add(layers.activ, Rect(plan.active_left, bottom, plan.active_right, top));
    bool poly_upwards = poly_reach >= top;
    for (std::size_t j = 0; j < lengths.size(); ++j) {
        if (lengths[j] > plan.gate_length[j] || lengths[j] < r::Gat_a) {
            throw GeometryError("gate " + std::to_string(j) + " length does not fit its plan");
        }
        Coord left = plan.gate_left[j];
        Coord outer = poly_upwards ? bottom - r::Gat_c : top + r::Gat_c;
        cell.add(layers.gatpoly, Rect(left, outer, left + lengths[j], poly_reach));
    }
    for (Coord x : plan.column_x) {
        contact_column(cell, layers, x, bottom, top);
    }
}

void ptap1(Cell& cell, const tech::Layers& layers, Coord left, Coord right, Coord centre_y) {
    tap_strip(cell, layers, left, right, centre_y);
    cell.add(layers.psd, Rect(left - kTapImplantOverhang, centre_y - kTapImplantHalfHeight,
                              right + kTapImplantOverhang, centre_y + kTapImplantHalfHeight));
}

void ntap1(Cell& cell, const tech::Layers& layers, Coord left, Coord right, Coord centre_y) {
    tap_strip(cell, layers, left, right, centre_y);
}

}  // namespace indels::devices
