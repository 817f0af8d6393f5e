#include "crosscheck/crosscheck.hpp"

#include <algorithm>
#include <cmath>
#include <map>

#include "core/error.hpp"
#include "liberty/parser.hpp"

namespace rivet::crosscheck {

namespace {

using liberty::Group;

const std::string slew_variable = "input_net_transition";
const std::string load_variable = "total_output_net_capacitance";
const char* const table_names[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

std::string at(const std::string& path, int line) { return path + ":" + std::to_string(line) + ": "; }

bool same_index(double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(std::abs(a), std::abs(b)); }

struct Template {
    std::string variable_1, variable_2;
    const liberty::ComplexAttribute* index_1 = nullptr;
    const liberty::ComplexAttribute* index_2 = nullptr;
};

std::map<std::string, Template> read_templates(const Group& library, const std::string& path)
{
    std::map<std::string, Template> out;
    for (const Group* group : library.find_groups("lu_table_template")) {
        if (group->args.empty())
            fail(at(path, group->line) + "lu_table_template has no name");
        Template entry;
        if (const auto* variable = group->find_simple("variable_1"))
            entry.variable_1 = variable->value;
        if (const auto* variable = group->find_simple("variable_2"))
            entry.variable_2 = variable->value;
        entry.index_1 = group->find_complex("index_1");
        entry.index_2 = group->find_complex("index_2");
        out[group->args.front()] = entry;
    }
    return out;
}

ShippedTable read_table(const Group& group, const std::map<std::string, Template>& templates, const std::string& path)
{
    ShippedTable table;
    table.name = group.name;
    table.line = group.line;
    if (group.args.empty())
        fail(at(path, group.line) + group.name + " has no template");
    table.template_name = group.args.front();
    auto found = templates.find(table.template_name);
    if (found == templates.end())
        fail(at(path, group.line) + group.name + " names template " + table.template_name + ", which is not defined");
    const Template& layout = found->second;

    bool slew_first = layout.variable_1 == slew_variable && layout.variable_2 == load_variable;
    bool load_first = layout.variable_1 == load_variable && layout.variable_2 == slew_variable;
    if (!slew_first && !load_first)
        fail(at(path, group.line) + "template " + table.template_name + " has variables '" + layout.variable_1 +
             "' and '" + layout.variable_2 + "', not input slew and output load");

    const auto* index_1 = group.find_complex("index_1") ? group.find_complex("index_1") : layout.index_1;
    const auto* index_2 = group.find_complex("index_2") ? group.find_complex("index_2") : layout.index_2;
    if (!index_1 || !index_2)
        fail(at(path, group.line) + group.name + " has no index_1 or index_2, in itself or its template");
    std::vector<double> first = liberty::number_list(*index_1, path);
    std::vector<double> second = liberty::number_list(*index_2, path);

    const auto* values = group.find_complex("values");
    if (!values)
        fail(at(path, group.line) + group.name + " has no values");
    if (values->values.size() != first.size())
        fail(at(path, values->line) + group.name + " has " + std::to_string(values->values.size()) + " rows for " +
             std::to_string(first.size()) + " index_1 entries");
    std::vector<std::vector<double>> rows;
    for (const auto& text : values->values) {
        liberty::ComplexAttribute row{values->name, {text}, values->line};
        rows.push_back(liberty::number_list(row, path));
        if (rows.back().size() != second.size())
            fail(at(path, values->line) + group.name + " has a row of " + std::to_string(rows.back().size()) +
                 " values for " + std::to_string(second.size()) + " index_2 entries");
    }

    table.slews = slew_first ? first : second;
    table.loads = slew_first ? second : first;
    table.values.assign(table.slews.size(), std::vector<double>(table.loads.size()));
    for (std::size_t i = 0; i < first.size(); ++i)
        for (std::size_t j = 0; j < second.size(); ++j)
            (slew_first ? table.values[i][j] : table.values[j][i]) = rows[i][j];
    return table;
}

std::size_t find_index(const std::vector<double>& index, double value)
{
    for (std::size_t k = 0; k < index.size(); ++k)
        if (same_index(index[k], value))
            return k;
    return index.size();
}

}

double ShippedTable::at(double slew, double load) const
{
    std::size_t i = find_index(slews, slew);
    std::size_t j = find_index(loads, load);
    if (i == slews.size() || j == loads.size())
        fail(name + " of the kit has no entry at " + std::to_string(slew) + " ns and " + std::to_string(load) + " pF");
    return values[i][j];
}

std::vector<ShippedTable> read_shipped_tables(const std::string& path, const std::string& cell,
                                              const std::string& pin, const std::string& related_pin,
                                              const std::string& timing_type)
{
    Group library = liberty::parse_file(path);
    auto templates = read_templates(library, path);

    const Group* cell_group = nullptr;
    for (const Group* group : library.find_groups("cell"))
        if (!group->args.empty() && group->args.front() == cell)
            cell_group = group;
    if (!cell_group)
        fail(path + ": no cell " + cell);

    std::map<std::string, ShippedTable> found;
    for (const Group* pin_group : cell_group->find_groups("pin")) {
        if (std::find(pin_group->args.begin(), pin_group->args.end(), pin) == pin_group->args.end())
            continue;
        for (const Group* timing : pin_group->find_groups("timing")) {
            const auto* related = timing->find_simple("related_pin");
            const auto* type = timing->find_simple("timing_type");
            std::string this_type = type ? type->value : "combinational";
            if (!related || related->value != related_pin || this_type != timing_type)
                continue;
            for (const char* name : table_names)
                for (const Group* table : timing->find_groups(name)) {
                    if (found.count(name))
                        fail(at(path, table->line) + cell + " " + pin + " gives " + name + " again, first at line " +
                             std::to_string(found[name].line));
                    found[name] = read_table(*table, templates, path);
                }
        }
    }

    std::vector<ShippedTable> out;
    for (const char* name : table_names) {
        if (!found.count(name))
            fail(path + ": " + cell + " has no " + name + " for " + pin + " from " + related_pin + " (" + timing_type + ")");
        out.push_back(found[name]);
    }
    return out;
}

double median(std::vector<double> values)
{
    if (values.empty())
        fail("a median of no values");
    std::sort(values.begin(), values.end());
    std::size_t half = values.size() / 2;
    return values.size() % 2 ? values[half] : (values[half - 1] + values[half]) / 2;
}

const PointError& worst(const std::vector<PointError>& points)
{
    if (points.empty())
        fail("no points to pick the worst from");
    const PointError* out = &points.front();
    for (const auto& point : points)
        if (std::abs(point.error_pct) > std::abs(out->error_pct))
            out = &point;
    return *out;
}

Comparison compare(const Arc& simulated, const std::vector<ShippedTable>& shipped, const std::string& models)
{
    Comparison out;
    out.models = models;
    std::vector<double> all;
    for (const auto& kit_table : shipped) {
        const Table* table = simulated.find(kit_table.name);
        if (!table)
            fail("the simulated arc has no " + kit_table.name);
        bool slew_first = table->index_1_variable == slew_variable && table->index_2_variable == load_variable;
        bool load_first = table->index_1_variable == load_variable && table->index_2_variable == slew_variable;
        if (!slew_first && !load_first)
            fail("the simulated " + kit_table.name + " has axes '" + table->index_1_variable + "' and '" +
                 table->index_2_variable + "', not input slew and output load");

        std::vector<PointError> points;
        std::vector<double> errors;
        for (std::size_t i = 0; i < table->index_1.size(); ++i)
            for (std::size_t j = 0; j < table->index_2.size(); ++j) {
                PointError point;
                point.table = kit_table.name;
                point.slew = slew_first ? table->index_1[i] : table->index_2[j];
                point.load = slew_first ? table->index_2[j] : table->index_1[i];
                point.simulated = table->values.at(i).at(j);
                point.shipped = kit_table.at(point.slew, point.load);
                if (!std::isfinite(point.simulated))
                    fail("the simulated " + kit_table.name + " has no value at " + std::to_string(point.slew) +
                         " ns and " + std::to_string(point.load) + " pF");
                if (!(point.shipped > 0))
                    fail("the kit's " + kit_table.name + " is not positive at " + std::to_string(point.slew) +
                         " ns and " + std::to_string(point.load) + " pF");
                point.error_pct = (point.simulated - point.shipped) / point.shipped * 100;
                points.push_back(point);
                errors.push_back(std::abs(point.error_pct));
            }
        if (points.empty())
            fail("the simulated " + kit_table.name + " has no points");
        out.tables.push_back({kit_table.name, static_cast<int>(points.size()), median(errors), worst(points)});
        all.insert(all.end(), errors.begin(), errors.end());
        out.points.insert(out.points.end(), points.begin(), points.end());
    }
    if (all.empty())
        fail("no tables to compare");
    out.median_pct = median(all);
    return out;
}

void check_bound(const Comparison& comparison, double bound_pct)
{
    if (!(comparison.median_pct <= bound_pct))
        fail("model-set cross-check: " + comparison.models + " lies " + std::to_string(comparison.median_pct) +
             "% from the kit's tables at the median, past the bound of " + std::to_string(bound_pct) + "%");
}

}
