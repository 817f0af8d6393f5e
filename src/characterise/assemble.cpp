#include "characterise/plan.hpp"

#include <cmath>
#include <cstdio>

#include "core/error.hpp"

namespace rivet::characterise::detail {

namespace {

// a delay point as a failure names it: the arc, its slew and load by Liberty's names, and the point
std::string delay_where(const Arc& arc, const DelayPoint& point)
{
    const Table& index = arc.tables.front();
    return arc.key() + " at input_net_transition " + number(index.index_1[point.i]) +
           " ns and total_output_net_capacitance " + number(index.index_2[point.j]) + " pF (" + point.name + ")";
}

}

// the tables of a plan from the measures of its decks, which source names in messages
CellTables assemble(const Plan& plan, std::map<std::string, double> values, const std::string& source, Report& report)
{
    for (const auto& name : plan.expected)
        if (!values.count(name))
            fail(source + ": no value of " + name);
    CellTables tables = plan.tables;

    // the delay tables hold the slowest side state of each point, table by table
    Arc& delay_arc = find_arc(tables, plan.delay_arc);
    std::map<std::pair<std::size_t, std::size_t>, std::vector<const DelayPoint*>> delay_sides;
    for (const auto& point : plan.delays) {
        check_settled(delay_where(delay_arc, point), values[point.name + ".low"], values[point.name + ".high"],
                      values[point.name + ".end"], plan.vdd);
        for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
            if (!(values[point.name + "." + name] > 0))
                fail(source + ": " + point.name + "." + name + " is not positive");
        delay_sides[{point.i, point.j}].push_back(&point);
        ++report.delay_points;
    }
    for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
        std::map<std::string, int> counts;
        for (const auto& [key, points] : delay_sides) {
            std::vector<double> candidates;
            for (const auto* point : points)
                candidates.push_back(values[point->name + "." + name]);
            const DelayPoint& slowest = *points[slowest_side(candidates, points.front()->name + " " + name)];
            find_table(delay_arc, name).values[slowest.i][slowest.j] = values[slowest.name + "." + name];
            if (!slowest.side.empty())
                ++counts[slowest.side];
        }
        std::string note = plan.delay_arc + " " + name + ", slowest side state:";
        for (const auto& [side, count] : counts)
            note += " " + side + " at " + std::to_string(count) + " points";
        if (!counts.empty())
            tables.notes.push_back(note);
    }

