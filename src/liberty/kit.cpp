#include "liberty/kit.hpp"

#include "core/error.hpp"
#include "liberty/parser.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace rivet::liberty {

namespace {

const std::string known_kit = "sky130_fd_sc_hd";

std::string at(const std::string& path, int line)
{
    return path + ":" + std::to_string(line) + ": ";
}

std::string kit_folder(const std::string& kit)
{
    if (kit != known_kit)
        fail("unknown kit '" + kit + "': rivet-age knows " + known_kit);
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        fail("PDK_ROOT is not set, so the files of kit " + kit + " under $PDK_ROOT/sky130A/libs.ref/" + kit
             + " cannot be found");
    return std::string(root) + "/sky130A/libs.ref/" + kit;
}

bool is_file(const std::string& path)
{
    std::error_code error;
    return std::filesystem::is_regular_file(path, error);
}

bool parse_number(const std::string& text, double& number)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    number = std::strtod(begin, &end);
    if (end == begin)
        return false;
    while (*end == ' ' || *end == '\t')
        ++end;
    return *end == '\0' && std::isfinite(number);
}

std::string describe(const Group& group)
{
    return group.args.empty() ? group.name : group.name + " '" + group.args.front() + "'";
}

class LibraryReader {
public:
    explicit LibraryReader(const std::string& path) : path_(path) {}

    const SimpleAttribute& simple(const Group& group, const std::string& attribute) const
    {
        const SimpleAttribute* found = group.find_simple(attribute);
        if (found == nullptr)
            fail(at(path_, group.line) + describe(group) + " has no attribute '" + attribute + "'");
        return *found;
    }

    const ComplexAttribute& complex(const Group& group, const std::string& attribute) const
    {
        const ComplexAttribute* found = group.find_complex(attribute);
        if (found == nullptr)
            fail(at(path_, group.line) + describe(group) + " has no attribute '" + attribute + "'");
        return *found;
    }

    std::string text(const Group& group, const std::string& attribute) const
    {
        return simple(group, attribute).value;
    }

    double number(const Group& group, const std::string& attribute) const
    {
        const SimpleAttribute& found = simple(group, attribute);
        return to_number(found.value, found.line, attribute);
    }

    double to_number(const std::string& value, int line, const std::string& attribute) const
    {
        double number = 0;
        if (!parse_number(value, number))
            fail(at(path_, line) + "attribute '" + attribute + "' has value '" + value + "', which is not a number");
        return number;
    }

    std::vector<double> index(const ComplexAttribute& attribute) const { return number_list(attribute, path_); }

    KitConditions conditions(const Group& library) const
    {
        KitConditions kit;
        kit.path = path_;
        if (library.args.empty())
            fail(at(path_, library.line) + "library group has no name");
        kit.library_name = library.args.front();

        // units and models
        const ComplexAttribute& technology = complex(library, "technology");
        if (technology.values.size() != 1)
            fail(at(path_, technology.line) + "attribute 'technology' must have one value");
        kit.technology = technology.values.front();
        kit.delay_model = text(library, "delay_model");
        kit.time_unit = text(library, "time_unit");
        kit.voltage_unit = text(library, "voltage_unit");
        kit.current_unit = text(library, "current_unit");
        kit.leakage_power_unit = text(library, "leakage_power_unit");
        kit.pulling_resistance_unit = text(library, "pulling_resistance_unit");
        const ComplexAttribute& load_unit = complex(library, "capacitive_load_unit");
        if (load_unit.values.size() != 2)
            fail(at(path_, load_unit.line) + "attribute 'capacitive_load_unit' must have a value and a unit");
        kit.capacitive_load_value = to_number(load_unit.values[0], load_unit.line, load_unit.name);
        kit.capacitive_load_unit = load_unit.values[1];

        // thresholds
        kit.input_threshold_pct_rise = number(library, "input_threshold_pct_rise");
        kit.input_threshold_pct_fall = number(library, "input_threshold_pct_fall");
        kit.output_threshold_pct_rise = number(library, "output_threshold_pct_rise");
        kit.output_threshold_pct_fall = number(library, "output_threshold_pct_fall");
        kit.slew_lower_threshold_pct_rise = number(library, "slew_lower_threshold_pct_rise");
        kit.slew_lower_threshold_pct_fall = number(library, "slew_lower_threshold_pct_fall");
        kit.slew_upper_threshold_pct_rise = number(library, "slew_upper_threshold_pct_rise");
        kit.slew_upper_threshold_pct_fall = number(library, "slew_upper_threshold_pct_fall");
        kit.slew_derate_from_library = number(library, "slew_derate_from_library");

        // nominal and operating conditions
        kit.nom_process = number(library, "nom_process");
        kit.nom_voltage = number(library, "nom_voltage");
        kit.nom_temperature = number(library, "nom_temperature");
        kit.default_operating_conditions = text(library, "default_operating_conditions");
        const Group* operating = nullptr;
        for (const Group* group : library.find_groups("operating_conditions")) {
            if (!group->args.empty() && group->args.front() == kit.default_operating_conditions) {
                operating = group;
                break;
            }
        }
        if (operating == nullptr)
            fail(at(path_, simple(library, "default_operating_conditions").line) + "no operating_conditions group '"
                 + kit.default_operating_conditions + "' for default_operating_conditions");
        kit.operating_conditions_name = kit.default_operating_conditions;
        kit.operating_process = number(*operating, "process");
        kit.operating_voltage = number(*operating, "voltage");
        kit.operating_temperature = number(*operating, "temperature");
        kit.tree_type = text(*operating, "tree_type");

        // supplies
        for (const ComplexAttribute& attribute : library.complex) {
            if (attribute.name != "voltage_map")
                continue;
            if (attribute.values.size() != 2)
                fail(at(path_, attribute.line) + "attribute 'voltage_map' must have a supply name and a voltage");
            const double voltage = to_number(attribute.values[1], attribute.line, attribute.name);
            kit.voltage_map.emplace_back(attribute.values[0], voltage);
        }
        if (kit.voltage_map.empty())
            fail(at(path_, library.line) + describe(library) + " has no attribute 'voltage_map'");
        return kit;
    }

