#include "characterise/plan.hpp"

#include <cmath>

#include "core/error.hpp"

namespace rivet::characterise::detail {

namespace {

Values common_values(const Context& context)
{
    return {{"output", context.output}, {"half", number(context.plan.vdd / 2)}};
}

Source data_source(Waveform& wave) { return {wave.d, wave.q, &wave.dlev}; }
Source reset_source(Waveform& wave) { return {wave.b, wave.s, &wave.blev}; }

}

std::string search_name(const Arc& arc, const std::string& table, std::size_t i, std::size_t j, int capture)
{
    std::string name = lower(arc.timing_type) + "_" + lower(arc.pin) + "_" + table + "_" + std::to_string(i) + "_" +
                       std::to_string(j);
    return capture < 0 ? name : name + "_capture" + std::to_string(capture);
}

void add_delay_measures(Context& context, const std::string& name, const Waveform& wave, double stop, double ramp,
                        double rise_edge, double fall_edge, const std::string& timed, const std::string& delay_template)
{
    const auto& kit = context.plan.kit;
    double vdd = context.plan.vdd;
    Values values = common_values(context);
    values["name"] = name;
    values["timed"] = timed;
    values["params"] = context.params(wave);
    values["step"] = number(step_cap);
    values["stop"] = number(stop);
    values["end"] = number(stop - context.timing.margin(0.05));
    values["before_rise"] = number(rise_edge - ramp / 2);
    values["before_fall"] = number(fall_edge - ramp / 2);
    values["rise_edge"] = number(rise_edge);
    values["fall_edge"] = number(fall_edge);
    values["rise_low"] = number(vdd * kit.slew_lower_threshold_pct_rise / 100);
    values["rise_high"] = number(vdd * kit.slew_upper_threshold_pct_rise / 100);
    values["fall_low"] = number(vdd * kit.slew_lower_threshold_pct_fall / 100);
    values["fall_high"] = number(vdd * kit.slew_upper_threshold_pct_fall / 100);
    context.control += fill(delay_template, values, "decks/delay.ctl") + "\n";
    for (const char* suffix : {".low", ".high", ".end", ".cell_rise", ".rise_transition", ".cell_fall", ".fall_transition"})
        context.plan.expected.push_back(name + suffix);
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
    // Q must sit at its rail before each timed edge, since an edge timed from a level short of it is
    // fast: with one settling allowance and a nanosecond, Q stood 4.5 to 5.3% short of VDD at 160 fF
    // and the written cell_fall of dfxtp_1 was 788.95 ps against 820.85 ps from the rail
    wave.c[0] = 0.1 * nano + ramp;
    wave.c[1] = wave.c[0] + ramp + settle;
    wave.d[0] = wave.c[1] + ramp + timing.margin(0.1);
    wave.c[2] = wave.d[0] + ramp + 2 * settle + timing.margin(1);
    wave.c[3] = wave.c[2] + ramp + settle;
    wave.d[1] = wave.c[3] + ramp + timing.margin(0.1);
    wave.c[4] = wave.d[1] + ramp + 2 * settle + timing.margin(1);
    for (double& r : wave.r)
        r = ramp;
    wave.q[0] = wave.q[1] = ramp;
    // the last fall is read only at the end, and a large cell's fall at a light load (dfrtp_4,
    // 465 ps at 10 ps and 0.5 fF) outlasts the settling allowance, so the transient runs on
    double stop = wave.c[4] + ramp / 2 + settle + timing.margin(0.5);
    wave.park(stop, stop, ramp);
    wave.check(0, point.name);

    add_delay_measures(context, point.name, wave, stop, ramp, wave.c[2], wave.c[4], "captures 1 at c3 and 0 at c5",
                       delay_template);
    context.plan.delays.push_back(point);
}

void add_search(Context& context, SearchPoint point, SearchSetup setup)
{
    if (!context.wanted(point.name))
        return;
    const Arc& arc = find_arc(context.plan.tables, point.arc);
    point.state = point.name.substr(search_name(arc, point.table, point.i, point.j, -1).size());
    point.want = setup.want;
    point.rule = setup.rule;
    point.preset = setup.wave.preset;

    // a master that resolves late can move a held output after the read, so the rail is watched longer
    double watch = setup.read;
    if (setup.rule == Rule::rail) {
        watch = setup.read + context.request.corner.time_scale * rail_watch;
        setup.stop = std::max(setup.stop, watch + context.timing.margin(0.05));
    }
    point.edge = setup.edge;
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
        const Table& table = find_table(find_arc(context.plan.tables, point.arc), point.table);
        double x1 = table.index_1[point.i], x2 = table.index_2.empty() ? 0 : table.index_2[point.j];
        auto start = request.starts.find(point.name);
        bool bracketed = start != request.starts.end() && start->second.bracketed;
        point.aged = start != request.starts.end() && !bracketed;
        Bracket bracket{setup.tight, setup.relaxed};
        Bracket fallback{setup.tight, setup.relaxed};
        point.start = point.aged ? "fresh value" : "whole range";
        if (bracketed) {
            bracket = {start->second.lo_ns * nano, start->second.hi_ns * nano};
            point.start = "bracket";
        }
        // a fresh search at a point that a grid run added starts where that run predicted it
        auto grid_start = context.plan.grid_starts.find(point.arc);
        if (start == request.starts.end() && point.alone && point.capture < 0 && grid_start != context.plan.grid_starts.end()) {
            for (const auto& entry : grid_start->second)
                if (entry.table == point.table && std::abs(entry.x1 - x1) < 1e-12 && std::abs(entry.x2 - x2) < 1e-12) {
                    bracket = refined_bracket(entry.predicted_ns * nano, entry.miss_ns * nano);
                    bracketed = true;
                    point.start = "grid";
                }
        }
        SearchLimits refined = refined_limits();
        SearchLimits limits = bracketed                   ? refined
                              : !point.aged               ? request.limits
                              : start->second.predicted ? request.aged
                                                        : request.first_aged;

        // a fresh search with its own last value tries it and the offset below, and past them runs
        // on to the end of the range on the side they have shown
        auto own = request.own_starts.find(start_key(point.arc, point.table, point.state, x1, x2));
        bool own_first = start == request.starts.end() || start->second.bracketed;
        if (own_first && own != request.own_starts.end()) {
            bracket = {own->second * nano - request.limits.tolerance, own->second * nano};
            limits = request.limits;
            limits.widenings = 0;
            point.start = "start file";
        }
        if (point.aged) {
            double fresh = start->second.fresh_ns * nano;
            Bracket ramp = first_aged_bracket(fresh, request.shift_mV, vdd, setup.slower_ramp);
            if (start->second.neighbours) {
                bracket = predicted_bracket(fresh, start->second.increment_ns * nano);
                fallback = ramp;
                limits.widenings = 0;
                point.start = "neighbours";
            } else if (start->second.predicted) {
                bracket = predicted_bracket(fresh, start->second.increment_ns * nano);
                point.start = "prediction";
            } else {
                bracket = ramp;
                point.start = "ramp";
            }
        }

        // the reference delay is shared by the searches whose timed transient runs through the same
        // edges: one clock slew, output edge and load in the deck, or one point where the delay runs
        // from the constrained edge
        std::string reference_key = point.arc + "/" + point.table + "/" + point.state + "/" + std::to_string(point.i);
        if (setup.timed_from_constrained)
            reference_key += "/" + std::to_string(point.j);
        bool times_reference = false;
        auto reference = context.references.find(reference_key);
        if (setup.rule == Rule::push_out && reference == context.references.end()) {
            int id = static_cast<int>(context.references.size());
            reference = context.references.emplace(reference_key, id).first;
            times_reference = true;
        }
        values["reference"] = reference == context.references.end() ? "s_reference" : "r_shared_" + std::to_string(reference->second);
        values["times_reference"] = times_reference ? "1" : "0";
        // a narrow aged bracket is halved before its ends are tried, since they seldom miss; where one
        // does, the halvings already run come on top of the count
        bool lazy = point.start == "prediction" || point.start == "neighbours";
        if (lazy)
            limits.max_transients += static_cast<int>(std::ceil(std::log2((bracket.hi - bracket.lo) / limits.tolerance) - 1e-9));
        values["lazy_ends"] = lazy ? "1" : "0";
        values["fall_lo"] = number(fallback.lo);
        values["fall_hi"] = number(fallback.hi);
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
        point.max_transients = limits.max_transients;
        values["tight_may_pass"] = setup.tight_may_pass ? "1" : "0";
        values["retry_step"] = number(setup.step / 2);
        // a deck's signature names what only decides how many transients a search takes
        if (request.signature)
            for (const char* name : {"start_lo", "start_hi", "fall_lo", "fall_hi", "lazy_ends", "widenings", "max_transients"})
                values[name] = std::string("{") + name + "}";
        context.control += fill(context.search_template, values, "decks/search.ctl") + "\n";
        for (const char* suffix : {"", ".error", ".transients", ".limited", ".reference", ".retries", ".widened"})
            context.plan.expected.push_back(point.name + suffix);
    }
    context.plan.searches.push_back(point);
}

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
        if (side.reset_after_clock)
            constrained.edges[0] = wave.c[1] + aux + timing.margin(0.2);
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

}

namespace rivet::characterise {

using detail::pico;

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

}
