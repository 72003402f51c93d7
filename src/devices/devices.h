#pragma once

#include <vector>

#include "geom/geometry.h"
#include "tech/layers.h"

namespace indels::devices {

using geom::Cell;
using geom::Coord;
using geom::Point;
using geom::Rect;

// CONTACTS AND VIAS
Rect contact(Cell& cell, const tech::Layers& layers, const Point& centre);
Rect via1(Cell& cell, const tech::Layers& layers, const Point& centre);
Rect via2(Cell& cell, const tech::Layers& layers, const Point& centre);

// Contacts spread evenly over a diffusion column from bottom to top of its Activ.
std::vector<Rect> contact_rects(Coord x, Coord bottom, Coord top);
std::vector<Rect> contact_column(Cell& cell, const tech::Layers& layers, Coord x, Coord bottom,
                                 Coord top);

// X plan of one diffusion strip: gates left to right and the contacted columns
// between and around them. Gate j is fingered from gate j+1 when the gap between
// them holds a contact column, and stacked in series with it when not.
struct StripPlan {
    Coord active_left = 0;
    Coord active_right = 0;
    std::vector<Coord> gate_left;
    std::vector<Coord> gate_length;  // the longest of the devices drawn on this gate
    std::vector<Coord> column_x;     // contact columns, left to right
};

StripPlan plan_strip(Coord first_column_x, const std::vector<Coord>& gate_lengths,
                     const std::vector<bool>& contacted_gaps);

// One sg13_lv_nmos or sg13_lv_pmos strip on the plan: Activ from bottom to top, a
// gate of lengths[j] on each planned gate, contacts in each column. Gate poly runs
// from the outer end cap to poly_reach, where the caller joins the gates. The
// template's well line sets the implant, so the strip draws none.
void draw_strip(Cell& cell, const tech::Layers& layers, const StripPlan& plan,
                const std::vector<Coord>& lengths, Coord bottom, Coord top, Coord poly_reach);

// TAPS
// ptap1 under the VSS rail and ntap1 under the VDD rail, from left to right,
// with a contact at the centre of every site.
constexpr Coord kTapHalfHeight = 150;     // Activ about the rail's centre line
constexpr Coord kTapImplantHalfHeight = 180;  // pSD of a ptap1
constexpr Coord kTapImplantOverhang = 70;     // pSD past the strip's ends
void ptap1(Cell& cell, const tech::Layers& layers, Coord left, Coord right, Coord centre_y);
void ntap1(Cell& cell, const tech::Layers& layers, Coord left, Coord right, Coord centre_y);

}  // namespace indels::devices
