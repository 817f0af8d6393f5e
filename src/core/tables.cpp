#include "core/tables.hpp"
#include "core/text.hpp"

#include <cstdio>
#include <filesystem>
#include <fstream>

#include "core/error.hpp"

namespace rivet {

namespace {

using nlohmann::json;

template <typename T>
T field(const json& in, const std::string& key, const std::string& owner) {
    if (!in.is_object())
        fail(owner + " is not a JSON object");
    auto found = in.find(key);
    if (found == in.end())
        fail(owner + " has no field '" + key + "'");
    try {
        return found->get<T>();
    } catch (const json::exception&) {
        fail(owner + " field '" + key + "' has the wrong type");
    }
}

void check_shape(const Table& table) {
    const std::string owner = "table " + table.name;
    if (table.index_1.empty())
        fail(owner + " has an empty index_1");

    if (table.index_2_variable.empty()) {
        if (!table.index_2.empty())
            fail(owner + " has an index_2 but no index_2_variable");
        if (table.values.size() != 1 || table.values.front().size() != table.index_1.size())
            fail(owner + " is one-axis, so values must be one row of " +
                 std::to_string(table.index_1.size()) + " entries");
        return;
    }

    if (table.index_2.empty())
        fail(owner + " has an index_2_variable but an empty index_2");
    if (table.values.size() != table.index_1.size())
        fail(owner + " has " + std::to_string(table.values.size()) + " rows of values for " +
             std::to_string(table.index_1.size()) + " index_1 entries");
    for (std::size_t row = 0; row < table.values.size(); ++row)
        if (table.values[row].size() != table.index_2.size())
            fail(owner + " values row " + std::to_string(row) + " has " +
                 std::to_string(table.values[row].size()) + " entries for " +
                 std::to_string(table.index_2.size()) + " index_2 entries");
}

}

const Table* Arc::find(const std::string& table_name) const {
    for (const Table& table : tables)
        if (table.name == table_name)
            return &table;
    return nullptr;
}

std::string Arc::key() const { return pin + "/" + related_pin + "/" + timing_type; }

void to_json(json& out, const Table& table) {
    out = json{
        {"name", table.name},
        {"index_1_variable", table.index_1_variable},
        {"index_2_variable", table.index_2_variable},
        {"index_1", table.index_1},
        {"index_2", table.index_2},
        {"values", table.values},
    };
}

void from_json(const json& in, Table& table) {
    table.name = field<std::string>(in, "name", "table");
    const std::string owner = "table " + table.name;
    table.index_1_variable = field<std::string>(in, "index_1_variable", owner);
    table.index_2_variable = field<std::string>(in, "index_2_variable", owner);
    table.index_1 = field<std::vector<double>>(in, "index_1", owner);
    table.index_2 = field<std::vector<double>>(in, "index_2", owner);
    table.values = field<std::vector<std::vector<double>>>(in, "values", owner);
    check_shape(table);
}

void to_json(json& out, const Arc& arc) {
    out = json{
        {"pin", arc.pin},
        {"related_pin", arc.related_pin},
        {"timing_type", arc.timing_type},
        {"timing_sense", arc.timing_sense},
        {"tables", arc.tables},
    };
}

void from_json(const json& in, Arc& arc) {
    arc.pin = field<std::string>(in, "pin", "arc");
    arc.related_pin = field<std::string>(in, "related_pin", "arc " + arc.pin);
    arc.timing_type = field<std::string>(in, "timing_type", "arc " + arc.pin);
    const std::string owner = "arc " + arc.key();
    arc.timing_sense = field<std::string>(in, "timing_sense", owner);
    try {
        arc.tables = field<std::vector<Table>>(in, "tables", owner);
    } catch (const Error& error) {
        fail(owner + ": " + error.what());
    }
}

void to_json(json& out, const CellTables& tables) {
    json capacitances = json::array();
    for (const PinCapacitance& capacitance : tables.capacitances)
        capacitances.push_back({{"pin", capacitance.pin},
                                {"rise", capacitance.rise},
                                {"fall", capacitance.fall}});

    out = json{
        {"cell", tables.cell},
        {"corner", tables.corner},
        {"shift_mV", tables.shift_mV},
        {"netlist", tables.netlist},
        {"arcs", tables.arcs},
        {"capacitances", capacitances},
        {"notes", tables.notes},
        {"searches", tables.searches},
    };
}

void from_json(const json& in, CellTables& tables) {
    tables.cell = field<std::string>(in, "cell", "tables");
    const std::string owner = "tables of " + tables.cell;
    tables.corner = field<std::string>(in, "corner", owner);
    tables.shift_mV = field<double>(in, "shift_mV", owner);
    tables.netlist = field<std::string>(in, "netlist", owner);
    tables.arcs = field<std::vector<Arc>>(in, "arcs", owner);
    tables.notes = field<std::vector<std::string>>(in, "notes", owner);
    tables.searches = field<std::map<std::string, double>>(in, "searches", owner);

    tables.capacitances.clear();
    for (const json& entry : field<std::vector<json>>(in, "capacitances", owner)) {
        PinCapacitance capacitance;
        capacitance.pin = field<std::string>(entry, "pin", "capacitance");
        capacitance.rise = field<double>(entry, "rise", "capacitance of " + capacitance.pin);
        capacitance.fall = field<double>(entry, "fall", "capacitance of " + capacitance.pin);
        tables.capacitances.push_back(capacitance);
    }
}

CellTables read_tables(const std::string& path) {
    std::ifstream stream(path);
    if (!stream)
        fail(path + ": cannot open tables file");

    json document;
    try {
        document = json::parse(stream);
    } catch (const json::exception& error) {
        fail(path + ": malformed JSON: " + error.what());
    }

    try {
        return document.get<CellTables>();
    } catch (const Error& error) {
        fail(path + ": " + error.what());
    } catch (const json::exception& error) {
        fail(path + ": " + error.what());
    }
}

// the file is written beside its final name and renamed, so that a stopped run never leaves a
// half-written table that a later step would take as done
void write_tables(const std::string& path, const CellTables& tables) {
    write_text_file(path, json(tables).dump(4) + "\n");
}

}
