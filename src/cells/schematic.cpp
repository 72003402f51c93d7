#include "cells/schematic.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "geom/files.h"

namespace indels::cells {

namespace {

const std::set<std::string> kParameters = {"w", "l", "ng", "m"};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) {
        words.push_back(word);
    }
    return words;
}

// Joins '+' continuation lines and drops comments, keeping each statement's first line number.
std::vector<std::pair<int, std::string>> statements(const std::string& path, std::istream& in) {
    std::vector<std::pair<int, std::string>> result;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::size_t dollar = line.find('$');
        if (dollar != std::string::npos) {
            line = line.substr(0, dollar);
        }
        std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '*') {
            continue;
        }
        line = line.substr(first);
        if (line[0] == '+') {
            if (result.empty()) {
                throw SchematicError(path + ":" + std::to_string(number) +
                                     ": continuation with nothing to continue");
            }
            result.back().second += " " + line.substr(1);
        } else {
            result.emplace_back(number, line);
        }
    }
    return result;
}

}  // namespace

geom::Coord parse_length(const std::string& text) {
    static const std::map<char, int> scale = {{'u', -6}, {'n', -9}, {'p', -12}, {'m', -3}};
    std::string body = lower(text);
    int exponent = 0;
    std::size_t e = body.find('e');
    if (e != std::string::npos) {
        try {
            std::size_t used = 0;
            exponent = std::stoi(body.substr(e + 1), &used);
            if (used != body.size() - e - 1) {
                throw SchematicError("");
            }
        } catch (const std::exception&) {
            throw SchematicError("cannot read the length '" + text + "'");
        }
        body = body.substr(0, e);
    } else if (!body.empty() && scale.count(body.back())) {
        exponent = scale.at(body.back());
        body.pop_back();
    }
    std::size_t point = body.find('.');
    std::string digits = body;
    if (point != std::string::npos) {
        digits = body.substr(0, point) + body.substr(point + 1);
        exponent -= static_cast<int>(body.size() - point - 1);
    }
    if (digits.empty() || !std::all_of(digits.begin(), digits.end(), ::isdigit)) {
        throw SchematicError("cannot read the length '" + text + "'");
    }
    // Value is digits x 10^exponent metres; nanometres need exponent + 9.
    int shift = exponent + 9;
    while (shift < 0) {
        if (digits.size() <= 1 || digits.back() != '0') {
            if (std::all_of(digits.begin(), digits.end(), [](char c) { return c == '0'; })) {
                return 0;
            }
            throw SchematicError("the length '" + text + "' is not a whole number of nanometres");
        }
        digits.pop_back();
        ++shift;
    }
    digits.append(static_cast<std::size_t>(shift), '0');
    if (digits.size() > 15) {
        throw SchematicError("the length '" + text + "' is too large");
    }
    return std::stoll(digits);
}

