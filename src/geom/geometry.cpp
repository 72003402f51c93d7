#include "geom/geometry.h"

#include <algorithm>
#include <sstream>

namespace indels::geom {

Coord on_grid(Coord value, const std::string& what) {
    if (value % kGrid != 0) {
        throw GridError(what + ": " + std::to_string(value) + " nm is off the " +
                        std::to_string(kGrid) + " nm grid");
    }
    return value;
}

Rect::Rect(Coord left, Coord bottom, Coord right, Coord top)
    : x0(std::min(left, right)), y0(std::min(bottom, top)), x1(std::max(left, right)),
      y1(std::max(bottom, top)) {
    on_grid(x0, "rectangle x");
    on_grid(y0, "rectangle y");
    on_grid(x1, "rectangle x");
    on_grid(y1, "rectangle y");
    if (x0 == x1 || y0 == y1) {
        throw GeometryError("empty rectangle at " + std::to_string(x0) + "," + std::to_string(y0));
    }
}

bool Rect::overlaps(const Rect& other) const {
    return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
}

Rect Rect::united(const Rect& other) const {
    return Rect(std::min(x0, other.x0), std::min(y0, other.y0), std::max(x1, other.x1),
                std::max(y1, other.y1));
}

bool Rect::operator==(const Rect& other) const {
    return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
}

Polygon::Polygon(std::vector<Point> corners) : points(std::move(corners)) {
    if (points.size() < 4) {
        throw GeometryError("a polygon needs at least four corners");
    }
    for (std::size_t i = 0; i < points.size(); ++i) {
        const Point& a = points[i];
        const Point& b = points[(i + 1) % points.size()];
        on_grid(a.x, "polygon x");
        on_grid(a.y, "polygon y");
        if (a == b) {
            throw GeometryError("polygon repeats a corner");
        }
        if (a.x != b.x && a.y != b.y) {
            throw GeometryError("polygon edge is not Manhattan at " + std::to_string(a.x) + "," +
                                std::to_string(a.y));
        }
    }
}

Polygon::Polygon(const Rect& rect)
    : points{{rect.x0, rect.y0}, {rect.x1, rect.y0}, {rect.x1, rect.y1}, {rect.x0, rect.y1}} {}

Rect Polygon::bounds() const {
    Coord left = points.front().x, right = left, bottom = points.front().y, top = bottom;
    for (const Point& p : points) {
        left = std::min(left, p.x);
        right = std::max(right, p.x);
        bottom = std::min(bottom, p.y);
        top = std::max(top, p.y);
    }
    return Rect(left, bottom, right, top);
}

// ORIENTATIONS

namespace {

const std::vector<std::pair<Orientation, std::string>>& orientation_names() {
    static const std::vector<std::pair<Orientation, std::string>> names = {
        {Orientation::R0, "R0"},       {Orientation::R90, "R90"},    {Orientation::R180, "R180"},
        {Orientation::R270, "R270"},   {Orientation::MX, "MX"},      {Orientation::MY, "MY"},
        {Orientation::MXR90, "MXR90"}, {Orientation::MYR90, "MYR90"},
    };
    return names;
}

// Each orientation as a reflection about the x axis followed by a rotation.
struct Parts {
    bool reflect;
    int quarter_turns;
};

Parts parts(Orientation orientation) {
    switch (orientation) {
        case Orientation::R0: return {false, 0};
        case Orientation::R90: return {false, 1};
        case Orientation::R180: return {false, 2};
        case Orientation::R270: return {false, 3};
        case Orientation::MX: return {true, 0};
        case Orientation::MY: return {true, 2};
        case Orientation::MXR90: return {true, 1};
        case Orientation::MYR90: return {true, 3};
    }
    throw GeometryError("unknown orientation");
}

Orientation from_parts(bool reflect, int quarter_turns) {
    for (const auto& [orientation, name] : orientation_names()) {
        Parts p = parts(orientation);
        if (p.reflect == reflect && p.quarter_turns == quarter_turns) {
            return orientation;
        }
    }
    throw GeometryError("no orientation for these parts");
}

Point rotate(const Point& p, int quarter_turns) {
    switch (quarter_turns % 4) {
        case 1: return {-p.y, p.x};
        case 2: return {-p.x, -p.y};
        case 3: return {p.y, -p.x};
        default: return p;
    }
}

}  // namespace

Orientation orientation_from_name(const std::string& name) {
    for (const auto& [orientation, known] : orientation_names()) {
        if (known == name) {
            return orientation;
        }
    }
    throw GeometryError("unknown orientation '" + name + "'");
}

std::string orientation_name(Orientation orientation) {
    for (const auto& [known, name] : orientation_names()) {
        if (known == orientation) {
            return name;
        }
    }
    throw GeometryError("unknown orientation");
}

Point Transform::apply(const Point& point) const {
    Parts p = parts(orientation);
    Point reflected = p.reflect ? Point{point.x, -point.y} : point;
    Point turned = rotate(reflected, p.quarter_turns);
    return {turned.x + offset.x, turned.y + offset.y};
}

Transform Transform::then(const Transform& outer) const {
    Parts inner_parts = parts(orientation);
    Parts outer_parts = parts(outer.orientation);
    // A reflection moved past a rotation reverses the rotation's sense.
    int turns = outer_parts.reflect ? (outer_parts.quarter_turns + 4 - inner_parts.quarter_turns)
                                    : (outer_parts.quarter_turns + inner_parts.quarter_turns);
    Transform combined;
    combined.orientation = from_parts(inner_parts.reflect != outer_parts.reflect, turns % 4);
    combined.offset = outer.apply(offset);
    return combined;
}

// CELLS

Cell::Cell(std::string name) : name_(std::move(name)) {
    if (name_.empty()) {
        throw GeometryError("a cell needs a name");
    }
}

void Cell::add(const Layer& layer, const Rect& rect) { shapes_[layer].push_back(Polygon(rect)); }

void Cell::add(const Layer& layer, const Polygon& polygon) { shapes_[layer].push_back(polygon); }

void Cell::add_label(const Layer& layer, const std::string& text, const Point& at) {
    on_grid(at.x, "label " + text + " x");
    on_grid(at.y, "label " + text + " y");
    labels_.push_back({layer, text, at});
}

void Cell::add_instance(const Cell& child, const Transform& transform) {
    on_grid(transform.offset.x, "instance of " + child.name() + " x");
    on_grid(transform.offset.y, "instance of " + child.name() + " y");
    instances_.push_back({&child, transform});
}

std::map<Layer, std::vector<Polygon>> Cell::flattened() const {
    std::map<Layer, std::vector<Polygon>> result = shapes_;
    for (const Instance& instance : instances_) {
        for (const auto& [layer, polygons] : instance.cell->flattened()) {
            for (const Polygon& polygon : polygons) {
                Polygon moved;
                for (const Point& p : polygon.points) {
                    moved.points.push_back(instance.transform.apply(p));
                }
                result[layer].push_back(moved);
            }
        }
    }
    return result;
}

std::vector<Label> Cell::flattened_labels() const {
    std::vector<Label> result = labels_;
    for (const Instance& instance : instances_) {
        for (Label label : instance.cell->flattened_labels()) {
            label.at = instance.transform.apply(label.at);
            result.push_back(label);
        }
    }
    return result;
}

// DUMP

Polygon normalised(const Polygon& polygon) {
    std::vector<Point> points = polygon.points;
    // Signed area below zero means clockwise.
    Coord twice_area = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const Point& a = points[i];
        const Point& b = points[(i + 1) % points.size()];
        twice_area += a.x * b.y - b.x * a.y;
    }
    if (twice_area < 0) {
        std::reverse(points.begin(), points.end());
    }
    auto least = std::min_element(points.begin(), points.end());
    std::rotate(points.begin(), least, points.end());
    Polygon result;
    result.points = points;
    return result;
}

std::string dump(const Cell& cell) {
    std::vector<std::string> lines;
    for (const auto& [layer, polygons] : cell.flattened()) {
        for (const Polygon& polygon : polygons) {
            std::ostringstream line;
            line << layer.number << "/" << layer.datatype;
            for (const Point& p : normalised(polygon).points) {
                line << " " << p.x << "," << p.y;
            }
            lines.push_back(line.str());
        }
    }
    std::sort(lines.begin(), lines.end());
    std::string text;
    for (const std::string& line : lines) {
        text += line + "\n";
    }
    return text;
}

}  // namespace indels::geom
