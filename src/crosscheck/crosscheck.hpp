#pragma once

#include <string>
#include <vector>

#include "core/tables.hpp"

namespace rivet::crosscheck {

// the median error of fresh delays and slews that the sign-off command allows an extracted netlist
constexpr double extracted_bound_pct = 10.0;

// one delay or slew table of the kit's cell, its values used for this comparison only
struct ShippedTable {
    std::string name;                      // cell_rise, rise_transition, cell_fall, fall_transition
    std::string template_name;
    std::vector<double> slews;             // ns
    std::vector<double> loads;             // pF
    std::vector<std::vector<double>> values;   // values[slew][load], ns
    int line = 0;

    // the entry at an index point of the table; a point off its indices throws
    double at(double slew, double load) const;
};

// the four delay and slew tables of one arc of a kit cell; each table's axes are told apart by
// the variable names of its lu_table_template, never by their order
std::vector<ShippedTable> read_shipped_tables(const std::string& path, const std::string& cell,
                                              const std::string& pin, const std::string& related_pin,
                                              const std::string& timing_type);

struct PointError {
    std::string table;
    double slew = 0;                       // ns
    double load = 0;                       // pF
    double simulated = 0;                  // ns
    double shipped = 0;
    double error_pct = 0;                  // signed, against the shipped value
};

struct TableSummary {
    std::string table;
    int points = 0;
    double median_pct = 0;                 // of the absolute errors
    PointError worst;
};

struct Comparison {
    std::string models;
    std::vector<PointError> points;
    std::vector<TableSummary> tables;
    double median_pct = 0;                 // over every point of every table
};

// median of the values; an empty list throws
double median(std::vector<double> values);

// the point of greatest absolute error, the first of equals; an empty list throws
const PointError& worst(const std::vector<PointError>& points);

// every point of the arc's four simulated tables against the shipped entry at the same slew and load
Comparison compare(const Arc& simulated, const std::vector<ShippedTable>& shipped, const std::string& models);

// a median past the bound throws, naming the model set and the worst table
void check_bound(const Comparison& comparison, double bound_pct);

}
