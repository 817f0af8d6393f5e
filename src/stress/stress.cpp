#include "stress/stress.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <random>
#include <set>
#include <sstream>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "core/error.hpp"
#include "core/text.hpp"
#include "liberty/kit.hpp"
#include "spice/measures.hpp"
#include "spice/runner.hpp"

namespace rivet::stress {

using characterise::fill;
using characterise::number;
using characterise::read_template;

namespace {

std::string clock_pin(const CellDescription& cell)
{
    std::vector<std::string> clocks;
    for (const auto& pin : cell.pins)
        if (pin.direction == "input" && pin.clock)
            clocks.push_back(pin.name);
    if (clocks.size() != 1)
        fail(cell.name + ": the stress run drives exactly one clock pin, and the description marks " +
             std::to_string(clocks.size()));
    return clocks.front();
}

std::vector<std::string> data_pins(const CellDescription& cell)
{
    std::vector<std::string> pins;
    for (const auto& pin : cell.pins) {
        if (pin.direction != "input" || pin.clock)
            continue;
        if (!cell.stress_probability.count(pin.name))
            fail(cell.name + ": input " + pin.name + " has no stress probability");
        pins.push_back(pin.name);
    }
    for (const auto& [pin, probability] : cell.stress_probability) {
        if (std::find(pins.begin(), pins.end(), pin) == pins.end())
            fail(cell.name + ": stress probability given for " + pin + ", which is not a data input");
        if (!(probability >= 0 && probability <= 1))
            fail(cell.name + ": stress probability of " + pin + " must lie between 0 and 1");
    }
    return pins;
}

// a port is a net of the testbench, anything else lives inside the instance
std::string net(const spice::Subcircuit& subcircuit, const std::string& node)
{
    for (const auto& port : subcircuit.ports)
        if (lower(port) == lower(node))
            return lower(port);
    return "xdut." + lower(node);
}

std::string measure_name(const spice::Device& device) { return "gamma." + device.name; }

std::string low_name(const char* side, int cycle) { return std::string("low_") + side + "." + std::to_string(cycle); }

// a flip-flop takes its data as the clock rises, so they change as it falls; a latch is open
// while the clock is high and closes as it falls, so its data change as it opens
double data_delay(const CellDescription& cell, const Settings& settings)
{
    if (cell.kind == "flip_flop")
        return 0;
    if (cell.kind == "latch")
        return settings.period / 2;
    fail(cell.name + " is of kind " + cell.kind + ", whose stress run is not built yet");
}

}

Storage storage(const CellDescription& cell)
{
    Storage out;
    auto inputs = cell.inputs();
    if (cell.kind == "flip_flop") {
        try {
            out.value = Expression::parse(cell.ff.next_state);
            if (!cell.ff.clear.empty())
                out.clear = Expression::parse(cell.ff.clear);
        } catch (const Error& error) {
            fail(cell.name + ": " + error.what());
        }
        out.state = cell.ff.state;
        for (const auto& name : out.value.names()) {
            bool drawn = std::find(inputs.begin(), inputs.end(), name) != inputs.end() && !cell.pin(name).clock;
            if (!drawn && name != out.state)
                fail(cell.name + ": next_state '" + cell.ff.next_state + "' uses " + name +
                     ", which is neither a drawn data pin nor the state " + out.state);
        }
    } else if (cell.kind == "latch") {
        const auto& data = cell.latch.data_in;
        if (std::find(inputs.begin(), inputs.end(), data) == inputs.end())
            fail(cell.name + ": the stress run checks a latch whose data_in is one input pin, not '" + data + "'");
        out.value = Expression::parse(data);
        out.state = cell.latch.state;
    } else {
        fail(cell.name + " is of kind " + cell.kind + ", whose stored value the stress run cannot check");
    }

    for (const auto& pin : cell.pins)
        if (pin.direction == "output" && pin.function == out.state) {
            out.output = pin.name;
            return out;
        }
    fail(cell.name + ": no output gives the state " + out.state);
}

std::uint64_t threshold(double probability)
{
    if (!(probability >= 0 && probability <= 1))
        fail("a probability must lie between 0 and 1");
    return static_cast<std::uint64_t>(std::llround(probability * 4294967296.0));
}

std::map<std::string, std::vector<int>> draw_data(const CellDescription& cell, const Settings& settings)
{
    auto pins = data_pins(cell);
    std::mt19937 generator(settings.seed);
    std::map<std::string, std::vector<int>> draws;
    for (int cycle = 0; cycle < settings.cycles; ++cycle)
        for (const auto& pin : pins)
            draws[pin].push_back(generator() < threshold(cell.stress_probability.at(pin)) ? 1 : 0);
    return draws;
}

std::string stress_deck(const Request& request, const spice::Subcircuit& subcircuit,
                        const std::map<std::string, std::vector<int>>& draws)
{
    const auto& settings = request.settings;

    double delay = data_delay(request.cell, settings);
    if (settings.cycles <= settings.discarded || settings.discarded < 1)
        fail("the stress run must discard at least one cycle and keep at least one");
    std::string clock = clock_pin(request.cell);
    Storage stored = storage(request.cell);

    // data, changed at the start of each cycle or half a period later
    std::ostringstream data;
    for (const auto& [pin, bits] : draws) {
        if (static_cast<int>(bits.size()) != settings.cycles)
            fail("the draws of " + pin + " do not cover every cycle");
        data << "vdata_" << lower(pin) << " " << lower(pin) << " 0 pwl(0 " << number(bits[0] * settings.vdd);
        for (int cycle = 1; cycle < settings.cycles; ++cycle) {
            if (bits[cycle] == bits[cycle - 1])
                continue;
            double start = cycle * settings.period + delay;
            data << "\n+ " << number(start) << " " << number(bits[cycle - 1] * settings.vdd) << " "
                 << number(start + settings.edge) << " " << number(bits[cycle] * settings.vdd);
        }
        data << ")\n";
    }

    // stress sources and their averages
    std::ostringstream sources, measures;
    double from = settings.discarded * settings.period;
    double to = settings.cycles * settings.period;
    int count = 0;
    for (const auto& device : subcircuit.devices) {
        if (device.device_class != spice::DeviceClass::pmos)
            continue;
        std::string drain = net(subcircuit, device.nodes[0]);
        std::string gate = net(subcircuit, device.nodes[1]);
        std::string source = net(subcircuit, device.nodes[2]);
        std::string node = "stress_" + std::to_string(count);
        sources << "b" << node << " " << node << " 0 v=u(max(v(" << drain << "),v(" << source << "))-v(" << gate
                << ")-" << number(settings.vdd / 2) << ")\n";
        std::string vector = "gamma_" + std::to_string(count);
        measures << "meas tran " << vector << " avg v(" << node << ") from=" << number(from) << " to=" << number(to)
                 << "\necho " << measure_name(device) << " = $&" << vector << "\n";
        ++count;
    }
    if (count == 0)
        fail(subcircuit.path + ": " + request.cell.name + " has no PMOS device to stress");

    // the stored output while the clock is low, edges excluded
    std::string output = lower(stored.output);
    for (int cycle = settings.discarded; cycle < settings.cycles; ++cycle) {
        double low_from = cycle * settings.period + settings.edge;
        double low_to = cycle * settings.period + settings.period / 2;
        for (const char* side : {"min", "max"}) {
            std::string vector = std::string("low_") + side + "_" + std::to_string(cycle);
            measures << "meas tran " << vector << " " << side << " v(" << output << ") from=" << number(low_from)
                     << " to=" << number(low_to) << "\necho " << low_name(side, cycle) << " = $&" << vector << "\n";
        }
    }

    std::string models = characterise::models_block(request.root, request.kit, characterise::ModelSet::combined,
                                                    settings.process, settings.temperature);
    std::string text = data.str();
    text.pop_back();
    std::string stress_text = sources.str();
    stress_text.pop_back();
    std::string measure_text = measures.str();
    measure_text.pop_back();
    return fill(read_template(request.root, "stress.sp"),
                {{"cell", request.cell.name},
                 {"cycles", std::to_string(settings.cycles)},
                 {"vdd", number(settings.vdd)},
                 {"temperature", number(settings.temperature)},
                 {"models_block", models},
                 {"netlist", request.netlist},
                 {"ports", characterise::instance_ports(subcircuit, request.cell)},
                 {"clock", lower(clock)},
                 {"clock_rise", number(settings.period / 2)},
                 {"edge", number(settings.edge)},
                 {"clock_high", number(settings.period / 2 - settings.edge)},
                 {"period", number(settings.period)},
                 {"data_sources", text},
                 {"stress_sources", stress_text},
                 {"step", number(settings.step)},
                 {"stop", number(to)},
                 {"measures", measure_text}},
                "decks/stress.sp");
}

std::vector<DeviceStress> read_stress(const std::string& log_text, const std::string& source,
                                      const spice::Subcircuit& subcircuit)
{
    std::vector<std::string> expected;
    for (const auto& device : subcircuit.devices)
        if (device.device_class == spice::DeviceClass::pmos)
            expected.push_back(measure_name(device));
    auto values = spice::read_measures(log_text, source, expected);

    std::vector<DeviceStress> out;
    for (const auto& device : subcircuit.devices) {
        if (device.device_class != spice::DeviceClass::pmos)
            continue;
        double gamma = values.at(measure_name(device));
        // an average of a 0/1 source lies in 0 to 1 up to the printed digits
        if (gamma < -1e-6 || gamma > 1 + 1e-6)
            fail(source + ": gamma of " + device.name + " is " + number(gamma) + ", outside 0 to 1");
        out.push_back({device.name, device.nodes[1], std::clamp(gamma, 0.0, 1.0)});
    }
    return out;
}

void check_storage(const std::string& log_text, const std::string& source, const CellDescription& cell,
                   const std::map<std::string, std::vector<int>>& draws, const Settings& settings)
{
    Storage stored = storage(cell);
    if (settings.discarded < 1)
        fail(source + ": the storage check needs at least one discarded cycle");

    // the drawn pins that the stored value and the clear read
    std::set<std::string> pins = stored.value.names();
    pins.erase(stored.state);
    if (stored.clear)
        for (const auto& name : stored.clear->names())
            pins.insert(name);
    for (const auto& pin : pins) {
        if (!draws.count(pin))
            fail(source + ": no draws for " + pin);
        const auto& bits = draws.at(pin);
        if (static_cast<int>(bits.size()) < settings.cycles)
            fail(source + ": the draws of " + pin + " do not cover every kept cycle");
        for (int cycle = 0; cycle < settings.cycles; ++cycle)
            if (bits[cycle] != 0 && bits[cycle] != 1)
                fail(source + ": the draw of " + pin + " in cycle " + std::to_string(cycle) + " is neither 0 nor 1");
    }
    auto levels_of = [&](int cycle) {
        std::map<std::string, bool> levels;
        for (const auto& pin : pins)
            levels[pin] = draws.at(pin)[cycle] == 1;
        return levels;
    };
    auto describe = [&](const std::map<std::string, bool>& levels, const std::set<std::string>& names) {
        std::string text;
        for (const auto& name : names)
            text += (text.empty() ? "" : ", ") + name + "=" + (levels.at(name) ? "1" : "0");
        return text;
    };
    bool uses_state = stored.value.names().count(stored.state) > 0;
    std::set<std::string> value_pins = stored.value.names();
    value_pins.erase(stored.state);

    std::vector<std::string> expected;
    for (int cycle = settings.discarded; cycle < settings.cycles; ++cycle)
        for (const char* side : {"min", "max"})
            expected.push_back(low_name(side, cycle));
    auto values = spice::read_measures(log_text, source, expected);

    // the state held in the cycle before, unknown until a capture decides it
    std::optional<bool> held;
    double margin = settings.level_margin * settings.vdd;
    for (int cycle = 1; cycle < settings.cycles; ++cycle) {
        bool kept = cycle >= settings.discarded;
        std::string where = "cycle " + std::to_string(cycle);

        // the clear is asserted while the data of the cycle before are captured or while the
        // output is measured; the check does not model it, so the state is unknown after it
        bool cleared = false;
        for (int draw : {cycle - 1, cycle})
            if (stored.clear && stored.clear->evaluate(levels_of(draw))) {
                if (kept)
                    fail(source + ": the draws of cycle " + std::to_string(draw) + " assert the clear " +
                         stored.clear->text() + ", which reaches the kept " + where +
                         ", and the storage check does not cover an active clear");
                cleared = true;
            }
        if (cleared) {
            held.reset();
            continue;
        }

        // an unknown state decides nothing unless both of its levels give the same value
        auto levels = levels_of(cycle - 1);
        std::optional<bool> want;
        if (uses_state && held) {
            levels[stored.state] = *held;
            want = stored.value.evaluate(levels);
        } else if (uses_state) {
            levels[stored.state] = false;
            bool low = stored.value.evaluate(levels);
            levels[stored.state] = true;
            if (stored.value.evaluate(levels) == low)
                want = low;
        } else {
            want = stored.value.evaluate(levels);
        }
        std::string from = describe(levels, value_pins) + " drawn for cycle " + std::to_string(cycle - 1);
        if (uses_state && held)
            from += ", " + stored.state + "=" + (*held ? "1" : "0") + " held in cycle " + std::to_string(cycle - 1);

        if (kept && !want)
            fail(source + ": the kept " + where + " is undecided, because " + stored.value.text() + " with " + from +
                 " depends on " + stored.state + ", which is not known in cycle " + std::to_string(cycle - 1) +
                 " (no capture since cycle 0 or the last clear decides it)");
        if (kept) {
            double low = values.at(low_name("min", cycle));
            double high = values.at(low_name("max", cycle));
            bool right = *want ? low > settings.vdd - margin : high < margin;
            if (!right)
                fail(source + ": " + stored.output + " lies between " + number(low) + " and " + number(high) +
                     " V while the clock is low in " + where + ", where it must hold " + stored.value.text() +
                     " = " + (*want ? "1" : "0") + " (" + from + ")");
        }
        held = want;
    }
}

Prepared prepare_stress(const Request& request)
{
    Prepared out;
    out.subcircuit = spice::read_subcircuit(request.netlist, request.cell.name);
    out.draws = draw_data(request.cell, request.settings);
    out.job = {request.cell.name + ".stress", stress_deck(request, out.subcircuit, out.draws)};
    return out;
}

std::vector<DeviceStress> finish_stress(const Request& request, const Prepared& prepared,
                                        const spice::DeckResult& result)
{
    check_storage(result.log, result.log_path, request.cell, prepared.draws, request.settings);
    return read_stress(result.log, result.log_path, prepared.subcircuit);
}

std::vector<DeviceStress> run_stress(const Request& request)
{
    auto prepared = prepare_stress(request);
    auto results = spice::run_decks({prepared.job}, request.runs_folder, 1);
    return finish_stress(request, prepared, results.front());
}

void write_stress(const std::string& path, const std::vector<DeviceStress>& stresses)
{
    std::ostringstream text;
    text << "# generated by rivet-age stress from its own ngspice run; regenerate it, do not edit\n";
    text << "device,gate,gamma\n";
    for (const auto& stress : stresses) {
        char value[32];
        std::snprintf(value, sizeof value, "%.6g", stress.gamma);
        text << stress.device << "," << stress.gate << "," << value << "\n";
    }
    write_text_file(path, text.str());
}

std::map<std::string, double> read_stress_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        fail("cannot read stress fractions " + path);
    std::map<std::string, double> gammas;
    std::string line;
    int number = 0;
    bool header = false;
    while (std::getline(in, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number) + ": ";
        if (!line.empty() && line[0] == '#')
            continue;
        if (!header) {
            if (line != "device,gate,gamma")
                fail(where + "the header must read device,gate,gamma");
            header = true;
            continue;
        }
        std::vector<std::string> fields;
        std::stringstream row(line);
        for (std::string field; std::getline(row, field, ',');)
            fields.push_back(field);
        if (fields.size() != 3 || fields[0].empty() || fields[1].empty())
            fail(where + "a row must hold a device, a gate net and gamma");
        char* end = nullptr;
        double gamma = std::strtod(fields[2].c_str(), &end);
        if (fields[2].empty() || end != fields[2].c_str() + fields[2].size() || !(gamma >= 0 && gamma <= 1))
            fail(where + "gamma must be a number between 0 and 1, not '" + fields[2] + "'");
        if (gammas.count(fields[0]))
            fail(where + "device " + fields[0] + " is listed twice");
        gammas[fields[0]] = gamma;
    }
    if (!header)
        fail(path + ": the file has no header");
    if (gammas.empty())
        fail(path + ": no device is listed");
    return gammas;
}

}
