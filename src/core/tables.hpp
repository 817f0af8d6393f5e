#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace rivet {

// values in Liberty units: ns and pF
struct Table {
    std::string name;                      // cell_rise, rise_transition, rise_constraint, ...
    std::string index_1_variable;          // input_net_transition, related_pin_transition, ...
    std::string index_2_variable;          // empty for a one-axis table
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;   // values[i1][i2]; one row of index_1 entries for a one-axis table
};

struct Arc {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;              // empty for constraints
    std::vector<Table> tables;

    const Table* find(const std::string& table_name) const;
    std::string key() const;               // PIN/RELATED_PIN/TIMING_TYPE
};

struct PinCapacitance {
    std::string pin;
    double rise = 0;                       // pF
    double fall = 0;
};

struct CellTables {
    std::string cell;
    std::string corner;
    double shift_mV = 0;
    std::string netlist;
    std::vector<Arc> arcs;
    std::vector<PinCapacitance> capacitances;
    std::vector<std::string> notes;        // ramp-limited pulse widths and the like
    std::map<std::string, double> searches;    // every constraint search by its deck name, ns, before
                                               // a table takes the wider of two pulse captures
};

void to_json(nlohmann::json& out, const Table& table);
void from_json(const nlohmann::json& in, Table& table);
void to_json(nlohmann::json& out, const Arc& arc);
void from_json(const nlohmann::json& in, Arc& arc);
void to_json(nlohmann::json& out, const CellTables& tables);
void from_json(const nlohmann::json& in, CellTables& tables);

CellTables read_tables(const std::string& path);
void write_tables(const std::string& path, const CellTables& tables);

}
