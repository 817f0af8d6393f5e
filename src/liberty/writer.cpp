#include "liberty/writer.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "core/error.hpp"
#include "core/text.hpp"

namespace rivet::liberty {

namespace {

struct TemplateKind {
    const char* prefix;
    const char* variable_1;
    const char* variable_2;
};

const TemplateKind template_kinds[] = {
    {"delay_template", "input_net_transition", "total_output_net_capacitance"},
    {"constraint_template", "related_pin_transition", "constrained_pin_transition"},
    {"pulse_template", "related_pin_transition", ""},
};

struct Template {
    std::string name;
    const Table* first = nullptr;
};

std::string number(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.10f", value);
    return buffer;
}

std::string in_quotes(const std::string& text) {
    return "\"" + text + "\"";
}

std::string row(const std::vector<double>& values) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i)
        text += (i ? ", " : "") + number(values[i]);
    return in_quotes(text);
}

std::string arc_label(const std::string& pin, const std::string& related_pin,
                      const std::string& timing_type) {
    return pin + "/" + related_pin + "/" + timing_type;
}

std::string template_name(const Table& table) {
    for (const TemplateKind& kind : template_kinds) {
        if (table.index_1_variable != kind.variable_1 || table.index_2_variable != kind.variable_2)
            continue;
        std::string name = std::string(kind.prefix) + "_" + std::to_string(table.index_1.size());
        if (!table.index_2_variable.empty())
            name += "x" + std::to_string(table.index_2.size());
        return name;
    }
    return {};
}

// check one table

void check_index(const std::string& owner, const char* axis, const std::vector<double>& index) {
    if (index.empty())
        fail(owner + ": " + axis + " is empty");
    for (std::size_t i = 0; i < index.size(); ++i) {
        if (!std::isfinite(index[i]))
            fail(owner + ": " + axis + " entry " + std::to_string(i) + " is not finite");
        if (i > 0 && index[i] <= index[i - 1])
            fail(owner + ": " + axis + " is not increasing at entry " + std::to_string(i));
    }
}

void check_table(const std::string& owner, const Table& table) {
    if (template_name(table).empty())
        fail(owner + ": no template for index variables '" + table.index_1_variable + "', '" +
             table.index_2_variable + "'");

    check_index(owner, "index_1", table.index_1);
    const bool two_axes = !table.index_2_variable.empty();
    if (two_axes)
        check_index(owner, "index_2", table.index_2);

    const std::size_t rows = two_axes ? table.index_1.size() : 1;
    const std::size_t columns = two_axes ? table.index_2.size() : table.index_1.size();
    if (table.values.size() != rows)
        fail(owner + ": " + std::to_string(table.values.size()) + " rows of values, expected " +
             std::to_string(rows));
    for (std::size_t i = 0; i < rows; ++i) {
        if (table.values[i].size() != columns)
            fail(owner + ": values row " + std::to_string(i) + " has " +
                 std::to_string(table.values[i].size()) + " entries, expected " +
                 std::to_string(columns));
        for (std::size_t j = 0; j < columns; ++j) {
            if (std::isfinite(table.values[i][j]))
                continue;
            const std::string position = two_axes
                ? "(" + std::to_string(i) + ", " + std::to_string(j) + ")"
                : "(" + std::to_string(j) + ")";
            fail(owner + ": value at index " + position + " is not finite");
        }
    }
}

// check one cell against its description

