#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <string>
#include <vector>

#include "cells/delay_line.h"
#include "cells/schematic.h"
#include "cells/stick.h"
#include "devices/devices.h"
#include "geom/files.h"
#include "geom/gds_writer.h"
#include "geom/geometry.h"
#include "tech/layers.h"
#include "tech/rules.h"
#include "tech/template.h"

using namespace indels;
using cells::SchematicError;
using geom::Cell;
using geom::Coord;
using geom::GeometryError;
using geom::GridError;
using geom::Layer;
using geom::Orientation;
using geom::Point;
using geom::Polygon;
using geom::Rect;
using geom::Transform;
using tech::LayerError;
using tech::LayerMap;

namespace {

// CHECKS

int passed = 0;
int failed = 0;
int missed = 0;  // listed misses, each with its row in signoff/pending
std::filesystem::path scratch;  // temp folder of this run

void expect(bool ok, const std::string& what, const char* file, int line) {
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << file << ":" << line << ": FAILED " << what << "\n";
}

template <typename Error, typename Body>
void expect_throw(Body body, const std::string& fragment, const std::string& what,
                  const char* file, int line) {
    try {
        body();
    } catch (const Error& error) {
        std::string message = error.what();
        bool named = message.find(fragment) != std::string::npos;
        expect(named, what + " threw '" + message + "' without '" + fragment + "'", file, line);
        return;
    } catch (const std::exception& error) {
        expect(false, what + " threw the wrong type: " + error.what(), file, line);
        return;
    }
    expect(false, what + " did not throw", file, line);
}

// A case that is known to fail, with its row in signoff/pending. It counts as a miss
// while it fails and as a failure once it passes, so that its row goes too.
template <typename Body>
void expect_miss(const std::string& row, Body body) {
    try {
        body();
    } catch (const std::exception& error) {
        ++missed;
        std::cout << "listed miss " << row << ": " << error.what() << "\n";
        return;
    }
    ++failed;
    std::cout << "FAILED " << row << " no longer misses; remove its row from signoff/pending\n";
}

}  // namespace

