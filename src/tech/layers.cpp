#include "tech/layers.h"

#include <cstdlib>
#include <optional>
#include <regex>

#include "geom/files.h"

namespace indels::tech {

namespace {

std::string between(const std::string& text, const std::string& tag, std::size_t from,
                    std::size_t to) {
    std::string open = "<" + tag + ">", close = "</" + tag + ">";
    std::size_t start = text.find(open, from);
    if (start == std::string::npos || start >= to) {
        return "";
    }
    start += open.size();
    std::size_t end = text.find(close, start);
    if (end == std::string::npos || end > to) {
        return "";
    }
    return text.substr(start, end - start);
}

}  // namespace

std::string LayerMap::kit_path() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') {
        throw LayerError("PDK_ROOT is not set, so the kit's sg13g2.lyp cannot be found");
    }
    return std::string(root) + "/" + kKitLayerFile;
}

LayerMap LayerMap::read(const std::string& lyp_path) {
    std::string reason;
    std::optional<std::string> contents = geom::read_file(lyp_path, reason);
    if (!contents) {
        throw LayerError(lyp_path + ": cannot read the layer properties: " + reason);
    }
    const std::string& text = *contents;

    LayerMap map;
    map.path_ = lyp_path;
    static const std::regex source_form(R"(^\s*(\d+)/(\d+)(@\d+)?\s*$)");
    std::size_t pos = 0;
    while (true) {
        std::size_t start = text.find("<properties>", pos);
        if (start == std::string::npos) {
            break;
        }
        std::size_t end = text.find("</properties>", start);
        if (end == std::string::npos) {
            throw LayerError(lyp_path + ": a <properties> block is not closed");
        }
        std::string name = between(text, "name", start, end);
        std::string source = between(text, "source", start, end);
        pos = end;
        if (name.empty()) {
            continue;
        }
        std::smatch match;
        if (!std::regex_match(source, match, source_form)) {
            throw LayerError(lyp_path + ": layer " + name + " has no readable source ('" + source +
                             "')");
        }
        map.layers_[name] = {std::stoi(match[1]), std::stoi(match[2])};
    }
    if (map.layers_.empty()) {
        throw LayerError(lyp_path + ": no layers found");
    }
    return map;
}

geom::Layer LayerMap::operator[](const std::string& full_name) const {
    auto found = layers_.find(full_name);
    if (found == layers_.end()) {
        throw LayerError(path_ + ": no layer named " + full_name);
    }
    return found->second;
}

geom::Layer LayerMap::get(const std::string& name, const std::string& purpose) const {
    return (*this)[name + "." + purpose];
}

Layers::Layers(const LayerMap& map)
    : activ(map["Activ.drawing"]),
      gatpoly(map["GatPoly.drawing"]),
      cont(map["Cont.drawing"]),
      psd(map["pSD.drawing"]),
      nwell(map["NWell.drawing"]),
      metal1(map["Metal1.drawing"]),
      metal1_pin(map["Metal1.pin"]),
      metal1_text(map["Metal1.text"]),
      via1(map["Via1.drawing"]),
      metal2(map["Metal2.drawing"]),
      metal2_pin(map["Metal2.pin"]),
      metal2_text(map["Metal2.text"]),
      via2(map["Via2.drawing"]),
      metal3(map["Metal3.drawing"]),
      metal3_pin(map["Metal3.pin"]),
      metal3_text(map["Metal3.text"]),
      boundary(map["prBoundary.boundary"]) {}

}  // namespace indels::tech
