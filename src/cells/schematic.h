#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "geom/geometry.h"

namespace indels::cells {

class SchematicError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Device {
    std::string name;
    std::string model;
    std::string drain, gate, source, bulk;
    geom::Coord width = 0;   // nm
    std::string width_text;  // as written, for messages
    geom::Coord length = 0;  // nm
    int fingers = 1;
    int multiplier = 1;
    int line = 0;
};

struct Subcircuit {
    std::string path;
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
};

// Reads one .subckt of MOS devices from a SPICE file. Sizes must be whole
// nanometres on the manufacturing grid.
Subcircuit read_subcircuit(const std::string& path, const std::string& name);

// "PATH:LINE: NAME", the place a device's errors start with.
std::string where(const Subcircuit& schematic, const Device& device);

// "PATH:LINE: NAME w=0.3 is 300000000 nm (a length without a unit is in metres)",
// so that a width written without a unit is plain to see.
std::string width_as_written(const Subcircuit& schematic, const Device& device);

// The device of that name, or nullptr.
const Device* find_device(const Subcircuit& schematic, const std::string& name);

// "0.42u" or "420n" or "4.2e-7" in nanometres; throws when not a whole nanometre.
geom::Coord parse_length(const std::string& text);

}  // namespace indels::cells
