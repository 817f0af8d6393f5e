#include "spice/measures.hpp"

#include <cmath>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

#include "core/error.hpp"

namespace rivet::spice {

namespace {

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && std::isfinite(value);
}

}

std::map<std::string, double> read_measures(const std::string& log_text, const std::string& source,
                                            const std::vector<std::string>& expected)
{
    static const std::regex result_line(R"(^\s*([A-Za-z_][A-Za-z0-9_.\[\]/-]*)\s*=\s*(.*?)\s*$)");
    std::set<std::string> wanted(expected.begin(), expected.end());
    std::map<std::string, double> values;
    std::map<std::string, int> first_line;

    std::istringstream in(log_text);
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        std::string where = source + ":" + std::to_string(number) + ": ";

        // ngspice reports a failed measure and carries on, so the log is the only witness
        if (line.find("failed!") != std::string::npos)
            fail(where + "measure failed: " + line);
        if (line.rfind("Error", 0) == 0 || line.rfind("error", 0) == 0)
            fail(where + "ngspice error: " + line);
        if (line.find("non-increasing PWL") != std::string::npos)
            fail(where + "a source's edges overlap: " + line);

        std::smatch match;
        if (!std::regex_match(line, match, result_line))
            continue;
        std::string name = match[1];
        if (!wanted.count(name))
            continue;
        double value = 0;
        if (!parse_number(match[2], value))
            fail(where + "cannot read the value of " + name + ": '" + std::string(match[2]) + "'");
        if (first_line.count(name))
            fail(where + name + " is printed twice (first at line " + std::to_string(first_line[name]) + ")");
        first_line[name] = number;
        values[name] = value;
    }

    for (const auto& name : expected)
        if (!values.count(name))
            fail(source + ": no value printed for " + name);
    return values;
}

}
