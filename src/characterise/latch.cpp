#include "characterise/plan.hpp"

#include <cmath>

#include "core/error.hpp"

namespace rivet::characterise::detail {

// D to Q through the open latch: GATE rises once and stays high, D rises at d1 and falls at d2
void add_transparent(Context& context, const Table& index, std::size_t i, std::size_t j,
                     const std::string& delay_template)
{
    const Timing& timing = context.timing;
    DelayPoint point{i, j, "transparent_" + std::to_string(i) + "_" + std::to_string(j), ""};
    if (!context.wanted(point.name))
        return;

    double ramp = full_ramp(context.plan.kit, index.index_1[i], true);
    double load = index.index_2[j] * pico;
    double settle = timing.settle(load);
    Waveform wave;
    wave.moving = context.data_pins.front();
    wave.dlev = 0;
    wave.cl = load;
    wave.c[0] = 0.1 * nano + ramp;
    wave.r[0] = ramp;
    // Q must sit at its rail before D falls, since a fall timed from a level short of it is fast: with
    // D high for one settling allowance and a nanosecond, Q stood at 1.70 V at 160 fF and its fall
    // was 717.1 ps against 756.3 ps with D held 5 ns longer, when Q stood 0.06 mV short of it
    wave.d[0] = wave.c[0] + ramp + settle;
    wave.d[1] = wave.d[0] + ramp + 3 * settle + timing.margin(1);
    wave.q[0] = wave.q[1] = ramp;
    double stop = wave.d[1] + ramp / 2 + settle + timing.margin(0.5);
    wave.park(stop, stop, ramp);
    wave.check(0, point.name);

    add_delay_measures(context, point.name, wave, stop, ramp, wave.d[0], wave.d[1],
                       "D rises at d1 and falls at d2 while GATE is high", delay_template);
    context.plan.transparent.push_back(point);
}

// setup_falling and hold_falling of the data pin against the closing edge of GATE. Setup holds the
// D edge and moves the GATE fall by off after it: Q must follow D within the push-out and keep the
// new value once GATE has fallen. Hold holds the GATE fall and moves the D edge by off after it: Q
// must stay at its rail from the GATE fall until the end of the watch
void add_latch_setup_hold(Context& context, const Arc& arc, const Table& table, std::size_t i, std::size_t j)
{
    const auto& kit = context.plan.kit;
    const Timing& timing = context.timing;
    double vdd = context.plan.vdd;
    bool setup = arc.timing_type == "setup_falling";
    bool rises = table.name == "rise_constraint";
    double gate_ramp = full_ramp(kit, table.index_1[i], false);
    double data_ramp = full_ramp(kit, table.index_2[j], rises);
    double aux = std::min(gate_ramp, data_ramp);
    double settle = timing.settle(timing.light);

    SearchSetup s;
    Waveform& wave = s.wave;
    wave.cl = timing.light;
    wave.moving = context.data_pins.front();
    wave.dlev = rises ? 0 : vdd;
    wave.c[0] = 0.1 * nano + aux;
    wave.r[0] = aux;
    wave.r[1] = gate_ramp;
    wave.q[0] = data_ramp;
    double open = wave.c[0] + aux / 2 + settle;
    if (setup) {
        s.relaxed = gate_ramp / 2 + data_ramp / 2 + timing.margin(1);
        s.tight = -(gate_ramp / 2 + data_ramp / 2 + timing.margin(0.5));
        wave.d[0] = open - s.tight + gate_ramp / 2 + timing.margin(0.2);
        wave.c[1] = wave.d[0];
        wave.kc2 = -1;
        s.edge = wave.d[0];
        s.read = wave.c[1] + s.relaxed + gate_ramp / 2 + settle + timing.margin(0.2);
        s.want = rises ? vdd : 0;
        s.rule = Rule::push_out;
        s.timed_from_constrained = true;
    } else {
        s.relaxed = gate_ramp / 2 + data_ramp / 2 + timing.margin(0.5);
        s.tight = -(gate_ramp / 2 + data_ramp / 2 + timing.margin(1));
        wave.c[1] = open - s.tight + data_ramp / 2 + timing.margin(0.2);
        wave.d[0] = wave.c[1];
        wave.kd1 = -1;
        s.edge = wave.c[1];
        s.read = wave.d[0] + s.relaxed + data_ramp / 2 + settle + timing.margin(0.2);
        s.want = rises ? 0 : vdd;
        s.rule = Rule::rail;
    }
    s.slower_ramp = std::max(gate_ramp, data_ramp);
    s.stop = s.read + timing.margin(0.05);
    s.step = step_cap;

    SearchPoint point{arc.key(), table.name, i, j, search_name(arc, table.name, i, j, -1)};
    point.alone = true;
    add_search(context, point, s);
}

// a high pulse of GATE, of width off, which must pass the new D to Q within the push-out and leave
// Q holding it; D moves while GATE is low, so that only the pulse can pass it
void add_latch_pulse(Context& context, const Arc& arc, const Table& table, std::size_t i, int capture)
{
    const Timing& timing = context.timing;
    double vdd = context.plan.vdd;
    if (table.name != "rise_constraint")
        fail(context.request.cell + ": " + arc.key() + " " + table.name + " is characterised only as the high pulse of GATE");
    double ramp = full_ramp(context.plan.kit, table.index_1[i], true);
    double settle = timing.settle(timing.light);

    SearchSetup s;
    Waveform& wave = s.wave;
    wave.cl = timing.light;
    wave.moving = context.data_pins.front();
    wave.dlev = capture ? 0 : vdd;
    for (double& r : wave.r)
        r = ramp;
    wave.q[0] = ramp;
    wave.c[0] = 0.1 * nano + ramp;
    wave.c[1] = wave.c[0] + ramp + settle;
    wave.d[0] = wave.c[1] + ramp + timing.margin(0.3);
    wave.c[2] = wave.d[0] + ramp + timing.margin(1);
    wave.c[3] = wave.c[2];
    wave.kc4 = 1;
    s.relaxed = ramp + timing.margin(1);
    s.tight = ramp + 1 * pico;
    s.tight_may_pass = true;
    s.want = capture ? vdd : 0;
    s.slower_ramp = ramp;
    s.edge = wave.c[2];
    s.read = wave.c[2] + s.relaxed + ramp / 2 + settle + timing.margin(0.5);
    s.stop = s.read + timing.margin(0.05);
    s.step = step_cap;

    add_search(context, {arc.key(), table.name, i, 0, search_name(arc, table.name, i, 0, capture), capture}, s);
}

}
