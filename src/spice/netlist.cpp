#include "spice/netlist.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>

#include "core/error.hpp"
#include "core/text.hpp"

namespace rivet::spice {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

struct LogicalLine {
    std::string text;
    int line = 0;
};

// joins '+' continuations and drops comments
std::vector<LogicalLine> read_lines(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        fail("cannot read netlist " + path);
    std::vector<LogicalLine> lines;
    std::string text;
    for (int number = 1; std::getline(in, text); ++number) {
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        auto first = text.find_first_not_of(" \t");
        if (first == std::string::npos || text[first] == '*')
            continue;
        if (text[first] == '+') {
            if (lines.empty())
                fail(path + ":" + std::to_string(number) + ": continuation line with nothing to continue");
            lines.back().text += " " + text.substr(first + 1);
            continue;
        }
        lines.push_back({text.substr(first), number});
    }
    return lines;
}

}

DeviceClass classify_model(const std::string& model)
{
    static const std::vector<std::string> pmos = {
        "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt",
        "sky130_fd_pr__special_pfet_01v8_hvt", "sky130_fd_pr__special_pfet_pass"};
    static const std::vector<std::string> nmos = {
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__special_nfet_01v8",
        "sky130_fd_pr__special_nfet_pass", "sky130_fd_pr__special_nfet_latch"};
    std::string name = lower(model);
    if (std::find(pmos.begin(), pmos.end(), name) != pmos.end())
        return DeviceClass::pmos;
    if (std::find(nmos.begin(), nmos.end(), name) != nmos.end())
        return DeviceClass::nmos;
    fail("unknown device model '" + model + "'");
}

Subcircuit read_subcircuit(const std::string& path, const std::string& cell)
{
    Subcircuit subcircuit;
    subcircuit.path = path;
    bool inside = false;
    bool found = false;
    for (const auto& [text, number] : read_lines(path)) {
        auto words = split(text);
        std::string key = lower(words[0]);
        std::string where = path + ":" + std::to_string(number) + ": ";

        if (key == ".subckt") {
            if (words.size() < 2)
                fail(where + ".subckt without a name");
            inside = words[1] == cell;
            if (inside) {
                if (found)
                    fail(where + "subcircuit " + cell + " is defined twice");
                found = true;
                subcircuit.name = cell;
                subcircuit.ports.assign(words.begin() + 2, words.end());
            }
            continue;
        }
        if (key == ".ends") {
            inside = false;
            continue;
        }
        if (!inside)
            continue;

        Device device;
        device.name = words[0];
        device.line = number;
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(key[0])));
        if (kind == 'c') {
            if (words.size() < 4)
                fail(where + "capacitor " + device.name + " needs two nodes and a value");
            device.nodes = {words[1], words[2]};
            device.parameters = words[3];
            device.device_class = DeviceClass::capacitor;
        } else if (kind == 'v') {
            if (words.size() < 4)
                fail(where + "source " + device.name + " needs two nodes and a value");
            device.nodes = {words[1], words[2]};
            for (std::size_t i = 3; i < words.size(); ++i)
                device.parameters += (i > 3 ? " " : "") + words[i];
            device.device_class = DeviceClass::source;
        } else if (kind == 'x' || kind == 'm') {
            if (words.size() < 6)
                fail(where + "transistor " + device.name + " needs four nodes and a model");
            device.nodes.assign(words.begin() + 1, words.begin() + 5);
            device.model = words[5];
            for (std::size_t i = 6; i < words.size(); ++i)
                device.parameters += (i > 6 ? " " : "") + words[i];
            try {
                device.device_class = classify_model(device.model);
            } catch (const Error& error) {
                fail(where + error.what());
            }
        } else {
            fail(where + "device " + device.name + " is of a kind this reader does not know");
        }
        subcircuit.devices.push_back(device);
    }
    if (!found)
        fail(path + ": no subcircuit named " + cell);
    return subcircuit;
}

}
