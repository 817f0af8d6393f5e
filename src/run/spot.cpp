#include "run/spot.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>
#include <iostream>
#include <map>
#include <set>

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "characterise/characterise.hpp"
#include "characterise/grid.hpp"
#include "core/error.hpp"
#include "core/tables.hpp"
#include "core/text.hpp"
#include "liberty/parser.hpp"
#include "run/offgrid.hpp"
#include "run/release.hpp"
#include "run/steps.hpp"
#include "stress/stress.hpp"

namespace rivet::run {

namespace {

std::string fixed(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.4f", value);
    return buffer;
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts(1);
    for (char c : text) {
        if (c == separator)
            parts.emplace_back();
        else
            parts.back() += c;
    }
    return parts;
}

toml::table parse(const std::string& path)
{
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail(path + ": " + std::string(error.description()));
    }
}

std::string text_field(const toml::table& table, const char* key, const std::string& where)
{
    auto value = table[key].value<std::string>();
    if (!value || value->empty())
        fail(where + ": '" + key + "' must be given as a string");
    return *value;
}

const std::set<std::string>& index_variables()
{
    static const std::set<std::string> names = {"input_net_transition", "total_output_net_capacitance",
                                                "related_pin_transition", "constrained_pin_transition"};
    return names;
}

std::string line_of(const std::string& path, const toml::node& node)
{
    return node.source().begin ? path + ":" + std::to_string(node.source().begin.line) : path;
}

void check_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where)
{
    for (const auto& [key, value] : table)
        if (!known.count(std::string(key.str())))
            fail(where + ": unknown key '" + std::string(key.str()) + "'");
}

// cell, arc and table, and the value of each index variable the point names; other keys are the caller's
SpotPoint read_point(const toml::table& table, const std::string& path, const std::set<std::string>& others)
{
    SpotPoint point;
    point.where = line_of(path, table);
    point.cell = text_field(table, "cell", point.where);
    point.arc = text_field(table, "arc", point.where);
    point.table = text_field(table, "table", point.where);
    for (const auto& [key, node] : table) {
        std::string name(key.str());
        if (name == "cell" || name == "arc" || name == "table" || others.count(name))
            continue;
        if (!index_variables().count(name))
            fail(line_of(path, node) + ": unknown key '" + name + "'; a point is named by the Liberty variables of its "
                 "table's index");
        auto value = node.value<double>();
        if (!value || !std::isfinite(*value) || *value < 0)
            fail(line_of(path, node) + ": " + name + " must be a number from 0, in ns or pF");
        point.at.push_back({name, *value});
    }
    if (point.at.empty())
        fail(point.where + ": the point names no value of its table's index");
    std::sort(point.at.begin(), point.at.end());
    return point;
}

// the entry of characterised tables at the point, in ps; an entry the deck did not fill throws
double table_value(const CellTables& tables, const SpotPoint& point)
{
    for (const auto& arc : tables.arcs) {
        if (arc.key() != point.arc)
            continue;
        const Table* table = arc.find(point.table);
        if (!table)
            break;
        auto [row, column] = point_position(*table, point);
        if (table->index_2.empty())
            std::swap(row, column);
        double value = table->values.at(row).at(column);
        if (!std::isfinite(value))
            fail(point.label() + " has no characterised value");
        return value * 1e3;
    }
    fail(tables.cell + " has no characterised table for " + point.label());
}

void write_spot_report(const std::string& path, const std::vector<SpotCheck>& checks)
{
    nlohmann::json out = nlohmann::json::array();
    for (const auto& check : checks)
        out.push_back({{"point", check.point.label()},
                       {"aged", check.aged},
                       {"simulated_ps", check.simulated_ps},
                       {"written_ps", check.written_ps},
                       {"allowed_ps", check.allowed_ps},
                       {"passed", check.passed()}});
    write_text_file(path, out.dump(1) + "\n");
}

}

std::string SpotPoint::label() const
{
    std::string values;
    for (const auto& [name, value] : at) {
        char text[40];
        std::snprintf(text, sizeof text, "%.9g", value);
        values += (values.empty() ? " at " : ", ") + name + " " + text;
    }
    return cell + " " + arc + " " + table + values;
}