    // a latch's D to Q has one side state
    for (const auto& point : plan.transparent) {
        Arc& arc = find_arc(tables, plan.transparent_arc);
        check_settled(delay_where(arc, point), values[point.name + ".low"], values[point.name + ".high"],
                      values[point.name + ".end"], plan.vdd);
        for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
            if (!(values[point.name + "." + name] > 0))
                fail(source + ": " + point.name + "." + name + " is not positive");
            find_table(arc, name).values[point.i][point.j] = values[point.name + "." + name];
        }
        ++report.delay_points;
    }

    // the clear tables hold the slowest side state of each point, table by table
    std::map<std::string, std::vector<const ClearPoint*>> sides;
    for (const auto& point : plan.clears) {
        check_cleared(point.name, values[point.name + ".before"], values[point.name + ".end"], plan.vdd);
        if (!(values[point.name + ".fall_transition"] > 0))
            fail(source + ": " + point.name + ".fall_transition is not positive");
        sides[std::to_string(point.i) + "_" + std::to_string(point.j)].push_back(&point);
    }
    for (const char* name : {"cell_fall", "fall_transition"}) {
        std::map<std::string, int> counts;
        for (const auto& [key, points] : sides) {
            std::vector<double> candidates;
            for (const auto* point : points)
                candidates.push_back(values[point->name + "." + name]);
            const ClearPoint& slowest = *points[slowest_side(candidates, "clear point " + key + " " + name)];
            find_table(find_arc(tables, plan.clear_arc), name).values[slowest.i][slowest.j] =
                values[slowest.name + "." + name];
            ++counts[slowest.side.name()];
        }
        std::string note = std::string("clear ") + name + ", slowest side state:";
        for (const auto& [side, count] : counts)
            note += " " + side + " at " + std::to_string(count) + " points";
        if (!counts.empty())
            tables.notes.push_back(note);
    }

    if (plan.request.sweep.count > 0) {
        for (const auto& point : plan.searches) {
            SweepRecord sweep;
            sweep.name = point.name;
            sweep.reference_ns = values[point.name + ".reference"];
            sweep.vdd = plan.vdd;
            sweep.want = point.want;
            for (int k = 0; k < plan.request.sweep.count; ++k) {
                std::string index = std::to_string(k);
                sweep.offsets_ns.push_back(values[point.name + ".off." + index]);
                sweep.levels.push_back(values[point.name + ".level." + index]);
                sweep.delays_ns.push_back(values[point.name + ".delay." + index]);
            }
            report.sweeps.push_back(sweep);
        }
        return tables;
    }

    // an entry searched in several side states, or a pulse that captures both values, holds the
    // largest
    std::map<std::string, double> pulses;
    std::map<std::string, std::vector<const SearchPoint*>> entries;
    for (const auto& point : plan.searches) {
        Arc& arc = find_arc(tables, point.arc);
        Table& table = find_table(arc, point.table);
        double value = values[point.name];
        bool limited = values[point.name + ".limited"] != 0;
        report.searches.push_back({point.name, static_cast<int>(values[point.name + ".transients"]), limited,
                                   static_cast<int>(values[point.name + ".retries"]),
                                   static_cast<int>(values[point.name + ".widened"]), point.aged, point.start});
        tables.searches[point.name] = value;
        if (limited)
            tables.notes.push_back(point.name + " is the narrowest full-swing pulse at its slew, and the cell passes it");
        std::string key = point.arc + "/" + point.table + "/" + std::to_string(point.i) + "/" + std::to_string(point.j);
        if (point.capture >= 0) {
            if (pulses.count(key))
                value = point.capture == 1 ? worst_pulse(value, pulses[key]) : worst_pulse(pulses[key], value);
            pulses[key] = value;
        } else {
            entries[key].push_back(&point);
            std::vector<double> candidates;
            for (const auto* side : entries[key])
                candidates.push_back(values[side->name]);
            value = candidates[slowest_side(candidates, point.name)];
        }
        if (table.index_2.empty())
            table.values[0][point.i] = value;
        else
            table.values[point.i][point.j] = value;
    }

    for (const auto& pin : plan.capacitance_pins) {
        std::string name = "capacitance_" + lower(pin);
        tables.capacitances.push_back({pin, values[name + ".rise"], values[name + ".fall"]});
    }
    return tables;
}

}

namespace rivet::characterise {

using detail::pico;

double worst_pulse(double capture_one_ns, double capture_zero_ns) { return std::max(capture_one_ns, capture_zero_ns); }

std::size_t slowest_side(const std::vector<double>& values, const std::string& point)
{
    if (values.empty())
        fail(point + " has no side state to choose from");
    std::size_t slowest = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (!std::isfinite(values[k]))
            fail(point + ": the value of side state " + std::to_string(k) + " is not a number");
        if (values[k] > values[slowest])
            slowest = k;
    }
    return slowest;
}

void check_cleared(const std::string& point, double before, double end, double vdd)
{
    if (!(before >= (1 - level_margin) * vdd))
        fail(point + ": Q stood at " + number(before) + " V before the reset edge, not high, so there was no clear to time");
    if (!(end <= level_margin * vdd))
        fail(point + ": Q stood at " + number(end) + " V at the end, so the reset did not clear it");
}

void check_settled(const std::string& where, double low, double high, double end, double vdd)
{
    auto short_of = [&](double level, double rail) {
        char text[32];
        std::snprintf(text, sizeof text, "%.2f%% of VDD", std::abs(level - rail) / vdd * 100);
        return std::string(text);
    };
    if (!(low <= delay_start_margin * vdd))
        fail(where + ": Q stood at " + number(low) + " V before its timed rise, " + short_of(low, 0) +
             " off its rail against 1%, so the phase before that edge is too short");
    if (!(high >= (1 - delay_start_margin) * vdd))
        fail(where + ": Q stood at " + number(high) + " V before its timed fall, " + short_of(high, vdd) +
             " off its rail against 1%, so the phase before that edge is too short");
    if (!(end <= level_margin * vdd))
        fail(where + ": Q stood at " + number(end) + " V at the end, not within 10% of VDD of its rail");
}

}
