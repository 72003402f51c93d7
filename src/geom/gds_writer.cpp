#include "geom/gds_writer.h"

#include <cmath>
#include <cstdint>
#include <set>

namespace indels::geom {

namespace {

// RECORD TYPES
constexpr std::uint8_t kHeader = 0x00, kBgnLib = 0x01, kLibName = 0x02, kUnits = 0x03,
                       kEndLib = 0x04, kBgnStr = 0x05, kStrName = 0x06, kEndStr = 0x07,
                       kBoundary = 0x08, kSref = 0x0A, kText = 0x0C, kLayer = 0x0D,
                       kDatatype = 0x0E, kXy = 0x10, kEndEl = 0x11, kSname = 0x12,
                       kTextType = 0x16, kString = 0x19, kStrans = 0x1A, kAngle = 0x1C;

// DATA TYPES
constexpr std::uint8_t kNoData = 0x00, kInt16 = 0x02, kInt32 = 0x03, kReal8 = 0x05,
                       kAscii = 0x06, kBits = 0x01;

// 1 January 2000, 00:00:00, for both the modification and access stamps.
constexpr std::int16_t kStamp[12] = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

class Stream {
public:
    void record(std::uint8_t type, std::uint8_t data, const std::string& payload) {
        std::size_t length = payload.size() + 4;
        if (length > 0xFFFF) {
            throw GeometryError("GDS record too long");
        }
        bytes_.push_back(static_cast<char>(length >> 8));
        bytes_.push_back(static_cast<char>(length & 0xFF));
        bytes_.push_back(static_cast<char>(type));
        bytes_.push_back(static_cast<char>(data));
        bytes_ += payload;
    }

    void empty(std::uint8_t type) { record(type, kNoData, ""); }

    void int16s(std::uint8_t type, const std::vector<std::int16_t>& values) {
        std::string payload;
        for (std::int16_t v : values) {
            auto u = static_cast<std::uint16_t>(v);
            payload.push_back(static_cast<char>(u >> 8));
            payload.push_back(static_cast<char>(u & 0xFF));
        }
        record(type, kInt16, payload);
    }

    void bits(std::uint8_t type, std::uint16_t value) {
        std::string payload;
        payload.push_back(static_cast<char>(value >> 8));
        payload.push_back(static_cast<char>(value & 0xFF));
        record(type, kBits, payload);
    }

    void points(const std::vector<Point>& points) {
        std::string payload;
        for (const Point& p : points) {
            append_int32(payload, p.x);
            append_int32(payload, p.y);
        }
        record(kXy, kInt32, payload);
    }

    void reals(std::uint8_t type, const std::vector<double>& values) {
        std::string payload;
        for (double v : values) {
            append_real8(payload, v);
        }
        record(type, kReal8, payload);
    }

    void ascii(std::uint8_t type, const std::string& text) {
        std::string payload = text;
        if (payload.size() % 2 != 0) {
            payload.push_back('\0');
        }
        record(type, kAscii, payload);
    }

    const std::string& bytes() const { return bytes_; }

private:
    static void append_int32(std::string& payload, Coord value) {
        if (value > INT32_MAX || value < INT32_MIN) {
            throw GeometryError("coordinate out of GDS range");
        }
        auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(value));
        for (int shift = 24; shift >= 0; shift -= 8) {
            payload.push_back(static_cast<char>((u >> shift) & 0xFF));
        }
    }

    // GDSII excess-64 base-16 real.
    static void append_real8(std::string& payload, double value) {
        std::uint64_t word = 0;
        if (value != 0.0) {
            bool negative = value < 0;
            double magnitude = std::fabs(value);
            int exponent = 0;
            while (magnitude >= 1.0) {
                magnitude /= 16.0;
                ++exponent;
            }
            while (magnitude < 1.0 / 16.0) {
                magnitude *= 16.0;
                --exponent;
            }
            auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(magnitude, 56)));
            if (mantissa >> 56) {
                mantissa >>= 4;
                ++exponent;
            }
            word = (static_cast<std::uint64_t>(negative) << 63) |
                   (static_cast<std::uint64_t>(exponent + 64) << 56) | mantissa;
        }
        for (int shift = 56; shift >= 0; shift -= 8) {
            payload.push_back(static_cast<char>((word >> shift) & 0xFF));
        }
    }

    std::string bytes_;
};

std::vector<Point> closed(const Polygon& polygon) {
    std::vector<Point> points = polygon.points;
    points.push_back(points.front());
    return points;
}

void write_cell(Stream& stream, const Cell& cell) {
    stream.int16s(kBgnStr, std::vector<std::int16_t>(kStamp, kStamp + 12));
    stream.ascii(kStrName, cell.name());

    for (const auto& [layer, polygons] : cell.shapes()) {
        for (const Polygon& polygon : polygons) {
            stream.empty(kBoundary);
            stream.int16s(kLayer, {static_cast<std::int16_t>(layer.number)});
            stream.int16s(kDatatype, {static_cast<std::int16_t>(layer.datatype)});
            stream.points(closed(polygon));
            stream.empty(kEndEl);
        }
    }

    for (const Label& label : cell.labels()) {
        stream.empty(kText);
        stream.int16s(kLayer, {static_cast<std::int16_t>(label.layer.number)});
        stream.int16s(kTextType, {static_cast<std::int16_t>(label.layer.datatype)});
        stream.points({label.at});
        stream.ascii(kString, label.text);
        stream.empty(kEndEl);
    }

    for (const Instance& instance : cell.instances()) {
        stream.empty(kSref);
        stream.ascii(kSname, instance.cell->name());
        Orientation o = instance.transform.orientation;
        bool reflect = o == Orientation::MX || o == Orientation::MY || o == Orientation::MXR90 ||
                       o == Orientation::MYR90;
        double angle = 0;
        switch (o) {
            case Orientation::R90: case Orientation::MXR90: angle = 90; break;
            case Orientation::R180: case Orientation::MY: angle = 180; break;
            case Orientation::R270: case Orientation::MYR90: angle = 270; break;
            default: break;
        }
        if (reflect || angle != 0) {
            stream.bits(kStrans, reflect ? 0x8000 : 0x0000);
            if (angle != 0) {
                stream.reals(kAngle, {angle});
            }
        }
        stream.points({instance.transform.offset});
        stream.empty(kEndEl);
    }

    stream.empty(kEndStr);
}

void collect(const Cell* cell, std::vector<const Cell*>& order, std::set<std::string>& seen) {
    if (seen.count(cell->name())) {
        return;
    }
    for (const Instance& instance : cell->instances()) {
        collect(instance.cell, order, seen);
    }
    seen.insert(cell->name());
    order.push_back(cell);
}

}  // namespace

std::string gds_bytes(const std::string& library, const std::vector<const Cell*>& cells) {
    std::vector<const Cell*> order;
    std::set<std::string> seen;
    for (const Cell* cell : cells) {
        collect(cell, order, seen);
    }

    Stream stream;
    stream.int16s(kHeader, {600});
    stream.int16s(kBgnLib, std::vector<std::int16_t>(kStamp, kStamp + 12));
    stream.ascii(kLibName, library);
    // One database unit is 1 nm: 0.001 user units (um), 1e-9 m.
    stream.reals(kUnits, {1e-3, 1e-9});
    for (const Cell* cell : order) {
        write_cell(stream, *cell);
    }
    stream.empty(kEndLib);
    return stream.bytes();
}

}  // namespace indels::geom
