#include "characterise/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>

#include "characterise/deck.hpp"
#include "core/cell.hpp"
#include "core/error.hpp"
#include "core/text.hpp"
#include "liberty/kit.hpp"
#include "spice/measures.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace rivet::characterise {

namespace {

constexpr double nano = 1e-9;
constexpr double pico = 1e-12;

// an unset preset edge lies before every other edge, which comes 0.1 ns or later
constexpr double unset_preset = 0.05 * nano;
constexpr double unset_preset_ramp = 0.01 * nano;

// settling allowance of the output after an edge at tt: a fixed part and a part per unit load (s/F)
constexpr double settle_fixed = 0.5 * nano;
constexpr double settle_per_farad = 12.0 * nano / pico;

// every edge of the three sources; an edge left unset is parked after the end of the transient.
// The data edges drive the moving data pin, which starts at dlev, and every other data pin stands
// at its held level, low unless given. The reset source exists only in a cell with a clear pin, and
// blev below zero is its inactive level. In a cell whose next_state reads its own state, every data
// pin starts at a preset level and moves to its starting one at the preset edge dp, so that a first
// capture sets the state; a pin without a preset level starts where it stands
struct Waveform {
    double cl = 1e-15, dlev = 0, off = 0, blev = -1;
    std::string moving;                    // empty: no data pin moves
    std::map<std::string, double> held;    // V
    std::map<std::string, double> preset;  // V
    double dp = -1, qp = 0;                // preset edge and its ramp; unset, it lies before any other edge
    double c[5] = {-1, -1, -1, -1, -1};
    double r[5] = {0, 0, 0, 0, 0};
    double d[2] = {-1, -1};
    double q[2] = {0, 0};
    double b[2] = {-1, -1};
    double s[2] = {0, 0};
    int kc2 = 0, kc3 = 0, kc4 = 0, kd1 = 0, kd2 = 0, kb1 = 0, kb2 = 0;

    // clock edges after c3 move with it, so they park after the unshifted stop; data and reset
    // edges park after the latest stop and beyond the parked clock edges at their furthest shift
    void park(double clock_stop, double data_stop, double ramp, double shift = 0)
    {
        double next = clock_stop + ramp + 1 * nano;
        for (int k = 0; k < 5; ++k)
            if (c[k] < 0) {
                c[k] = next;
                r[k] = ramp;
                next += ramp + 1 * nano;
            }
        next = std::max(next + shift, data_stop + ramp + 1 * nano);
        for (int k = 0; k < 2; ++k)
            if (d[k] < 0) {
                d[k] = next;
                q[k] = ramp;
                next += ramp + 1 * nano;
            }
        for (int k = 0; k < 2; ++k)
            if (b[k] < 0) {
                b[k] = next;
                s[k] = ramp;
                next += ramp + 1 * nano;
            }
    }

    // the breakpoints of every source must rise strictly at both ends of a search
    void check(double offset, const std::string& point) const
    {
        std::vector<Edge> clock = {{c[0], r[0]},
                                   {c[1] - kc2 * offset, r[1]},
                                   {c[2] + kc3 * offset, r[2]},
                                   {c[3] + (kc3 + kc4) * offset, r[3]},
                                   {c[4] + kc3 * offset, r[4]}};
        std::vector<Edge> data = {{d[0] - kd1 * offset, q[0]}, {d[1] + kd2 * offset, q[1]}};
        if (dp >= 0)
            data.insert(data.begin(), {dp, qp});
        std::vector<Edge> reset = {{b[0] - kb1 * offset, s[0]}, {b[1] + kb2 * offset, s[1]}};
        check_edges(clock, data, point, reset);
    }

    std::string alterparams(const std::vector<std::string>& data_pins, double reset_inactive, bool presets) const
    {
        std::string out;
        auto line = [&](const std::string& name, double value) { out += "alterparam " + name + " = " + number(value) + "\n"; };
        line("cl", cl);
        line("off", off);
        if (!moving.empty() && std::find(data_pins.begin(), data_pins.end(), moving) == data_pins.end())
            fail("deck plan error: " + moving + " is not a data pin");
        for (const auto& [pin, level] : held)
            if (pin == moving || std::find(data_pins.begin(), data_pins.end(), pin) == data_pins.end())
                fail("deck plan error: " + pin + " cannot be held");
        for (const auto& [pin, level] : preset)
            if (!presets || std::find(data_pins.begin(), data_pins.end(), pin) == data_pins.end())
                fail("deck plan error: " + pin + " cannot be preset");
        if (!presets && dp >= 0)
            fail("deck plan error: a preset edge in a deck without presets");
        for (const auto& pin : data_pins) {
            auto found = held.find(pin);
            double level = pin == moving ? dlev : found == held.end() ? 0.0 : found->second;
            line("lev_" + lower(pin), level);
            line("mov_" + lower(pin), pin == moving ? 1 : 0);
            if (presets) {
                auto set = preset.find(pin);
                line("pre_" + lower(pin), set == preset.end() ? level : set->second);
            }
        }
        if (presets) {
            line("dp", dp >= 0 ? dp : unset_preset);
            line("qp", dp >= 0 ? qp : unset_preset_ramp);
        }
        for (int k = 0; k < 5; ++k) {
            line("c" + std::to_string(k + 1), c[k]);
            line("r" + std::to_string(k + 1), r[k]);
        }
        for (int k = 0; k < 2; ++k) {
            line("d" + std::to_string(k + 1), d[k]);
            line("q" + std::to_string(k + 1), q[k]);
        }
        line("kc2", kc2);
        line("kc3", kc3);
        line("kc4", kc4);
        line("kd1", kd1);
        line("kd2", kd2);
        line("blev", blev < 0 ? reset_inactive : blev);
        for (int k = 0; k < 2; ++k) {
            line("b" + std::to_string(k + 1), b[k]);
            line("s" + std::to_string(k + 1), s[k]);
        }
        line("kb1", kb1);
        line("kb2", kb2);
        out.pop_back();
        return out;
    }
};

struct SearchPoint {
    std::string arc;
    std::string table;
    std::size_t i = 0, j = 0;
    std::string name;
    int capture = -1;                      // pulse widths: the value captured, 1 or 0
    bool alone = false;                    // the only search that fills its entry
    double want = 0;                       // V at the read time
    bool aged = false;                     // started from a fresh value
    Rule rule = Rule::push_out;
    double read = 0, watch = 0;            // s, at offset 0
    std::map<std::string, double> preset;  // V
};

struct DelayPoint {
    std::size_t i = 0, j = 0;
    std::string name;
    std::string side;                      // empty where the arc has one side state
};

struct ClearPoint {
    std::size_t i = 0, j = 0;
    ClearSide side;
    std::string name;
};

}

struct Plan {
    Request request;
    CellDescription cell;
    liberty::KitConditions kit;
    std::string deck_name;
    std::string deck_text;
    std::vector<std::string> expected;
    CellTables tables;                     // indices filled, values zero
    std::vector<DelayPoint> delays;
    std::string delay_arc;
    std::vector<ClearPoint> clears;
    std::string clear_arc;
    std::vector<SearchPoint> searches;
    std::vector<std::string> capacitance_pins;
    double vdd = 0;
    std::map<std::string, std::vector<grid::StartPoint>> grid_starts;  // by arc, fresh decks only
};