void check_cell(const LibraryCell& cell, const KitConditions& kit) {
    const CellDescription& description = cell.description;
    const std::string owner = "cell " + description.name;

    if (!cell.tables.cell.empty() && cell.tables.cell != description.name)
        fail(owner + ": tables belong to cell " + cell.tables.cell);
    if (!std::isfinite(cell.area) || cell.area <= 0)
        fail(owner + ": area " + number(cell.area) + " is not a positive number");
    if (description.kind != "flip_flop" && description.kind != "latch" && description.kind != "combinational")
        fail(owner + ": kind '" + description.kind + "' cannot be written");

    for (const PgPinDescription& pg_pin : description.pg_pins) {
        const bool mapped = std::any_of(kit.voltage_map.begin(), kit.voltage_map.end(),
                                        [&](const auto& entry) { return entry.first == pg_pin.name; });
        if (!mapped)
            fail(owner + ": pg_pin " + pg_pin.name + " has no voltage_map in " + kit.path);
    }

    // capacitances
    for (const std::string& input : description.inputs()) {
        auto found = std::find_if(cell.tables.capacitances.begin(), cell.tables.capacitances.end(),
                                  [&](const PinCapacitance& entry) { return entry.pin == input; });
        if (found == cell.tables.capacitances.end())
            fail(owner + ": input pin " + input + " has no capacitance");
        if (!std::isfinite(found->rise) || !std::isfinite(found->fall) || found->rise < 0 ||
            found->fall < 0)
            fail(owner + ": input pin " + input + " has a capacitance that is not a finite, "
                 "non-negative number");
    }

    // arcs
    std::set<std::string> signal_pins;
    for (const PinDescription& pin : description.pins)
        signal_pins.insert(pin.name);
    for (const Arc& arc : cell.tables.arcs) {
        const std::string label = arc_label(arc.pin, arc.related_pin, arc.timing_type);
        if (!signal_pins.count(arc.pin) || !signal_pins.count(arc.related_pin))
            fail(owner + ": arc " + label + " names a pin the description does not declare");
        for (const Table& table : arc.tables)
            check_table(owner + ": arc " + label + ": table " + table.name, table);
    }

    for (const ArcDescription& wanted : description.arcs) {
        const std::string label = arc_label(wanted.pin, wanted.related_pin, wanted.timing_type);
        auto found = std::find_if(cell.tables.arcs.begin(), cell.tables.arcs.end(), [&](const Arc& arc) {
            return arc.pin == wanted.pin && arc.related_pin == wanted.related_pin &&
                   arc.timing_type == wanted.timing_type && !arc.tables.empty();
        });
        if (found == cell.tables.arcs.end())
            fail(owner + ": arc " + label + " has no tables");
        if (found->timing_sense != wanted.timing_sense)
            fail(owner + ": arc " + label + " has timing_sense '" + found->timing_sense +
                 "' in its tables but '" + wanted.timing_sense + "' in the description");
    }
}

void check_kit(const KitConditions& kit) {
    const std::pair<const char*, const std::string*> required[] = {
        {"technology", &kit.technology},
        {"delay_model", &kit.delay_model},
        {"time_unit", &kit.time_unit},
        {"voltage_unit", &kit.voltage_unit},
        {"current_unit", &kit.current_unit},
        {"leakage_power_unit", &kit.leakage_power_unit},
        {"pulling_resistance_unit", &kit.pulling_resistance_unit},
        {"capacitive_load_unit", &kit.capacitive_load_unit},
        {"operating_conditions", &kit.operating_conditions_name},
        {"default_operating_conditions", &kit.default_operating_conditions},
    };
    for (const auto& [attribute, value] : required)
        if (value->empty())
            fail(kit.path + ": kit conditions lack " + attribute);

    // tables are held in ns and pF, so a kit in other units would scale every value
    if (lower(kit.time_unit) != "1ns")
        fail(kit.path + ": time_unit " + kit.time_unit + " is not 1ns, the unit of the tables");
    if (kit.capacitive_load_value != 1.0 || lower(kit.capacitive_load_unit) != "pf")
        fail(kit.path + ": capacitive_load_unit is not 1 pf, the unit of the tables");
}

// text

class TextWriter {
public:
    void line(int depth, const std::string& text) {
        out_ << std::string(4 * depth, ' ') << text << "\n";
    }
    void simple(int depth, const std::string& name, const std::string& value) {
        line(depth, name + " : " + value + ";");
    }
    void values(int depth, const std::vector<std::vector<double>>& rows) {
        for (std::size_t i = 0; i < rows.size(); ++i) {
            const std::string head = i == 0 ? "values(" : "    ";
            const std::string tail = i + 1 == rows.size() ? ");" : ", \\";
            line(depth, head + row(rows[i]) + tail);
        }
    }
    std::string text() const { return out_.str(); }

private:
    std::ostringstream out_;
};

