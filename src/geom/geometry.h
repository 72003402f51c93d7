#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace indels::geom {

using Coord = std::int64_t;  // nanometres

constexpr Coord kGrid = 5;  // manufacturing grid

class GridError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class GeometryError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Refuses a coordinate off the 5 nm grid rather than rounding it.
Coord on_grid(Coord value, const std::string& what);

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
    bool operator<(const Point& other) const { return x != other.x ? x < other.x : y < other.y; }
};

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;

    Rect() = default;
    Rect(Coord left, Coord bottom, Coord right, Coord top);

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Point centre() const { return {(x0 + x1) / 2, (y0 + y1) / 2}; }
    bool overlaps(const Rect& other) const;
    Rect united(const Rect& other) const;
    bool operator==(const Rect& other) const;
};

// Closed Manhattan polygon, first point not repeated at the end.
struct Polygon {
    std::vector<Point> points;

    Polygon() = default;
    explicit Polygon(std::vector<Point> corners);
    explicit Polygon(const Rect& rect);
    Rect bounds() const;
};

struct Layer {
    int number = 0;
    int datatype = 0;
    bool operator<(const Layer& other) const {
        return number != other.number ? number < other.number : datatype < other.datatype;
    }
    bool operator==(const Layer& other) const {
        return number == other.number && datatype == other.datatype;
    }
};

struct Label {
    Layer layer;
    std::string text;
    Point at;
};

enum class Orientation { R0, R90, R180, R270, MX, MY, MXR90, MYR90 };

Orientation orientation_from_name(const std::string& name);
std::string orientation_name(Orientation orientation);

struct Transform {
    Orientation orientation = Orientation::R0;
    Point offset;

    Point apply(const Point& point) const;
    Transform then(const Transform& outer) const;
};

class Cell;

struct Instance {
    const Cell* cell = nullptr;
    Transform transform;
};

class Cell {
public:
    explicit Cell(std::string name);

    const std::string& name() const { return name_; }

    void add(const Layer& layer, const Rect& rect);
    void add(const Layer& layer, const Polygon& polygon);
    void add_label(const Layer& layer, const std::string& text, const Point& at);
    void add_instance(const Cell& child, const Transform& transform);

    const std::map<Layer, std::vector<Polygon>>& shapes() const { return shapes_; }
    const std::vector<Label>& labels() const { return labels_; }
    const std::vector<Instance>& instances() const { return instances_; }

    // Shapes of this cell and all below it, in this cell's coordinates.
    std::map<Layer, std::vector<Polygon>> flattened() const;
    std::vector<Label> flattened_labels() const;

private:
    std::string name_;
    std::map<Layer, std::vector<Polygon>> shapes_;
    std::vector<Label> labels_;
    std::vector<Instance> instances_;
};

// Polygon with its points rotated to start at the least point, clockwise order removed.
Polygon normalised(const Polygon& polygon);

// One line a polygon: "NUMBER/DATATYPE x0,y0 x1,y1 ...", sorted, in nanometres.
std::string dump(const Cell& cell);

}  // namespace indels::geom
