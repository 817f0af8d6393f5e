#pragma once

#include <cstdint>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "core/cell.hpp"
#include "core/logic.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace rivet::stress {

struct Settings {
    int cycles = 200;
    int discarded = 10;
    double period = 10e-9;                 // s, 50% duty
    double edge = 100e-12;                 // s, full swing of every edge
    double step = 20e-12;                  // s
    double vdd = 1.8;
    double level_margin = 0.1;             // share of vdd that the stored output may leave its rail by
    double temperature = 125;              // C
    std::string process = "tt";
    std::uint32_t seed = 1;
};

struct Request {
    std::string root;                      // project root, for decks/
    std::string kit;
    CellDescription cell;
    std::string netlist;
    std::string runs_folder;
    Settings settings;
};

struct DeviceStress {
    std::string device;                    // X3
    std::string gate;                      // CLK
    double gamma = 0;                      // share of the measured time under stress
};

// what the output holds while the clock is low: a flip_flop's next_state or a latch's data_in,
// taken over the data drawn for the cycle before
struct Storage {
    Expression value;
    std::string state;                     // IQ, which a flip_flop's next_state may use
    std::string output;
    std::optional<Expression> clear;       // a flip_flop's ff.clear, where it has one
};

// a flip_flop's next_state may use its data pins and its state, and a latch's data_in must be one
// input pin; a garbled expression, another name or no output giving the state throws
Storage storage(const CellDescription& cell);

// a draw is 1 when the generator's word lies below probability times 2^32, which no
// floating-point rounding of the platform can change
std::uint64_t threshold(double probability);

// draws[pin][cycle] for the cell's data pins in description order, one draw per cycle and pin
std::map<std::string, std::vector<int>> draw_data(const CellDescription& cell, const Settings& settings);

std::string stress_deck(const Request& request, const spice::Subcircuit& subcircuit,
                        const std::map<std::string, std::vector<int>>& draws);

// gamma of every PMOS from the log; a missing or unparsed value throws rivet::Error
std::vector<DeviceStress> read_stress(const std::string& log_text, const std::string& source,
                                      const spice::Subcircuit& subcircuit);

// the stored output over the low clock phase of every kept cycle against the value stored from
// the draws of the cycle before, with the state as held in that cycle. The state is unknown in
// cycle 0 and after a clear, and a kept cycle whose value depends on an unknown state, or whose
// draws assert the clear, throws. So does a missing or unparsed level, or one further than
// level_margin from its rail.
void check_storage(const std::string& log_text, const std::string& source, const CellDescription& cell,
                   const std::map<std::string, std::vector<int>>& draws, const Settings& settings);

// the stress deck and what reading its log needs, so that the deck can share a pool of workers
struct Prepared {
    spice::Subcircuit subcircuit;
    std::map<std::string, std::vector<int>> draws;
    spice::DeckJob job;
};

Prepared prepare_stress(const Request& request);
std::vector<DeviceStress> finish_stress(const Request& request, const Prepared& prepared,
                                        const spice::DeckResult& result);

std::vector<DeviceStress> run_stress(const Request& request);

void write_stress(const std::string& path, const std::vector<DeviceStress>& stresses);

// device to gamma, lines starting with # aside; a garbled row, a gamma outside 0 to 1 or a
// repeated device throws rivet::Error
std::map<std::string, double> read_stress_file(const std::string& path);

}