    KitCell cell(const Group& group) const
    {
        KitCell kit_cell;
        kit_cell.name = group.args.front();
        std::map<std::string, int> first_line;

        for (const Group* pin : group.find_groups("pin")) {
            if (pin->args.empty())
                fail(at(path_, pin->line) + "pin group has no name");
            for (const Group* timing : pin->find_groups("timing")) {
                const std::vector<std::string> related_pins = words(text(*timing, "related_pin"));
                if (related_pins.empty())
                    fail(at(path_, simple(*timing, "related_pin").line) + "attribute 'related_pin' is empty");
                const SimpleAttribute* type = timing->find_simple("timing_type");
                const std::string timing_type = type != nullptr ? type->value : "combinational";

                for (const Group& table : timing->groups) {
                    if (!is_table(table))
                        continue;
                    const TableIndex table_index = read_table(table);
                    for (const std::string& pin_name : pin->args)
                        for (const std::string& related_pin : related_pins) {
                            const std::string key = index_key(pin_name, related_pin, timing_type, table.name);
                            const auto [entry, added] = first_line.emplace(key, table.line);
                            if (!added)
                                fail(at(path_, table.line) + "table " + key + " of cell " + kit_cell.name
                                     + " is given again, first at line " + std::to_string(entry->second));
                            kit_cell.indices[key] = table_index;
                        }
                }
            }
        }
        return kit_cell;
    }

private:
    static bool is_table(const Group& group)
    {
        static const char* const tables[] = {"cell_rise",       "cell_fall",       "rise_transition",
                                             "fall_transition", "rise_constraint", "fall_constraint"};
        for (const char* table : tables)
            if (group.name == table)
                return true;
        return group.find_complex("index_1") != nullptr;
    }

    TableIndex read_table(const Group& table) const
    {
        TableIndex table_index;
        if (table.args.empty())
            fail(at(path_, table.line) + "table " + table.name + " has no template name");
        table_index.template_name = table.args.front();
        const ComplexAttribute* index_1 = table.find_complex("index_1");
        if (index_1 == nullptr)
            fail(at(path_, table.line) + "table " + describe(table) + " has no index_1");
        table_index.index_1 = index(*index_1);
        if (const ComplexAttribute* index_2 = table.find_complex("index_2"))
            table_index.index_2 = index(*index_2);
        return table_index;
    }

    // related_pin may name several pins separated by blanks
    static std::vector<std::string> words(const std::string& text)
    {
        std::vector<std::string> found;
        std::istringstream stream(text);
        std::string word;
        while (stream >> word)
            found.push_back(word);
        return found;
    }

    const std::string& path_;
};

}

std::string kit_liberty_path(const std::string& kit, const std::string& corner)
{
    const std::string path = kit_folder(kit) + "/lib/" + kit + "__" + corner + ".lib";
    if (corner.empty() || corner.find('/') != std::string::npos || !is_file(path))
        fail("kit " + kit + " has no Liberty for corner '" + corner + "': " + path + " does not exist");
    return path;
}