Subcircuit read_subcircuit(const std::string& path, const std::string& name) {
    std::string reason;
    std::optional<std::string> contents = geom::read_file(path, reason);
    if (!contents) {
        throw SchematicError(path + ": cannot read the schematic: " + reason);
    }
    if (contents->rfind("\xEF\xBB\xBF", 0) == 0) {
        throw SchematicError(path + ":1: starts with a UTF-8 byte order mark; save it as plain text");
    }
    std::istringstream in(*contents);
    Subcircuit result;
    result.path = path;
    bool inside = false;
    bool found = false;
    std::map<std::string, int> device_lines;  // by lower-case name
    for (const auto& [number, text] : statements(path, in)) {
        std::string where = path + ":" + std::to_string(number) + ": ";
        std::vector<std::string> words = split(text);
        std::string keyword = lower(words[0]);
        if (keyword == ".subckt") {
            if (words.size() < 2) {
                throw SchematicError(where + ".subckt without a name");
            }
            if (inside) {
                throw SchematicError(where + ".subckt " + name + " has no .ends before this line");
            }
            if (words[1] == name) {
                if (found) {
                    throw SchematicError(where + "a second .subckt " + name);
                }
                inside = found = true;
                result.name = name;
                std::set<std::string> seen;
                for (auto port = words.begin() + 2; port != words.end(); ++port) {
                    if (!seen.insert(lower(*port)).second) {
                        throw SchematicError(where + "port " + *port + " is named twice");
                    }
                    result.ports.push_back(*port);
                }
            }
            continue;
        }
        if (keyword == ".ends") {
            inside = false;
            continue;
        }
        if (!inside) {
            continue;
        }
        if (keyword[0] != 'x' && keyword[0] != 'm') {
            throw SchematicError(where + "only MOS devices are read, not '" + words[0] + "'");
        }
        std::vector<std::string> nodes;
        std::map<std::string, std::string> parameters;
        for (std::size_t i = 1; i < words.size(); ++i) {
            std::size_t equals = words[i].find('=');
            if (equals == std::string::npos) {
                if (!parameters.empty()) {
                    throw SchematicError(where + "a node after the parameters");
                }
                nodes.push_back(words[i]);
            } else {
                std::string key = lower(words[i].substr(0, equals));
                if (!kParameters.count(key)) {
                    throw SchematicError(where + words[0] + " has an unknown parameter '" + words[i] +
                                         "'; the reader takes w, l, ng and m");
                }
                if (!parameters.emplace(key, words[i].substr(equals + 1)).second) {
                    throw SchematicError(where + words[0] + " gives " + key + " twice");
                }
            }
        }
        if (nodes.size() != 5) {
            throw SchematicError(where + words[0] + " needs drain, gate, source, bulk and model");
        }
        auto [first, unique] = device_lines.emplace(lower(words[0]), number);
        if (!unique) {
            throw SchematicError(where + "device " + words[0] + " is named again, first on line " +
                                 std::to_string(first->second));
        }
        Device device;
        device.name = words[0];
        device.drain = nodes[0];
        device.gate = nodes[1];
        device.source = nodes[2];
        device.bulk = nodes[3];
        device.model = nodes[4];
        device.line = number;
        if (device.model != "sg13_lv_nmos" && device.model != "sg13_lv_pmos") {
            throw SchematicError(where + "unknown device model '" + device.model + "'");
        }
        for (const char* key : {"w", "l"}) {
            if (!parameters.count(key)) {
                throw SchematicError(where + device.name + " has no " + key);
            }
        }
        device.width_text = parameters["w"];
        try {
            device.width = parse_length(parameters["w"]);
            device.length = parse_length(parameters["l"]);
            geom::on_grid(device.width, device.name + " w");
            geom::on_grid(device.length, device.name + " l");
        } catch (const std::exception& error) {
            throw SchematicError(where + error.what());
        }
        for (auto [key, target] : {std::pair<const char*, int*>{"ng", &device.fingers},
                                   std::pair<const char*, int*>{"m", &device.multiplier}}) {
            if (parameters.count(key)) {
                const std::string& value = parameters[key];
                bool whole = !value.empty() && value.size() <= 4 &&
                             std::all_of(value.begin(), value.end(),
                                         [](unsigned char c) { return std::isdigit(c); }) &&
                             std::stoi(value) > 0;
                if (!whole) {
                    throw SchematicError(where + device.name + " " + key + "=" + value +
                                         " is not a whole number from 1 to 9999");
                }
                *target = std::stoi(value);
            }
        }
        result.devices.push_back(device);
    }
    if (!found) {
        throw SchematicError(path + ": no .subckt " + name);
    }
    if (inside) {
        throw SchematicError(path + ": .subckt " + name + " has no .ends");
    }
    return result;
}

std::string where(const Subcircuit& schematic, const Device& device) {
    return schematic.path + ":" + std::to_string(device.line) + ": " + device.name;
}

std::string width_as_written(const Subcircuit& schematic, const Device& device) {
    std::string written = where(schematic, device) + " w=" + device.width_text + " is " +
                          std::to_string(device.width) + " nm";
    if (!device.width_text.empty() && std::isdigit(static_cast<unsigned char>(device.width_text.back()))) {
        written += " (a length without a unit is in metres)";
    }
    return written;
}

const Device* find_device(const Subcircuit& schematic, const std::string& name) {
    auto found = std::find_if(schematic.devices.begin(), schematic.devices.end(),
                              [&](const Device& d) { return d.name == name; });
    return found == schematic.devices.end() ? nullptr : &*found;
}

}  // namespace indels::cells