std::pair<double, double> point_values(const Table& table, const SpotPoint& point)
{
    if (table.index_1_variable.empty() || (!table.index_2.empty() && table.index_2_variable.empty()))
        fail(point.where + ": " + point.label() + ": the table names no variables for its index");
    std::vector<std::string> variables{table.index_1_variable};
    if (!table.index_2.empty())
        variables.push_back(table.index_2_variable);
    for (const auto& [name, value] : point.at)
        if (std::find(variables.begin(), variables.end(), name) == variables.end())
            fail(point.where + ": " + point.label() + ": " + name + " is not a variable of the table's index");
    std::vector<double> values;
    for (const auto& variable : variables) {
        auto found = std::find_if(point.at.begin(), point.at.end(), [&](const auto& entry) { return entry.first == variable; });
        if (found == point.at.end())
            fail(point.where + ": " + point.label() + ": no value of " + variable);
        values.push_back(found->second);
    }
    return {values[0], values.size() > 1 ? values[1] : 0.0};
}

std::pair<std::size_t, std::size_t> point_position(const Table& table, const SpotPoint& point)
{
    auto [x1, x2] = point_values(table, point);
    auto find = [&](const std::vector<double>& index, double value, const std::string& variable) {
        for (std::size_t k = 0; k < index.size(); ++k)
            if (std::abs(index[k] - value) <= 1e-9)
                return k;
        std::string values;
        for (double entry : index) {
            char text[40];
            std::snprintf(text, sizeof text, "%.9g", entry);
            values += (values.empty() ? "" : ", ") + std::string(text);
        }
        char text[40];
        std::snprintf(text, sizeof text, "%.9g", value);
        fail(point.where + ": " + variable + " " + text + " of " + point.label() + " is not on the index (" + values + ")");
    };
    std::size_t i = find(table.index_1, x1, table.index_1_variable);
    std::size_t j = table.index_2.empty() ? 0 : find(table.index_2, x2, table.index_2_variable);
    return {i, j};
}

SpotConfig read_spot(const std::string& config_path)
{
    toml::table document = parse(config_path);
    auto* table = document["spot"].as_table();
    if (!table)
        fail(config_path + ": no [spot] table");
    std::string where = config_path + " [spot]";
    check_keys(*table, {"corner", "age", "library", "errors", "point", "offgrid"}, where);

    SpotConfig spot;
    spot.corner = text_field(*table, "corner", where);
    spot.age = text_field(*table, "age", where);
    spot.library = text_field(*table, "library", where);
    spot.errors = text_field(*table, "errors", where);
    auto* points = (*table)["point"].as_array();
    if (!points || points->empty())
        fail(where + ": no [[spot.point]]");
    for (const auto& node : *points) {
        auto* entry = node.as_table();
        if (!entry)
            fail(where + ": every point must be a [[spot.point]] table");
        spot.points.push_back(read_point(*entry, config_path, {"fresh_only"}));
        if (entry->contains("fresh_only")) {
            auto reason = (*entry)["fresh_only"].value<std::string>();
            if (!reason || reason->empty())
                fail(spot.points.back().where + ": 'fresh_only' must give its reason as a string");
            spot.points.back().fresh_only = *reason;
        }
    }
    if (table->contains("offgrid")) {
        auto* entries = (*table)["offgrid"].as_array();
        if (!entries || entries->empty())
            fail(where + ": offgrid must be [[spot.offgrid]] tables");
        for (const auto& node : *entries) {
            auto* entry = node.as_table();
            if (!entry)
                fail(where + ": every off-grid point must be a [[spot.offgrid]] table");
            SpotOffgrid out;
            out.where = line_of(config_path, *entry);
            check_keys(*entry, {"cell", "arc", "tables", "related_pin_transition", "constrained_pin_transition"},
                       out.where);
            out.cell = text_field(*entry, "cell", out.where);
            out.arc = text_field(*entry, "arc", out.where);
            auto* tables = (*entry)["tables"].as_array();
            if (!tables || tables->empty())
                fail(out.where + ": 'tables' must list rise_constraint or fall_constraint");
            for (const auto& name : *tables) {
                auto text = name.value<std::string>();
                if (!text || (*text != "rise_constraint" && *text != "fall_constraint"))
                    fail(line_of(config_path, name) + ": a table must be rise_constraint or fall_constraint");
                out.tables.push_back(*text);
            }
            for (auto [key, value] : {std::pair<const char*, double*>{"related_pin_transition", &out.related_ns},
                                      {"constrained_pin_transition", &out.constrained_ns}}) {
                // a pulse width's table has the related pin's slew alone
                if (std::string(key) == "constrained_pin_transition" && !entry->contains(key))
                    continue;
                auto number = (*entry)[key].value<double>();
                if (!number || !std::isfinite(*number) || *number <= 0)
                    fail(out.where + ": " + key + " must be a slew above 0, in ns");
                *value = *number;
            }
            spot.offgrid.push_back(out);
        }
    }
    return spot;
}

