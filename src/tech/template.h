#pragma once

#include <string>

#include "geom/geometry.h"

// The slice template that every row cell, the flows and the tiler share.
namespace indels::tech::slice {

using geom::Coord;

// SITE
constexpr Coord kSiteWidth = 480;
constexpr Coord kHeight = 5040;
constexpr const char* kSiteName = "IndelsSite";

// RAILS
constexpr Coord kRailWidth = 600;  // centred on the bottom (VSS) and top (VDD) edges

// WELL LINE
constexpr Coord kWellLine = 2520;  // NWell and pSD edge above the bottom

// TRACKS
constexpr Coord kMetal1Pitch = 420, kMetal1Offset = 210;
constexpr Coord kMetal2Pitch = 480, kMetal2Offset = 240;
constexpr Coord kMetal3Pitch = 420, kMetal3Offset = 210;
constexpr Coord kMetal4Pitch = 480, kMetal4Offset = 240;
constexpr Coord kMetal5Pitch = 420, kMetal5Offset = 210;

// VDDQ
constexpr int kVddqTrack = 7;  // Metal3 track index from the bottom
constexpr Coord kVddqY = kMetal3Offset + kVddqTrack * kMetal3Pitch;
constexpr Coord kVddqWidth = 220;

constexpr Coord metal2_track_x(int index) { return kMetal2Offset + index * kMetal2Pitch; }

// The numbers above as Tcl variables, for the OpenROAD flows.
std::string flow_tcl(const std::string& generator);

}  // namespace indels::tech::slice
