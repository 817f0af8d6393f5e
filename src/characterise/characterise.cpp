#include "characterise/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>

#include "characterise/deck.hpp"
#include "characterise/plan.hpp"
#include "characterise/starts.hpp"
#include "core/cell.hpp"
#include "core/error.hpp"
#include "core/text.hpp"
#include "liberty/kit.hpp"
#include "spice/measures.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace rivet::characterise {

using detail::assemble;
using detail::find_arc;
using detail::find_table;
using detail::make_plan;
using detail::Plan;
using detail::SearchPoint;
using detail::nano;
using detail::pico;

std::string instance_ports(const spice::Subcircuit& subcircuit, const CellDescription& cell)
{
    std::string out;
    for (const auto& port : subcircuit.ports) {
        bool known = false;
        for (const auto& pin : cell.pins)
            known = known || pin.name == port;
        for (const auto& pg_pin : cell.pg_pins)
            known = known || pg_pin.name == port;
        if (!known)
            fail(subcircuit.path + ": port " + port + " of " + cell.name + " is not in its cell description");
        out += (out.empty() ? "" : " ") + lower(port);
    }
    return out;
}

Bracket first_aged_bracket(double fresh_s, double shift_mV, double vdd, double slower_ramp_s)
{
    double half = 20 * pico + shift_mV * 1e-3 / vdd * slower_ramp_s;
    return {fresh_s - half, fresh_s + half};
}

std::string start_key(const std::string& arc, const std::string& table, const std::string& state, double x1_ns,
                      double x2_ns)
{
    char slews[64];
    std::snprintf(slews, sizeof slews, "%.9g/%.9g", x1_ns, x2_ns);
    return arc + "/" + table + "/" + state + "/" + slews;
}

Bracket predicted_bracket(double fresh_s, double increment_s)
{
    double centre = fresh_s + increment_s;
    double half = std::max(2 * pico, std::abs(increment_s) / 4);
    return {centre - half, centre + half};
}

std::vector<ClearSide> clear_sides() { return {{false, false}, {false, true}, {true, false}, {true, true}}; }

std::vector<std::string> expected_measures(const Request& request) { return make_plan(request).expected; }

CellTables tables_from_measures(const Request& request, const std::map<std::string, double>& values, Report& report)
{
    return assemble(make_plan(request), values, "the given measures", report);
}

std::string grid_file(const Request& request)
{
    if (request.kit_index)
        return {};
    std::string path = grid::grid_path(request.root, request.cell, request.corner.name);
    return std::filesystem::exists(path) ? path : std::string();
}

std::string deck_text(const Request& request) { return make_plan(request).deck_text; }

Bracket refined_bracket(double interpolated_s, double nearest_miss_s)
{
    double half = 2 * std::abs(nearest_miss_s) + 4 * pico;
    return {interpolated_s - half, interpolated_s + half};
}

std::vector<std::string> search_names(const Request& request)
{
    Request all = request;
    all.only.clear();
    std::vector<std::string> names;
    for (const auto& point : make_plan(all).searches)
        names.push_back(point.name);
    return names;
}

std::vector<PlannedSearch> planned_searches(const Request& request)
{
    Request all = request;
    all.only.clear();
    std::vector<PlannedSearch> out;
    for (const auto& point : make_plan(all).searches)
        out.push_back({point.name, point.rule, point.want, point.read, point.watch, point.edge, point.preset});
    return out;
}

std::vector<PointEntry> point_entries(const Request& request)
{
    Request all = request;
    all.only.clear();
    Plan plan = make_plan(all);
    std::vector<PointEntry> out;
    for (const auto& point : plan.searches) {
        bool one_axis = find_table(find_arc(plan.tables, point.arc), point.table).index_2.empty();
        out.push_back({point.name, point.arc, point.table, point.i, one_axis ? 0 : point.j});
    }
    for (const auto& point : plan.clears)
        for (const auto& table : find_arc(plan.tables, plan.clear_arc).tables)
            out.push_back({point.name, plan.clear_arc, table.name, point.i, point.j});
    for (const auto& point : plan.delays)
        for (const auto& table : find_arc(plan.tables, plan.delay_arc).tables)
            out.push_back({point.name, plan.delay_arc, table.name, point.i, point.j});
    for (const auto& point : plan.transparent)
        for (const auto& table : find_arc(plan.tables, plan.transparent_arc).tables)
            out.push_back({point.name, plan.transparent_arc, table.name, point.i, point.j});
    return out;
}

