#pragma once

#include <map>
#include <string>

namespace rivet::spice {

// value of a gate source in volts, printed so that ratios between ages survive to 1e-9;
// a device that is never stressed gets exactly 0
std::string source_value(double gamma, double shift_mV);

// the cell's subcircuit with a DC source in series with every PMOS gate, of gamma times the
// shift; NMOS devices and everything outside the subcircuit are copied unchanged. A PMOS
// without a gamma, a gamma for a device that is no PMOS, or an unknown model throws rivet::Error
std::string aged_netlist(const std::string& path, const std::string& cell, const std::map<std::string, double>& gammas,
                         double shift_mV);

}
