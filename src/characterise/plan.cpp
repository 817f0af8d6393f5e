#include "characterise/plan.hpp"

#include <cmath>

#include "core/error.hpp"
#include "spice/netlist.hpp"

namespace rivet::characterise::detail {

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
        timing_type == "removal_rising" || timing_type == "setup_falling" || timing_type == "hold_falling" ||
        timing_type == "min_pulse_width")
        return {"rise_constraint", "fall_constraint"};
    fail("timing type " + timing_type + " is not characterised yet");
}

std::pair<std::string, std::string> variables(const std::string& timing_type)
{
    if (timing_type == "setup_rising" || timing_type == "hold_rising" || timing_type == "recovery_rising" ||
        timing_type == "removal_rising" || timing_type == "setup_falling" || timing_type == "hold_falling")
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

Plan make_plan(const Request& request)
{
    Plan plan;
    plan.request = request;
    plan.cell = read_cell(request.root + "/cells/" + request.cell + ".toml");
    if (plan.cell.kind != "flip_flop" && plan.cell.kind != "latch")
        fail("cell " + request.cell + " is of kind " + plan.cell.kind + ", which is not characterised yet");

    std::string kit_path = liberty::kit_liberty_path(request.kit, request.corner.name);
    auto kit_library = liberty::read_kit_library(kit_path, {request.cell});
    plan.kit = kit_library.conditions;
    plan.vdd = plan.kit.nom_voltage;
    plan.tables = layout(plan.cell, kit_library, kit_path);
    plan.kit_tables = plan.tables;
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
    // a latch is planned as a flip-flop whose clock is its enable and whose next state is its data
    bool latch = plan.cell.kind == "latch";
    FlipFlopDescription ff = plan.cell.ff;
    if (latch) {
        const auto& group = plan.cell.latch;
        ff = {group.state, group.state_inverted, group.enable, group.data_in, ""};
    }

    Context context{request, plan, {}, "", read_template(request.root, "search.ctl"),
                    read_template(request.root, "sweep.ctl"), "", 0, {}, {}, "", false, {}};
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
    if (latch && context.data_pins.size() != 1)
        fail(request.cell + ": a latch is characterised only with one data pin");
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

    // data to output through the open latch
    for (const auto& arc : plan.tables.arcs) {
        if (arc.timing_type != "combinational")
            continue;
        if (!latch || arc.related_pin != ff.next_state || arc.timing_sense != "positive_unate")
            fail(request.cell + ": " + arc.key() + " is characterised only as the positive_unate D to Q of a latch");
        plan.transparent_arc = arc.key();
        const Table& index = arc.tables.front();
        for (std::size_t i = 0; i < index.index_1.size(); ++i)
            for (std::size_t j = 0; j < index.index_2.size(); ++j)
                add_transparent(context, index, i, j, delay_template);
    }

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
        bool closing = arc.timing_type == "setup_falling" || arc.timing_type == "hold_falling";
        if (closing != latch && (closing || arc.timing_type.find("_rising") != std::string::npos))
            fail(request.cell + ": " + arc.key() + " does not belong to a " + plan.cell.kind);
        if (closing) {
            if (arc.related_pin != ff.clocked_on || !is_data(arc.pin))
                fail(request.cell + ": " + arc.key() + " is not between the latch's enable and its data pin");
            for (const auto& table : arc.tables)
                for (std::size_t i = 0; i < table.index_1.size(); ++i)
                    for (std::size_t j = 0; j < table.index_2.size(); ++j)
                        add_latch_setup_hold(context, arc, table, i, j);
        } else if (arc.timing_type == "setup_rising" || arc.timing_type == "hold_rising" ||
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
                // the charge left in the reset stacks depends on whether RESET_B fell with the clock or
                // after it, and neither history is the later removal at every slew
                if (arc.timing_type == "removal_rising") {
                    sides.push_back(sides.front());
                    sides.back().name = "after_clock";
                    sides.back().reset_after_clock = true;
                }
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
                    if (latch) {
                        for (int capture : {1, 0})
                            add_latch_pulse(context, arc, table, i, capture);
                        continue;
                    }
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

}
