#include "geom/lef_writer.h"

#include <cstdio>
#include <fstream>
#include <sstream>

namespace indels::geom {

namespace {

std::string microns(Coord nm) {
    bool negative = nm < 0;
    Coord magnitude = negative ? -nm : nm;
    std::string text = std::to_string(magnitude / 1000);
    Coord fraction = magnitude % 1000;
    if (fraction != 0) {
        char digits[4];
        std::snprintf(digits, sizeof digits, "%03lld", static_cast<long long>(fraction));
        std::string tail = digits;
        while (tail.back() == '0') {
            tail.pop_back();
        }
        text += "." + tail;
    }
    return negative ? "-" + text : text;
}

std::string rect_line(const Rect& r) {
    return "RECT " + microns(r.x0) + " " + microns(r.y0) + " " + microns(r.x1) + " " +
           microns(r.y1) + " ;";
}

void write_shapes(std::ostringstream& out, const std::vector<LefShape>& shapes,
                  const std::string& indent) {
    std::string current;
    for (const LefShape& shape : shapes) {
        if (shape.layer != current) {
            out << indent << "LAYER " << shape.layer << " ;\n";
            current = shape.layer;
        }
        out << indent << "  " << rect_line(shape.rect) << "\n";
    }
}

}  // namespace

std::string lef_site(const std::string& name, Coord width, Coord height) {
    std::ostringstream out;
    out << "VERSION 5.8 ;\n"
        << "BUSBITCHARS \"[]\" ;\n"
        << "DIVIDERCHAR \"/\" ;\n\n"
        << "SITE " << name << "\n"
        << "  CLASS CORE ;\n"
        << "  SYMMETRY Y ;\n"
        << "  SIZE " << microns(width) << " BY " << microns(height) << " ;\n"
        << "END " << name << "\n\n"
        << "END LIBRARY\n";
    return out.str();
}

std::string lef_macro(const LefMacro& macro) {
    if (macro.width <= 0 || macro.height <= 0) {
        throw GeometryError("macro " + macro.name + " has no size");
    }
    std::ostringstream out;
    out << "VERSION 5.8 ;\n"
        << "BUSBITCHARS \"[]\" ;\n"
        << "DIVIDERCHAR \"/\" ;\n\n"
        << "MACRO " << macro.name << "\n"
        << "  CLASS " << macro.macro_class << " ;\n"
        << "  ORIGIN 0 0 ;\n"
        << "  FOREIGN " << macro.name << " 0 0 ;\n"
        << "  SIZE " << microns(macro.width) << " BY " << microns(macro.height) << " ;\n"
        << "  SYMMETRY X Y ;\n";
    if (!macro.site.empty()) {
        out << "  SITE " << macro.site << " ;\n";
    }
    for (const LefPin& pin : macro.pins) {
        if (pin.shapes.empty()) {
            throw GeometryError("pin " + pin.name + " of " + macro.name + " has no shape");
        }
        out << "  PIN " << pin.name << "\n"
            << "    DIRECTION " << pin.direction << " ;\n"
            << "    USE " << pin.use << " ;\n";
        if (pin.use == "POWER" || pin.use == "GROUND") {
            out << "    SHAPE ABUTMENT ;\n";
        }
        out << "    PORT\n";
        write_shapes(out, pin.shapes, "      ");
        out << "    END\n"
            << "  END " << pin.name << "\n";
    }
    if (!macro.obstructions.empty()) {
        out << "  OBS\n";
        write_shapes(out, macro.obstructions, "    ");
        out << "  END\n";
    }
    out << "END " << macro.name << "\n\n"
        << "END LIBRARY\n";
    return out.str();
}

void write_text(const std::string& path, const std::string& text) {
    std::string partial = path + ".partial";
    {
        std::ofstream out(partial, std::ios::trunc);
        if (!out) {
            throw std::runtime_error(path + ": cannot open for writing");
        }
        out << text;
        if (!out) {
            std::remove(partial.c_str());
            throw std::runtime_error(path + ": write failed");
        }
    }
    if (std::rename(partial.c_str(), path.c_str()) != 0) {
        std::remove(partial.c_str());
        throw std::runtime_error(path + ": cannot move the finished file into place");
    }
}

}  // namespace indels::geom
