#pragma once

#include <string>
#include <vector>

#include "core/tables.hpp"

namespace rivet {

struct RaisedPoint {
    std::string arc;                       // D/CLK/setup_rising
    std::string table;                     // rise_constraint
    std::size_t index_1 = 0;
    std::size_t index_2 = 0;
    double aged_ns = 0;                    // before the floor
    double fresh_ns = 0;
};

// setup and recovery tables, which the floor raises
bool floored_type(const std::string& timing_type);

// an ageing model is never more optimistic than the fresh library, so an aged setup below the
// fresh one at the same point is raised to it, and a recovery too; a setup or recovery table without its fresh twin on the
// same index throws rivet::Error
std::vector<RaisedPoint> floor_setup(CellTables& aged, const CellTables& fresh);


}
