#pragma once

#include <map>
#include <string>
#include <vector>

namespace rivet {

struct PinDescription {
    std::string name;
    std::string direction;                 // input, output
    bool clock = false;
    std::string function;                  // outputs only
};

struct PgPinDescription {
    std::string name;
    std::string pg_type;                   // primary_power, primary_ground, nwell, pwell
    std::string related_bias_pin;          // supplies only
};

struct ArcDescription {
    std::string pin;
    std::string related_pin;
    std::string timing_type;               // rising_edge, setup_rising, hold_rising, min_pulse_width
    std::string timing_sense;              // delay arcs only
};

struct FlipFlopDescription {
    std::string state;                     // IQ
    std::string state_inverted;            // IQ_N
    std::string clocked_on;
    std::string next_state;
    std::string clear;                     // empty, or the expression that clears the state
};

struct LatchDescription {
    std::string state;                     // IQ
    std::string state_inverted;            // IQ_N
    std::string enable;
    std::string data_in;
};

struct CellDescription {
    std::string name;
    std::string kind;                      // flip_flop, latch, combinational
    std::vector<PinDescription> pins;
    std::vector<PgPinDescription> pg_pins;
    FlipFlopDescription ff;
    LatchDescription latch;
    std::vector<ArcDescription> arcs;
    std::map<std::string, double> stress_probability;   // pin to probability of a 1

    const PinDescription& pin(const std::string& name) const;
    bool has_pin(const std::string& name) const;
    std::vector<std::string> inputs() const;
};

CellDescription read_cell(const std::string& path);

}
