#pragma once

#include <string>
#include <vector>

#include "nbti/law.hpp"

namespace rivet {

struct AgeConfig {
    std::string name;                      // 10y
    double years = 0;
};

struct CornerConfig {
    std::string name;                      // tt_025C_1v80
    std::string process;                   // tt, from the name
    double time_scale = 1;                 // settling allowance against tt
    std::vector<std::string> ages;         // aged corners are named CORNER_AGE
    std::string no_library;                // reason the corner and its ages write no Liberty; empty writes it
    std::vector<std::string> cross_check;  // cells whose delay tables are compared across the kit's model sets
    std::vector<std::string> validate;     // ages whose shift is also simulated directly, to judge the fit
    // an arc whose fit misses at a validated age is left out of every aged library and derate file of
    // the corner, and signoff/pending must name it, in place of failing the run
    bool leave_out_misses = false;
};

// a corner of a library: a fresh corner, or a fresh corner at an age
struct LibraryCorner {
    std::string name;                      // tt_025C_1v80_10y
    CornerConfig base;
    const AgeConfig* age = nullptr;        // null for the fresh corner
    double shift_mV = 0;
};

struct RunConfig {
    std::string path;
    std::string kit;
    std::string extract_config;            // the sign-off configuration that extracts the cells
    int workers = 1;
    int deck_parts = 1;                    // decks each cell's deck is spread over, run side by side
    std::vector<std::string> cells;
    std::vector<CornerConfig> corners;
    std::vector<AgeConfig> ages;
    std::vector<double> training_mV;       // shifts of the fit, besides the fresh run
    nbti::Law law;

    const CornerConfig& corner(const std::string& name) const;

    // every fresh corner, each followed by its ages
    std::vector<LibraryCorner> library_corners() const;
    LibraryCorner library_corner(const std::string& name) const;
};

RunConfig read_config(const std::string& path);

// build/tables/CORNER/SHIFT/CELL.json and friends
std::string shift_folder(double shift_mV);

}