void write_header(TextWriter& out, const std::string& library_name, const KitConditions& kit) {
    out.line(0, "library (" + in_quotes(library_name) + ") {");
    out.line(1, "technology(" + in_quotes(kit.technology) + ");");
    out.simple(1, "delay_model", in_quotes(kit.delay_model));
    out.simple(1, "time_unit", in_quotes(kit.time_unit));
    out.simple(1, "voltage_unit", in_quotes(kit.voltage_unit));
    out.simple(1, "current_unit", in_quotes(kit.current_unit));
    out.simple(1, "leakage_power_unit", in_quotes(kit.leakage_power_unit));
    out.simple(1, "pulling_resistance_unit", in_quotes(kit.pulling_resistance_unit));
    out.line(1, "capacitive_load_unit(" + number(kit.capacitive_load_value) + ", " +
                    in_quotes(kit.capacitive_load_unit) + ");");

    out.simple(1, "nom_process", number(kit.nom_process));
    out.simple(1, "nom_voltage", number(kit.nom_voltage));
    out.simple(1, "nom_temperature", number(kit.nom_temperature));
    out.line(1, "operating_conditions (" + in_quotes(kit.operating_conditions_name) + ") {");
    out.simple(2, "process", number(kit.operating_process));
    out.simple(2, "voltage", number(kit.operating_voltage));
    out.simple(2, "temperature", number(kit.operating_temperature));
    if (!kit.tree_type.empty())
        out.simple(2, "tree_type", in_quotes(kit.tree_type));
    out.line(1, "}");
    out.simple(1, "default_operating_conditions", in_quotes(kit.default_operating_conditions));

    out.simple(1, "input_threshold_pct_rise", number(kit.input_threshold_pct_rise));
    out.simple(1, "input_threshold_pct_fall", number(kit.input_threshold_pct_fall));
    out.simple(1, "output_threshold_pct_rise", number(kit.output_threshold_pct_rise));
    out.simple(1, "output_threshold_pct_fall", number(kit.output_threshold_pct_fall));
    out.simple(1, "slew_lower_threshold_pct_rise", number(kit.slew_lower_threshold_pct_rise));
    out.simple(1, "slew_lower_threshold_pct_fall", number(kit.slew_lower_threshold_pct_fall));
    out.simple(1, "slew_upper_threshold_pct_rise", number(kit.slew_upper_threshold_pct_rise));
    out.simple(1, "slew_upper_threshold_pct_fall", number(kit.slew_upper_threshold_pct_fall));
    out.simple(1, "slew_derate_from_library", number(kit.slew_derate_from_library));

    for (const auto& [name, voltage] : kit.voltage_map)
        out.line(1, "voltage_map(" + in_quotes(name) + ", " + number(voltage) + ");");
}

void write_template(TextWriter& out, const Template& entry) {
    const Table& table = *entry.first;
    out.line(0, "");
    out.line(1, "lu_table_template (" + in_quotes(entry.name) + ") {");
    out.simple(2, "variable_1", in_quotes(table.index_1_variable));
    if (!table.index_2_variable.empty())
        out.simple(2, "variable_2", in_quotes(table.index_2_variable));
    out.line(2, "index_1(" + row(table.index_1) + ");");
    if (!table.index_2_variable.empty())
        out.line(2, "index_2(" + row(table.index_2) + ");");
    out.line(1, "}");
}

void write_timing(TextWriter& out, const Arc& arc) {
    out.line(3, "timing () {");
    out.simple(4, "related_pin", in_quotes(arc.related_pin));
    out.simple(4, "timing_type", in_quotes(arc.timing_type));
    if (!arc.timing_sense.empty())
        out.simple(4, "timing_sense", in_quotes(arc.timing_sense));

    for (const Table& table : arc.tables) {
        out.line(4, table.name + " (" + in_quotes(template_name(table)) + ") {");
        out.line(5, "index_1(" + row(table.index_1) + ");");
        if (!table.index_2_variable.empty())
            out.line(5, "index_2(" + row(table.index_2) + ");");
        out.values(5, table.values);
        out.line(4, "}");
    }
    out.line(3, "}");
}

