#pragma once

#include <string>
#include <utility>
#include <vector>

#include "geom/geometry.h"

namespace indels::geom {

struct LefShape {
    std::string layer;  // routing layer name, as in the kit's technology LEF
    Rect rect;
};

struct LefPin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
    std::vector<LefShape> shapes;
};

struct LefMacro {
    std::string name;
    std::string macro_class = "CORE";
    std::string site;
    Coord width = 0;
    Coord height = 0;
    std::vector<LefPin> pins;
    std::vector<LefShape> obstructions;
};

// "0.48" for 480 nm, with no trailing zeros.
std::string microns(Coord nm);

// Each text opens with a comment naming the command that generated it.
std::string lef_site(const std::string& name, Coord width, Coord height,
                     const std::string& generator);
std::string lef_macro(const LefMacro& macro, const std::string& generator);

}  // namespace indels::geom
