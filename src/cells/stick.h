#pragma once

#include <map>
#include <string>
#include <vector>

#include "cells/cell_views.h"
#include "cells/schematic.h"
#include "geom/geometry.h"

// The device layer of branching cells. A cell's generator writes its floor plan as
// a stick diagram: runs of shared diffusion, each a row of NMOS under a row of
// PMOS, with contact columns between gate columns, and a Metal1 track for every net.
namespace indels::cells::stick {

using geom::Coord;

// ROWS
// NMOS stand on the lowest edge that keeps pSD.j to the ptap1 implant, PMOS on
// NW.c above the well line. Between them lie the band tracks, above the PMOS the
// top tracks, all on the template's Metal1 pitch.
constexpr Coord kNmosBottom = 480;
constexpr Coord kPmosBottom = 2830;
constexpr int kFirstBandTrack = 2;
constexpr int kLastBandTrack = 5;
constexpr int kFirstTopTrack = 8;
constexpr int kLastTopTrack = 10;

// The stub track: a PMOS contact column that joins its net through the band reaches
// it straight down, so no gate contact of another net may sit beside it there.
constexpr int kStubTrack = kLastBandTrack;

// WIDEST FINGERS
// An NMOS finger keeps M1.b from its contact strip to a Via1 pad on track 4, so that
// gate contacts keep a band track below the stub track. A PMOS finger keeps pSD.i,
// 300 nm of pSD around its gate, below the ntap1 implant. A narrower finger may still
// cover a track, and the layer refuses a net whose wire would pass over its contacts.
constexpr int kGateTrack = kStubTrack - 1;
constexpr Coord kMaxNmosWidth = 1145;
constexpr Coord kMaxPmosWidth = 1730;

// A run of diffusion. Both rows list contact, gate, contact, ..., contact. A contact
// is a net, "a|b" for two contacts with a diffusion break between them, or "" where
// the row has no diffusion. A gate is a device of the schematic, or "". A device of
// ng fingers stands ng times, each finger w/ng wide between its own source and drain.
struct Run {
    std::vector<std::string> nmos;
    std::vector<std::string> pmos;
    bool tile = false;  // starts a new tile
};

class Diagram {
public:
    explicit Diagram(const Subcircuit& schematic);

    void run(std::vector<std::string> nmos, std::vector<std::string> pmos);

    // The next run starts a tile. Tiles start a whole number of pitches apart, the
    // pitch being the longest tile's length on the Metal2 pitch, so that they are
    // equal to the nanometre.
    void tile();

    // Each net that joins more than one column runs on one Metal1 track.
    void route(const std::string& net, int track);

    const Subcircuit& schematic() const { return schematic_; }
    const std::vector<Run>& runs() const { return runs_; }
    const std::map<std::string, int>& tracks() const { return tracks_; }

private:
    const Subcircuit& schematic_;
    std::vector<Run> runs_;
    std::map<std::string, int> tracks_;
    bool next_tile_ = false;
};

// SPACING
// A shape the layer drew, with its net, "" for one that carries none such as Activ.
struct Shape {
    geom::Layer layer;
    geom::Rect rect;
    std::string net;
};

struct Space {
    geom::Layer layer;
    Coord space;
    std::string name;
};

// Two shapes on one layer that come closer than its space, or two nets that touch,
// stop the drawing with an error that names both nets. Shapes of one net that touch
// form one polygon, and a gap between two such polygons of one net is a notch that
// the kit's deck judges like a space.
void check_spacing(const std::vector<Shape>& shapes, const std::vector<Space>& rules, const std::string& cell);

// Draws the diagram on the row frame, with the port nets as pins: an output's pin is
// its Metal2 jumper, and an input's a Metal2 piece on a free Metal2 track.
CellViews draw(const Diagram& diagram, const tech::LayerMap& layer_map);

Coord track_y(int track);

}  // namespace indels::cells::stick
