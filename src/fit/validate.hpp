#pragma once

#include <string>
#include <vector>

#include "core/tables.hpp"

namespace rivet::fit {

// bounds of the unseen-shift check; the fitted table is judged before the setup floor
struct Bounds {
    double delay_pct = 5;                  // aged delay and slew against the direct run
    double delay_ps = 2;
    double constraint_ps = 4;              // aged setup, hold and pulse width
    double delay_increment_pct = 20;       // fitted increment against the direct one
    double delay_increment_ps = 0.5;
    double constraint_increment_pct = 25;
    double constraint_increment_ps = 1;
};

// delay (cell_rise, cell_fall), slew (the transitions), setup, hold, pulse width
std::string table_class(const Arc& arc, const Table& table);

// the allowed error of a value or of an increment of this class, in ps; the larger of the
// share of the direct value and the fixed part
double value_limit_ps(const std::string& klass, double direct_ps, const Bounds& bounds);
double increment_limit_ps(const std::string& klass, double direct_increment_ps, const Bounds& bounds);

struct PointCheck {
    std::string klass;
    std::string arc;
    std::string table;
    std::size_t i = 0, j = 0;
    double fresh_ps = 0, direct_ps = 0, fitted_ps = 0;
    double value_error_ps = 0, value_limit_ps = 0;
    double increment_error_ps = 0, increment_limit_ps = 0;   // fitted less direct increment

    double value_use() const;              // error over limit; above 1 fails
    double increment_use() const;
};

struct ClassSummary {
    std::string klass;
    int points = 0;
    int failed = 0;
    PointCheck worst_value;                // the greatest share of its limit used
    PointCheck worst_increment;
};

struct Validation {
    std::string cell;
    double shift_mV = 0;
    std::vector<PointCheck> points;
    std::vector<ClassSummary> classes;
    bool passed = true;
};

// the point that uses the most of its limit, the first of equals; an empty list throws
const PointCheck& worst_value(const std::vector<PointCheck>& points);
const PointCheck& worst_increment(const std::vector<PointCheck>& points);

// every point of every delay, slew and constraint table of the fitted tables against the
// direct run at the same shift; tables that differ in layout throw
Validation validate(const CellTables& fresh, const CellTables& fitted, const CellTables& direct, const Bounds& bounds);

// an arc with at least one failed point: how many failed, and the point that uses the greatest share
// of either of its limits, the first of equals
struct ArcMiss {
    std::string arc;                       // D/GATE/hold_falling
    int failed = 0;
    PointCheck worst;
};

// the arcs of a validation that failed, in the order of their first point
std::vector<ArcMiss> missed_arcs(const Validation& validation);

}