CellTables planned_tables(const Request& request)
{
    Request all = request;
    all.only.clear();
    return make_plan(all).tables;
}

std::vector<std::string> entry_points(const Request& request, const std::string& arc, const std::string& table,
                                      std::size_t index_1, std::size_t index_2)
{
    Request all = request;
    all.only.clear();
    Plan plan = make_plan(all);
    std::vector<std::string> names;
    for (const auto& point : plan.searches) {
        bool one_axis = find_table(find_arc(plan.tables, point.arc), point.table).index_2.empty();
        if (point.arc == arc && point.table == table && point.i == index_1 && (one_axis ? index_2 == 0 : point.j == index_2))
            names.push_back(point.name);
    }
    if (arc == plan.clear_arc)
        for (const auto& point : plan.clears)
            if (point.i == index_1 && point.j == index_2)
                names.push_back(point.name);
    if (arc == plan.delay_arc)
        for (const auto& point : plan.delays)
            if (point.i == index_1 && point.j == index_2)
                names.push_back(point.name);
    if (arc == plan.transparent_arc)
        for (const auto& point : plan.transparent)
            if (point.i == index_1 && point.j == index_2)
                names.push_back(point.name);
    if (names.empty())
        fail(request.cell + ": no point fills " + arc + " " + table + " [" + std::to_string(index_1) + "][" +
             std::to_string(index_2) + "]");
    return names;
}

std::vector<std::vector<std::string>> split_points(const std::vector<std::pair<std::string, double>>& points, int parts)
{
    if (parts < 1)
        fail("a deck is split into at least one part");
    std::vector<std::vector<std::string>> out(parts);
    std::vector<double> load(parts, 0);
    for (const auto& [name, weight] : points) {
        if (!(weight > 0))
            fail("point " + name + " has no positive weight");
        std::size_t least = std::min_element(load.begin(), load.end()) - load.begin();
        out[least].push_back(name);
        load[least] += weight;
    }
    out.erase(std::remove_if(out.begin(), out.end(), [](const auto& part) { return part.empty(); }), out.end());
    return out;
}

std::string search_error(int code, int max_transients)
{
    switch (code) {
    case 1: return "found the output at its level with no crossing of its 50% point to time (error 1)";
    case 2: return "failed at the relaxed end of its range, so no boundary lies within it (error 2)";
    case 3: return "passed at the tight end of its range, so the boundary lies below it (error 3)";
    case 4: return "stopped at its limit of " + std::to_string(max_transients) +
                   " transients before its bracket narrowed to its resolution (error 4)";
    case 5: return "ran a transient that stopped short again with half the step (error 5)";
    case 7: return "took a shared reference delay that no search before it had timed (error 7)";
    }
    return "stopped with the unknown error " + std::to_string(code);
}

void check_search_errors(const std::vector<std::pair<std::string, int>>& searches, const std::string& log,
                         const std::string& log_path)
{
    std::vector<std::string> names;
    for (const auto& [name, limit] : searches) {
        names.push_back(name + ".error");
        names.push_back(name + ".transients");
    }
    if (names.empty())
        return;
    auto values = spice::read_measures(log, log_path, names);
    for (const auto& [name, limit] : searches) {
        double code = values.at(name + ".error");
        if (code != 0)
            fail(log_path + ": the search " + name + " " + search_error(static_cast<int>(code), limit) + " after " +
                 number(values.at(name + ".transients")) + " transients");
    }
}