namespace {

double full_ramp(const liberty::KitConditions& kit, double slew_ns, bool rising)
{
    double lower = rising ? kit.slew_lower_threshold_pct_rise : kit.slew_lower_threshold_pct_fall;
    double upper = rising ? kit.slew_upper_threshold_pct_rise : kit.slew_upper_threshold_pct_fall;
    return slew_ns * nano * kit.slew_derate_from_library / ((upper - lower) / 100.0);
}

Arc& find_arc(CellTables& tables, const std::string& key)
{
    for (auto& arc : tables.arcs)
        if (arc.key() == key)
            return arc;
    fail("no arc " + key);
}

Table& find_table(Arc& arc, const std::string& name)
{
    for (auto& table : arc.tables)
        if (table.name == name)
            return table;
    fail("arc " + arc.key() + " has no table " + name);
}

// the tables a timing type may have, in the order they are written
std::vector<std::string> table_names(const std::string& timing_type)
{
    if (timing_type == "rising_edge" || timing_type == "falling_edge" || timing_type == "combinational" ||
        timing_type == "clear")
        return {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    if (timing_type == "setup_rising" || timing_type == "hold_rising" || timing_type == "recovery_rising" ||
        timing_type == "removal_rising" || timing_type == "min_pulse_width")
        return {"rise_constraint", "fall_constraint"};
    fail("timing type " + timing_type + " is not characterised yet");
}

std::pair<std::string, std::string> variables(const std::string& timing_type)
{
    if (timing_type == "setup_rising" || timing_type == "hold_rising" || timing_type == "recovery_rising" ||
        timing_type == "removal_rising")
        return {"related_pin_transition", "constrained_pin_transition"};
    if (timing_type == "min_pulse_width")
        return {"related_pin_transition", ""};
    return {"input_net_transition", "total_output_net_capacitance"};
}

// index values of every table of the cell, from the kit's Liberty of the corner
CellTables layout(const CellDescription& cell, const liberty::KitLibrary& kit_library, const std::string& kit_path)
{
    auto found = kit_library.cells.find(cell.name);
    if (found == kit_library.cells.end())
        fail(kit_path + ": no cell " + cell.name);
    const auto& kit_cell = found->second;

    CellTables tables;
    tables.cell = cell.name;
    for (const auto& description : cell.arcs) {
        Arc arc;
        arc.pin = description.pin;
        arc.related_pin = description.related_pin;
        arc.timing_type = description.timing_type;
        arc.timing_sense = description.timing_sense;
        // an arc has the tables the kit gives it, so that a clear arc has only the fall
        const liberty::TableIndex* first = nullptr;
        for (const auto& name : table_names(arc.timing_type)) {
            std::string key = liberty::index_key(arc.pin, arc.related_pin, arc.timing_type, name);
            auto index = kit_cell.indices.find(key);
            if (index == kit_cell.indices.end())
                continue;
            if (first && (index->second.index_1 != first->index_1 || index->second.index_2 != first->index_2))
                fail(kit_path + ": the tables of " + cell.name + " " + arc.key() + " have different indices");
            first = &index->second;

            Table table;
            table.name = name;
            std::tie(table.index_1_variable, table.index_2_variable) = variables(arc.timing_type);
            table.index_1 = index->second.index_1;
            table.index_2 = index->second.index_2;
            if (table.index_2_variable.empty() != table.index_2.empty())
                fail(kit_path + ": " + key + " does not have the axes of a " + arc.timing_type + " table");
            std::size_t columns = table.index_2.empty() ? table.index_1.size() : table.index_2.size();
            std::size_t rows = table.index_2.empty() ? 1 : table.index_1.size();
            table.values.assign(rows, std::vector<double>(columns, std::nan("")));
            arc.tables.push_back(table);
        }
        if (arc.tables.empty())
            fail(kit_path + ": " + cell.name + " has no table of " + arc.key() + " to take the index from");
        tables.arcs.push_back(arc);
    }
    return tables;
}

}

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

namespace {

struct Timing {
    double scale = 1;                      // corner's time_scale
    double light = 0;                      // lightest load, F

    double settle(double load) const { return scale * (settle_fixed + settle_per_farad * load); }
    double margin(double ns) const { return scale * ns * nano; }
};

struct Context {
    const Request& request;
    Plan& plan;
    Timing timing;
    std::string output;
    std::string search_template;
    std::string sweep_template;
    std::string control;
    double reset_inactive = 0;             // V on the reset pin while it does not clear
    std::vector<std::string> data_pins;
    Expression next_state;
    std::string state;                     // the ff group's state, IQ
    bool presets = false;                  // next_state reads the state, so the data sources have presets

    bool wanted(const std::string& name) const { return request.only.empty() || request.only.count(name); }
    std::string params(const Waveform& wave) const { return wave.alterparams(data_pins, reset_inactive, presets); }
};

// one side state made concrete: the pin that moves, the levels of the pins that stand still, and
// the value Q holds before the timed capture where the state sets it
struct Side {
    std::string name;                      // empty where the arc has one state
    std::string text;
    std::string moving;
    std::map<std::string, bool> held;
    int state = -1;                        // 0 or 1, or -1 where unset

