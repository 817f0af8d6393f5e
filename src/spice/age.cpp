#include "spice/age.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "core/error.hpp"
#include "core/text.hpp"
#include "spice/netlist.hpp"

namespace rivet::spice {

std::string source_value(double gamma, double shift_mV)
{
    if (!(gamma >= 0 && gamma <= 1))
        fail("gamma must lie between 0 and 1");
    if (!std::isfinite(shift_mV) || shift_mV < 0)
        fail("a threshold shift must be zero or more millivolts");
    if (gamma == 0 || shift_mV == 0)
        return "0";
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", gamma * shift_mV / 1000);
    return text;
}

std::string aged_netlist(const std::string& path, const std::string& cell, const std::map<std::string, double>& gammas,
                         double shift_mV)
{
    // reading the subcircuit first checks every model and line of the cell
    auto subcircuit = read_subcircuit(path, cell);
    std::map<std::string, const Device*> pmos;
    for (const auto& device : subcircuit.devices)
        if (device.device_class == DeviceClass::pmos)
            pmos[device.name] = &device;
    for (const auto& [name, gamma] : gammas)
        if (!pmos.count(name))
            fail(path + ": stress fraction given for " + name + ", which is no PMOS of " + cell);
    for (const auto& [name, device] : pmos)
        if (!gammas.count(name))
            fail(path + ":" + std::to_string(device->line) + ": PMOS " + name + " of " + cell + " has no stress fraction");

    std::ifstream in(path);
    if (!in)
        fail("cannot read netlist " + path);
    std::ostringstream out;
    std::string text;
    bool inside = false;
    std::set<std::string> done;
    std::string pending;
    for (int number = 1; std::getline(in, text); ++number) {
        // a gate source follows its device's continuation lines
        auto first = text.find_first_not_of(" \t");
        bool continuation = first != std::string::npos && text[first] == '+';
        if (!pending.empty() && !continuation) {
            out << pending;
            pending.clear();
        }

        std::istringstream stream(text);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        std::string key = lower(words.empty() ? "" : words[0]);

        if (key == ".subckt")
            inside = words.size() > 1 && words[1] == cell;
        else if (key == ".ends")
            inside = false;

        auto found = inside && !words.empty() ? pmos.find(words[0]) : pmos.end();
        if (found == pmos.end() || found->second->line != number) {
            out << text << "\n";
            continue;
        }

        const Device& device = *found->second;
        if (words.size() < 3 || words[2] != device.nodes[1])
            fail(path + ":" + std::to_string(number) + ": the gate of PMOS " + device.name + " is not on its first line");
        std::string gate = device.nodes[1] + "_nbti_" + device.name;
        words[2] = gate;
        std::string line;
        for (const auto& word : words)
            line += (line.empty() ? "" : " ") + word;
        out << line << "\n";
        pending = "Vnbti_" + device.name + " " + gate + " " + device.nodes[1] + " DC " +
                  source_value(gammas.at(device.name), shift_mV) + "\n";
        done.insert(device.name);
    }
    out << pending;
    if (done.size() != pmos.size())
        fail(path + ": not every PMOS of " + cell + " could be given its gate source");
    return out.str();
}

}
