#pragma once

#include <map>
#include <string>

namespace rivet::characterise {

using Values = std::map<std::string, std::string>;

// text of decks/NAME under the project root
std::string read_template(const std::string& root, const std::string& name);

// replaces every {{key}}; a key without a value, or a value the text never uses, throws
std::string fill(const std::string& text, const Values& values, const std::string& source);

// every written library comes from libs.tech/combined, which the sign-off command loads too;
// libs.tech/ngspice serves only the model-set cross-check
enum class ModelSet { combined, ngspice };

std::string model_set_name(ModelSet models);

// the .include or .lib lines of the kit's models, the temperature and the solver options
std::string models_block(const std::string& root, const std::string& kit, ModelSet models,
                         const std::string& process, double temperature);

// seconds and volts as ngspice reads them, with digits to spare
std::string number(double value);

}
