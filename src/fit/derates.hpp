#pragma once

#include <string>
#include <vector>

#include "core/tables.hpp"
#include "fit/fit.hpp"

namespace rivet::fit {

// a point enters an aged-to-fresh ratio only where the fresh value is at least 10 ps, fresh and
// aged have the same sign, and the increment is at most half the fresh value; any other point
// carries its increment in ps
bool enters_ratio(double fresh_ns, double aged_ns);

// over the points of one input-slew index
struct RatioSummary {
    bool any = false;                      // some point entered the ratio
    double late = 1;                       // greatest aged-to-fresh ratio
    double early = 1;                      // least
    int counted = 0;                       // points carried as increments
};

RatioSummary ratio_summary(const std::vector<double>& fresh_ns, const std::vector<double>& aged_ns);

// the Tcl of build/derates/CORNER/CELL.AGE.tcl: per arc the fitted b1 and b2 of every point, the
// increment at the age's shift, and per input-slew index the late and early ratios of delay and
// slew, or the greatest and least increment of a constraint; a setup increment below zero is
// written as zero and listed under floored
std::string derate_tcl(const CellTables& fresh, const CellFit& fit, const std::string& library_corner,
                       double shift_mV, const std::string& generator);

// the fit that a derate file holds, for its cell at the fresh corner: the training shifts of its
// header and the b1 and b2 of every point of every arc, in the file's order. A missing file, a line
// of another cell, a garbled list or a table whose b1 and b2 differ in shape throws rivet::Error
// naming the file and line
CellFit read_derate_fit(const std::string& path, const std::string& cell, const std::string& corner);

}
