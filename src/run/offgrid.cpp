#include "run/offgrid.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <tuple>

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "characterise/characterise.hpp"
#include "characterise/grid.hpp"
#include "core/error.hpp"
#include "run/spot.hpp"
#include "run/steps.hpp"

namespace fs = std::filesystem;

namespace rivet::run {

namespace {

toml::table parse(const std::string& path)
{
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    }
}

std::string line_of(const std::string& path, const toml::node& node)
{
    return node.source().begin ? path + ":" + std::to_string(node.source().begin.line) : path;
}

std::string text(const toml::table& table, const char* key, const std::string& where)
{
    auto value = table[key].value<std::string>();
    if (!value || value->empty())
        fail(where + ": " + key + " must be given as text");
    return *value;
}

IndexPlace place(const toml::table& table, const char* key, const std::string& path)
{
    const toml::array* array = table[key].as_array();
    std::string where = line_of(path, table) + ": " + key;
    if (!array || array->size() != 2)
        fail(where + " must be [interval, fraction]");
    auto interval = (*array)[0].value<int64_t>();
    auto fraction = (*array)[1].value<double>();
    if (!interval || !fraction)
        fail(where + " must be [interval, fraction]");
    if (!(*fraction > 0 && *fraction < 1))
        fail(where + ": the fraction must lie between 0 and 1, off the grid");
    return {static_cast<int>(*interval), *fraction};
}

std::vector<double> unique_sorted(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    values.erase(std::unique(values.begin(), values.end()), values.end());
    return values;
}

std::size_t position(const std::vector<double>& index, double value)
{
    return std::find(index.begin(), index.end(), value) - index.begin();
}

}

OffgridConfig read_offgrid(const std::string& config_path)
{
    toml::table document = parse(config_path);
    const toml::table* table = document["offgrid"].as_table();
    if (!table)
        fail(config_path + ": no [offgrid] table");
    std::string where = line_of(config_path, *table) + " [offgrid]";
    for (auto&& [key, node] : *table)
        if (key != "cell" && key != "corner" && key != "library" && key != "arcs" && key != "pair")
            fail(line_of(config_path, node) + ": unknown key " + std::string(key.str()));

    OffgridConfig out;
    out.cell = text(*table, "cell", where);
    out.corner = text(*table, "corner", where);
    out.library = text(*table, "library", where);
    const toml::array* arcs = (*table)["arcs"].as_array();
    if (!arcs || arcs->empty())
        fail(where + ": arcs must list PIN/RELATED_PIN/TIMING_TYPE");
    for (const auto& arc : *arcs) {
        auto name = arc.value<std::string>();
        if (!name)
            fail(line_of(config_path, arc) + ": an arc must be text");
        out.arcs.push_back(*name);
    }
    const toml::array* pairs = (*table)["pair"].as_array();
    if (!pairs || pairs->empty())
        fail(where + ": no [[offgrid.pair]]");
    for (const auto& node : *pairs) {
        const toml::table* pair = node.as_table();
        if (!pair)
            fail(line_of(config_path, node) + ": a pair must be a [[offgrid.pair]] table");
        for (auto&& [key, value] : *pair)
            if (key != "clock" && key != "data")
                fail(line_of(config_path, value) + ": unknown key " + std::string(key.str()));
        out.pairs.push_back({place(*pair, "clock", config_path), place(*pair, "data", config_path)});
    }
    return out;
}

bool has_offgrid(const std::string& config_path) { return parse(config_path).contains("offgrid"); }

double index_slew(const std::vector<double>& index, const IndexPlace& place)
{
    int intervals = static_cast<int>(index.size()) - 1;
    int interval = place.interval < 0 ? intervals + place.interval : place.interval;
    if (intervals < 1 || interval < 0 || interval >= intervals)
        fail("interval " + std::to_string(place.interval) + " lies outside an index of " +
             std::to_string(index.size()) + " points");
    return index[interval] + place.fraction * (index[interval + 1] - index[interval]);
}

bool OffgridCheck::passed() const
{
    return std::isfinite(direct_ps) && std::isfinite(interpolated_ps) && std::abs(miss_ps()) <= offgrid_bound_ps;
}

double searched_value(const CellTables& tables, const std::string& arc, const std::string& table, std::size_t i,
                      std::size_t j)
{
    for (const auto& entry : tables.arcs) {
        if (entry.key() != arc)
            continue;
        const Table* found = entry.find(table);
        if (!found)
            break;
        if (i >= found->values.size() || j >= found->values[i].size())
            fail(tables.cell + " " + arc + " " + table + ": no entry [" + std::to_string(i) + "][" + std::to_string(j) + "]");
        double value = found->values[i][j];
        if (!std::isfinite(value))
            fail(tables.cell + " " + arc + " " + table + " [" + std::to_string(i) + "][" + std::to_string(j) +
                 "]: the search gave no value");
        return value;
    }
    fail(tables.cell + ": no table " + arc + " " + table + " in the search results");
}

bool off_grid(const std::vector<double>& index, double slew)
{
    constexpr double tolerance = 1e-9;
    for (std::size_t k = 0; k + 1 < index.size(); ++k)
        if (slew > index[k] + tolerance && slew < index[k + 1] - tolerance)
            return std::abs(slew - grid::midpoint(index[k], index[k + 1])) > tolerance;
    return false;
}