std::vector<std::string> spot_cells(const SpotConfig& spot)
{
    std::vector<std::string> cells;
    auto add = [&](const std::string& cell) {
        if (std::find(cells.begin(), cells.end(), cell) == cells.end())
            cells.push_back(cell);
    };
    for (const auto& point : spot.points)
        add(point.cell);
    for (const auto& entry : spot.offgrid)
        add(entry.cell);
    return cells;
}

double spot_allowance_ps(bool aged, double fit_error_ps)
{
    if (!std::isfinite(fit_error_ps))
        fail("a spot point's fit error is not a number");
    return aged ? aged_resolution_ps + std::abs(fit_error_ps) : fresh_resolution_ps;
}

bool SpotCheck::passed() const
{
    return std::isfinite(simulated_ps) && std::isfinite(written_ps) &&
           std::abs(simulated_ps - written_ps) <= allowed_ps;
}

Table library_table(const std::string& path, const std::string& cell_name, const std::string& arc,
                    const std::string& table_name)
{
    auto parts = split(arc, '/');
    if (parts.size() != 3)
        fail(arc + ": the arc must be written PIN/RELATED_PIN/TIMING_TYPE");
    std::string label = cell_name + " " + arc + " " + table_name;
    liberty::Group library = liberty::parse_file(path);
    for (const auto* cell : library.find_groups("cell")) {
        if (cell->args.empty() || cell->args.front() != cell_name)
            continue;
        for (const auto* pin : cell->find_groups("pin")) {
            if (pin->args.empty() || pin->args.front() != parts[0])
                continue;
            for (const auto* timing : pin->find_groups("timing")) {
                const auto* related = timing->find_simple("related_pin");
                const auto* type = timing->find_simple("timing_type");
                if (!related || !type || related->value != parts[1] || type->value != parts[2])
                    continue;
                auto tables = timing->find_groups(table_name);
                if (tables.size() != 1)
                    fail(path + ": " + label + " has " + std::to_string(tables.size()) + " tables");
                const auto* group = tables.front();
                const auto* values = group->find_complex("values");
                const auto* index_1 = group->find_complex("index_1");
                const auto* index_2 = group->find_complex("index_2");
                if (!values || !index_1)
                    fail(path + ": " + label + " has no values or no index_1");
                Table out;
                out.name = table_name;
                if (group->args.empty())
                    fail(path + ":" + std::to_string(group->line) + ": " + label + " names no template");
                for (const auto* lu : library.find_groups("lu_table_template"))
                    if (!lu->args.empty() && lu->args.front() == group->args.front()) {
                        if (const auto* variable = lu->find_simple("variable_1"))
                            out.index_1_variable = variable->value;
                        if (const auto* variable = lu->find_simple("variable_2"))
                            out.index_2_variable = variable->value;
                    }
                if (out.index_1_variable.empty())
                    fail(path + ":" + std::to_string(group->line) + ": " + label + ": no template " +
                         group->args.front() + " with variable_1");
                out.index_1 = liberty::number_list(*index_1, path);
                if (index_2)
                    out.index_2 = liberty::number_list(*index_2, path);
                for (const auto& row : values->values)
                    out.values.push_back(liberty::number_list({values->name, {row}, values->line}, path));
                std::size_t rows = index_2 ? out.index_1.size() : 1;
                std::size_t columns = index_2 ? out.index_2.size() : out.index_1.size();
                if (out.values.size() != rows)
                    fail(path + ":" + std::to_string(values->line) + ": " + label + " has " +
                         std::to_string(out.values.size()) + " rows, not " + std::to_string(rows));
                for (const auto& row : out.values)
                    if (row.size() != columns)
                        fail(path + ":" + std::to_string(values->line) + ": " + label + " has a row of " +
                             std::to_string(row.size()) + " values, not " + std::to_string(columns));
                return out;
            }
        }
    }
    fail(path + ": no " + label);
}

double library_value(const std::string& path, const SpotPoint& point)
{
    Table table = library_table(path, point.cell, point.arc, point.table);
    auto [row, column] = point_position(table, point);
    if (table.index_2.empty())
        std::swap(row, column);
    return table.values.at(row).at(column) * 1e3;
}

