#pragma once

#include <map>
#include <string>

namespace rivet::characterise {

using Values = std::map<std::string, std::string>;

// text of decks/NAME under the project root
std::string read_template(const std::string& root, const std::string& name);

// replaces every {{key}}; a key without a value, or a value the text never uses, throws
std::string fill(const std::string& text, const Values& values, const std::string& source);

// seconds and volts as ngspice reads them, with digits to spare
std::string number(double value);

}
