#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "cells/cell_views.h"
#include "geom/files.h"
#include "geom/gds_writer.h"
#include "geom/lef_writer.h"
#include "tech/template.h"

namespace {

constexpr const char* kUsage =
    "usage: indels cell NAME -o OUT.gds [--schematic FILE] [--lyp FILE] [--dump FILE]\n"
    "       indels site -o OUT.lef\n";

struct Arguments {
    std::vector<std::string> words;
    std::map<std::string, std::string> options;
};

Arguments parse(int argc, char** argv) {
    Arguments result;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("-", 0) == 0) {
            if (i + 1 >= argc) {
                throw std::runtime_error("option " + word + " needs a value");
            }
            result.options[word] = argv[++i];
        } else {
            result.words.push_back(word);
        }
    }
    return result;
}

std::string take(Arguments& arguments, const std::string& option, bool required) {
    auto found = arguments.options.find(option);
    if (found == arguments.options.end()) {
        if (required) {
            throw std::runtime_error("missing " + option);
        }
        return "";
    }
    std::string value = found->second;
    arguments.options.erase(found);
    return value;
}

void no_leftovers(const Arguments& arguments) {
    if (!arguments.options.empty()) {
        throw std::runtime_error("unknown option " + arguments.options.begin()->first);
    }
}

std::string sibling(const std::string& path, const std::string& extension) {
    return std::filesystem::path(path).replace_extension(extension).string();
}

int cell_command(Arguments arguments) {
    if (arguments.words.size() != 2) {
        throw std::runtime_error("cell takes one cell name");
    }
    std::string name = arguments.words[1];
    std::string output = take(arguments, "-o", true);
    indels::cells::CellSources sources;
    sources.schematic = take(arguments, "--schematic", false);
    std::string lyp = take(arguments, "--lyp", false);
    std::string dump = take(arguments, "--dump", false);
    no_leftovers(arguments);

    auto layer_map = indels::tech::LayerMap::read(lyp.empty() ? indels::tech::LayerMap::kit_path() : lyp);
    indels::cells::CellViews views = indels::cells::build_cell(name, sources, layer_map);

    // Build every text first so that a failure leaves no output behind.
    std::string lef = indels::geom::lef_macro(views.abstract, "indels cell " + name + " from its schematic");
    std::string dumped = indels::geom::dump(*views.layout);
    std::vector<std::string> written;
    try {
        indels::geom::write_gds(output, name, {views.layout.get()});
        written.push_back(output);
        indels::geom::write_file(sibling(output, ".lef"), lef);
        written.push_back(sibling(output, ".lef"));
        if (!dump.empty()) {
            indels::geom::write_file(dump, dumped);
        }
    } catch (...) {
        for (const std::string& path : written) {
            std::filesystem::remove(path);
        }
        throw;
    }
    return 0;
}

int site_command(Arguments arguments) {
    std::string output = take(arguments, "-o", true);
    no_leftovers(arguments);
    namespace slice = indels::tech::slice;
    indels::geom::write_file(output,
                             indels::geom::lef_site(slice::kSiteName, slice::kSiteWidth, slice::kHeight,
                                                    "indels site"));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Arguments arguments = parse(argc, argv);
        if (arguments.words.empty()) {
            std::cerr << kUsage;
            return 2;
        }
        const std::string& command = arguments.words[0];
        if (command == "cell") {
            return cell_command(arguments);
        }
        if (command == "site") {
            return site_command(arguments);
        }
        std::cerr << "indels: unknown command '" << command << "'\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "indels: " << error.what() << "\n";
        return 1;
    }
}