namespace {

// every point of a plan with its weight in transients: a delay point, a clear state and a
// capacitance take one, a search about as many as a fresh search takes, and a sweep its count
std::vector<std::pair<std::string, double>> weighted_points(const Plan& plan)
{
    std::vector<std::pair<std::string, double>> out;
    for (const auto& point : plan.delays)
        out.push_back({point.name, 1});
    for (const auto& point : plan.transparent)
        out.push_back({point.name, 1});
    for (const auto& point : plan.clears)
        out.push_back({point.name, 1});
    double search = plan.request.sweep.count > 0 ? plan.request.sweep.count : 12;
    for (const auto& point : plan.searches)
        out.push_back({point.name, search});
    for (const auto& pin : plan.capacitance_pins)
        out.push_back({"capacitance_" + lower(pin), 1});
    return out;
}

double weight(const Plan& plan)
{
    double total = 0;
    for (const auto& [name, points] : weighted_points(plan))
        total += points;
    return total;
}

}

namespace {

// the decks of every request, split into parts, run side by side
std::vector<CellTables> run_requests(const std::vector<Request>& requests, int workers, std::vector<Report>& reports,
                                     const std::vector<spice::DeckJob>& others,
                                     std::vector<spice::DeckResult>* others_results)
{
    // each request's points may be spread over several decks, which run side by side and whose
    // measures are read together; the points of a part are the same decks' points, run alone
    std::vector<Plan> plans;
    std::vector<Plan> parts;
    std::vector<std::size_t> owner;
    for (std::size_t k = 0; k < requests.size(); ++k) {
        plans.push_back(make_plan(requests[k]));
        const Request& request = requests[k];
        if (!request.kit_index && request.indices.empty() && grid_file(request).empty())
            std::cout << request.cell << " at " << request.corner.name << " runs on the kit's index, for want of "
                      << grid::grid_path(request.root, request.cell, request.corner.name)
                      << " (plan:step:grid-refinement)" << std::endl;
        if (requests[k].parts <= 1) {
            parts.push_back(plans.back());
            owner.push_back(k);
            continue;
        }
        auto groups = split_points(weighted_points(plans.back()), requests[k].parts);
        for (std::size_t g = 0; g < groups.size(); ++g) {
            Request part = requests[k];
            part.only = std::set<std::string>(groups[g].begin(), groups[g].end());
            parts.push_back(make_plan(part));
            parts.back().deck_name = plans.back().deck_name + ".part" + std::to_string(g + 1) + "of" +
                                     std::to_string(groups.size());
            owner.push_back(k);
        }
    }

    // the heaviest decks start first, and the other decks queue behind them all
    std::vector<std::size_t> order(parts.size());
    for (std::size_t k = 0; k < order.size(); ++k)
        order[k] = k;
    std::stable_sort(order.begin(), order.end(),
                     [&](std::size_t a, std::size_t b) { return weight(parts[a]) > weight(parts[b]); });
    std::vector<spice::DeckJob> jobs;
    for (std::size_t k : order)
        jobs.push_back({parts[k].deck_name, parts[k].deck_text});
    jobs.insert(jobs.end(), others.begin(), others.end());
    auto ordered = spice::run_decks(jobs, requests.front().runs_folder, workers);
    if (others_results)
        others_results->assign(ordered.begin() + parts.size(), ordered.end());
    std::vector<spice::DeckResult> results(parts.size());
    for (std::size_t k = 0; k < order.size(); ++k)
        results[order[k]] = ordered[k];

    std::vector<CellTables> out;
    reports.assign(plans.size(), Report{});
    for (std::size_t k = 0; k < plans.size(); ++k) {
        std::map<std::string, double> values;
        std::string source;
        int count = 0;
        for (std::size_t p = 0; p < parts.size(); ++p) {
            if (owner[p] != k)
                continue;
            if (parts[p].request.sweep.count == 0) {
                std::vector<std::pair<std::string, int>> searches;
                for (const auto& point : parts[p].searches)
                    searches.emplace_back(point.name, point.max_transients);
                check_search_errors(searches, results[p].log, results[p].log_path);
            }
            auto part_values = spice::read_measures(results[p].log, results[p].log_path, parts[p].expected);
            values.insert(part_values.begin(), part_values.end());
            reports[k].seconds += results[p].seconds;
            source += (source.empty() ? "" : ", ") + results[p].log_path;
            if (count++ == 0)
                reports[k].deck = results[p].deck_path;
        }
        if (count > 1)
            reports[k].deck += " and " + std::to_string(count - 1) + " other parts";
        out.push_back(assemble(plans[k], values, source, reports[k]));
    }
    return out;
}

bool on_index(const std::vector<double>& index, double x)
{
    for (double value : index)
        if (std::abs(value - x) <= 1e-9 * std::max(1.0, std::abs(x)))
            return true;
    return false;
}

// the searches of a plan at points that its grid file adds, where a slew lies off the kit's index
std::set<std::string> added_searches(Plan& plan)
{
    std::set<std::string> out;
    for (const auto& point : plan.searches) {
        const Table& table = find_table(find_arc(plan.tables, point.arc), point.table);
        const Table& kit = find_table(find_arc(plan.kit_tables, point.arc), point.table);
        if (!on_index(kit.index_1, table.index_1[point.i]) ||
            (!table.index_2.empty() && !on_index(kit.index_2, table.index_2[point.j])))
            out.insert(point.name);
    }
    return out;
}

std::string point_key(Plan& plan, const SearchPoint& point)
{
    const Table& table = find_table(find_arc(plan.tables, point.arc), point.table);
    return start_key(point.arc, point.table, point.state, table.index_1[point.i],
                     table.index_2.empty() ? 0 : table.index_2[point.j]);
}

// an added point of the first shift starts from its fresh value plus the bilinear value of the
// increments that the kit points around it took in the earlier wave
std::map<std::string, SearchStart> added_starts(Plan& plan, const Request& request, const std::set<std::string>& added,
                                                    const CellTables& kit_wave)
{
    std::map<std::string, std::string> names;
    for (const auto& point : plan.searches)
        names[point_key(plan, point)] = point.name;
    std::map<std::string, SearchStart> out;
    for (const auto& point : plan.searches) {
        if (!added.count(point.name))
            continue;
        auto own = request.starts.find(point.name);
        if (own == request.starts.end())
            fail(request.cell + ": " + point.name + " has no fresh value to start the first shift from");
        Table increments = find_table(find_arc(plan.kit_tables, point.arc), point.table);
        std::size_t rows = increments.index_2.empty() ? 1 : increments.index_1.size();
        std::size_t columns = increments.index_2.empty() ? increments.index_1.size() : increments.index_2.size();
        for (std::size_t r = 0; r < rows; ++r)
            for (std::size_t c = 0; c < columns; ++c) {
                double x1 = increments.index_2.empty() ? increments.index_1[c] : increments.index_1[r];
                double x2 = increments.index_2.empty() ? 0 : increments.index_2[c];
                auto name = names.find(start_key(point.arc, point.table, point.state, x1, x2));
                if (name == names.end())
                    fail(request.cell + ": no kit point of " + point.name + " at " + number(x1) + ", " + number(x2));
                auto aged = kit_wave.searches.find(name->second);
                auto fresh = request.starts.find(name->second);
                if (aged == kit_wave.searches.end() || fresh == request.starts.end())
                    fail(request.cell + ": " + name->second + " has no value to take the increment of");
                increments.values[r][c] = aged->second - fresh->second.fresh_ns;
            }
        const Table& table = find_table(find_arc(plan.tables, point.arc), point.table);
        double x1 = table.index_1[point.i], x2 = table.index_2.empty() ? 0 : table.index_2[point.j];
        SearchStart start;
        start.fresh_ns = own->second.fresh_ns;
        start.increment_ns = grid::interpolate(increments, x1, x2);
        start.neighbours = true;
        out[point.name] = start;
    }
    return out;
}

// the second wave fills the entries that the first left empty
void merge_wave(CellTables& tables, const CellTables& wave, Report& report, const Report& wave_report)
{
    for (auto& arc : tables.arcs)
        for (auto& table : arc.tables) {
            const Table* other = nullptr;
            for (const auto& candidate : wave.arcs)
                if (candidate.key() == arc.key())
                    other = candidate.find(table.name);
            for (std::size_t r = 0; r < table.values.size(); ++r)
                for (std::size_t c = 0; c < table.values[r].size(); ++c) {
                    if (std::isfinite(table.values[r][c]))
                        continue;
                    if (!other || !std::isfinite(other->values.at(r).at(c)))
                        fail(tables.cell + ": " + arc.key() + " " + table.name + " [" + std::to_string(r) + "][" +
                             std::to_string(c) + "] has no value from either wave");
                    table.values[r][c] = other->values[r][c];
                }
        }
    for (const auto& [name, value] : wave.searches)
        tables.searches[name] = value;
    tables.notes.insert(tables.notes.end(), wave.notes.begin(), wave.notes.end());
    report.seconds += wave_report.seconds;
    report.delay_points += wave_report.delay_points;
    report.searches.insert(report.searches.end(), wave_report.searches.begin(), wave_report.searches.end());
    report.deck += ", then the added points' wave in " + wave_report.deck;
}

}

