#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/tables.hpp"

namespace rivet::fit {

// ageing increment (aged less fresh) against the threshold shift dV in mV: b1 dV + b2 dV^2,
// which passes through zero so that the fresh value is kept exactly
struct Coefficients {
    double b1 = 0;
    double b2 = 0;
    double residual = 0;                   // root mean square of fitted less observed
};

// least squares by column-pivoting QR; one shift gives a line (b2 = 0), two or more the
// quadratic; a shift of zero or below, a repeated shift or a value that is not finite throws
Coefficients fit_increment(const std::vector<double>& shifts_mV, const std::vector<double>& increments);

double increment(const Coefficients& coefficients, double shift_mV);

struct TableFit {
    std::string name;
    std::vector<std::vector<Coefficients>> points;     // shaped as the table's values
};

struct ArcFit {
    std::string key;                       // PIN/RELATED_PIN/TIMING_TYPE
    std::vector<TableFit> tables;
};

struct CapacitanceFit {
    std::string pin;
    Coefficients rise, fall;
};

struct CellFit {
    std::string cell;
    std::string corner;
    std::vector<double> shifts_mV;         // the training shifts, fresh excluded
    std::vector<ArcFit> arcs;
    std::vector<CapacitanceFit> capacitances;
    std::map<std::string, Coefficients> searches;      // each constraint search by its deck name
};

// fits every point of the fresh tables against the aged ones, which must hold each training shift
// once and no other; tables of another cell or corner, another shape or a missing value throw
CellFit fit_cell(const CellTables& fresh, const std::vector<CellTables>& aged, const std::vector<double>& training_mV);

// fresh tables plus the fitted increment at the shift, before any floor
CellTables aged_tables(const CellTables& fresh, const CellFit& fit, double shift_mV);

// the increment of each search of the fresh tables at a new shift, as the shifts already run
// predict it; a search missing from one of them throws
std::map<std::string, double> predicted_increments(const CellTables& fresh, const std::vector<CellTables>& previous,
                                                   double shift_mV);

}
