#pragma once

#include <string>
#include <vector>

#include "core/config.hpp"
#include "run/paths.hpp"

namespace rivet::run {

// one cell at one corner and shift; netlist, when given, is simulated in place of the corner's
void run_characterise_step(const Paths& paths, const RunConfig& config, const std::string& cell,
                           const std::string& corner, double shift_mV, const std::string& netlist);

void run_cross_check_step(const Paths& paths, const RunConfig& config, const std::string& corner);

// every step for the cells and corners of the configuration. Where cells names some of them, only
// those run, and the others are carried from lib/release when the signatures of their decks match
// its record (Characterisation method, Deck signatures), or the run stops before it simulates
void run_all(const Paths& paths, const RunConfig& config, const std::vector<std::string>& cells = {});

}