    void apply(Waveform& wave, double vdd) const
    {
        wave.moving = moving;
        for (const auto& [pin, high] : held)
            wave.held[pin] = high ? vdd : 0;
    }
};

// the side states of an arc as the description writes them; a cell with one data pin has one
// state, in which that pin moves
std::vector<SideState> side_states(const Context& context, const Arc& arc)
{
    for (const auto& description : context.plan.cell.arcs)
        if (description.pin == arc.pin && description.related_pin == arc.related_pin &&
            description.timing_type == arc.timing_type) {
            if (!description.side_states.empty())
                return description.side_states;
            if (context.data_pins.size() != 1)
                fail(context.request.cell + ": " + arc.key() + " has no side states, and the cell has " +
                     std::to_string(context.data_pins.size()) + " data pins");
            SideState only;
            only.text = "the only data pin moves";
            only.moves = context.data_pins.front();
            return {only};
        }
    fail(context.request.cell + ": no description of " + arc.key());
}

std::string side_name(const SideState& state)
{
    std::string name = state.moves.empty() ? "" : lower(state.moves);
    for (const auto& [pin, level] : state.levels)
        name += (name.empty() ? "" : "_") + lower(pin) +
                (level == SideLevel::low ? "0" : level == SideLevel::high ? "1" : "x");
    return name;
}

// the value next_state gives at these levels; where they leave the state unset, the value must not
// depend on it
bool next_value(const Context& context, std::map<std::string, bool> levels, const std::string& where)
{
    if (context.state.empty() || levels.count(context.state) || !context.next_state.names().count(context.state))
        return context.next_state.evaluate(levels);
    levels[context.state] = false;
    bool low = context.next_state.evaluate(levels);
    levels[context.state] = true;
    if (context.next_state.evaluate(levels) != low)
        fail(context.request.cell + ": " + where + " leaves " + context.state + " unset, and next_state '" +
             context.next_state.text() + "' depends on it there");
    return low;
}

// the captured value with the moving pin at value
bool captured(const Context& context, const Side& side, bool value)
{
    std::map<std::string, bool> levels = side.held;
    levels[side.moving] = value;
    if (side.state >= 0)
        levels[context.state] = side.state == 1;
    return next_value(context, levels, "side state '" + side.text + "'");
}

// a state of the moving pin, whose edge brings edge_value; an opposite pin stands at the other level
Side make_side(const Context& context, const SideState& state, const std::string& moving, bool edge_value, bool named)
{
    Side side;
    side.name = named ? side_name(state) : "";
    side.text = state.text;
    side.moving = moving;
    for (const auto& [pin, level] : state.levels) {
        if (!context.state.empty() && pin == context.state) {
            if (level == SideLevel::opposite)
                fail(context.request.cell + ": side state '" + state.text + "' sets " + pin + " opposite, not 0 or 1");
            side.state = level == SideLevel::high ? 1 : 0;
            continue;
        }
        side.held[pin] = level == SideLevel::opposite ? !edge_value : level == SideLevel::high;
    }
    return side;
}

// data pin levels at a first capture that set the state to the side's, whatever it was before,
// with as few pins as may be moved from the levels they start at; none throws rivet::Error
std::map<std::string, bool> preset_levels(const Context& context, const Side& side,
                                          const std::map<std::string, bool>& start, const std::string& where)
{
    const auto& pins = context.data_pins;
    if (pins.size() > 16)
        fail(context.request.cell + ": too many data pins to search a preset");
    bool found = false;
    std::size_t best_changes = 0;
    std::map<std::string, bool> best;
    for (unsigned long mask = 0; mask < (1ul << pins.size()); ++mask) {
        std::map<std::string, bool> levels;
        std::size_t changes = 0;
        for (std::size_t k = 0; k < pins.size(); ++k) {
            levels[pins[k]] = (mask >> k) & 1;
            changes += levels[pins[k]] != start.at(pins[k]);
        }
        std::map<std::string, bool> with = levels;
        with[context.state] = false;
        bool low = context.next_state.evaluate(with);
        with[context.state] = true;
        bool high = context.next_state.evaluate(with);
        if (low != high || low != (side.state == 1))
            continue;
        if (!found || changes < best_changes) {
            found = true;
            best_changes = changes;
            best = levels;
        }
    }
    if (!found)
        fail(context.request.cell + ": no levels of the data pins set " + context.state + " to " +
             std::to_string(side.state) + " for " + where);
    return best;
}

// as make_side; a state in which the edge does not move the captured value has nothing to time, and
// is refused
Side resolve_side(const Context& context, const SideState& state, const std::string& moving, bool edge_value,
                  bool named, const std::string& where)
{
    Side side = make_side(context, state, moving, edge_value, named);
    if (captured(context, side, edge_value) == captured(context, side, !edge_value))
        fail(context.request.cell + ": side state '" + state.text + "' of " + where +
             " does not move the captured value, so it has nothing to time");
    return side;
}

Values common_values(const Context& context)
{
    return {{"output", context.output}, {"half", number(context.plan.vdd / 2)}};
}

void add_delay(Context& context, const Table& index, std::size_t i, std::size_t j, const Side& side,
               const std::string& delay_template)
{
    const auto& kit = context.plan.kit;
    const Timing& timing = context.timing;
    DelayPoint point{i, j, "delay_" + std::to_string(i) + "_" + std::to_string(j), side.name};
    if (!side.name.empty())
        point.name += "_" + side.name;
    if (!context.wanted(point.name))
        return;

    // captures 1 at c3 and 0 at c5; the edges that are not measured share the slew. The moving
    // pin starts at the level that captures 0
    double slew = index.index_1[i];
    double ramp = full_ramp(kit, slew, true);
    double load = index.index_2[j] * pico;
    double settle = timing.settle(load);
    Waveform wave;
    side.apply(wave, context.plan.vdd);
    wave.dlev = captured(context, side, true) ? 0 : context.plan.vdd;
    wave.cl = load;
    wave.c[0] = 0.1 * nano + ramp;
    wave.c[1] = wave.c[0] + ramp + settle;
    wave.d[0] = wave.c[1] + ramp + timing.margin(0.1);
    wave.c[2] = wave.d[0] + ramp + timing.margin(1);
    wave.c[3] = wave.c[2] + ramp + settle;
    wave.d[1] = wave.c[3] + ramp + timing.margin(0.1);
    wave.c[4] = wave.d[1] + ramp + timing.margin(1);
    for (double& r : wave.r)
        r = ramp;
    wave.q[0] = wave.q[1] = ramp;
    // the last fall is read only at the end, and a large cell's fall at a light load (dfrtp_4,
    // 465 ps at 10 ps and 0.5 fF) outlasts the settling allowance, so the transient runs on
    double stop = wave.c[4] + ramp / 2 + settle + timing.margin(0.5);
    wave.park(stop, stop, ramp);
    wave.check(0, point.name);

    double vdd = context.plan.vdd;
    Values values = common_values(context);
    values["name"] = point.name;
    values["params"] = context.params(wave);
    values["step"] = number(step_cap);
    values["stop"] = number(stop);
    values["end"] = number(stop - timing.margin(0.05));
    values["before_rise"] = number(wave.c[2] - ramp / 2);
    values["before_fall"] = number(wave.c[4] - ramp / 2);
    values["rise_edge"] = number(wave.c[2]);
    values["fall_edge"] = number(wave.c[4]);
    values["rise_low"] = number(vdd * kit.slew_lower_threshold_pct_rise / 100);
    values["rise_high"] = number(vdd * kit.slew_upper_threshold_pct_rise / 100);
    values["fall_low"] = number(vdd * kit.slew_lower_threshold_pct_fall / 100);
    values["fall_high"] = number(vdd * kit.slew_upper_threshold_pct_fall / 100);
    context.control += fill(delay_template, values, "decks/delay.ctl") + "\n";
    for (const char* suffix : {".low", ".high", ".end", ".cell_rise", ".rise_transition", ".cell_fall", ".fall_transition"})
        context.plan.expected.push_back(point.name + suffix);
    context.plan.delays.push_back(point);
}

struct SearchSetup {
    Waveform wave;
    double tight = 0, relaxed = 0, want = 0, edge = 0, read = 0, stop = 0, step = 0;
    double slower_ramp = 0;                // full swing of the slower pin, s
    int edge_shift = 0;                    // edge, read and stop move by this times off
    bool tight_may_pass = false;
    Rule rule = Rule::push_out;
};

void add_search(Context& context, SearchPoint point, SearchSetup setup)
{
    if (!context.wanted(point.name))
        return;
    point.want = setup.want;
    point.rule = setup.rule;
    point.preset = setup.wave.preset;

    // a master that resolves late can move a held output after the read, so the rail is watched longer
    double watch = setup.read;
    if (setup.rule == Rule::rail) {
        watch = setup.read + context.request.corner.time_scale * rail_watch;
        setup.stop = std::max(setup.stop, watch + context.timing.margin(0.05));
    }
    point.read = setup.read;
    point.watch = watch;
    double park_ramp = std::max({setup.wave.r[0], setup.wave.q[0], setup.wave.q[1], setup.wave.r[2]});
    double latest_stop = setup.stop + std::max(setup.edge_shift * setup.tight, setup.edge_shift * setup.relaxed);
    double shift = std::max(std::abs(setup.tight), std::abs(setup.relaxed));
    setup.wave.park(setup.stop, latest_stop, park_ramp, shift);
    setup.wave.check(setup.tight, point.name);
    setup.wave.check(setup.relaxed, point.name);

    double vdd = context.plan.vdd;
    const auto& request = context.request;
    Values values = common_values(context);
    values["name"] = point.name;
    values["params"] = context.params(setup.wave);
    values["relaxed"] = number(setup.relaxed);
    values["want"] = number(setup.want);
    values["edge"] = number(setup.edge);
    values["read"] = number(setup.read);
    values["stop"] = number(setup.stop);
    values["step"] = number(setup.step);
    values["edge_shift"] = std::to_string(setup.edge_shift);
    values["level_margin"] = number(level_margin * vdd);

    if (request.sweep.count > 0) {
        if (setup.rule != Rule::push_out)
            fail(point.name + ": a sweep of offsets reads the push-out rule only");
        const auto& sweep = request.sweep;
        values["from"] = number(sweep.from);
        values["spacing"] = number(sweep.count > 1 ? (sweep.to - sweep.from) / (sweep.count - 1) : 0);
        values["count"] = std::to_string(sweep.count);
        context.control += fill(context.sweep_template, values, "decks/sweep.ctl") + "\n";
        context.plan.expected.push_back(point.name + ".reference");
        for (int k = 0; k < sweep.count; ++k)
            for (const char* quantity : {".off.", ".level.", ".delay."})
                context.plan.expected.push_back(point.name + quantity + std::to_string(k));
    } else {
        auto start = request.starts.find(point.name);
        bool bracketed = start != request.starts.end() && start->second.bracketed;
        point.aged = start != request.starts.end() && !bracketed;
        Bracket bracket{setup.tight, setup.relaxed};
        if (bracketed)
            bracket = {start->second.lo_ns * nano, start->second.hi_ns * nano};
        // a fresh search at a point that a grid run added starts where that run predicted it
        auto grid_start = context.plan.grid_starts.find(point.arc);
        if (start == request.starts.end() && point.alone && point.capture < 0 && grid_start != context.plan.grid_starts.end()) {
            const Table& table = find_table(find_arc(context.plan.tables, point.arc), point.table);
            double x1 = table.index_1[point.i], x2 = table.index_2.empty() ? 0 : table.index_2[point.j];
            for (const auto& entry : grid_start->second)
                if (entry.table == point.table && std::abs(entry.x1 - x1) < 1e-12 && std::abs(entry.x2 - x2) < 1e-12) {
                    bracket = refined_bracket(entry.predicted_ns * nano, entry.miss_ns * nano);
                    bracketed = true;
                }
        }
        SearchLimits refined = refined_limits();
        const SearchLimits& limits = bracketed                   ? refined
                                     : !point.aged               ? request.limits
                                     : start->second.predicted ? request.aged
                                                               : request.first_aged;
        if (point.aged) {
            double fresh = start->second.fresh_ns * nano;
            bracket = start->second.predicted
                          ? predicted_bracket(fresh, start->second.increment_ns * nano)
                          : first_aged_bracket(fresh, request.shift_mV, vdd, setup.slower_ramp);
        }
        values["rule"] = std::to_string(static_cast<int>(setup.rule));
        values["watch"] = number(watch);
        values["peak"] = setup.want > vdd / 2 ? "min" : "max";
        values["tight"] = number(setup.tight);
        values["start_lo"] = number(bracket.lo);
        values["start_hi"] = number(bracket.hi);
        values["widenings"] = std::to_string(limits.widenings);
        values["degrade"] = number(limits.degrade);
        values["tolerance"] = number(limits.tolerance);
        values["max_transients"] = std::to_string(limits.max_transients);
        values["tight_may_pass"] = setup.tight_may_pass ? "1" : "0";
        values["retry_step"] = number(setup.step / 2);
        context.control += fill(context.search_template, values, "decks/search.ctl") + "\n";
        for (const char* suffix : {"", ".error", ".transients", ".limited", ".reference", ".retries", ".widened"})
            context.plan.expected.push_back(point.name + suffix);
    }
    context.plan.searches.push_back(point);
}

std::string search_name(const Arc& arc, const std::string& table, std::size_t i, std::size_t j, int capture)
{
    std::string name = lower(arc.timing_type) + "_" + lower(arc.pin) + "_" + table + "_" + std::to_string(i) + "_" +
                       std::to_string(j);
    return capture < 0 ? name : name + "_capture" + std::to_string(capture);
}

// one edge source of the waveform: the data or the reset
struct Source {
    double* edges;
    double* ramps;
    double* level;
};

Source data_source(Waveform& wave) { return {wave.d, wave.q, &wave.dlev}; }
Source reset_source(Waveform& wave) { return {wave.b, wave.s, &wave.blev}; }

// setup and hold of a data pin in one side state, and recovery and removal of the reset pin, against
// the clock; the constrained edge has the point's constrained slew. Recovery is timed as a setup with
// the data held at 1, and removal as a hold after which reset must keep Q at its low rail
void add_setup_hold(Context& context, const Arc& arc, const Table& table, std::size_t i, std::size_t j,
                    const Side& side)
{
    const auto& kit = context.plan.kit;
    const Timing& timing = context.timing;
    double vdd = context.plan.vdd;
    bool on_reset = arc.timing_type == "recovery_rising" || arc.timing_type == "removal_rising";
    bool setup = arc.timing_type == "setup_rising" || arc.timing_type == "recovery_rising";
    bool rises = table.name == "rise_constraint";
    double clock_ramp = full_ramp(kit, table.index_1[i], true);
    double constrained_ramp = full_ramp(kit, table.index_2[j], rises);
    double aux = std::min(clock_ramp, constrained_ramp);
    double settle = timing.settle(timing.light);

    SearchSetup s;
    Waveform& wave = s.wave;
    Source constrained = on_reset ? reset_source(wave) : data_source(wave);
    side.apply(wave, vdd);
    if (on_reset) {
        if (!rises || context.reset_inactive != vdd)
            fail(context.request.cell + ": " + arc.key() + " " + table.name +
                 " is characterised only as the release of an active-low reset");
        wave.dlev = vdd;
    }
    wave.cl = timing.light;
    wave.c[0] = 0.1 * nano + aux;
    wave.r[0] = aux;
    wave.c[1] = wave.c[0] + aux + settle;
    wave.r[1] = aux;
    wave.r[2] = clock_ramp;

    // the constrained edge stays put and the capture edge c3 moves, so that a transient ends soon
    // after the capture however slow the constrained ramp is
    if (setup) {
        // the constrained pin leaves its level at its first edge, and the capture follows by off
        *constrained.level = rises ? 0 : vdd;
        s.relaxed = clock_ramp / 2 + constrained_ramp / 2 + timing.margin(1);
        s.tight = -(clock_ramp / 2 + constrained_ramp / 2 + timing.margin(0.5));
        constrained.edges[0] = wave.c[1] + aux / 2 + clock_ramp / 2 - s.tight + timing.margin(0.2);
        // where the state is preset, the master takes the other value only while the clock is low,
        // so a capture at the tight end comes 0.5 ns later, once the master has taken it; else a
        // kept Q would pass there (edfxtp_1 DE setup fall, IQ=1, 10 ps slews, 0.22 ns after the fall)
        if (side.state >= 0)
            constrained.edges[0] += timing.margin(0.5);
        constrained.ramps[0] = constrained_ramp;
        wave.c[2] = constrained.edges[0];
        wave.kc3 = 1;
        s.edge_shift = 1;
    } else {
        // the constrained pin leaves its level after the capture at c1 and returns at its second
        // edge, which follows the capture by off
        *constrained.level = rises ? vdd : 0;
        constrained.edges[0] = wave.c[0] + aux + timing.margin(0.5);
        if (side.state >= 0) {
            // after the preset edge, and settled while the master is still shut: with DE falling as
            // the clock fell, the edfxtp_1 DE hold rise at [1][1] came out 1.25 ps above a second
            // simulation in which DE fell 0.8 ns before the clock
            constrained.edges[0] = std::max(constrained.edges[0], wave.c[0] + 2 * aux + timing.margin(0.3));
            wave.c[1] = std::max(wave.c[1], constrained.edges[0] + aux + timing.margin(0.5));
        }
        constrained.ramps[0] = aux;
        s.relaxed = clock_ramp / 2 + constrained_ramp / 2 + timing.margin(0.5);
        s.tight = -(clock_ramp / 2 + constrained_ramp / 2 + timing.margin(1));
        double earliest_capture = std::max(wave.c[1] + aux / 2 + timing.margin(0.2),
                                           constrained.edges[0] + aux / 2 + timing.margin(1)) + clock_ramp / 2;
        constrained.edges[1] = std::max(earliest_capture + s.relaxed,
                                        constrained.edges[0] + aux / 2 + constrained_ramp / 2 + timing.margin(0.2));
        constrained.ramps[1] = constrained_ramp;
        wave.c[2] = constrained.edges[1];
        wave.kc3 = -1;
        s.edge_shift = -1;
    }
    if (on_reset) {
        // recovery captures the 1 on D once reset lets go; removal must keep the cleared 0
        s.want = setup ? vdd : 0;
        s.rule = setup ? Rule::push_out : Rule::rail;
    } else {
        // the capture takes the level the constrained pin has between its edges
        bool taken = captured(context, side, wave.dlev == 0);
        s.want = taken ? vdd : 0;
        if (side.state >= 0) {
            // the first capture at c1 sets the state, from preset levels that leave at the preset
            // edge, before any other data edge. Where the relaxed capture keeps that state, Q has no
            // edge to time and must stay at its rail
            std::map<std::string, bool> start;
            for (const auto& pin : context.data_pins) {
                auto held = side.held.find(pin);
                start[pin] = pin == side.moving ? wave.dlev > vdd / 2 : held != side.held.end() && held->second;
            }
            std::string where = arc.key() + " " + table.name + " '" + side.text + "'";
            for (const auto& [pin, high] : preset_levels(context, side, start, where))
                if (high != start[pin])
                    wave.preset[pin] = high ? vdd : 0;
            wave.dp = wave.c[0] + aux + timing.margin(0.2);
            wave.qp = aux;
            if (taken == (side.state == 1))
                s.rule = Rule::rail;
        }
    }
    s.slower_ramp = std::max(clock_ramp, constrained_ramp);
    s.edge = wave.c[2];
    s.read = wave.c[2] + clock_ramp / 2 + settle + timing.margin(0.2);
    s.stop = s.read + timing.margin(0.05);
    s.step = step_cap;

    std::string name = search_name(arc, table.name, i, j, -1) + (side.name.empty() ? "" : "_" + side.name);
    SearchPoint point{arc.key(), table.name, i, j, name};
    point.alone = side.name.empty();
    add_search(context, point, s);
}

// a low pulse of the reset pin, of width off, which must clear Q from high and leave it low; the
// clock has been low for 1 ns when it comes, so that the latches sit in their settled hold state
void add_reset_pulse(Context& context, const Arc& arc, const Table& table, std::size_t i)
{
    const auto& kit = context.plan.kit;
    const Timing& timing = context.timing;
    double vdd = context.plan.vdd;
    if (table.name != "fall_constraint" || context.reset_inactive != vdd)
        fail(context.request.cell + ": " + arc.key() + " " + table.name +
             " is characterised only as the low pulse of an active-low reset");
    double ramp = full_ramp(kit, table.index_1[i], false);
    double aux = full_ramp(kit, table.index_1.front(), true);
    double settle = timing.settle(timing.light);

    SearchSetup s;
    Waveform& wave = s.wave;
    wave.cl = timing.light;
    wave.moving = context.data_pins.front();
    wave.dlev = vdd;
    wave.c[0] = 0.1 * nano + aux;
    wave.r[0] = aux;
    wave.c[1] = wave.c[0] + aux + settle;
    wave.r[1] = aux;
    wave.blev = vdd;
    wave.b[0] = wave.c[1] + aux / 2 + timing.margin(1) + ramp / 2;
    wave.s[0] = ramp;
    wave.b[1] = wave.b[0];
    wave.s[1] = ramp;
    wave.kb2 = 1;
    s.relaxed = ramp + timing.margin(1);
    s.tight = ramp + 1 * pico;
    s.tight_may_pass = true;
    s.rule = Rule::level;
    s.want = 0;
    s.slower_ramp = ramp;
    s.edge = wave.b[0];
    s.read = wave.b[1] + s.relaxed + ramp / 2 + settle + timing.margin(0.5);
    s.stop = s.read + timing.margin(0.05);
    s.step = step_cap;

    add_search(context, {arc.key(), table.name, i, 0, search_name(arc, table.name, i, 0, -1)}, s);
}

// the clear delay with Q high before, at one state of the clock and the data; every edge has the
// point's slew, as in the delay transients, so that the step follows it
void add_clear(Context& context, const Table& index, std::size_t i, std::size_t j, const ClearSide& side,
               const std::string& clear_template)
{
    const auto& kit = context.plan.kit;
    const Timing& timing = context.timing;
    double vdd = context.plan.vdd;
    ClearPoint point{i, j, side, "clear_" + std::to_string(i) + "_" + std::to_string(j) + "_" + side.name()};
    if (!context.wanted(point.name))
        return;
    if (context.reset_inactive != vdd)
        fail(context.request.cell + ": the clear arc is characterised only for an active-low reset");

    double ramp = full_ramp(kit, index.index_1[i], false);
    double aux = full_ramp(kit, index.index_1[i], true);
    double load = index.index_2[j] * pico;
    double settle = timing.settle(load);
    Waveform wave;
    wave.cl = load;
    wave.moving = context.data_pins.front();
    wave.dlev = vdd;
    wave.c[0] = 0.1 * nano + aux;
    wave.r[0] = aux;
    double next = wave.c[0] + aux + settle;
    if (!side.clock_high) {
        wave.c[1] = next;
        wave.r[1] = aux;
        next += aux + timing.margin(0.1);
    }
    if (!side.data_high) {
        wave.d[0] = next;
        wave.q[0] = aux;
        next += aux + timing.margin(0.1);
    }
    wave.blev = vdd;
    wave.b[0] = next + timing.margin(0.5) + ramp / 2;
    wave.s[0] = ramp;
    double stop = wave.b[0] + ramp / 2 + settle;
    wave.park(stop, stop, aux);
    wave.check(0, point.name);

    Values values = common_values(context);
    values["name"] = point.name;
    values["params"] = context.params(wave);
    values["step"] = number(step_cap);
    values["stop"] = number(stop);
    values["edge"] = number(wave.b[0]);
    values["before"] = number(wave.b[0] - ramp / 2);
    values["end"] = number(stop - timing.margin(0.05));
    values["fall_low"] = number(vdd * kit.slew_lower_threshold_pct_fall / 100);
    values["fall_high"] = number(vdd * kit.slew_upper_threshold_pct_fall / 100);
    context.control += fill(clear_template, values, "decks/clear.ctl") + "\n";
    for (const char* suffix : {".before", ".end", ".cell_fall", ".fall_transition"})
        context.plan.expected.push_back(point.name + suffix);
    context.plan.clears.push_back(point);
}

// a clock pulse of width off after which the cell must hold the captured value; the moving pin's
// edge brings the level that captures it
void add_pulse(Context& context, const Arc& arc, const Table& table, std::size_t i, int capture, const SideState& state,
               bool named)
{
    const auto& kit = context.plan.kit;
    const Timing& timing = context.timing;
    double vdd = context.plan.vdd;
    bool high = table.name == "rise_constraint";
    double ramp = full_ramp(kit, table.index_1[i], true);
    double settle = timing.settle(timing.light);

    Side side;
    bool edge_value = false, found = false;
    for (bool value : {true, false}) {
        Side candidate = make_side(context, state, state.moves, value, named);
        if (!found && captured(context, candidate, value) == (capture == 1) &&
            captured(context, candidate, !value) != (capture == 1)) {
            side = candidate;
            edge_value = value;
            found = true;
        }
    }
    if (!found)
        fail(context.request.cell + ": side state '" + state.text + "' of " + arc.key() + " " + table.name +
             " cannot capture " + std::to_string(capture) + " by moving " + state.moves);
    if (side.state >= 0)
        fail(context.request.cell + ": pulse side state '" + state.text + "' sets " + context.state +
             ", which only a setup or hold state may");

    SearchSetup s;
    Waveform& wave = s.wave;
    wave.cl = timing.light;
    side.apply(wave, vdd);
    wave.dlev = edge_value ? 0 : vdd;
    for (double& r : wave.r)
        r = ramp;
    wave.q[0] = ramp;
    wave.c[0] = 0.1 * nano + ramp;
    wave.d[0] = wave.c[0] + ramp + timing.margin(0.5);
    s.relaxed = ramp + timing.margin(1);
    // a pulse cannot be narrower than its own edges, so the tight end is a full-swing pulse
    s.tight = ramp + 1 * pico;
    s.tight_may_pass = true;
    if (high) {
        // the master takes the data while the clock is low, and a high pulse passes it on
        wave.c[1] = wave.d[0] + ramp + timing.margin(0.3);
        wave.c[2] = wave.c[1] + ramp + timing.margin(1);
        wave.c[3] = wave.c[2];
        wave.kc4 = 1;
        s.read = wave.c[2] + s.relaxed + ramp / 2 + settle + timing.margin(0.5);
    } else {
        // the data moves while the clock is high, and a low pulse lets the master take it
        wave.c[2] = wave.d[0] + ramp / 2 + timing.margin(0.3) + s.relaxed + ramp / 2 + ramp / 2;
        wave.c[1] = wave.c[2];
        wave.kc2 = 1;
        s.read = wave.c[2] + ramp / 2 + settle + timing.margin(0.5);
    }
    s.want = capture ? vdd : 0;
    s.slower_ramp = ramp;
    s.edge = wave.c[2];
    s.stop = s.read + timing.margin(0.05);
    s.step = step_cap;

    std::string name = search_name(arc, table.name, i, 0, capture) + (side.name.empty() ? "" : "_" + side.name);
    add_search(context, {arc.key(), table.name, i, 0, name, capture}, s);
}

void add_capacitance(Context& context, const PinDescription& pin, const std::string& source, double slew,
                     const std::string& capacitance_template)
{
    std::string name = "capacitance_" + lower(pin.name);
    if (!context.wanted(name))
        return;
    double ramp = full_ramp(context.plan.kit, slew, true);
    Waveform wave;
    wave.cl = context.timing.light;
    double first = 0.1 * nano + ramp;
    double second = first + ramp + 2 * nano;
    double stop = second + ramp + 2 * nano;
    // every source rises first, so the reset starts asserted
    if (source == "vclk") {
        wave.c[0] = first;
        wave.c[1] = second;
        wave.r[0] = wave.r[1] = ramp;
    } else if (source.rfind("vin_", 0) == 0) {
        wave.moving = pin.name;
        wave.d[0] = first;
        wave.d[1] = second;
        wave.q[0] = wave.q[1] = ramp;
    } else {
        wave.blev = 0;
        wave.b[0] = first;
        wave.b[1] = second;
        wave.s[0] = wave.s[1] = ramp;
    }
    wave.park(stop, stop, ramp);
    wave.check(0, name);

    Values values;
    values["name"] = name;
    values["pin"] = pin.name;
    values["params"] = context.params(wave);
    values["step"] = number(step_cap);
    values["stop"] = number(stop);
    values["source"] = source;
    values["rise_from"] = number(first - ramp / 2);
    values["rise_to"] = number(first + ramp / 2 + 1.5 * nano);
    values["fall_from"] = number(second - ramp / 2);
    values["fall_to"] = number(second + ramp / 2 + 1.5 * nano);
    values["vdd"] = number(context.plan.vdd);
    context.control += fill(capacitance_template, values, "decks/capacitance.ctl") + "\n";
    context.plan.expected.push_back(name + ".rise");
    context.plan.expected.push_back(name + ".fall");
    context.plan.capacitance_pins.push_back(pin.name);
}

Plan make_plan(const Request& request)
{
    Plan plan;
    plan.request = request;
    plan.cell = read_cell(request.root + "/cells/" + request.cell + ".toml");
    if (plan.cell.kind != "flip_flop")
        fail("cell " + request.cell + " is of kind " + plan.cell.kind + ", which is not characterised yet");

    std::string kit_path = liberty::kit_liberty_path(request.kit, request.corner.name);
    auto kit_library = liberty::read_kit_library(kit_path, {request.cell});
    plan.kit = kit_library.conditions;
    plan.vdd = plan.kit.nom_voltage;
    plan.tables = layout(plan.cell, kit_library, kit_path);
    std::string grid_path = grid_file(request);
    if (!grid_path.empty()) {
        auto grid = grid::read_grid_file(grid_path);
        if (grid.corner != request.corner.name)
            fail(grid_path + ": the grid of corner " + grid.corner + " given for " + request.corner.name);
        grid::apply(grid, plan.tables);
        // an arc that the grid run left out is written nowhere, so no deck spends transients on it
        auto& arcs = plan.tables.arcs;
        arcs.erase(std::remove_if(arcs.begin(), arcs.end(),
                                  [&](const Arc& arc) {
                                      auto summary = grid.summaries.find(arc.key());
                                      return summary != grid.summaries.end() && !summary->second.left_out.empty();
                                  }),
                   arcs.end());
        if (request.shift_mV == 0)
            for (const auto& [arc, starts] : grid.starts)
                if (!request.indices.count(arc))
                    plan.grid_starts[arc] = starts;
    }
    for (const auto& [arc, index] : request.indices)
        grid::set_index(plan.tables, arc, index, "the index asked for " + request.cell);
    plan.tables.corner = request.corner.name;
    plan.tables.shift_mV = request.shift_mV;
    plan.tables.netlist = request.netlist;
    auto subcircuit = spice::read_subcircuit(request.netlist, request.cell);
    const auto& ff = plan.cell.ff;

    Context context{request, plan, {}, "", read_template(request.root, "search.ctl"),
                    read_template(request.root, "sweep.ctl"), "", 0, {}, {}, "", false};
    for (const auto& pin : plan.cell.pins)
        if (pin.direction == "output")
            context.output = lower(pin.name);

    // an active-low reset rests high, and a cell without one rests its unused source at 0
    std::string reset_pin;
    if (!ff.clear.empty()) {
        if (ff.clear.size() < 2 || ff.clear[0] != '!' || !plan.cell.has_pin(ff.clear.substr(1)))
            fail(request.cell + ": clear '" + ff.clear + "' is characterised only as one active-low pin (!PIN)");
        reset_pin = ff.clear.substr(1);
        context.reset_inactive = plan.vdd;
    }
    context.data_pins = plan.cell.data_pins();
    if (context.data_pins.empty())
        fail(request.cell + " has no data pin");
    context.next_state = Expression::parse(ff.next_state);
    context.state = ff.state;
    for (const auto& name : context.next_state.names()) {
        if (!ff.state.empty() && name == ff.state) {
            context.presets = true;
            continue;
        }
        if (std::find(context.data_pins.begin(), context.data_pins.end(), name) == context.data_pins.end())
            fail(request.cell + ": next_state '" + ff.next_state + "' uses " + name +
                 ", which is neither a data pin nor the state " + ff.state);
    }
    auto is_data = [&](const std::string& pin) {
        return std::find(context.data_pins.begin(), context.data_pins.end(), pin) != context.data_pins.end();
    };

    // the first delay arc gives the fast slew and the light load of the other tests
    const Arc* delay_arc = nullptr;
    for (const auto& arc : plan.tables.arcs)
        if (arc.timing_type == "rising_edge")
            delay_arc = &arc;
    if (!delay_arc)
        fail(request.cell + " has no rising_edge arc");
    plan.delay_arc = delay_arc->key();
    if (request.delays_only) {
        auto& arcs = plan.tables.arcs;
        arcs.erase(std::remove_if(arcs.begin(), arcs.end(),
                                  [&](const Arc& arc) { return arc.key() != plan.delay_arc; }),
                   arcs.end());
        delay_arc = &arcs.front();
    }
    const Table& delay_index = delay_arc->tables.front();
    context.timing.scale = request.corner.time_scale;
    context.timing.light = delay_index.index_2.front() * pico;

    // clock to output, in every side state
    std::string delay_template = read_template(request.root, "delay.ctl");
    std::vector<Side> delay_sides;
    auto delay_states = side_states(context, *delay_arc);
    for (const auto& state : delay_states)
        delay_sides.push_back(resolve_side(context, state, state.moves, true, delay_states.size() > 1, delay_arc->key()));
    for (const auto& side : delay_sides)
        if (side.state >= 0)
            fail(request.cell + ": delay side state '" + side.text + "' sets " + context.state +
                 ", which only a setup or hold state may");
    for (std::size_t i = 0; i < delay_index.index_1.size(); ++i)
        for (std::size_t j = 0; j < delay_index.index_2.size(); ++j)
            for (const auto& side : delay_sides)
                add_delay(context, delay_index, i, j, side, delay_template);

    // reset to output, at every side state
    std::string clear_template = read_template(request.root, "clear.ctl");
    for (const auto& arc : plan.tables.arcs) {
        if (arc.timing_type != "clear")
            continue;
        if (arc.related_pin != reset_pin || arc.tables.size() != 2 || arc.tables[0].name != "cell_fall")
            fail(request.cell + ": " + arc.key() + " is characterised only as the fall of Q from the ff group's clear");
        if (context.data_pins.size() != 1)
            fail(request.cell + ": the clear arc is characterised only in a cell with one data pin");
        plan.clear_arc = arc.key();
        for (std::size_t i = 0; i < arc.tables[0].index_1.size(); ++i)
            for (std::size_t j = 0; j < arc.tables[0].index_2.size(); ++j)
                for (const auto& side : clear_sides())
                    add_clear(context, arc.tables[0], i, j, side, clear_template);
    }

    // constraints
    for (const auto& arc : plan.tables.arcs) {
        if (arc.timing_type == "setup_rising" || arc.timing_type == "hold_rising" ||
            arc.timing_type == "recovery_rising" || arc.timing_type == "removal_rising") {
            bool on_reset = arc.timing_type == "recovery_rising" || arc.timing_type == "removal_rising";
            if (arc.related_pin != ff.clocked_on || (on_reset ? arc.pin != reset_pin : !is_data(arc.pin)))
                fail(request.cell + ": " + arc.key() + " is not between the ff group's clock and " +
                     (on_reset ? "clear" : "a data pin"));
            if (on_reset && context.data_pins.size() != 1)
                fail(request.cell + ": recovery and removal are characterised only in a cell with one data pin");
            auto states = on_reset ? std::vector<SideState>{} : side_states(context, arc);
            for (const auto& table : arc.tables) {
                // the timed edge of the constrained pin brings the level the table is named for
                bool edge_value = table.name == "rise_constraint";
                std::vector<Side> sides;
                if (on_reset)
                    sides.push_back(make_side(context, {"", context.data_pins.front(), {}}, context.data_pins.front(), true, false));
                for (const auto& state : states)
                    sides.push_back(resolve_side(context, state, arc.pin, edge_value, states.size() > 1,
                                                 arc.key() + " " + table.name));
                for (std::size_t i = 0; i < table.index_1.size(); ++i)
                    for (std::size_t j = 0; j < table.index_2.size(); ++j)
                        for (const auto& side : sides)
                            add_setup_hold(context, arc, table, i, j, side);
            }
        } else if (arc.timing_type == "min_pulse_width") {
            if (arc.pin != arc.related_pin || (arc.pin != ff.clocked_on && arc.pin != reset_pin))
                fail(request.cell + ": min_pulse_width is characterised on the clock and the clear pin only");
            if (arc.pin == reset_pin && context.data_pins.size() != 1)
                fail(request.cell + ": the reset pulse is characterised only in a cell with one data pin");
            auto states = arc.pin == reset_pin ? std::vector<SideState>{} : side_states(context, arc);
            for (const auto& table : arc.tables)
                for (std::size_t i = 0; i < table.index_1.size(); ++i) {
                    if (arc.pin == reset_pin) {
                        add_reset_pulse(context, arc, table, i);
                        continue;
                    }
                    for (int capture : {1, 0})
                        for (const auto& state : states)
                            add_pulse(context, arc, table, i, capture, state, states.size() > 1);
                }
        }
    }

    // input capacitance, the other inputs held low
    std::string capacitance_template = read_template(request.root, "capacitance.ctl");
    for (const auto& pin : plan.cell.pins) {
        if (pin.direction != "input" || request.delays_only)
            continue;
        std::string source = pin.name == ff.clocked_on ? "vclk" : is_data(pin.name) ? "vin_" + lower(pin.name) : "";
        if (pin.name == reset_pin)
            source = "vrst";
        if (source.empty())
            fail(request.cell + ": input " + pin.name + " has no capacitance test");
        add_capacitance(context, pin, source, delay_index.index_1.front(), capacitance_template);
    }

    // one source per data pin: the moving pin follows the data edges, and the others stand still.
    // Where next_state reads the state, each starts at its preset level and leaves it at dp
    std::string data_params, data_sources;
    if (context.presets)
        data_params = "dp=" + number(unset_preset) + " qp=" + number(unset_preset_ramp);
    for (const auto& pin : context.data_pins) {
        std::string name = lower(pin), lev = "lev_" + name, mov = "mov_" + name, pre = "pre_" + name;
        std::string moved = "{" + lev + "+" + mov + "*(vdd-2*" + lev + ")}";
        data_params += (data_params.empty() ? "" : " ") + lev + "=0 " + mov + "=0";
        if (context.presets)
            data_params += " " + pre + "=0";
        data_sources += "vin_" + name + " " + name + " 0 pwl(0 {" + (context.presets ? pre : lev) + "}\n" +
                        (context.presets ? "+ {dp-qp/2} {" + pre + "} {dp+qp/2} {" + lev + "}\n" : "") +
                        "+ {d1-kd1*off-q1/2} {" + lev + "} {d1-kd1*off+q1/2} " + moved + "\n" +
                        "+ {d2+kd2*off-q2/2} " + moved + " {d2+kd2*off+q2/2} {" + lev + "})\n";
    }
    data_sources.pop_back();

    // whole deck
    std::string models = models_block(request.root, request.kit, request.models, request.corner.process,
                                      plan.kit.nom_temperature);
    Values deck = {{"cell", request.cell},
                   {"corner", request.corner.name},
                   {"shift_mV", number(request.shift_mV)},
                   {"models_block", models},
                   {"vdd", number(plan.vdd)},
                   {"netlist", request.netlist},
                   {"ports", instance_ports(subcircuit, plan.cell)},
                   {"clock", lower(ff.clocked_on)},
                   {"data_params", data_params},
                   {"data_sources", data_sources},
                   {"reset_inactive", number(context.reset_inactive)},
                   {"reset_source", reset_pin.empty() ? "" : "vrst " + lower(reset_pin) + " 0 pwl(0 {blev}\n"
                                                             "+ {b1-kb1*off-s1/2} {blev} {b1-kb1*off+s1/2} {vdd-blev}\n"
                                                             "+ {b2+kb2*off-s2/2} {vdd-blev} {b2+kb2*off+s2/2} {blev})\n"},
                   {"output", context.output},
                   {"control", context.control}};
    plan.deck_text = fill(read_template(request.root, "flip_flop.sp"), deck, "decks/flip_flop.sp");
    plan.deck_name = request.cell + "." + request.corner.name + "." + shift_folder(request.shift_mV);
    if (request.sweep.count > 0)
        plan.deck_name += ".sweep";
    if (request.delays_only)
        plan.deck_name += ".delays";
    if (!request.only.empty())
        plan.deck_name += ".points";
    if (request.models != ModelSet::combined)
        plan.deck_name += ".ngspice_models";
    return plan;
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
        check_settled(point.name, values[point.name + ".low"], values[point.name + ".high"],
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
                                   static_cast<int>(values[point.name + ".widened"]), point.aged});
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

Bracket first_aged_bracket(double fresh_s, double shift_mV, double vdd, double slower_ramp_s)
{
    double half = 20 * pico + shift_mV * 1e-3 / vdd * slower_ramp_s;
    return {fresh_s - half, fresh_s + half};
}

Bracket predicted_bracket(double fresh_s, double increment_s)
{
    double centre = fresh_s + increment_s;
    double half = std::max(2 * pico, std::abs(increment_s) / 4);
    return {centre - half, centre + half};
}

void check_edges(const std::vector<Edge>& clock, const std::vector<Edge>& data, const std::string& point,
                 const std::vector<Edge>& reset)
{
    auto in_order = [&](const std::vector<Edge>& edges, const char* source) {
        double last = 0;
        for (std::size_t k = 0; k < edges.size(); ++k) {
            if (edges[k].time - edges[k].ramp / 2 <= last)
                fail("deck plan error: " + std::string(source) + " edge " + std::to_string(k + 1) + " of " + point +
                     " overlaps the one before");
            last = edges[k].time + edges[k].ramp / 2;
        }
    };
    in_order(clock, "clock");
    in_order(data, "data");
    in_order(reset, "reset");

    // breakpoints of two sources a hair apart stall ngspice's step control
    auto apart = [&](const std::vector<Edge>& first, const char* first_name, const std::vector<Edge>& second,
                     const char* second_name) {
        for (std::size_t k = 0; k < first.size(); ++k)
            for (std::size_t m = 0; m < second.size(); ++m)
                for (double first_time : {first[k].time - first[k].ramp / 2, first[k].time + first[k].ramp / 2})
                    for (double second_time : {second[m].time - second[m].ramp / 2, second[m].time + second[m].ramp / 2})
                        if (std::abs(first_time - second_time) < 0.1 * pico)
                            fail("deck plan error: " + std::string(first_name) + " edge " + std::to_string(k + 1) +
                                 " and " + second_name + " edge " + std::to_string(m + 1) + " of " + point + " meet");
    };
    apart(clock, "clock", data, "data");
    apart(clock, "clock", reset, "reset");
    apart(data, "data", reset, "reset");
}

double worst_pulse(double capture_one_ns, double capture_zero_ns) { return std::max(capture_one_ns, capture_zero_ns); }

std::vector<ClearSide> clear_sides() { return {{false, false}, {false, true}, {true, false}, {true, true}}; }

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

void check_settled(const std::string& point, double low, double high, double end, double vdd)
{
    if (low > 0.1 * vdd || high < 0.9 * vdd || end > 0.1 * vdd)
        fail(point + " did not settle at the rails (" + number(low) + ", " + number(high) + ", " + number(end) +
             " V), so its phases are too short");
}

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
        out.push_back({point.name, point.rule, point.want, point.read, point.watch, point.preset});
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

namespace {

// every point of a plan with its weight in transients: a delay point, a clear state and a
// capacitance take one, a search about as many as a fresh search takes, and a sweep its count
std::vector<std::pair<std::string, double>> weighted_points(const Plan& plan)
{
    std::vector<std::pair<std::string, double>> out;
    for (const auto& point : plan.delays)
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

}
