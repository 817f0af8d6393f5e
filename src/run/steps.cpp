#include "run/steps.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <nlohmann/json.hpp>

#include "core/cell.hpp"
#include "core/error.hpp"
#include "core/text.hpp"
#include "spice/age.hpp"

namespace fs = std::filesystem;

namespace rivet::run {

namespace {

std::string absolute(const std::string& path) { return fs::absolute(path).lexically_normal().string(); }

// "A", "A and B", "A, B and C"
std::string list_text(const std::vector<std::string>& items)
{
    std::string text;
    for (std::size_t k = 0; k < items.size(); ++k)
        text += (k == 0 ? "" : k + 1 == items.size() ? " and " : ", ") + items[k];
    return text;
}

std::string law_source(const nbti::Law& law)
{
    char text[300];
    std::snprintf(text, sizeof text,
                  "the NBTI law whose prefactor is set by the %.2f mV after %g years at %g C of ReverseAge, "
                  "Section II, a figure adopted from the paper and not recomputed",
                  law.calibration_shift_mV, law.calibration_years, law.stress_temperature);
    return text;
}

void write_report(const Paths& paths, const RunConfig& config, const std::string& name,
                  const std::vector<characterise::Report>& reports, const std::vector<CellTables>& tables,
                  const std::vector<characterise::ModelSet>& models)
{
    nlohmann::json out = nlohmann::json::array();
    for (std::size_t k = 0; k < reports.size(); ++k) {
        const auto& report = reports[k];
        int most = 0, total = 0, limited = 0, retries = 0, aged = 0, widened = 0;
        for (const auto& search : report.searches) {
            most = std::max(most, search.transients);
            total += search.transients;
            limited += search.ramp_limited;
            retries += search.retries;
            aged += search.aged;
            widened += search.widened;
        }
        out.push_back({{"cell", tables[k].cell},
                       {"corner", tables[k].corner},
                       {"shift_mV", tables[k].shift_mV},
                       {"shift_source", tables[k].shift_mV == 0 ? "fresh" : law_source(config.law)},
                       {"deck", report.deck},
                       {"models", characterise::model_set_name(models[k])},
                       {"ngspice_seconds", report.seconds},
                       {"delay_points", report.delay_points},
                       {"constraint_points", report.searches.size()},
                       {"transients_per_constraint_point_max", most},
                       {"transients_per_constraint_point_mean",
                        report.searches.empty() ? 0.0 : double(total) / report.searches.size()},
                       {"ramp_limited_pulse_widths", limited},
                       {"transients_run_again", retries},
                       {"searches_started_from_fresh", aged},
                       {"aged_brackets_moved", widened}});
    }
    fs::create_directories(paths.build() + "/reports");
    std::ofstream(paths.report(name)) << out.dump(2) << "\n";
}

// every search of an aged deck starts from its fresh value, and from the increment that the
// shifts already run predict when there are any
std::map<std::string, characterise::SearchStart> search_starts(const CellTables& fresh,
                                                                const std::vector<CellTables>& previous,
                                                                double shift_mV)
{
    std::map<std::string, characterise::SearchStart> out;
    std::map<std::string, double> predicted;
    if (!previous.empty())
        predicted = fit::predicted_increments(fresh, previous, shift_mV);
    for (const auto& [name, value] : fresh.searches)
        out[name] = {value, !previous.empty(), previous.empty() ? 0.0 : predicted.at(name)};
    return out;
}

}

void prepare_fresh_netlist(const Paths& paths, const std::string& corner, const std::string& cell)
{
    std::string source = paths.extracted(cell);
    if (!fs::exists(source))
        fail("no extracted netlist " + source + "; run signoff extract first");
    std::string target = paths.netlist(corner, cell);
    fs::create_directories(fs::path(target).parent_path());
    fs::copy_file(source, target, fs::copy_options::overwrite_existing);
}

characterise::Request fresh_request(const Paths& paths, const RunConfig& config, const std::string& cell,
                                    const std::string& corner)
{
    characterise::Request request;
    request.root = absolute(paths.root);
    request.kit = config.kit;
    request.cell = cell;
    request.corner = config.corner(corner);
    request.netlist = absolute(paths.netlist(corner, cell));
    request.runs_folder = absolute(paths.build() + "/runs");
    request.parts = config.deck_parts;
    return request;
}

std::string shift_note(const RunConfig& config, const LibraryCorner& corner)
{
    char text[100];
    std::snprintf(text, sizeof text, "aged %g %s: each PMOS gate carries gamma times %.2f mV, from ",
                  corner.age->years, corner.age->years == 1 ? "year" : "years", corner.shift_mV);
    return text + law_source(config.law);
}

stress::Request stress_request(const Paths& paths, const RunConfig& config, const std::string& cell)
{
    stress::Request request;
    request.root = absolute(paths.root);
    request.kit = config.kit;
    request.cell = read_cell(paths.root + "/cells/" + cell + ".toml");
    request.netlist = absolute(paths.extracted(cell));
    request.runs_folder = absolute(paths.build() + "/runs");
    if (!fs::exists(request.netlist))
        fail("no extracted netlist " + request.netlist + "; run signoff extract first");
    return request;
}

void write_stress_step(const Paths& paths, const stress::Request& request,
                       const std::vector<stress::DeviceStress>& stresses)
{
    const std::string& cell = request.cell.name;
    fs::create_directories(paths.build() + "/stress");
    stress::write_stress(paths.stress(cell), stresses);

    // short report for the documents
    const auto& settings = request.settings;
    std::ostringstream report;
    std::string title = "Stress fractions of " + cell;
    std::string kept = request.cell.kind == "flip_flop"
                           ? "The output took the value that next_state, \"" + request.cell.ff.next_state +
                                 "\", gives from the drawn data and the state of the cycle before"
                           : std::string("The output held the drawn data");
    report << title << "\n" << std::string(title.size(), '=') << "\n\n"
           << "Generated by ``rivet-age stress " << cell << "`` from its own ngspice run of the extracted cell at the "
           << settings.process << " models, " << settings.vdd << " V and " << settings.temperature << " C: "
           << settings.cycles << " cycles of " << settings.period * 1e9 << " ns, the first " << settings.discarded
           << " discarded, data drawn with mt19937 seed " << settings.seed << " and changed at the "
           << (request.cell.kind == "latch" ? "rising" : "falling") << " clock edge. " << kept << " in all "
           << settings.cycles - settings.discarded << " kept cycles.\n\n";

    // inputs held at one level, and the PMOS whose stress never changed
    std::vector<std::string> held;
    for (const auto& pin : request.cell.pins) {
        auto found = request.cell.stress_probability.find(pin.name);
        if (found != request.cell.stress_probability.end() && (found->second == 0 || found->second == 1))
            held.push_back(pin.name + " is held at " + (found->second == 1 ? "1" : "0"));
    }
    if (!held.empty()) {
        report << list_text(held) << " in every cycle.";
        std::vector<std::string> still;
        for (const auto& stress : stresses) {
            char gamma[32];
            std::snprintf(gamma, sizeof gamma, "%.6g", stress.gamma);
            if (std::string(gamma) == "0" || std::string(gamma) == "1")
                still.push_back(stress.device + " (gate " + stress.gate + ")");
        }
        if (!still.empty())
            report << " " << list_text(still) << (still.size() == 1 ? " has" : " have")
                   << " a gamma of exactly 0 or 1 to six significant digits, so "
                   << (still.size() == 1 ? "its gate" : "their gates")
                   << " did not switch to the other side of half the supply below source or drain in the measured "
                      "cycles.";
        report << "\n\n";
    }

    report << ".. csv-table::\n   :header: device, gate, gamma\n\n";
    for (const auto& stress : stresses) {
        char gamma[32];
        std::snprintf(gamma, sizeof gamma, "%.4f", stress.gamma);
        report << "   " << stress.device << ", " << stress.gate << ", " << gamma << "\n";
    }
    write_text_file(paths.report("stress." + cell + ".rst"), report.str());
    std::cout << "wrote " << paths.stress(cell) << std::endl;
}

void run_stress_step(const Paths& paths, const RunConfig& config, const std::string& cell)
{
    auto request = stress_request(paths, config, cell);
    write_stress_step(paths, request, stress::run_stress(request));
}

void write_aged_netlist(const Paths& paths, const std::string& cell, double shift_mV, const std::string& path)
{
    auto gammas = stress::read_stress_file(paths.stress(cell));
    write_text_file(path, spice::aged_netlist(paths.extracted(cell), cell, gammas, shift_mV));
}

void run_age_step(const Paths& paths, const RunConfig& config, const std::string& cell)
{
    for (const auto& corner : config.library_corners()) {
        if (!corner.age)
            continue;
        std::string path = paths.netlist(corner.name, cell);
        write_aged_netlist(paths, cell, corner.shift_mV, path);
        std::cout << "wrote " << path << "; " << shift_note(config, corner) << std::endl;
    }
}

void extract(const RunConfig& config, const std::vector<std::string>& cells)
{
    std::string command = "signoff extract " + config.extract_config;
    for (const auto& cell : cells)
        command += " " + cell;
    std::cout << command << std::endl;
    int status = std::system(command.c_str());
    if (status != 0)
        fail("signoff extract failed (status " + std::to_string(status) + ")");
}

std::vector<CellTables> run_characterise(const Paths& paths, const RunConfig& config, const std::vector<Job>& jobs,
                                         const std::string& report_name,
                                         const std::vector<spice::DeckJob>& others,
                                         std::vector<spice::DeckResult>* others_results)
{
    std::vector<characterise::Request> requests;
    std::vector<characterise::ModelSet> models;
    for (const auto& job : jobs) {
        characterise::Request request;
        request.root = absolute(paths.root);
        request.kit = config.kit;
        request.cell = job.cell;
        request.corner = config.corner(job.corner);
        request.shift_mV = job.shift_mV;
        request.netlist = absolute(job.netlist.empty() ? paths.netlist(job.corner, job.cell) : job.netlist);
        request.runs_folder = absolute(paths.build() + "/runs");
        request.models = job.models;
        request.delays_only = job.delays_only;
        request.starts = job.starts;
        request.only = job.only;
        request.parts = config.deck_parts;
        requests.push_back(request);
        models.push_back(job.models);
    }
    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise(requests, config.workers, reports, others, others_results);
    for (std::size_t k = 0; k < tables.size(); ++k) {
        const auto& table = tables[k];
        std::string path = jobs[k].tables.empty() ? paths.tables(table.corner, table.shift_mV, table.cell) : jobs[k].tables;
        write_tables(path, table);
        std::cout << "wrote " << path << std::endl;
    }
    write_report(paths, config, report_name, reports, tables, models);
    return tables;
}

Job aged_job(const Paths& paths, const std::string& cell, const std::string& corner, double shift_mV,
             const std::string& netlist, const std::vector<CellTables>& previous)
{
    Job job(cell, corner, shift_mV, netlist);
    job.starts = search_starts(read_tables(paths.tables(corner, 0, cell)), previous, shift_mV);
    return job;
}

std::vector<CellTables> read_shifts(const Paths& paths, const std::string& corner, const std::string& cell,
                                    const std::vector<double>& shifts_mV)
{
    std::vector<CellTables> out;
    for (double shift : shifts_mV)
        out.push_back(read_tables(paths.tables(corner, shift, cell)));
    return out;
}

fit::CellFit fit_cell(const Paths& paths, const RunConfig& config, const std::string& corner, const std::string& cell)
{
    return fit::fit_cell(read_tables(paths.tables(corner, 0, cell)),
                         read_shifts(paths, corner, cell, config.training_mV), config.training_mV);
}

}
