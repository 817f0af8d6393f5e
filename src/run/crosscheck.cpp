#include "run/crosscheck.hpp"

#include <cstdio>
#include <iostream>
#include <string>

#include <nlohmann/json.hpp>

#include "characterise/deck.hpp"
#include "core/error.hpp"
#include "core/tables.hpp"
#include "core/text.hpp"
#include "crosscheck/crosscheck.hpp"
#include "liberty/kit.hpp"

namespace rivet::run {

namespace {

nlohmann::json point_json(const crosscheck::PointError& point)
{
    return {{"table", point.table}, {"slew_ns", point.slew}, {"load_pf", point.load},
            {"simulated_ns", point.simulated}, {"shipped_ns", point.shipped}, {"error_pct", point.error_pct}};
}

}

std::vector<Job> cross_check_jobs(const Paths& paths, const CornerConfig& corner)
{
    std::vector<Job> jobs;
    for (const auto& cell : corner.cross_check) {
        prepare_fresh_netlist(paths, corner.name, cell);
        for (auto models : {characterise::ModelSet::ngspice, characterise::ModelSet::combined}) {
            Job job(cell, corner.name, 0, paths.netlist(corner.name, cell));
            job.models = models;
            job.delays_only = true;
            job.tables = paths.cross_check_tables(corner.name, models, cell);
            jobs.push_back(job);
        }
    }
    return jobs;
}

void run_cross_check(const Paths& paths, const RunConfig& config, const CornerConfig& corner)
{
    std::string kit_path = liberty::kit_liberty_path(config.kit, corner.name);
    nlohmann::json report = {{"corner", corner.name}, {"kit_liberty", kit_path},
                             {"bound_pct", crosscheck::extracted_bound_pct}, {"cells", nlohmann::json::array()}};
    std::vector<crosscheck::Comparison> judged;
    for (const auto& cell : corner.cross_check) {
        auto shipped = crosscheck::read_shipped_tables(kit_path, cell, "Q", "CLK", "rising_edge");
        nlohmann::json cell_report = {{"cell", cell}, {"arc", "Q/CLK/rising_edge"}, {"model_sets", nlohmann::json::array()}};
        for (auto models : {characterise::ModelSet::ngspice, characterise::ModelSet::combined}) {
            CellTables tables = read_tables(paths.cross_check_tables(corner.name, models, cell));
            const Arc* arc = nullptr;
            for (const auto& candidate : tables.arcs)
                if (candidate.pin == "Q" && candidate.related_pin == "CLK" && candidate.timing_type == "rising_edge")
                    arc = &candidate;
            if (!arc)
                fail(cell + " has no CLK to Q arc in its cross-check tables");
            auto comparison = crosscheck::compare(*arc, shipped, characterise::model_set_name(models));
            bool bounded = models == characterise::ModelSet::ngspice;
            nlohmann::json set = {{"models", comparison.models}, {"bounded", bounded},
                                  {"median_pct", comparison.median_pct}, {"points", comparison.points.size()},
                                  {"tables", nlohmann::json::array()}};
            for (const auto& table : comparison.tables)
                set["tables"].push_back({{"table", table.table}, {"points", table.points},
                                         {"median_pct", table.median_pct}, {"worst", point_json(table.worst)}});
            set["every_point"] = nlohmann::json::array();
            for (const auto& point : comparison.points)
                set["every_point"].push_back(point_json(point));
            cell_report["model_sets"].push_back(set);

            char line[200];
            std::snprintf(line, sizeof line, "cross-check %s %s CLK to Q, %s: median %.3f%% over %zu points%s",
                          corner.name.c_str(), cell.c_str(), comparison.models.c_str(), comparison.median_pct,
                          comparison.points.size(), bounded ? " (bound 10%)" : " (reported, no bound)");
            std::cout << line << std::endl;
            for (const auto& table : comparison.tables) {
                std::snprintf(line, sizeof line, "    %-16s median %6.2f%%, worst %+7.2f%% at %g ns and %g pF",
                              table.table.c_str(), table.median_pct, table.worst.error_pct, table.worst.slew,
                              table.worst.load);
                std::cout << line << std::endl;
            }
            if (bounded)
                judged.push_back(comparison);
        }
        report["cells"].push_back(cell_report);
    }
    std::string path = paths.report("crosscheck." + corner.name + ".json");
    write_text_file(path, report.dump(2) + "\n");
    std::cout << "wrote " << path << std::endl;
    for (const auto& comparison : judged)
        crosscheck::check_bound(comparison, crosscheck::extracted_bound_pct);
}

}