void check_fresh_only(const std::string& aged_library, const SpotPoint& point)
{
    if (point.fresh_only.empty())
        return;
    liberty::Group library = liberty::parse_file(aged_library);
    bool written = true;
    try {
        library_value(aged_library, point);
    } catch (const Error&) {
        written = false;
    }
    if (written)
        fail(point.where + ": " + point.label() + " is checked fresh only (" + point.fresh_only + "), but " +
             aged_library + " holds it");
}

std::vector<OffgridEntry> spot_offgrid_entries(const std::string& root, const std::string& library,
                                               const std::string& corner, const std::vector<SpotOffgrid>& offgrid)
{
    std::vector<OffgridEntry> out;
    for (const auto& point : offgrid) {
        std::string grid_path = grid::grid_path(root, point.cell, corner);
        std::vector<grid::Index> indices;
        if (std::filesystem::exists(grid_path)) {
            auto file = grid::read_grid_file(grid_path);
            if (file.groups.count(point.arc))
                indices.push_back(file.groups.at(point.arc));
        }
        for (const auto& name : point.tables) {
            Table table = library_table(library, point.cell, point.arc, name);
            bool one_axis = point.constrained_ns == 0;
            if (one_axis && (!table.index_2.empty() || table.index_1_variable != "related_pin_transition"))
                fail(point.where + ": " + library + " " + point.arc + " " + name +
                     " is not a table of related_pin_transition alone, so the entry needs constrained_pin_transition");
            if (!one_axis && (table.index_2.empty() || table.index_1_variable != "related_pin_transition" ||
                              table.index_2_variable != "constrained_pin_transition"))
                fail(point.where + ": " + library + " " + point.arc + " " + name +
                     " is not a table of related_pin_transition by constrained_pin_transition");
            std::vector<grid::Index> all = indices;
            all.push_back({table.index_1, table.index_2});
            for (const auto& index : all) {
                char text[120];
                if (one_axis)
                    std::snprintf(text, sizeof text, "%.9g ns", point.related_ns);
                else
                    std::snprintf(text, sizeof text, "%.9g and %.9g ns", point.related_ns, point.constrained_ns);
                if (!off_grid(index.index_1, point.related_ns) || (!one_axis && !off_grid(index.index_2, point.constrained_ns)))
                    fail(point.where + ": " + point.cell + " " + point.arc + " at " + text +
                         " is on a grid point or an interval's midpoint, where a grid run simulates");
            }
            out.push_back({point.cell, point.arc, table, point.related_ns, point.constrained_ns});
        }
    }
    return out;
}

std::vector<double> read_spot_errors(const std::string& path, const std::vector<SpotPoint>& points)
{
    toml::table document = parse(path);
    auto* entries = document["point"].as_array();
    if (!entries)
        fail(path + ": no [[point]]");
    std::vector<double> out(points.size(), std::nan(""));
    for (const auto& node : *entries) {
        auto* entry = node.as_table();
        if (!entry)
            fail(path + ": every point must be a [[point]] table");
        SpotPoint read = read_point(*entry, path, {"fit_error_ps"});
        auto error = (*entry)["fit_error_ps"].value<double>();
        if (!error || !std::isfinite(*error))
            fail(path + ": " + read.label() + " has no fit_error_ps");
        for (std::size_t k = 0; k < points.size(); ++k)
            if (points[k].label() == read.label())
                out[k] = *error;
    }
    for (std::size_t k = 0; k < points.size(); ++k)
        if (!std::isfinite(out[k]) && points[k].fresh_only.empty())
            fail(path + ": no fit error for " + points[k].label());
    return out;
}

