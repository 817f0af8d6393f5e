#pragma once

#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "core/cell.hpp"
#include "core/error.hpp"
#include "core/logic.hpp"
#include "core/text.hpp"
#include "liberty/kit.hpp"

namespace rivet::characterise::detail {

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
    SearchPoint(std::string arc, std::string table, std::size_t i, std::size_t j, std::string name, int capture = -1)
        : arc(std::move(arc)), table(std::move(table)), i(i), j(j), name(std::move(name)), capture(capture)
    {
    }

    std::string arc;
    std::string table;
    std::size_t i = 0, j = 0;
    std::string name;
    int capture = -1;                      // pulse widths: the value captured, 1 or 0
    std::string state;                     // what the name adds to the table entry: capture and side state
    bool alone = false;                    // the only search that fills its entry
    double want = 0;                       // V at the read time
    bool aged = false;                     // started from a fresh value
    std::string start;                     // where the search started, as the run report names it
    int max_transients = 0;                // the count that stops it, lazy halvings included
    Rule rule = Rule::push_out;
    double edge = 0, read = 0, watch = 0;  // s, at offset 0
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
    std::vector<DelayPoint> transparent;   // a latch's D to Q
    std::string transparent_arc;
    std::vector<ClearPoint> clears;
    std::string clear_arc;
    std::vector<SearchPoint> searches;
    std::vector<std::string> capacitance_pins;
    double vdd = 0;
    std::map<std::string, std::vector<grid::StartPoint>> grid_starts;  // by arc, fresh decks only
    CellTables kit_tables;                 // the kit's indices, before a grid file refines them
};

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
    std::map<std::string, int> references; // shared reference delays timed so far in the deck, by key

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
    bool reset_after_clock = false;        // removal: RESET_B falls once the clock is low

    void apply(Waveform& wave, double vdd) const
    {
        wave.moving = moving;
        for (const auto& [pin, high] : held)
            wave.held[pin] = high ? vdd : 0;
    }
};

struct SearchSetup {
    Waveform wave;
    double tight = 0, relaxed = 0, want = 0, edge = 0, read = 0, stop = 0, step = 0;
    double slower_ramp = 0;                // full swing of the slower pin, s
    int edge_shift = 0;                    // edge, read and stop move by this times off
    bool tight_may_pass = false;
    Rule rule = Rule::push_out;
    bool timed_from_constrained = false;   // the delay runs from the constrained edge, so the
                                           // reference belongs to the point alone
};

// one edge source of the waveform: the data or the reset
struct Source {
    double* edges;
    double* ramps;
    double* level;
};

// the planner
double full_ramp(const liberty::KitConditions& kit, double slew_ns, bool rising);
Arc& find_arc(CellTables& tables, const std::string& key);
Table& find_table(Arc& arc, const std::string& name);
std::vector<SideState> side_states(const Context& context, const Arc& arc);
bool captured(const Context& context, const Side& side, bool value);
Side make_side(const Context& context, const SideState& state, const std::string& moving, bool edge_value, bool named);
std::map<std::string, bool> preset_levels(const Context& context, const Side& side,
                                          const std::map<std::string, bool>& start, const std::string& where);
Side resolve_side(const Context& context, const SideState& state, const std::string& moving, bool edge_value,
                  bool named, const std::string& where);
Plan make_plan(const Request& request);

// the waveforms of a flip-flop's arcs; a delay point's output rises after rise_edge and falls after
// fall_edge, and timed names them in its deck
void add_delay_measures(Context& context, const std::string& name, const Waveform& wave, double stop, double ramp,
                        double rise_edge, double fall_edge, const std::string& timed, const std::string& delay_template);
void add_delay(Context& context, const Table& index, std::size_t i, std::size_t j, const Side& side,
               const std::string& delay_template);
void add_search(Context& context, SearchPoint point, SearchSetup setup);
std::string search_name(const Arc& arc, const std::string& table, std::size_t i, std::size_t j, int capture);
void add_setup_hold(Context& context, const Arc& arc, const Table& table, std::size_t i, std::size_t j,
                    const Side& side);
void add_reset_pulse(Context& context, const Arc& arc, const Table& table, std::size_t i);
void add_clear(Context& context, const Table& index, std::size_t i, std::size_t j, const ClearSide& side,
               const std::string& clear_template);
void add_pulse(Context& context, const Arc& arc, const Table& table, std::size_t i, int capture, const SideState& state,
               bool named);
void add_capacitance(Context& context, const PinDescription& pin, const std::string& source, double slew,
                     const std::string& capacitance_template);

// the waveforms of a latch's arcs
void add_transparent(Context& context, const Table& index, std::size_t i, std::size_t j,
                     const std::string& delay_template);
void add_latch_setup_hold(Context& context, const Arc& arc, const Table& table, std::size_t i, std::size_t j);
void add_latch_pulse(Context& context, const Arc& arc, const Table& table, std::size_t i, int capture);

// the tables of a plan from the measures of its decks, which source names in messages
CellTables assemble(const Plan& plan, std::map<std::string, double> values, const std::string& source, Report& report);

}