#define CHECK(...) expect(static_cast<bool>(__VA_ARGS__), #__VA_ARGS__, __FILE__, __LINE__)
#define CHECK_AS(what, ...) expect(static_cast<bool>(__VA_ARGS__), what, __FILE__, __LINE__)
#define CHECK_THROWS(Error, ...) \
    expect_throw<Error>([&] { (void)(__VA_ARGS__); }, "", #__VA_ARGS__, __FILE__, __LINE__)
#define CHECK_THROWS_WITH(Error, fragment, ...) \
    expect_throw<Error>([&] { (void)(__VA_ARGS__); }, fragment, #__VA_ARGS__, __FILE__, __LINE__)

namespace {

// HELPERS

std::string write_file(const std::string& name, const std::string& text) {
    std::filesystem::path path = scratch / name;
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    if (!out) {
        throw std::runtime_error(path.string() + ": cannot write the test input");
    }
    return path.string();
}

cells::Subcircuit read_text(const std::string& name, const std::string& text) {
    return cells::read_subcircuit(write_file(name + ".spice", text), name);
}

// Wraps device lines in a .subckt with the delay cells' ports.
cells::Subcircuit read_stages(const std::string& name, const std::string& devices) {
    return read_text(name, ".subckt " + name + " A X VDD VDDQ VSS\n" + devices + ".ends " + name +
                               "\n");
}

std::string dump_lines(const std::vector<std::string>& lines) {
    std::string text;
    for (const std::string& line : lines) {
        text += line + "\n";
    }
    return text;
}

const std::vector<Orientation> kOrientations = {
    Orientation::R0, Orientation::R90, Orientation::R180,  Orientation::R270,
    Orientation::MX, Orientation::MY,  Orientation::MXR90, Orientation::MYR90,
};

// GRID

void grid_cases() {
    CHECK(geom::on_grid(0, "x") == 0);
    CHECK(geom::on_grid(5, "x") == 5);
    CHECK(geom::on_grid(130, "x") == 130);
    CHECK(geom::on_grid(-5, "x") == -5);
    CHECK(geom::on_grid(-2520, "x") == -2520);

    CHECK_THROWS_WITH(GridError, "131 nm", geom::on_grid(131, "gate x"));
    CHECK_THROWS_WITH(GridError, "134 nm", geom::on_grid(134, "gate x"));
    CHECK_THROWS_WITH(GridError, "-7 nm", geom::on_grid(-7, "gate x"));
    CHECK_THROWS_WITH(GridError, "gate x: 1 nm", geom::on_grid(1, "gate x"));

    CHECK(Rect(0, 0, 5, 5).width() == 5);
    CHECK_THROWS(GridError, Rect(0, 0, 131, 300));
    CHECK_THROWS(GridError, Rect(0, -1, 130, 300));

    CHECK(Polygon({{0, 0}, {100, 0}, {100, 50}, {0, 50}}).points.size() == 4);
    CHECK_THROWS(GridError, Polygon({{0, 0}, {100, 0}, {100, 52}, {0, 52}}));
    CHECK_THROWS(GridError, Polygon({{0, 0}, {100, 0}, {100, 50}, {-3, 50}}));

    CHECK_THROWS_WITH(GeometryError, "not Manhattan",
                      Polygon({{0, 0}, {100, 0}, {100, 50}, {50, 100}, {0, 100}}));
    CHECK_THROWS(GeometryError, Rect(0, 0, 0, 100));
    CHECK_THROWS(GeometryError, Rect(0, 50, 100, 50));
}

// ORIENTATIONS

void orientation_cases() {
    const Point p{20, 5};
    struct Expected {
        Orientation orientation;
        Point at;
    };
    const std::vector<Expected> expected = {
        {Orientation::R0, {20, 5}},     {Orientation::R90, {-5, 20}},
        {Orientation::R180, {-20, -5}}, {Orientation::R270, {5, -20}},
        {Orientation::MX, {20, -5}},    {Orientation::MY, {-20, 5}},
        {Orientation::MXR90, {5, 20}},  {Orientation::MYR90, {-5, -20}},
    };
    for (const Expected& e : expected) {
        std::string name = geom::orientation_name(e.orientation);
        Transform plain{e.orientation, {0, 0}};
        Transform moved{e.orientation, {100, -200}};
        CHECK_AS(name + " of (20,5)", plain.apply(p) == e.at);
        CHECK_AS(name + " of (20,5) moved", moved.apply(p) == Point{e.at.x + 100, e.at.y - 200});
        CHECK_AS(name + " by name", geom::orientation_from_name(name) == e.orientation);
    }

    const std::vector<Point> probes = {{0, 0}, {20, 5}, {-5, 35}};
    for (Orientation first : kOrientations) {
        for (Orientation second : kOrientations) {
            Transform inner{first, {15, -10}};
            Transform outer{second, {-35, 40}};
            Transform both = inner.then(outer);
            bool same = true;
            for (const Point& q : probes) {
                same = same && both.apply(q) == outer.apply(inner.apply(q));
            }
            CHECK_AS(geom::orientation_name(first) + " then " + geom::orientation_name(second),
                     same);
        }
    }

    CHECK_THROWS_WITH(GeometryError, "R45", geom::orientation_from_name("R45"));
    CHECK_THROWS(GeometryError, geom::orientation_from_name("r90"));
}

// DUMP

void dump_cases() {
    const Layer metal1{8, 0};
    const Layer metal2{10, 0};

    Cell leaf("leaf");
    leaf.add(metal1, Rect(0, 0, 20, 10));
    leaf.add(metal2, Polygon({{0, 0}, {30, 0}, {30, 10}, {10, 10}, {10, 20}, {0, 20}}));

    Cell top("top");
    top.add_instance(leaf, {Orientation::MX, {100, 50}});
    top.add_instance(leaf, {Orientation::R90, {-40, 0}});

    CHECK(geom::dump(top) == dump_lines({
                                 "10/0 -60,0 -40,0 -40,30 -50,30 -50,10 -60,10",
                                 "10/0 100,30 110,30 110,40 130,40 130,50 100,50",
                                 "8/0 -50,0 -40,0 -40,20 -50,20",
                                 "8/0 100,40 120,40 120,50 100,50",
                             }));

    Cell counter_clockwise("counter_clockwise");
    counter_clockwise.add(metal2, Polygon({{0, 0}, {30, 0}, {30, 10}, {10, 10}, {10, 20}, {0, 20}}));
    Cell clockwise("clockwise");
    clockwise.add(metal2, Polygon({{10, 10}, {30, 10}, {30, 0}, {0, 0}, {0, 20}, {10, 20}}));
    CHECK(geom::dump(clockwise) == geom::dump(counter_clockwise));
    CHECK(geom::dump(clockwise) == "10/0 0,0 30,0 30,10 10,10 10,20 0,20\n");
}

// LAYER MAP

std::string lyp_entry(const std::string& name, const std::string& source) {
    return "  <properties>\n    <valid>true</valid>\n    <name>" + name + "</name>\n    <source>" +
           source + "</source>\n  </properties>\n";
}

std::string lyp_text(const std::string& entries) {
    return "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n" + entries +
           "</layer-properties>\n";
}

void layer_map_cases() {
    const char* root = std::getenv("PDK_ROOT");
    CHECK_AS("PDK_ROOT is set", root != nullptr && *root != '\0');
    if (root == nullptr || *root == '\0') {
        return;
    }
    std::string kit_lyp = std::string(root) + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp";
    CHECK(LayerMap::kit_path() == kit_lyp);

    LayerMap kit = LayerMap::read(kit_lyp);
    CHECK(kit["Metal1.drawing"] == Layer{8, 0});
    CHECK(kit["Metal2.pin"] == Layer{10, 2});
    CHECK(kit.get("Metal2", "pin") == Layer{10, 2});
    CHECK(tech::Layers(kit).metal1 == Layer{8, 0});
    CHECK_THROWS_WITH(LayerError, "Metal9.drawing", kit["Metal9.drawing"]);

    std::string absent = (scratch / "absent.lyp").string();
    CHECK_THROWS_WITH(LayerError, absent, LayerMap::read(absent));

    std::string good = write_file("good.lyp", lyp_text(lyp_entry("Metal1.drawing", "8/0") +
                                                       lyp_entry("Metal2.pin", "10/2")));
    CHECK(LayerMap::read(good)["Metal2.pin"] == Layer{10, 2});

    std::string garbled = write_file("garbled.lyp", lyp_text(lyp_entry("Metal1.drawing", "8/0") +
                                                             lyp_entry("Metal2.pin", "abc")));
    CHECK_THROWS_WITH(LayerError, "('abc')", LayerMap::read(garbled));

    std::string empty = write_file("empty.lyp", "");
    CHECK_THROWS_WITH(LayerError, empty, LayerMap::read(empty));
}

// LENGTHS

void length_cases() {
    CHECK(cells::parse_length("0.42u") == 420);
    CHECK(cells::parse_length("130.00n") == 130);
    CHECK(cells::parse_length("4.2e-7") == 420);
    CHECK(cells::parse_length("420n") == 420);
    CHECK(cells::parse_length("0.3000u") == 300);

    CHECK_THROWS_WITH(SchematicError, "whole number", cells::parse_length("0.3001u"));
    CHECK_THROWS(SchematicError, cells::parse_length(""));
    CHECK_THROWS(SchematicError, cells::parse_length("abc"));
    CHECK_THROWS(SchematicError, cells::parse_length("1.2x"));
}

// SCHEMATIC READER

void reader_cases() {
    std::string good_path = write_file("good.spice",
                                       "* two inverters apart\n"
                                       ".subckt other A Y VDD VSS\n"
                                       "XMN1 Y A VSS VSS sg13_lv_nmos w=1u l=1u\n"
                                       ".ends other\n"
                                       ".subckt good A X VDD VDDQ VSS\n"
                                       "XMN1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\n"
                                       "XMP1 X A VDDQ VDD sg13_lv_pmos w=0.60u l=0.13u\n"
                                       ".ends good\n");
    cells::Subcircuit good = cells::read_subcircuit(good_path, "good");
    CHECK(good.name == "good");
    CHECK(good.ports == std::vector<std::string>{"A", "X", "VDD", "VDDQ", "VSS"});
    CHECK(good.devices.size() == 2);
    if (good.devices.size() == 2) {
        const cells::Device& n = good.devices[0];
        CHECK(n.name == "XMN1");
        CHECK(n.drain == "X");
        CHECK(n.gate == "A");
        CHECK(n.source == "VSS");
        CHECK(n.bulk == "VSS");
        CHECK(n.model == "sg13_lv_nmos");
        CHECK(n.width == 300);
        CHECK(n.length == 130);
        CHECK(n.fingers == 1);
        CHECK(n.multiplier == 1);
        CHECK(n.line == 6);
        CHECK(good.devices[1].width == 600);
        CHECK(good.devices[1].bulk == "VDD");
    }

    const std::string head = ".subckt cut A X VDD VDDQ VSS\n";
    const std::string nmos = "XMN1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n";

    std::string missing_ends = write_file("cut_missing_ends.spice", head + nmos);
    CHECK_THROWS_WITH(SchematicError, "no .ends", cells::read_subcircuit(missing_ends, "cut"));

    std::string model = write_file("cut_model.spice",
                                   head + "XMN1 X A VSS VSS sg13_hv_nmos w=0.30u l=0.13u\n.ends\n");
    CHECK_THROWS_WITH(SchematicError, "sg13_hv_nmos", cells::read_subcircuit(model, "cut"));

    std::string no_width =
        write_file("cut_no_width.spice", head + "XMN1 X A VSS VSS sg13_lv_nmos l=0.13u\n.ends\n");
    CHECK_THROWS_WITH(SchematicError, "has no w", cells::read_subcircuit(no_width, "cut"));

    std::string width_302 = write_file(
        "cut_width_302.spice", head + "XMN1 X A VSS VSS sg13_lv_nmos w=0.302u l=0.13u\n.ends\n");
    CHECK_THROWS_WITH(SchematicError, "302 nm", cells::read_subcircuit(width_302, "cut"));

    std::string width_3001 = write_file(
        "cut_width_3001.spice", head + "XMN1 X A VSS VSS sg13_lv_nmos w=0.3001u l=0.13u\n.ends\n");
    CHECK_THROWS_WITH(SchematicError, "'0.3001u'", cells::read_subcircuit(width_3001, "cut"));

    cells::Subcircuit continued = read_text("continued",
                                            ".subckt continued A X VDD VDDQ VSS\n"
                                            "XMN1 X A VSS VSS sg13_lv_nmos\n"
                                            "+ w=0.30u\n"
                                            "+ l=0.50u m=1\n"
                                            ".ends continued\n");
    CHECK(continued.devices.size() == 1);
    if (continued.devices.size() == 1) {
        CHECK(continued.devices[0].width == 300);
        CHECK(continued.devices[0].length == 500);
        CHECK(continued.devices[0].line == 2);
    }

    cells::Subcircuit commented = read_text("commented",
                                            "* header\n"
                                            ".subckt commented A X VDD VDDQ VSS\n"
                                            "* XMN9 X A VSS VSS sg13_lv_nmos w=9u l=9u\n"
                                            "   * indented comment\n"
                                            "\n"
                                            "XMN1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ w=9u\n"
                                            ".ends commented\n");
    CHECK(commented.devices.size() == 1);
    if (commented.devices.size() == 1) {
        CHECK(commented.devices[0].width == 300);
        CHECK(commented.devices[0].line == 6);
    }

    std::string nested = write_file("cut_nested.spice",
                                    head + nmos + ".subckt inner A Y VDD VSS\n.ends inner\n.ends cut\n");
    CHECK_THROWS_WITH(SchematicError, "no .ends", cells::read_subcircuit(nested, "cut"));

    std::string twice = write_file("cut_twice.spice", head + nmos + ".ends cut\n" + head + ".ends cut\n");
    CHECK_THROWS_WITH(SchematicError, "a second .subckt", cells::read_subcircuit(twice, "cut"));

    cells::Subcircuit most = read_text("most", ".subckt most A X VDD VDDQ VSS\n"
                                               "XMN1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=9999 m=9999\n"
                                               ".ends most\n");
    CHECK(most.devices.size() == 1 && most.devices[0].fingers == 9999 &&
          most.devices[0].multiplier == 9999);
    std::string too_many = write_file(
        "cut_too_many.spice", head + "XMN1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=10000\n.ends\n");
    CHECK_THROWS_WITH(SchematicError, "cut_too_many.spice:2: XMN1 m=10000 is not a whole number",
                      cells::read_subcircuit(too_many, "cut"));
    std::string no_fingers = write_file(
        "cut_no_fingers.spice", head + "XMN1 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=\n.ends\n");
    CHECK_THROWS_WITH(SchematicError, "cut_no_fingers.spice:2: XMN1 ng= is not a whole number",
                      cells::read_subcircuit(no_fingers, "cut"));

    std::string absent = (scratch / "absent.spice").string();
    CHECK_THROWS_WITH(SchematicError, absent + ": cannot read the schematic: No such file or directory",
                      cells::read_subcircuit(absent, "cut"));
    CHECK_THROWS_WITH(SchematicError, "no .subckt", cells::read_subcircuit(good_path, "missing"));
}

// STAGES

void stage_cases() {
    std::vector<cells::Stage> one = cells::trace_stages(
        cells::read_subcircuit("cells/dly_hf1.spice", "dly_hf1"));
    CHECK(one.size() == 2);
    if (one.size() == 2) {
        CHECK(one[0].input == "A");
        CHECK(one[0].output == "n1");
        CHECK(one[0].nmos.size() == 1);
        CHECK(one[0].pmos.size() == 1);
        CHECK(one[1].input == "n1");
        CHECK(one[1].output == "X");
        CHECK(one[1].nmos.size() == 1);
        CHECK(one[1].pmos.size() == 1);
    }

    std::vector<cells::Stage> two = cells::trace_stages(
        cells::read_subcircuit("cells/dly_hf2.spice", "dly_hf2"));
    CHECK(two.size() == 2);
    if (two.size() == 2) {
        CHECK(two[0].nmos.size() == 1);
        CHECK(two[0].pmos.size() == 1);
        CHECK(two[1].output == "X");
        CHECK(two[1].nmos.size() == 2);
        CHECK(two[1].pmos.size() == 2);
        if (two[1].nmos.size() == 2 && two[1].pmos.size() == 2) {
            CHECK(two[1].nmos[0].name == "XMN2");
            CHECK(two[1].nmos[1].name == "XMN3");
            CHECK(two[1].pmos[0].name == "XMP2");
            CHECK(two[1].pmos[1].name == "XMP3");
        }
    }

    // Stage 1 of dly_hf1 and stage 2 of dly_hf2, each case below changing one line.
    const std::string first =
        "XMN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
        "XMP1 n1 A VDDQ VDD sg13_lv_pmos w=0.30u l=0.13u\n";
    const std::string stacked =
        "XMN2 x_s1 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.50u\n"
        "XMN3 X n1 x_s1 VSS sg13_lv_nmos w=0.30u l=0.50u\n"
        "XMP2 x_s2 n1 VDDQ VDD sg13_lv_pmos w=0.75u l=0.50u\n"
        "XMP3 X n1 x_s2 VDD sg13_lv_pmos w=0.75u l=0.50u\n";

    CHECK(cells::trace_stages(read_stages("control", first + stacked)).size() == 2);

    cells::Subcircuit short_chain = read_stages(
        "short_chain", first +
                           "XMN2 n2 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.50u\n"
                           "XMP2 n2 n1 VDDQ VDD sg13_lv_pmos w=0.75u l=0.50u\n");
    CHECK_THROWS_WITH(SchematicError, "X is not reached", cells::trace_stages(short_chain));

    cells::Subcircuit stray = read_stages(
        "stray", first + stacked + "XMN9 y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n");
    CHECK_THROWS_WITH(SchematicError, "not on the chain", cells::trace_stages(stray));

    cells::Subcircuit nmos_bulk = read_stages(
        "nmos_bulk", "XMN1 n1 A VSS VDD sg13_lv_nmos w=0.30u l=0.13u\n"
                     "XMP1 n1 A VDDQ VDD sg13_lv_pmos w=0.30u l=0.13u\n" +
                         stacked);
    CHECK_THROWS_WITH(SchematicError, "bulk must be VSS", cells::trace_stages(nmos_bulk));

    cells::Subcircuit parallel = read_stages(
        "pair", first + "XMN4 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n" + stacked);
    CHECK_THROWS_WITH(SchematicError, "in parallel", cells::trace_stages(parallel));

    cells::Subcircuit uneven = read_stages(
        "uneven", first +
                      "XMN2 x_s1 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.50u\n"
                      "XMN3 X n1 x_s1 VSS sg13_lv_nmos w=0.35u l=0.50u\n"
                      "XMP2 x_s2 n1 VDDQ VDD sg13_lv_pmos w=0.75u l=0.50u\n"
                      "XMP3 X n1 x_s2 VDD sg13_lv_pmos w=0.75u l=0.50u\n");
    CHECK_THROWS_WITH(SchematicError, "differs in width", cells::trace_stages(uneven));
}

// STRIP PLAN

void strip_cases() {
    devices::StripPlan stacked = devices::plan_strip(300, {500, 500}, {false});
    CHECK(stacked.gate_left.size() == 2);
    CHECK(stacked.column_x.size() == 2);
    if (stacked.gate_left.size() == 2 && stacked.column_x.size() == 2) {
        CHECK(stacked.gate_left[1] - (stacked.gate_left[0] + 500) == 180);
        CHECK(stacked.column_x[0] == 300);
        CHECK(stacked.gate_left[0] == 300 + 80 + 110);
        CHECK(stacked.column_x[1] == stacked.gate_left[1] + 500 + 110 + 80);
        CHECK(stacked.active_left == 300 - 80 - 70);
        CHECK(stacked.active_right == stacked.column_x[1] + 80 + 70);
    }

    devices::StripPlan fingered = devices::plan_strip(300, {500, 500}, {true});
    CHECK(fingered.gate_left.size() == 2);
    CHECK(fingered.column_x.size() == 3);
    if (fingered.gate_left.size() == 2 && fingered.column_x.size() == 3) {
        Coord first_right = fingered.gate_left[0] + 500;
        CHECK(fingered.column_x[1] == first_right + 110 + 80);
        CHECK(fingered.gate_left[1] == fingered.column_x[1] + 80 + 110);
        CHECK(fingered.column_x[2] == fingered.gate_left[1] + 500 + 110 + 80);
    }

    CHECK(devices::plan_strip(300, {130}, {}).gate_length[0] == 130);
    CHECK_THROWS_WITH(GeometryError, "125", devices::plan_strip(300, {125}, {}));
    CHECK_THROWS_WITH(GeometryError, "125", devices::plan_strip(300, {500, 125}, {false}));
    CHECK_THROWS(GeometryError, devices::plan_strip(300, {500, 500}, {}));
}

// GDS

void gds_cases() {
    const Layer metal1{8, 0};
    Cell leaf("leaf");
    leaf.add(metal1, Rect(0, 0, 160, 300));
    leaf.add_label(Layer{8, 25}, "A", {80, 150});
    Cell top("top");
    top.add(metal1, Polygon({{0, 0}, {30, 0}, {30, 10}, {10, 10}, {10, 20}, {0, 20}}));
    top.add_instance(leaf, {Orientation::MXR90, {480, 0}});
    top.add_instance(leaf, {Orientation::R180, {960, 5040}});

    std::string first = geom::gds_bytes("indels", {&top});
    std::string second = geom::gds_bytes("indels", {&top});
    CHECK(first == second);

    const std::string header("\x00\x06\x00\x02\x02\x58", 6);
    const std::string endlib("\x00\x04\x04\x00", 4);
    CHECK(first.size() > header.size() + endlib.size());
    CHECK(first.compare(0, header.size(), header) == 0);
    CHECK(first.size() >= endlib.size() &&
          first.compare(first.size() - endlib.size(), endlib.size(), endlib) == 0);

    std::string path = (scratch / "top.gds").string();
    geom::write_file(path, geom::gds_bytes("indels", {&top}));
    std::ifstream in(path, std::ios::binary);
    std::string written((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    CHECK(written == first);
}

}  // namespace

// RUNNER

// STICK SPACING

void spacing_cases() {
    const Layer metal1{8, 0};
    const Layer metal2{10, 0};
    const std::vector<cells::stick::Space> rules = {{metal1, 180, "Metal1"}};
    auto check = [&](const std::vector<cells::stick::Shape>& shapes) {
        cells::stick::check_spacing(shapes, rules, "case");
    };
    Rect left(0, 0, 200, 200);

    // Apart by the space, and 5 nm short of it in both orders
    check({{metal1, left, "a"}, {metal1, Rect(380, 0, 580, 200), "b"}});
    CHECK_THROWS_WITH(GeometryError, "Metal1 of a at (0, 0) within 175 nm of b",
                      check({{metal1, left, "a"}, {metal1, Rect(375, 0, 575, 200), "b"}}));
    CHECK_THROWS_WITH(GeometryError, "Metal1 of b at (375, 0) within 175 nm of a",
                      check({{metal1, Rect(375, 0, 575, 200), "b"}, {metal1, left, "a"}}));
    CHECK_THROWS_WITH(GeometryError, "within 175 nm",
                      check({{metal1, left, "a"}, {metal1, Rect(0, 375, 200, 575), "b"}}));

    // Corners apart by the diagonal
    check({{metal1, left, "a"}, {metal1, Rect(330, 330, 530, 530), "b"}});
    CHECK_THROWS_WITH(GeometryError, "within 176 nm",
                      check({{metal1, left, "a"}, {metal1, Rect(325, 325, 525, 525), "b"}}));

    // Touching shapes
    check({{metal1, left, "a"}, {metal1, Rect(200, 0, 400, 200), "a"}});
    check({{metal1, left, "a"}, {metal1, Rect(100, 100, 300, 300), ""}});
    CHECK_THROWS_WITH(GeometryError, "Metal1 of a at (0, 0) within 0 nm of b",
                      check({{metal1, left, "a"}, {metal1, Rect(200, 0, 400, 200), "b"}}));
    CHECK_THROWS_WITH(GeometryError, "within 100 nm of a",
                      check({{metal1, left, "a"}, {metal1, Rect(300, 0, 500, 200), "a"}}));

    // A pad and a piece of one net joined by a line are one polygon, and apart they notch
    Rect piece(100, 0, 230, 300);
    Rect pad(0, 410, 300, 710);
    check({{metal1, piece, "a"}, {metal1, pad, "a"}, {metal1, Rect(100, 0, 230, 710), "a"}});
    CHECK_THROWS_WITH(GeometryError, "within 110 nm of a", check({{metal1, piece, "a"}, {metal1, pad, "a"}}));

    // Other layers and no shapes
    check({{metal1, left, "a"}, {metal2, Rect(200, 0, 400, 200), "b"}});
    check({});
}

// STICK LAYER

// The kit's layer map, read once.
const LayerMap& kit_layers() {
    static const LayerMap kit = LayerMap::read(LayerMap::kit_path());
    return kit;
}

// Heights of the Activ pieces that a drawn cell holds, lowest first.
std::vector<Coord> activ_heights(const cells::CellViews& views) {
    tech::Layers layers(kit_layers());
    std::vector<Coord> heights;
    auto found = views.layout->shapes().find(layers.activ);
    if (found == views.layout->shapes().end()) return heights;
    for (const Polygon& polygon : found->second) {
        Rect bounds = polygon.bounds();
        if (bounds.y0 > 0 && bounds.y1 < 5040 - 150) heights.push_back(bounds.height());
    }
    std::sort(heights.begin(), heights.end());
    return heights;
}

// A clocked inverter behind an inverter. Its second column has CK on the NMOS and
// CKB on the PMOS, and neither of its stacks' inner nodes has a contact.
void clocked_inverter_case() {
    cells::Subcircuit inverter = read_text("clocked",
                                           ".subckt clocked D CK CKB X VDD VDDQ VSS\n"
                                           "XMN0 A D VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                           "XMP0 A D VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                           "XMN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                           "XMN2 X CK n1 VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                           "XMP1 p1 A VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                           "XMP2 X CKB p1 VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                           ".ends clocked\n");
    cells::stick::Diagram plan(inverter);
    plan.run({"A", "XMN0", "VSS", "XMN1", "n1", "XMN2", "X"}, {"A", "XMP0", "VDDQ", "XMP1", "p1", "XMP2", "X"});
    plan.route("D", 4);
    plan.route("A", 3);
    plan.route("CK", 2);
    plan.route("CKB", 9);
    cells::CellViews views = cells::stick::draw(plan, kit_layers());
    CHECK(views.abstract.pins.size() == 7);
}

// A tristate leg drives X from A when EN is high, its enable devices next to X.
void tristate_leg_case() {
    cells::Subcircuit leg = read_text("leg",
                                      ".subckt leg A EN ENB X VDD VDDQ VSS\n"
                                      "XMN1 X EN n1 VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                      "XMN2 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                      "XMP1 X ENB p1 VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                      "XMP2 p1 A VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                      ".ends leg\n");
    cells::stick::Diagram plan(leg);
    plan.run({"X", "XMN1", "n1", "XMN2", "VSS"}, {"X", "XMP1", "p1", "XMP2", "VDDQ"});
    plan.route("EN", 2);
    plan.route("ENB", 9);
    plan.route("A", 3);
    cells::stick::draw(plan, kit_layers());
}

// A keeper holds Q through a clocked feedback inverter of long gates.
void keeper_case() {
    cells::Subcircuit keeper = read_text("keeper",
                                         ".subckt keeper Q CK CKB VDD VDDQ VSS\n"
                                         "XMN0 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                         "XMP0 QB Q VDDQ VDD sg13_lv_pmos w=0.30u l=0.13u\n"
                                         "XMN1 n1 QB VSS VSS sg13_lv_nmos w=0.30u l=0.50u\n"
                                         "XMN2 Q CKB n1 VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                         "XMP1 p1 QB VDDQ VDD sg13_lv_pmos w=0.30u l=0.50u\n"
                                         "XMP2 Q CK p1 VDD sg13_lv_pmos w=0.30u l=0.13u\n"
                                         ".ends keeper\n");
    cells::stick::Diagram plan(keeper);
    plan.run({"QB", "XMN0", "VSS", "XMN1", "n1", "XMN2", "Q"}, {"QB", "XMP0", "VDDQ", "XMP1", "p1", "XMP2", "Q"});
    plan.route("Q", 3);
    plan.route("QB", 4);
    plan.route("CKB", 2);
    plan.route("CK", 9);
    cells::stick::draw(plan, kit_layers());
}

// The core of a three-input C-element: three gates in series in both rows, with no
// contact at the four inner nodes.
void stack_of_three_case() {
    cells::Subcircuit stack = read_text("stack3",
                                        ".subckt stack3 A B C X VDD VDDQ VSS\n"
                                        "XMN1 X A n1 VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                        "XMN2 n1 B n2 VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                        "XMN3 n2 C VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                        "XMP1 X A p1 VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                        "XMP2 p1 B p2 VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                        "XMP3 p2 C VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                        ".ends stack3\n");
    cells::stick::Diagram plan(stack);
    plan.run({"X", "XMN1", "n1", "XMN2", "n2", "XMN3", "VSS"}, {"X", "XMP1", "p1", "XMP2", "p2", "XMP3", "VDDQ"});
    plan.route("A", 2);
    plan.route("B", 3);
    plan.route("C", 4);
    cells::stick::draw(plan, kit_layers());
}

// An inverter of the given device lines, A on the gate track and X on no track.
cells::CellViews inverter(const std::string& name, const std::string& nmos, const std::string& pmos,
                          bool two_fingers = false) {
    cells::Subcircuit schematic = read_text(name, ".subckt " + name + " A X VDD VDDQ VSS\n" + nmos + pmos +
                                                      ".ends " + name + "\n");
    cells::stick::Diagram plan(schematic);
    if (two_fingers) {
        plan.run({"VSS", "XMN", "X", "XMN", "VSS"}, {"VDDQ", "XMP", "X", "XMP", "VDDQ"});
    } else {
        plan.run({"VSS", "XMN", "X"}, {"VDDQ", "XMP", "X"});
    }
    plan.route("A", cells::stick::kGateTrack);
    return cells::stick::draw(plan, kit_layers());
}

const std::string kNmos = "XMN X A VSS VSS sg13_lv_nmos l=0.13u ";
const std::string kPmos = "XMP X A VDDQ VDD sg13_lv_pmos l=0.13u ";

// Each finger of ng=2 stands in its own column at half the width.
void two_finger_case() {
    cells::CellViews views = inverter("fingers", kNmos + "w=1.2u ng=2\n", kPmos + "w=2.0u ng=2\n", true);
    CHECK(activ_heights(views) == std::vector<Coord>{600, 1000});

    std::string path = (scratch / "fingers_once.spice").string();
    CHECK_THROWS_WITH(SchematicError, path + ":2: XMN is placed once in the floor plan, and its ng=2 asks for 2 fingers",
                      inverter("fingers_once", kNmos + "w=1.2u ng=2\n", kPmos + "w=1.0u\n"));
    path = (scratch / "fingers_thrice.spice").string();
    CHECK_THROWS_WITH(SchematicError, path + ":3: XMP is placed twice in the floor plan, more than its ng=1 allows",
                      inverter("fingers_thrice", kNmos + "w=0.6u ng=2\n", kPmos + "w=1.0u\n", true));
    path = (scratch / "fingers_m.spice").string();
    CHECK_THROWS_WITH(SchematicError, path + ":2: XMN has m=2, a multiplier",
                      inverter("fingers_m", kNmos + "w=0.6u m=2\n", kPmos + "w=1.0u\n"));

    // 1.205 um splits into 602.5 nm, off the grid, and 1.21 um into 605 nm
    path = (scratch / "fingers_odd.spice").string();
    CHECK_THROWS_WITH(SchematicError,
                      path + ":2: XMN w=1.205u is 1205 nm, which ng=2 does not split into fingers on the 5 nm grid",
                      inverter("fingers_odd", kNmos + "w=1.205u ng=2\n", kPmos + "w=2.0u ng=2\n", true));
    inverter("fingers_even", kNmos + "w=1.21u ng=2\n", kPmos + "w=2.0u ng=2\n", true);
}

// The widest fingers draw, and 5 nm past either is refused.
void widest_case() {
    cells::CellViews views = inverter("widest", kNmos + "w=1.145u\n", kPmos + "w=1.73u\n");
    CHECK(activ_heights(views) == std::vector<Coord>{cells::stick::kMaxNmosWidth, cells::stick::kMaxPmosWidth});
    CHECK(cells::stick::kMaxNmosWidth >= 600 && cells::stick::kMaxPmosWidth >= 1000);

    std::string path = (scratch / "nmos_past.spice").string();
    CHECK_THROWS_WITH(SchematicError,
                      path + ":2: XMN w=1.15u is 1150 nm, wider than the 1145 nm that M1.b to the Via1 pads on "
                             "track 4 leaves an NMOS finger",
                      inverter("nmos_past", kNmos + "w=1.15u\n", kPmos + "w=1.73u\n"));
    path = (scratch / "pmos_past.spice").string();
    CHECK_THROWS_WITH(SchematicError,
                      path + ":3: XMP w=1.735u is 1735 nm, wider than the 1730 nm that pSD.i under the ntap1 "
                             "implant leaves a PMOS finger",
                      inverter("pmos_past", kNmos + "w=1.145u\n", kPmos + "w=1.735u\n"));
    path = (scratch / "finger_past.spice").string();
    CHECK_THROWS_WITH(SchematicError, path + ":3: XMP w=3.47u is 3470 nm, 1735 nm in each of 2 fingers, wider than the 1730 nm",
                      inverter("finger_past", kNmos + "w=0.6u ng=2\n", kPmos + "w=3.47u ng=2\n", true));
    path = (scratch / "narrowest.spice").string();
    CHECK_THROWS_WITH(SchematicError, path + ":2: XMN w=0.59u is 590 nm, 295 nm in each of 2 fingers, narrower than the 300 nm",
                      inverter("narrowest", kNmos + "w=0.59u ng=2\n", kPmos + "w=1.0u ng=2\n", true));
    inverter("narrowest_fits", kNmos + "w=0.6u ng=2\n", kPmos + "w=0.6u ng=2\n", true);
}

// A wide row that covers a track: a gate contact over its diffusion, or a wire of
// another net over its contacts, is refused with the net, the track and the device.
void covered_track_case() {
    cells::Subcircuit schematic = read_text("covered",
                                            ".subckt covered A X VDD VDDQ VSS\n"
                                            "XMN X A VSS VSS sg13_lv_nmos w=0.60u l=0.13u\n"
                                            "XMP X A VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                            ".ends covered\n");
    std::string path = (scratch / "covered.spice").string();
    cells::stick::Diagram low(schematic);
    low.run({"VSS", "XMN", "X"}, {"VDDQ", "XMP", "X"});
    low.route("A", 2);
    CHECK_THROWS_WITH(SchematicError,
                      path + ":2: XMN brings its 600 nm finger within 0 nm of the gate contact of net "
                             "A on track 2, under Cnt.e of 140 nm",
                      cells::stick::draw(low, kit_layers()));
    cells::stick::Diagram above(schematic);
    above.run({"VSS", "XMN", "X"}, {"VDDQ", "XMP", "X"});
    above.route("A", 3);
    cells::stick::draw(above, kit_layers());

    // X's wire on track 2 passes over the middle inverter's VSS column
    cells::Subcircuit chain = read_text("crossing",
                                        ".subckt crossing A B Y Z VDD VDDQ VSS\n"
                                        "XMN0 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                        "XMP0 X A VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                        "XMN1 Y B VSS VSS sg13_lv_nmos w=0.60u l=0.13u\n"
                                        "XMP1 Y B VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                        "XMN2 Z X VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                        "XMP2 Z X VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                        ".ends crossing\n");
    path = (scratch / "crossing.spice").string();
    cells::stick::Diagram crossing(chain);
    crossing.run({"X", "XMN0", "VSS"}, {"X", "XMP0", "VDDQ"});
    crossing.run({"VSS", "XMN1", "Y"}, {"VDDQ", "XMP1", "Y"});
    crossing.run({"VSS", "XMN2", "Z"}, {"VDDQ", "XMP2", "Z"});
    crossing.route("A", 4);
    crossing.route("B", 3);
    crossing.route("X", 2);
    CHECK_THROWS_WITH(SchematicError, path + ":4: XMN1 brings the contacts of VSS in its 600 nm finger within "
                                             "0 nm of net X on track 2, under M1.b of 180 nm",
                      cells::stick::draw(crossing, kit_layers()));
}

// B, C and X join their columns through jumpers, and C's climbs to a top track. Its
// jumper keeps a free Metal2 track on either side, so it stands two pitches at
// least from B's before it and from X's after it.
void climbing_jumper_case() {
    cells::Subcircuit chain = read_text("climbing",
                                        ".subckt climbing A X VDD VDDQ VSS\n"
                                        "XMN0 B A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                        "XMP0 B A VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                        "XMN1 C B VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                        "XMP1 C B VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                        "XMN2 X C VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                        "XMP2 X C VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                        ".ends climbing\n");
    cells::stick::Diagram plan(chain);
    plan.run({"B", "XMN0", "VSS", "XMN1", "C"}, {"B", "XMP0", "VDDQ", "XMP1", "C"});
    plan.run({"X", "XMN2", "VSS"}, {"X", "XMP2", "VDDQ"});
    plan.route("A", 2);
    plan.route("B", 3);
    plan.route("C", 9);
    cells::CellViews views = cells::stick::draw(plan, kit_layers());

    // Jumpers rise from the NMOS row, and A's pin starts below it
    tech::Layers layers(kit_layers());
    std::vector<Rect> jumpers;
    for (const Polygon& polygon : views.layout->shapes().at(layers.metal2)) {
        Rect bounds = polygon.bounds();
        if (bounds.y0 >= cells::stick::kNmosBottom && bounds.y0 < cells::stick::kNmosBottom + 100) {
            jumpers.push_back(bounds);
        }
    }
    std::sort(jumpers.begin(), jumpers.end(), [](const Rect& a, const Rect& b) { return a.x0 < b.x0; });
    CHECK(jumpers.size() == 3);
    if (jumpers.size() != 3) return;

    Coord top = cells::stick::track_y(cells::stick::kFirstTopTrack);
    CHECK(jumpers[0].y1 < top && jumpers[1].y1 > top && jumpers[2].y1 < top);
    CHECK(jumpers[1].x0 - jumpers[0].x0 >= 2 * tech::slice::kMetal2Pitch);
    CHECK(jumpers[2].x0 - jumpers[1].x0 >= 2 * tech::slice::kMetal2Pitch);
}

// X's column opens the run, so its Metal1 piece would grow to the cell's left side,
// where the cell flipped beside it brings the same piece.
void edge_case() {
    cells::Subcircuit inverter = read_text("edge",
                                           ".subckt edge A X VDD VDDQ VSS\n"
                                           "XMN0 X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                                           "XMP0 X A VDDQ VDD sg13_lv_pmos w=0.50u l=0.13u\n"
                                           ".ends edge\n");
    cells::stick::Diagram plan(inverter);
    plan.run({"X", "XMN0", "VSS"}, {"X", "XMP0", "VDDQ"});
    plan.route("A", 2);
    cells::CellViews views = cells::stick::draw(plan, kit_layers());

    tech::Layers layers(kit_layers());
    Coord width = views.abstract.width;
    const std::vector<std::pair<geom::Layer, Coord>> spaces = {{layers.metal1, tech::rules::M1_b},
                                                               {layers.metal2, tech::rules::M2_b}};
    for (const auto& [layer, space] : spaces) {
        for (const Polygon& polygon : views.layout->shapes().at(layer)) {
            Rect bounds = polygon.bounds();
            bool rail = bounds.x0 == 0 && bounds.x1 == width;
            if (rail) continue;
            CHECK(2 * bounds.x0 >= space);
            CHECK(2 * (width - bounds.x1) >= space);
        }
    }
}

int main() {
    struct Case {
        const char* name;
        void (*body)();
    };
    const std::vector<Case> cases = {
        {"grid", grid_cases},           {"orientations", orientation_cases},
        {"dump", dump_cases},           {"layer map", layer_map_cases},
        {"lengths", length_cases},      {"schematic reader", reader_cases},
        {"stages", stage_cases},        {"strip plan", strip_cases},
        {"gds", gds_cases},             {"stick spacing", spacing_cases},
        {"clocked inverter", clocked_inverter_case},
        {"tristate leg", tristate_leg_case},
        {"keeper", keeper_case},
        {"stack of three", stack_of_three_case},
        {"two fingers", two_finger_case},
        {"widest fingers", widest_case},
        {"covered track", covered_track_case},
        {"climbing jumper", climbing_jumper_case},
        {"cell sides", edge_case},
    };

    std::string folder = (std::filesystem::temp_directory_path() / "indels_core_tests.XXXXXX").string();
    if (mkdtemp(folder.data()) == nullptr) {
        std::cout << "cannot make a temp folder under " << folder << "\n";
        std::cout << passed << " passed, " << failed + 1 << " failed\n";
        return 1;
    }
    scratch = folder;

    // An exception outside a CHECK_THROWS stops the case and counts as one failure.
    for (const Case& test : cases) {
        try {
            test.body();
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "case " << test.name << " stopped: " << error.what() << "\n";
        }
    }

    std::error_code ignored;
    std::filesystem::remove_all(scratch, ignored);

    std::cout << passed << " passed, " << failed << " failed, " << missed << " listed misses\n";
    return failed == 0 ? 0 : 1;
}
