#include "run/write.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/grid.hpp"
#include "core/cell.hpp"
#include "core/error.hpp"
#include "core/floor.hpp"
#include "core/tables.hpp"
#include "core/text.hpp"
#include "fit/derates.hpp"
#include "fit/fit.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"
#include "run/release.hpp"
#include "run/spot.hpp"
#include "run/steps.hpp"
#include "run/validate.hpp"

namespace rivet::run {

namespace {

// drops an arc from a cell's tables and its description
void drop_arc(liberty::LibraryCell& entry, const std::string& arc)
{
    auto& arcs = entry.tables.arcs;
    arcs.erase(std::remove_if(arcs.begin(), arcs.end(), [&](const Arc& entry_arc) { return entry_arc.key() == arc; }),
               arcs.end());
    auto& described = entry.description.arcs;
    described.erase(std::remove_if(described.begin(), described.end(), [&](const ArcDescription& wanted) {
                        return wanted.pin + "/" + wanted.related_pin + "/" + wanted.timing_type == arc;
                    }),
                    described.end());
}

// the PIN/RELATED_PIN/TIMING_TYPE of every timing group of a cell in a written library
std::set<std::string> library_arcs(const std::string& path, const std::string& cell_name)
{
    liberty::Group library = liberty::parse_file(path);
    for (const auto* cell : library.find_groups("cell")) {
        if (cell->args.empty() || cell->args.front() != cell_name)
            continue;
        std::set<std::string> out;
        for (const auto* pin : cell->find_groups("pin"))
            for (const auto* timing : pin->find_groups("timing")) {
                const auto* related = timing->find_simple("related_pin");
                const auto* type = timing->find_simple("timing_type");
                if (pin->args.empty() || !related || !type)
                    fail(path + ":" + std::to_string(timing->line) + ": a timing group of " + cell_name +
                         " without its pin, related_pin or timing_type");
                out.insert(pin->args.front() + "/" + related->value + "/" + type->value);
            }
        return out;
    }
    fail(path + ": no cell " + cell_name);
}

}

void run_write(const Paths& paths, const RunConfig& config, const std::string& corner_name,
               const std::vector<std::string>& order, const std::vector<std::string>& carried)
{
    LibraryCorner corner = config.library_corner(corner_name);
    if (!corner.base.no_library.empty())
        fail(config.path + ": corner " + corner.base.name + " writes no library: " + corner.base.no_library);
    auto kit = liberty::read_kit_library(liberty::kit_liberty_path(config.kit, corner.base.name), {}).conditions;
    std::string lef = liberty::kit_lef_path(config.kit);
    std::vector<liberty::LibraryCell> cells;
    nlohmann::json raised_report = nlohmann::json::array();
    for (const auto& cell : config.cells) {
        liberty::LibraryCell entry;
        entry.description = read_cell(paths.root + "/cells/" + cell + ".toml");
        entry.area = liberty::read_lef_area(lef, cell);
        entry.tables = read_tables(paths.tables(corner.base.name, 0, cell));
        if (corner.age) {
            // an arc whose fit missed at this age stays out of its library and derate file
            for (const auto& arc : left_out_arcs(paths, config, corner.base.name, corner.age->name, cell)) {
                drop_arc(entry, arc);
                std::cout << "left out of " << paths.library(corner.name) << ": " << cell << " " << arc
                          << ", whose fit missed (" << paths.report("validate." + corner.base.name + ".json") << ")"
                          << std::endl;
            }
            // the aged tables are the fresh ones plus the fitted increment at the age's shift
            auto fresh = entry.tables;
            auto fitted = fit_cell(paths, config, corner.base.name, cell);
            entry.tables = fit::aged_tables(fresh, fitted, corner.shift_mV);
            std::string derates = paths.derates(corner.base.name, cell, corner.age->name);
            write_text_file(derates, fit::derate_tcl(fresh, fitted, corner.name, corner.shift_mV,
                                                     "rivet-age write --corner " + corner.name));
            std::cout << "wrote " << derates << std::endl;
            for (const auto& point : floor_setup(entry.tables, fresh)) {
                raised_report.push_back({{"cell", cell}, {"arc", point.arc}, {"table", point.table},
                                         {"index_1", point.index_1}, {"index_2", point.index_2},
                                         {"aged_ns", point.aged_ns}, {"fresh_ns", point.fresh_ns},
                                         {"raise_ps", (point.fresh_ns - point.aged_ns) * 1e3}});
                std::cout << "setup floor: " << cell << " " << point.arc << " " << point.table << " ["
                          << point.index_1 << "][" << point.index_2 << "] raised by "
                          << (point.fresh_ns - point.aged_ns) * 1e3 << " ps" << std::endl;
            }
        }

        // an arc whose grid still misses its bound at the limit of its axes stays out of the library
        std::string grid_path = grid::grid_path(paths.root, cell, corner.base.name);
        if (std::filesystem::exists(grid_path)) {
            auto grid = grid::read_grid_file(grid_path);
            for (const auto& [arc, summary] : grid.summaries) {
                if (summary.left_out.empty())
                    continue;
                drop_arc(entry, arc);
                std::cout << "left out of " << paths.library(corner.name) << ": " << cell << " " << arc << ", "
                          << summary.left_out << " (" << grid_path << ")" << std::endl;
            }
        }
        cells.push_back(entry);
    }
    std::string text = "/* generated by rivet-age (rivet-age write --corner " + corner.name +
                       ") from its own ngspice runs; regenerate it, do not edit */\n";
    if (corner.age) {
        text += "/* " + shift_note(config, corner) + " */\n";
        std::string shifts;
        char value[32];
        for (double shift : config.training_mV) {
            std::snprintf(value, sizeof value, "%g", shift);
            shifts += (shifts.empty() ? "" : ", ") + std::string(value);
        }
        std::snprintf(value, sizeof value, "%.2f", corner.shift_mV);
        text += "/* tables: the fresh tables plus the increment fitted at every point over the shifts of " + shifts +
                " mV, at " + value + " mV, with every setup below fresh raised to fresh */\n";
    }
    text += liberty::write_library("rivet_age_" + corner.name, kit, cells);
    if (!carried.empty()) {
        std::string release = paths.root + "/lib/release/" + corner.name + ".lib";
        text = splice_cells(text, read_text_file(release), order, carried, release);
        for (const auto& cell : carried) {
            std::cout << "carried into " << paths.library(corner.name) << ": " << cell << ", byte for byte from "
                      << release << std::endl;
        }
        if (corner.age)
            carry_derate_files(paths, corner.base.name, corner.age->name, carried);
    }
    write_text_file(paths.library(corner.name), text);
    if (corner.age)
        write_text_file(paths.report("floor." + corner.name + ".json"), raised_report.dump(2) + "\n");
    std::cout << "wrote " << paths.library(corner.name) << std::endl;
}

void carry_derate_files(const Paths& paths, const std::string& corner, const std::string& age,
                        const std::vector<std::string>& carried)
{
    std::vector<std::pair<std::string, std::string>> copies;
    for (const auto& cell : carried) {
        std::string derates = paths.root + "/lib/release/derates/" + corner + "/" + cell + "." + age + ".tcl";
        if (!std::filesystem::is_regular_file(derates))
            fail("no derate file of the carried cell " + cell + " at " + corner + "_" + age + " in lib/release (" +
                 derates + ")");
        copies.push_back({derates, paths.derates(corner, cell, age)});
    }
    for (const auto& [derates, target] : copies) {
        std::filesystem::create_directories(std::filesystem::path(target).parent_path());
        std::filesystem::copy_file(derates, target, std::filesystem::copy_options::overwrite_existing);
        std::cout << "carried " << derates << " to " << target << std::endl;
    }
}

void write_release_derates(const Paths& paths, const RunConfig& config, const std::string& corner_name,
                           const std::string& fit_age)
{
    LibraryCorner corner = config.library_corner(corner_name);
    if (!corner.age)
        fail(corner_name + " is no aged corner");
    std::string release = paths.root + "/lib/release/";
    std::string fresh_library = release + corner.base.name + ".lib";
    std::string aged_library = release + corner.name + ".lib";
    std::string command = "rivet-age derates --corner " + corner.name + " --fit-from " + fit_age;
    // every cell is checked before any file is written
    std::vector<std::pair<std::string, std::string>> files;
    for (const auto& cell : config.cells) {
        std::string fit_path = release + "derates/" + corner.base.name + "/" + cell + "." + fit_age + ".tcl";
        auto fit = fit::read_derate_fit(fit_path, cell, corner.base.name);
        auto kept = library_arcs(aged_library, cell);
        for (const auto& arc : kept)
            if (std::none_of(fit.arcs.begin(), fit.arcs.end(), [&](const fit::ArcFit& entry) { return entry.key == arc; }))
                fail(fit_path + ": no fit of " + cell + " " + arc + ", which " + aged_library + " holds");

        // the fresh tables of the arcs the aged library keeps, and their fit
        CellTables fresh;
        fresh.cell = cell;
        fresh.corner = corner.base.name;
        fit::CellFit used = fit;
        used.arcs.clear();
        for (const auto& arc_fit : fit.arcs) {
            if (!kept.count(arc_fit.key))
                continue;
            auto first = arc_fit.key.find('/'), second = arc_fit.key.rfind('/');
            Arc arc{arc_fit.key.substr(0, first), arc_fit.key.substr(first + 1, second - first - 1),
                    arc_fit.key.substr(second + 1), "", {}};
            for (const auto& table_fit : arc_fit.tables) {
                Table table = library_table(fresh_library, cell, arc_fit.key, table_fit.name);
                bool same = table.values.size() == table_fit.points.size();
                for (std::size_t i = 0; same && i < table.values.size(); ++i)
                    same = table.values[i].size() == table_fit.points[i].size();
                if (!same)
                    fail(fit_path + ": the fit of " + arc_fit.key + " " + table_fit.name + " is not shaped as " +
                         fresh_library + " has it");
                arc.tables.push_back(table);
            }
            fresh.arcs.push_back(arc);
            used.arcs.push_back(arc_fit);
        }

        // the increments must be those of the aged library, floor included
        CellTables aged = fit::aged_tables(fresh, used, corner.shift_mV);
        floor_setup(aged, fresh);
        for (const auto& arc : aged.arcs)
            for (const auto& table : arc.tables) {
                Table written = library_table(aged_library, cell, arc.key(), table.name);
                for (std::size_t i = 0; i < table.values.size(); ++i)
                    for (std::size_t j = 0; j < table.values[i].size(); ++j) {
                        double miss_ps = (table.values[i][j] - written.values.at(i).at(j)) * 1e3;
                        if (!(std::abs(miss_ps) <= 0.001))
                            fail(cell + " " + arc.key() + " " + table.name + " [" + std::to_string(i) + "][" +
                                 std::to_string(j) + "]: the fit of " + fit_path + " at " + corner.name + " lies " +
                                 std::to_string(miss_ps) + " ps from " + aged_library);
                    }
            }

        std::string target = release + "derates/" + corner.base.name + "/" + cell + "." + corner.age->name + ".tcl";
        files.push_back({target, fit::derate_tcl(fresh, used, corner.name, corner.shift_mV, command)});
        std::cout << target << ": " << used.arcs.size() << " of the " << fit.arcs.size() << " arcs of " << fit_path
                  << std::endl;
    }
    for (const auto& [target, text] : files) {
        write_text_file(target, text);
        std::cout << "wrote " << target << std::endl;
    }
}

}