void write_cell(TextWriter& out, const LibraryCell& cell) {
    const CellDescription& description = cell.description;
    out.line(0, "");
    out.line(1, "cell (" + in_quotes(description.name) + ") {");
    out.simple(2, "area", number(cell.area));

    // supplies
    std::string power_pin;
    std::string ground_pin;
    for (const PgPinDescription& pg_pin : description.pg_pins) {
        out.line(2, "pg_pin (" + in_quotes(pg_pin.name) + ") {");
        out.simple(3, "pg_type", in_quotes(pg_pin.pg_type));
        out.simple(3, "voltage_name", in_quotes(pg_pin.name));
        if (!pg_pin.related_bias_pin.empty())
            out.simple(3, "related_bias_pin", in_quotes(pg_pin.related_bias_pin));
        if (pg_pin.pg_type == "nwell" || pg_pin.pg_type == "pwell")
            out.simple(3, "physical_connection", in_quotes("device_layer"));
        out.line(2, "}");

        if (pg_pin.pg_type == "primary_power" && power_pin.empty())
            power_pin = pg_pin.name;
        if (pg_pin.pg_type == "primary_ground" && ground_pin.empty())
            ground_pin = pg_pin.name;
    }

    // state
    if (description.kind == "flip_flop") {
        const FlipFlopDescription& ff = description.ff;
        out.line(2, "ff (" + in_quotes(ff.state) + "," + in_quotes(ff.state_inverted) + ") {");
        if (!ff.clear.empty())
            out.simple(3, "clear", in_quotes(ff.clear));
        out.simple(3, "clocked_on", in_quotes(ff.clocked_on));
        out.simple(3, "next_state", in_quotes(ff.next_state));
        out.line(2, "}");
    }
    if (description.kind == "latch") {
        const LatchDescription& latch = description.latch;
        out.line(2, "latch (" + in_quotes(latch.state) + "," + in_quotes(latch.state_inverted) + ") {");
        out.simple(3, "data_in", in_quotes(latch.data_in));
        out.simple(3, "enable", in_quotes(latch.enable));
        out.line(2, "}");
    }

    // signal pins
    for (const PinDescription& pin : description.pins) {
        out.line(2, "pin (" + in_quotes(pin.name) + ") {");
        out.simple(3, "direction", in_quotes(pin.direction));
        if (pin.direction == "input") {
            const PinCapacitance& capacitance = *std::find_if(
                cell.tables.capacitances.begin(), cell.tables.capacitances.end(),
                [&](const PinCapacitance& entry) { return entry.pin == pin.name; });
            out.simple(3, "capacitance", number((capacitance.rise + capacitance.fall) / 2));
            out.simple(3, "rise_capacitance", number(capacitance.rise));
            out.simple(3, "fall_capacitance", number(capacitance.fall));
            out.simple(3, "clock", in_quotes(pin.clock ? "true" : "false"));
        }
        if (pin.direction == "output")
            out.simple(3, "function", in_quotes(pin.function));
        if (!power_pin.empty())
            out.simple(3, "related_power_pin", in_quotes(power_pin));
        if (!ground_pin.empty())
            out.simple(3, "related_ground_pin", in_quotes(ground_pin));

        for (const Arc& arc : cell.tables.arcs)
            if (arc.pin == pin.name)
                write_timing(out, arc);
        out.line(2, "}");
    }
    out.line(1, "}");
}

}

std::string write_library(const std::string& library_name, const KitConditions& kit,
                          const std::vector<LibraryCell>& cells) {
    if (library_name.empty())
        fail("Liberty library without a name");
    check_kit(kit);

    std::set<std::string> cell_names;
    for (const LibraryCell& cell : cells) {
        if (!cell_names.insert(cell.description.name).second)
            fail("library " + library_name + ": cell " + cell.description.name + " given twice");
        check_cell(cell, kit);
    }

    // templates in order of first use
    std::vector<Template> templates;
    for (const LibraryCell& cell : cells)
        for (const Arc& arc : cell.tables.arcs)
            for (const Table& table : arc.tables) {
                const std::string name = template_name(table);
                const bool known = std::any_of(templates.begin(), templates.end(),
                                               [&](const Template& entry) { return entry.name == name; });
                if (!known)
                    templates.push_back({name, &table});
            }

    TextWriter out;
    write_header(out, library_name, kit);
    for (const Template& entry : templates)
        write_template(out, entry);
    for (const LibraryCell& cell : cells)
        write_cell(out, cell);
    out.line(0, "}");
    return out.text();
}

}
