#pragma once

#include "geom/geometry.h"

// Values of the SG13G2 layout rules in nanometres, each under its rule name
// (the KLayout deck's rule table writes Gat.b as Gat_b). Areas are in nm².
namespace indels::tech::rules {

using geom::Coord;

// NWELL
constexpr Coord NW_a = 620;   // width
constexpr Coord NW_b = 620;   // space, same net
constexpr Coord NW_c = 310;   // enclosure of P+Activ
constexpr Coord NW_d = 310;   // space to N+Activ
constexpr Coord NW_e = 240;   // enclosure of an NWell tie

// ACTIV
constexpr Coord Act_a = 150;  // width
constexpr Coord Act_b = 210;  // space

// GATPOLY
constexpr Coord Gat_a = 130;  // width
constexpr Coord Gat_b = 180;  // space
constexpr Coord Gat_c = 180;  // extension over Activ
constexpr Coord Gat_d = 70;   // space to Activ

// PSD
constexpr Coord pSD_a = 310;   // width
constexpr Coord pSD_c = 180;   // enclosure of P+Activ in NWell
constexpr Coord pSD_c1 = 30;   // enclosure of P+Activ in PWell
constexpr Coord pSD_d1 = 30;   // space to N+Activ in NWell
constexpr Coord pSD_i = 300;   // enclosure of a PFET gate
constexpr Coord pSD_j = 300;   // space to an NFET gate

// CONT
constexpr Coord Cnt_a = 160;  // width, min and max
constexpr Coord Cnt_b = 180;  // space
constexpr Coord Cnt_c = 70;   // Activ enclosure
constexpr Coord Cnt_d = 70;   // GatPoly enclosure
constexpr Coord Cnt_e = 140;  // on GatPoly, space to Activ
constexpr Coord Cnt_f = 110;  // on Activ, space to GatPoly

// METAL1
constexpr Coord M1_a = 160;   // width
constexpr Coord M1_b = 180;   // space
constexpr Coord M1_c1 = 50;   // endcap enclosure of Cont
constexpr Coord M1_d = 90000; // area

// VIA1 AND METAL2
constexpr Coord V1_a = 190;   // width, min and max
constexpr Coord V1_b = 220;   // space
constexpr Coord V1_c = 10;    // Metal1 enclosure
constexpr Coord V1_c1 = 50;   // Metal1 endcap enclosure
constexpr Coord M2_a = 200;   // width
constexpr Coord M2_b = 210;   // space
constexpr Coord M2_c = 5;     // enclosure of Via1
constexpr Coord M2_c1 = 50;   // endcap enclosure of Via1
constexpr Coord M2_d = 144000; // area

// VIA2 AND METAL3
constexpr Coord V2_a = 190;   // width, min and max
constexpr Coord V2_c = 5;     // Metal2 enclosure
constexpr Coord V2_c1 = 50;   // Metal2 endcap enclosure
constexpr Coord M3_a = 200;   // width
constexpr Coord M3_b = 210;   // space
constexpr Coord M3_c = 5;     // enclosure of Via2
constexpr Coord M3_c1 = 50;   // endcap enclosure of Via2

}  // namespace indels::tech::rules