std::string kit_lef_path(const std::string& kit)
{
    const std::string path = kit_folder(kit) + "/lef/" + kit + ".lef";
    if (!is_file(path))
        fail("kit " + kit + " has no LEF: " + path + " does not exist");
    return path;
}

std::string kit_spice_path(const std::string& kit)
{
    const std::string path = kit_folder(kit) + "/spice/" + kit + ".spice";
    if (!is_file(path))
        fail("kit " + kit + " has no SPICE netlist: " + path + " does not exist");
    return path;
}

std::string kit_model_folder(const std::string& kit)
{
    const std::string folder = std::filesystem::path(kit_folder(kit)).parent_path().parent_path().string() +
                               "/libs.tech/combined";
    if (!is_file(folder + "/continuous/models_fet.spice"))
        fail("kit " + kit + " has no device models in " + folder);
    return folder;
}

std::string kit_ngspice_library(const std::string& kit)
{
    const std::string path = std::filesystem::path(kit_folder(kit)).parent_path().parent_path().string() +
                             "/libs.tech/ngspice/sky130.lib.spice";
    if (!is_file(path))
        fail("kit " + kit + " has no ngspice model library " + path);
    return path;
}

double read_lef_area(const std::string& lef_path, const std::string& cell)
{
    std::ifstream file(lef_path);
    if (!file)
        fail(lef_path + ": cannot open the LEF file");

    // words and their lines, comments dropped
    struct Word {
        std::string text;
        int line;
    };
    std::vector<Word> words;
    std::string line_text;
    for (int line = 1; std::getline(file, line_text); ++line) {
        const std::size_t comment = line_text.find('#');
        std::istringstream stream(line_text.substr(0, comment));
        std::string word;
        while (stream >> word)
            words.push_back({word, line});
    }

    // the macro, defined once
    std::size_t macro = words.size();
    for (std::size_t i = 0; i + 1 < words.size(); ++i) {
        if (words[i].text != "MACRO" || words[i + 1].text != cell)
            continue;
        if (macro != words.size())
            fail(at(lef_path, words[i].line) + "MACRO " + cell + " is defined again, first at line "
                 + std::to_string(words[macro].line));
        macro = i;
    }
    if (macro == words.size())
        fail(lef_path + ": no MACRO " + cell);

    // its SIZE statement
    for (std::size_t i = macro + 2; i < words.size(); ++i) {
        if (words[i].text == "END" && i + 1 < words.size() && words[i + 1].text == cell)
            break;
        if (words[i].text != "SIZE")
            continue;
        double width = 0;
        double height = 0;
        if (i + 4 >= words.size() || words[i + 2].text != "BY" || words[i + 4].text != ";"
            || !parse_number(words[i + 1].text, width) || !parse_number(words[i + 3].text, height) || width <= 0
            || height <= 0)
            fail(at(lef_path, words[i].line) + "SIZE of MACRO " + cell + " is not 'SIZE width BY height ;'");
        return width * height;
    }
    fail(at(lef_path, words[macro].line) + "MACRO " + cell + " has no SIZE");
}

KitLibrary read_kit_library(const std::string& path, const std::vector<std::string>& cells)
{
    const Group library = parse_file(path);
    if (library.name != "library")
        fail(at(path, library.line) + "expected a library group, found '" + library.name + "'");

    LibraryReader reader(path);
    KitLibrary kit;
    kit.conditions = reader.conditions(library);

    // cells by name
    std::map<std::string, const Group*> cell_groups;
    for (const Group* group : library.find_groups("cell")) {
        if (group->args.empty())
            fail(at(path, group->line) + "cell group has no name");
        const auto [entry, added] = cell_groups.emplace(group->args.front(), group);
        if (!added)
            fail(at(path, group->line) + "cell " + group->args.front() + " is defined again, first at line "
                 + std::to_string(entry->second->line));
    }

    for (const std::string& name : cells) {
        const auto found = cell_groups.find(name);
        if (found == cell_groups.end())
            fail(path + ": cell " + name + " is not in library " + kit.conditions.library_name);
        kit.cells[name] = reader.cell(*found->second);
    }
    return kit;
}

std::string index_key(const std::string& pin, const std::string& related_pin, const std::string& timing_type,
                      const std::string& table)
{
    return pin + "/" + related_pin + "/" + timing_type + "/" + table;
}

}