std::map<std::string, SearchStart> neighbour_starts(const Request& request, const CellTables& kit_wave)
{
    Request all = request;
    all.only.clear();
    Plan plan = make_plan(all);
    return added_starts(plan, request, added_searches(plan), kit_wave);
}

std::vector<CellTables> characterise(const std::vector<Request>& requests, int workers, std::vector<Report>& reports,
                                     const std::vector<spice::DeckJob>& others,
                                     std::vector<spice::DeckResult>* others_results)
{
    if (requests.empty()) {
        if (!others.empty())
            fail("other decks run only beside a characterisation");
        return {};
    }
    if (!others.empty() && !others_results)
        fail("the results of the other decks have nowhere to go");

    // fresh searches take the start file's values, and a first shift on a grid runs its kit points
    // as an earlier wave
    std::vector<Request> first = requests;
    std::vector<std::string> notes(requests.size());
    std::map<std::size_t, std::set<std::string>> added;
    std::map<std::size_t, Plan> full;
    for (std::size_t k = 0; k < first.size(); ++k) {
        Request& request = first[k];
        if (request.shift_mV == 0 && request.sweep.count == 0 && request.own_starts.empty()) {
            if (request.start_file) {
                auto own = own_starts(request);
                request.own_starts = own.by_key;
                notes[k] = own.note;
            } else {
                notes[k] = "the run asked for no start file";
            }
        } else if (!request.own_starts.empty()) {
            notes[k] = "starts from the values the run passed";
        }
        if (!request.neighbour_wave)
            continue;
        Plan plan = make_plan(request);
        std::set<std::string> names = added_searches(plan);
        if (names.empty())
            continue;
        std::set<std::string> rest;
        for (const auto& [name, weight] : weighted_points(plan))
            if (!names.count(name))
                rest.insert(name);
        request.only = rest;
        added[k] = names;
        full.emplace(k, std::move(plan));
    }
    for (std::size_t k = 0; k < first.size(); ++k)
        if (!notes[k].empty())
            std::cout << first[k].cell << " at " << first[k].corner.name << ", fresh: " << notes[k] << std::endl;

    auto out = run_requests(first, workers, reports, others, others_results);
    for (std::size_t k = 0; k < reports.size(); ++k) {
        reports[k].start_note = notes[k];
        if (first[k].own_starts.empty())
            continue;
        // a search that the start file lacks runs as it would without one
        int without = 0;
        for (const auto& search : reports[k].searches)
            without += search.start != "start file";
        if (without == 0)
            continue;
        reports[k].start_note += "; " + std::to_string(without) + " of " + std::to_string(reports[k].searches.size()) +
                                 " searches have no value there and ran without a start";
        std::cout << first[k].cell << " at " << first[k].corner.name << ": " << reports[k].start_note << std::endl;
    }
    if (added.empty())
        return out;

    std::vector<Request> second;
    std::vector<std::size_t> owner;
    for (auto& [k, names] : added) {
        Request request = requests[k];
        request.only = names;
        request.neighbour_wave = false;
        for (auto& [name, start] : added_starts(full.at(k), requests[k], names, out[k]))
            request.starts[name] = start;
        second.push_back(request);
        owner.push_back(k);
    }
    std::vector<Report> second_reports;
    auto wave = run_requests(second, workers, second_reports, {}, nullptr);
    for (std::size_t w = 0; w < wave.size(); ++w)
        merge_wave(out[owner[w]], wave[w], reports[owner[w]], second_reports[w]);
    return out;
}

}