std::vector<OffgridCheck> search_offgrid(const Paths& paths, const RunConfig& config, const std::string& corner_name,
                                         const std::vector<OffgridEntry>& entries, const std::string& report_name)
{
    CornerConfig corner = config.corner(corner_name);
    std::vector<std::string> cells;
    for (const auto& entry : entries)
        if (std::find(cells.begin(), cells.end(), entry.cell) == cells.end())
            cells.push_back(entry.cell);

    // one request per cell, whose index of each arc holds the slews of its entries only
    std::vector<characterise::Request> requests;
    for (const auto& cell : cells) {
        characterise::Request request = fresh_request(paths, config, cell, corner.name);
        std::map<std::string, std::pair<std::vector<double>, std::vector<double>>> slews;
        for (const auto& entry : entries)
            if (entry.cell == cell) {
                slews[entry.arc].first.push_back(entry.clock_ns);
                // a pulse width's table has the related pin's slew alone
                if (!entry.table.index_2.empty())
                    slews[entry.arc].second.push_back(entry.data_ns);
            }
        for (const auto& [arc, pair] : slews)
            request.indices[arc] = {unique_sorted(pair.first), unique_sorted(pair.second)};
        std::map<std::tuple<std::string, std::string, std::size_t, std::size_t>, std::vector<std::string>> names;
        for (const auto& point : characterise::point_entries(request))
            names[{point.arc, point.table, point.i, point.j}].push_back(point.name);
        for (const auto& entry : entries) {
            if (entry.cell != cell)
                continue;
            const auto& index = request.indices.at(entry.arc);
            auto found = names.find({entry.arc, entry.table.name, position(index.index_1, entry.clock_ns),
                                     index.index_2.empty() ? 0 : position(index.index_2, entry.data_ns)});
            if (found == names.end())
                fail(cell + ": no search fills " + entry.arc + " " + entry.table.name);
            request.only.insert(found->second.begin(), found->second.end());
        }
        requests.push_back(request);
    }

    std::vector<characterise::Report> reports;
    auto results = characterise::characterise(requests, config.workers, reports);

    std::vector<OffgridCheck> checks;
    nlohmann::json out = nlohmann::json::array();
    for (const auto& entry : entries) {
        std::size_t k = std::find(cells.begin(), cells.end(), entry.cell) - cells.begin();
        const auto& index = requests[k].indices.at(entry.arc);
        OffgridCheck check;
        check.cell = entry.cell;
        check.arc = entry.arc;
        check.table = entry.table.name;
        check.clock_ns = entry.clock_ns;
        check.data_ns = entry.data_ns;
        check.direct_ps = index.index_2.empty()
                              ? 1e3 * searched_value(results[k], entry.arc, entry.table.name, 0,
                                                     position(index.index_1, entry.clock_ns))
                              : 1e3 * searched_value(results[k], entry.arc, entry.table.name,
                                                     position(index.index_1, entry.clock_ns),
                                                     position(index.index_2, entry.data_ns));
        check.interpolated_ps = 1e3 * grid::interpolate(entry.table, entry.clock_ns, entry.data_ns);
        checks.push_back(check);
        std::printf("off-grid %s %s %s at %.5f / %.5f ns: searched %.2f ps, library %.2f ps, miss %+.2f ps%s\n",
                    check.cell.c_str(), check.arc.c_str(), check.table.c_str(), check.clock_ns, check.data_ns,
                    check.direct_ps, check.interpolated_ps, check.miss_ps(), check.passed() ? "" : "  MISSED");
        out.push_back({{"cell", check.cell},
                       {"arc", check.arc},
                       {"table", check.table},
                       {"related_pin_transition_ns", check.clock_ns},
                       {"constrained_pin_transition_ns", check.data_ns},
                       {"searched_ps", check.direct_ps},
                       {"library_ps", check.interpolated_ps},
                       {"miss_ps", check.miss_ps()},
                       {"bound_ps", offgrid_bound_ps},
                       {"passed", check.passed()}});
    }
    std::fflush(stdout);
    fs::create_directories(paths.build() + "/reports");
    std::ofstream(paths.report(report_name + ".json")) << out.dump(2) << "\n";
    return checks;
}

std::vector<OffgridCheck> run_offgrid(const Paths& paths, const RunConfig& config, const OffgridConfig& offgrid)
{
    std::string library = paths.root + "/" + offgrid.library;
    std::vector<OffgridEntry> entries;
    for (const auto& arc : offgrid.arcs)
        for (const char* name : {"rise_constraint", "fall_constraint"}) {
            Table table = library_table(library, offgrid.cell, arc, name);
            if (table.index_2.empty())
                fail(library + ": " + arc + " " + name + " has one axis; the off-grid check needs two");
            for (const auto& pair : offgrid.pairs)
                entries.push_back({offgrid.cell, arc, table, index_slew(table.index_1, pair.clock),
                                   index_slew(table.index_2, pair.data)});
        }
    auto checks = search_offgrid(paths, config, offgrid.corner, entries, "offgrid." + offgrid.corner);
    for (const auto& check : checks)
        if (!check.passed())
            fail("the off-grid check missed " + library + " by more than 4 ps (build/reports/offgrid." + offgrid.corner +
                 ".json)");
    return checks;
}

}
