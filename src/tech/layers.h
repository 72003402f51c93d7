#pragma once

#include <map>
#include <stdexcept>
#include <string>

#include "geom/geometry.h"

namespace indels::tech {

class LayerError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr const char* kKitLayerFile = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp";  // under PDK_ROOT

// Layer numbers by the kit's names, read from its KLayout layer properties.
class LayerMap {
public:
    static LayerMap read(const std::string& lyp_path);
    static std::string kit_path();  // sg13g2.lyp under PDK_ROOT

    // "Metal1.drawing", or name and purpose apart.
    geom::Layer operator[](const std::string& full_name) const;
    geom::Layer get(const std::string& name, const std::string& purpose) const;

    const std::string& path() const { return path_; }

private:
    std::string path_;
    std::map<std::string, geom::Layer> layers_;
};

// The layers that every generator draws on.
struct Layers {
    geom::Layer activ, gatpoly, cont, psd, nwell;
    geom::Layer metal1, metal1_pin, metal1_text;
    geom::Layer via1, metal2, metal2_pin, metal2_text;
    geom::Layer via2, metal3, metal3_pin, metal3_text;
    geom::Layer boundary;

    explicit Layers(const LayerMap& map);
};

}  // namespace indels::tech
