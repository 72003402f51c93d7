#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "cells/cell_views.h"
#include "geom/files.h"
#include "geom/gds_writer.h"
#include "geom/lef_writer.h"
#include "tech/layers.h"
#include "tech/template.h"

namespace {

constexpr const char* kUsage =
    "usage: indels cell NAME -o OUT.gds [--schematic FILE] [--lyp FILE] [--dump FILE]\n"
    "       indels site -o OUT.lef\n"
    "       indels template -o OUT.tcl\n"
    "       indels char CELL --corner C -o OUT.lib [--jobs N]\n"
    "       indels --help\n";

const std::string kHelp =
    std::string("\n"
                "  cell NAME          draws the leaf cell NAME into OUT.gds, and its LEF into OUT.lef,\n"
                "                     beside the link's target when OUT.gds is a link\n"
                "  site               writes the LEF of the row site IndelsSite\n"
                "  template           writes the slice template's site, rails and tracks as\n"
                "                     Tcl variables for the OpenROAD flows\n"
                "  char CELL          characterises CELL on its extracted netlist at one corner\n"
                "                     and writes its Liberty cell group\n"
                "  -o FILE            the output, ending in .gds for cell, in .lef for site,\n"
                "                     in .tcl for template and in .lib for char\n"
                "  --schematic FILE   the schematic to draw, cells/NAME.spice by default\n"
                "  --lyp FILE         the kit's layer properties, by default\n"
                "                     $PDK_ROOT/") +
    indels::tech::kKitLayerFile +
    "\n"
    "  --dump FILE        also writes the geometry core's text dump of the layout\n"
    "  --corner C         typ, slow, fast or a full corner name of signoff/indels.toml\n"
    "  --jobs N           ngspice runs at once, 1 to 1024, by default the cores this\n"
    "                     process may use\n"
    "\n"
    "A run that fails writes nothing and leaves earlier outputs as they were.\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::vector<std::string> words;
    std::map<std::string, std::string> options;
    bool help = false;
};

// A word such as -1 is a value, so that --jobs -1 is refused for its number.
bool is_option(const std::string& word) {
    return word.size() > 1 && word[0] == '-' && (word[1] < '0' || word[1] > '9');
}

Arguments parse(int argc, char** argv) {
    Arguments result;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--help" || word == "-h") {
            result.help = true;
        } else if (is_option(word)) {
            if (i + 1 >= argc || is_option(argv[i + 1])) {
                throw UsageError("option " + word + " needs a value");
            }
            if (!result.options.emplace(word, argv[++i]).second) {
                throw UsageError("option " + word + " is given twice");
            }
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
            throw UsageError("missing " + option);
        }
        return "";
    }
    std::string value = found->second;
    arguments.options.erase(found);
    return value;
}

void no_leftovers(const Arguments& arguments, std::size_t words) {
    if (arguments.words.size() > words) {
        throw UsageError(arguments.words[0] + " does not take '" + arguments.words[words] + "'");
    }
    if (!arguments.options.empty()) {
        throw UsageError("unknown option " + arguments.options.begin()->first);
    }
}

std::string output_path(Arguments& arguments, const std::string& extension) {
    std::string output = take(arguments, "-o", true);
    if (std::filesystem::path(output).extension() != extension) {
        throw UsageError("the output '" + output + "' does not end in " + extension);
    }
    return output;
}

