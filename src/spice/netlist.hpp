#pragma once

#include <string>
#include <vector>

namespace rivet::spice {

enum class DeviceClass { pmos, nmos, capacitor, source, other };

struct Device {
    std::string name;                      // X4, Cw0
    std::vector<std::string> nodes;        // drain gate source bulk for a transistor
    std::string model;                     // empty for a capacitor
    std::string parameters;                // the rest of the line, unchanged
    DeviceClass device_class = DeviceClass::other;
    int line = 0;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::string path;
};

// classifies a kit device model; an unknown model throws rivet::Error
DeviceClass classify_model(const std::string& model);

// reads the named .subckt; an unknown device model, a missing subcircuit or a
// malformed line throws rivet::Error naming the file and line
Subcircuit read_subcircuit(const std::string& path, const std::string& cell);

}
