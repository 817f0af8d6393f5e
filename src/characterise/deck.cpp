#include "characterise/deck.hpp"

#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "core/error.hpp"
#include "liberty/kit.hpp"

namespace rivet::characterise {

std::string read_template(const std::string& root, const std::string& name)
{
    std::string path = root + "/decks/" + name;
    std::ifstream in(path);
    if (!in)
        fail("cannot read deck template " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string fill(const std::string& text, const Values& values, const std::string& source)
{
    std::string out;
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        std::size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out += text.substr(position);
            break;
        }
        std::size_t close = text.find("}}", open);
        if (close == std::string::npos)
            fail(source + ": unclosed {{ in template");
        std::string key = text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end())
            fail(source + ": no value for {{" + key + "}}");
        used.insert(key);
        out += text.substr(position, open - position) + found->second;
        position = close + 2;
    }
    for (const auto& [key, value] : values)
        if (!used.count(key))
            fail(source + ": template does not use {{" + key + "}}");
    return out;
}

std::string model_set_name(ModelSet models)
{
    return models == ModelSet::combined ? "libs.tech/combined" : "libs.tech/ngspice";
}

std::string models_block(const std::string& root, const std::string& kit, ModelSet models,
                         const std::string& process, double temperature)
{
    if (models == ModelSet::combined)
        return fill(read_template(root, "models.sp"),
                    {{"models", liberty::kit_model_folder(kit)}, {"process", process}, {"temperature", number(temperature)}},
                    "decks/models.sp");
    return fill(read_template(root, "models_ngspice.sp"),
                {{"library", liberty::kit_ngspice_library(kit)}, {"process", process}, {"temperature", number(temperature)}},
                "decks/models_ngspice.sp");
}

std::string number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

}