int cell_command(Arguments arguments) {
    if (arguments.words.size() < 2) {
        throw UsageError("cell needs a cell name");
    }
    std::string name = arguments.words[1];
    std::string output = output_path(arguments, ".gds");
    indels::cells::CellSources sources;
    sources.schematic = take(arguments, "--schematic", false);
    std::string lyp = take(arguments, "--lyp", false);
    std::string dump = take(arguments, "--dump", false);
    no_leftovers(arguments, 2);

    // OUTPUTS
    // The LEF goes beside the file that the GDS output leads to, so that a link
    // written through leaves no stale LEF beside its target.
    std::string lef = std::filesystem::path(indels::geom::link_target(output)).replace_extension(".lef").string();
    std::vector<std::string> outputs = {output, lef};
    if (!dump.empty()) {
        outputs.push_back(dump);
    }
    indels::geom::check_outputs(outputs);

    // DRAWING
    auto layer_map = indels::tech::LayerMap::read(lyp.empty() ? indels::tech::LayerMap::kit_path() : lyp);
    indels::cells::CellViews views = indels::cells::build_cell(name, sources, layer_map);

    std::vector<indels::geom::OutputFile> files = {
        {output, indels::geom::gds_bytes(name, {views.layout.get()})},
        {lef, indels::geom::lef_macro(views.abstract, "indels cell " + name + " from its schematic")},
    };
    if (!dump.empty()) {
        files.push_back({dump, indels::geom::dump(*views.layout)});
    }
    indels::geom::write_files(files);
    return 0;
}

int site_command(Arguments arguments) {
    std::string output = output_path(arguments, ".lef");
    no_leftovers(arguments, 1);
    indels::geom::check_outputs({output});
    namespace slice = indels::tech::slice;
    indels::geom::write_file(output,
                             indels::geom::lef_site(slice::kSiteName, slice::kSiteWidth, slice::kHeight,
                                                    "indels site"));
    return 0;
}

int template_command(Arguments arguments) {
    std::string output = output_path(arguments, ".tcl");
    no_leftovers(arguments, 1);
    indels::geom::check_outputs({output});
    indels::geom::write_file(output, indels::tech::slice::flow_tcl("indels template"));
    return 0;
}

std::string job_count(const std::string& text) {
    bool digits = !text.empty() && text.size() <= 4 &&
                  std::all_of(text.begin(), text.end(), [](char c) { return c >= '0' && c <= '9'; });
    int count = digits ? std::stoi(text) : 0;
    if (count < 1 || count > 1024) {
        throw UsageError("--jobs '" + text + "' is not a whole number from 1 to 1024");
    }
    return std::to_string(count);
}

int char_command(Arguments arguments) {
    if (arguments.words.size() < 2) {
        throw UsageError("char needs a cell name");
    }
    std::string cell = arguments.words[1];
    std::string output = output_path(arguments, ".lib");
    std::string corner = take(arguments, "--corner", true);
    std::string jobs;
    if (arguments.options.count("--jobs") != 0) {
        jobs = job_count(take(arguments, "--jobs", true));
    }
    no_leftovers(arguments, 2);

    std::string python_path = INDELS_PYTHON_DIR;
    const char* inherited = std::getenv("PYTHONPATH");
    if (inherited != nullptr && *inherited != '\0') {
        python_path += std::string(":") + inherited;
    }
    if (setenv("PYTHONPATH", python_path.c_str(), 1) != 0) {
        int error = errno;
        throw std::runtime_error(std::string("cannot set PYTHONPATH: ") + std::strerror(error));
    }

    std::vector<std::string> words = {"python3", "-m", "indels_sim", "char", cell, "--corner", corner,
                                      "-o", output};
    if (!jobs.empty()) {
        words.insert(words.end(), {"--jobs", jobs});
    }
    std::vector<char*> command;
    for (std::string& word : words) {
        command.push_back(word.data());
    }
    command.push_back(nullptr);
    execvp(command[0], command.data());
    int error = errno;
    throw std::runtime_error(std::string("cannot start python3: ") + std::strerror(error));
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Arguments arguments = parse(argc, argv);
        if (arguments.help) {
            std::cout << kUsage << kHelp;
            return 0;
        }
        if (arguments.words.empty()) {
            throw UsageError("no command given");
        }
        const std::string& command = arguments.words[0];
        if (command == "cell") {
            return cell_command(arguments);
        }
        if (command == "site") {
            return site_command(arguments);
        }
        if (command == "template") {
            return template_command(arguments);
        }
        if (command == "char") {
            return char_command(arguments);
        }
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::cerr << "indels: " << error.what() << "\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "indels: " << error.what() << "\n";
        return 1;
    }
}