void run_spot(const Paths& paths, const RunConfig& config, const SpotConfig& spot, bool fresh_only)
{
    LibraryCorner fresh_corner = config.library_corner(spot.corner);
    LibraryCorner aged_corner = config.library_corner(spot.corner + "_" + spot.age);
    if (fresh_corner.age || !aged_corner.age)
        fail(config.path + ": the spot check needs a fresh corner and one of its ages");
    auto errors = read_spot_errors(paths.root + "/" + spot.errors, spot.points);
    // the off-grid entries are placed before anything runs, so that a slew on the grid fails at once;
    // the report of an earlier run goes, so that none stands for a run that stopped before them
    std::filesystem::remove(paths.report("offgrid_spot." + spot.corner + ".json"));
    auto offgrid_entries = spot_offgrid_entries(
        paths.root, paths.root + "/" + spot.library + "/" + fresh_corner.name + ".lib", spot.corner, spot.offgrid);

    std::vector<std::string> cells;
    for (const auto& point : spot.points)
        if (std::find(cells.begin(), cells.end(), point.cell) == cells.end())
            cells.push_back(point.cell);
    // the off-grid search needs fresh netlists too, also of cells without a point; the decks below are
    // the points' alone
    std::vector<std::string> named_cells = spot_cells(spot);
    extract(config, named_cells);
    for (const auto& cell : named_cells)
        prepare_fresh_netlist(paths, spot.corner, cell);

    // fresh decks with the stress decks beside them, then the aged decks from the fresh values
    auto spot_tables = [&](const std::string& cell, double shift_mV) {
        return paths.build() + "/spot/" + spot.corner + "/" + shift_folder(shift_mV) + "/" + cell + ".json";
    };
    std::vector<stress::Request> stress_requests;
    std::vector<stress::Prepared> stress_decks;
    std::vector<spice::DeckJob> stress_jobs;
    std::vector<Job> fresh_jobs;
    std::vector<std::set<std::string>> aged_only;
    for (const auto& cell : cells) {
        Job job(cell, spot.corner, 0, paths.netlist(spot.corner, cell));
        job.tables = spot_tables(cell, 0);
        characterise::Request names = fresh_request(paths, config, cell, spot.corner);
        CellTables planned = characterise::planned_tables(names);
        aged_only.emplace_back();
        for (const auto& point : spot.points) {
            if (point.cell != cell)
                continue;
            const Table* table = nullptr;
            for (const auto& arc : planned.arcs)
                if (arc.key() == point.arc)
                    table = arc.find(point.table);
            if (!table)
                fail(point.where + ": " + cell + " plans no " + point.arc + " " + point.table);
            auto [i, j] = point_position(*table, point);
            for (const auto& name : characterise::entry_points(names, point.arc, point.table, i, j)) {
                job.only.insert(name);
                if (point.fresh_only.empty())
                    aged_only.back().insert(name);
            }
        }
        fresh_jobs.push_back(job);
        if (fresh_only)
            continue;

        stress_requests.push_back(stress_request(paths, config, cell));
        stress_decks.push_back(stress::prepare_stress(stress_requests.back()));
        stress_jobs.push_back(stress_decks.back().job);
    }
    std::vector<spice::DeckResult> stress_results;
    auto fresh = run_characterise(paths, config, fresh_jobs, "characterise.spot.fresh.json", stress_jobs,
                                  &stress_results);
    std::vector<Job> aged_jobs;
    std::vector<std::string> aged_cells;
    for (std::size_t k = 0; k < stress_requests.size(); ++k) {
        write_stress_step(paths, stress_requests[k],
                          stress::finish_stress(stress_requests[k], stress_decks[k], stress_results.at(k)));
        run_age_step(paths, config, cells[k]);
        Job job = fresh_jobs[k];
        job.only = aged_only[k];
        if (job.only.empty())
            continue;
        job.shift_mV = aged_corner.shift_mV;
        job.netlist = paths.netlist(aged_corner.name, cells[k]);
        job.tables = spot_tables(cells[k], aged_corner.shift_mV);
        for (const auto& [name, value] : fresh[k].searches)
            job.starts[name] = {value, false, 0};
        aged_jobs.push_back(job);
        aged_cells.push_back(cells[k]);
    }
    std::vector<CellTables> aged;
    if (!fresh_only)
        aged = run_characterise(paths, config, aged_jobs, "characterise.spot.aged.json");

    // each point against the committed release libraries
    std::vector<SpotCheck> checks;
    std::string fresh_library = paths.root + "/" + spot.library + "/" + fresh_corner.name + ".lib";
    std::string aged_library = paths.root + "/" + spot.library + "/" + aged_corner.name + ".lib";
    for (std::size_t p = 0; p < spot.points.size(); ++p) {
        const SpotPoint& point = spot.points[p];
        std::size_t k = std::find(cells.begin(), cells.end(), point.cell) - cells.begin();
        checks.push_back({point, false, table_value(fresh[k], point), library_value(fresh_library, point),
                          spot_allowance_ps(false, 0)});
        if (!point.fresh_only.empty()) {
            check_fresh_only(aged_library, point);
            std::cout << "fresh only: " << point.label() << ": " << point.fresh_only << std::endl;
            continue;
        }
        if (!fresh_only) {
            std::size_t a = std::find_if(aged_cells.begin(), aged_cells.end(),
                                         [&](const std::string& name) { return name == point.cell; }) -
                            aged_cells.begin();
            checks.push_back({point, true, table_value(aged.at(a), point), library_value(aged_library, point),
                              spot_allowance_ps(true, errors[p])});
        }
    }
    write_spot_report(paths.report("spot." + spot.corner + ".json"), checks);

    int failed = 0;
    for (const auto& check : checks) {
        std::cout << (check.passed() ? "pass " : "FAIL ") << check.point.label() << (check.aged ? " aged " : " fresh ")
                  << fixed(check.simulated_ps) << " ps simulated, " << fixed(check.written_ps)
                  << " ps written, within " << fixed(check.allowed_ps) << " ps" << std::endl;
        failed += check.passed() ? 0 : 1;
    }
    if (failed > 0)
        fail("spot check failed at " + std::to_string(failed) + " of " + std::to_string(checks.size()) +
             " values against " + spot.library + "; the off-grid points were not searched");

    // constraints between the release library's points, fresh, within the off-grid bound
    std::vector<OffgridCheck> offgrid_checks;
    if (!spot.offgrid.empty())
        offgrid_checks = search_offgrid(paths, config, spot.corner, offgrid_entries, "offgrid_spot." + spot.corner);

    int missed = 0;
    for (const auto& check : offgrid_checks)
        missed += check.passed() ? 0 : 1;
    if (missed > 0)
        fail("spot check failed at the off-grid points: " + std::to_string(missed) + " of " +
             std::to_string(offgrid_checks.size()) + " miss " + spot.library + " by more than 4 ps (build/reports/offgrid_spot." +
             spot.corner + ".json)");
    std::cout << "spot check passed at " << checks.size() << " values, and the off-grid check at "
              << offgrid_checks.size() << std::endl;
}

