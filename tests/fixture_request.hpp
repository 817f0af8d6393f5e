#pragma once

#include <string>

#include "characterise/characterise.hpp"
#include "source_dir.hpp"

namespace rivet::test {

// a fresh request of one cell at tt_025C_1v80 on its committed fixture netlist and the kit's index,
// taking no start file, whose decks are planned and never run from here
inline characterise::Request fixture_request(const std::string& cell)
{
    characterise::Request request;
    request.root = source_dir();
    request.kit = "sky130_fd_sc_hd";
    request.cell = cell;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = source_dir() + "/tests/fixtures/netlist/" + cell + ".spice";
    request.runs_folder = "unused";
    request.kit_index = true;
    request.start_file = false;
    return request;
}

}
