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

// a level of a data pin that stands still while another moves: 0, 1, or the level opposite to the
// value the moving pin brings
enum class SideLevel { low = 0, high = 1, opposite = 2 };

// one side state of an arc, as the description writes it: "SCE=0, SCD=opposite", or for a delay
// or pulse arc "D moves, SCE=0, SCD=0"; a setup or hold state may set the ff group's state too,
// "IQ=0, D=1"
struct SideState {
    std::string text;
    std::string moves;                     // the moving pin, where the text names one
    std::vector<std::pair<std::string, SideLevel>> levels;   // in the order written
};

struct ArcDescription {
    std::string pin;
    std::string related_pin;
    std::string timing_type;               // rising_edge, setup_rising, hold_rising, min_pulse_width
    std::string timing_sense;              // delay arcs only
    std::vector<SideState> side_states;    // empty where the cell has one data pin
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

    // the inputs that are neither a clock nor named by the ff group's clear, in description order
    std::vector<std::string> data_pins() const;
};

// reads one side state; a garbled item, a level other than 0, 1 or opposite, or a pin named twice
// throws rivet::Error naming where
SideState parse_side_state(const std::string& text, const std::string& where);

CellDescription read_cell(const std::string& path);

}