void record_spot_errors(const Paths& paths, const RunConfig& config, const SpotConfig& spot)
{
    LibraryCorner aged_corner = config.library_corner(spot.corner + "_" + spot.age);
    std::string path = paths.root + "/" + spot.errors;

    // a cell that the last release carried has no direct run in build/, and keeps the error that the
    // run that made it recorded
    std::set<std::string> carried;
    if (std::filesystem::exists(paths.report("decks.toml"))) {
        auto record = read_deck_record(paths.report("decks.toml"));
        for (const auto& cell : record.cells)
            if (cell.run != record.run)
                carried.insert(cell.cell);
    }
    // only the carried cells' points need a recorded error, since a point the run added has none yet
    std::map<std::string, double> previous;
    std::vector<SpotPoint> carried_points;
    for (const auto& point : spot.points)
        if (carried.count(point.cell))
            carried_points.push_back(point);
    if (!carried_points.empty()) {
        auto errors = read_spot_errors(path, carried_points);
        for (std::size_t k = 0; k < carried_points.size(); ++k)
            previous[carried_points[k].label()] = errors[k];
    }

    std::ostringstream out;
    out << "# generated by `rivet-age spot CONFIG --record` from the release run: the written " << spot.age
        << " value\n# less the direct run at its shift (" << fixed(aged_corner.shift_mV) << " mV), at each spot point\n";
    for (std::size_t k = 0; k < spot.points.size(); ++k) {
        const SpotPoint& point = spot.points[k];
        if (!point.fresh_only.empty())
            continue;
        double error = 0;
        if (carried.count(point.cell)) {
            error = previous.at(point.label());
            std::cout << "kept the recorded fit error of " << point.label() << ", whose cell the release carried"
                      << std::endl;
        } else {
            double written = library_value(paths.library(aged_corner.name), point);
            error = written - table_value(read_tables(paths.tables(spot.corner, aged_corner.shift_mV, point.cell)), point);
        }
        out << "\n[[point]]\ncell = \"" << point.cell << "\"\narc = \"" << point.arc << "\"\ntable = \"" << point.table
            << "\"\n";
        for (const auto& [name, value] : point.at) {
            char text[40];
            std::snprintf(text, sizeof text, "%.9g", value);
            out << name << " = " << text << "\n";
        }
        out << "fit_error_ps = " << fixed(error) << "\n";
    }
    write_text_file(path, out.str());
    std::cout << "wrote " << path << std::endl;
}

}
