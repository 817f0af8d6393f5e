#pragma once

#include <map>
#include <string>
#include <vector>

namespace rivet::spice {

// reads "name = value" lines of an ngspice log for the expected names; a missing, repeated
// or unparsed value, a failed .measure or an ngspice error throws rivet::Error naming the
// source and line
std::map<std::string, double> read_measures(const std::string& log_text, const std::string& source,
                                            const std::vector<std::string>& expected);

}
