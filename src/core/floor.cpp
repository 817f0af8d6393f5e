#include "core/floor.hpp"

#include "core/error.hpp"

namespace rivet {

bool floored_type(const std::string& timing_type)
{
    return timing_type.rfind("setup_", 0) == 0 || timing_type.rfind("recovery_", 0) == 0;
}

std::vector<RaisedPoint> floor_setup(CellTables& aged, const CellTables& fresh)
{
    if (aged.cell != fresh.cell)
        fail("the setup floor compares " + aged.cell + " with the fresh tables of " + fresh.cell);
    std::vector<RaisedPoint> raised;
    for (auto& arc : aged.arcs) {
        if (!floored_type(arc.timing_type))
            continue;
        std::string key = arc.key();
        const Arc* twin = nullptr;
        for (const auto& candidate : fresh.arcs)
            if (candidate.pin == arc.pin && candidate.related_pin == arc.related_pin &&
                candidate.timing_type == arc.timing_type)
                twin = &candidate;
        if (!twin)
            fail(aged.cell + ": the fresh tables have no " + key);

        for (auto& table : arc.tables) {
            const Table* fresh_table = twin->find(table.name);
            if (!fresh_table || fresh_table->index_1 != table.index_1 || fresh_table->index_2 != table.index_2 ||
                fresh_table->values.size() != table.values.size())
                fail(aged.cell + ": " + key + " " + table.name + " has no fresh table on the same index");
            for (std::size_t i = 0; i < table.values.size(); ++i) {
                if (fresh_table->values[i].size() != table.values[i].size())
                    fail(aged.cell + ": " + key + " " + table.name + " differs in shape from its fresh table");
                for (std::size_t j = 0; j < table.values[i].size(); ++j) {
                    double& value = table.values[i][j];
                    double floor = fresh_table->values[i][j];
                    if (value < floor) {
                        raised.push_back({key, table.name, i, j, value, floor});
                        value = floor;
                    }
                }
            }
        }
    }
    return raised;
}

}
