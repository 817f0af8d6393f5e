#include "run/release.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "characterise/characterise.hpp"
#include "characterise/starts.hpp"
#include "core/error.hpp"
#include "core/text.hpp"
#include "liberty/parser.hpp"
#include "run/steps.hpp"

namespace fs = std::filesystem;

namespace rivet::run {

namespace {

std::string where(const std::string& path, const toml::node& node)
{
    return path + ":" + std::to_string(node.source().begin.line);
}

bool is_signature(const std::string& text)
{
    return text.size() == 16 && text.find_first_not_of("0123456789abcdef") == std::string::npos;
}

std::string quoted(const std::string& text) { return "\"" + text + "\""; }

std::string join(const std::vector<std::string>& items)
{
    std::string out;
    for (const auto& item : items)
        out += (out.empty() ? "" : ", ") + item;
    return out;
}

// the request of one deck as run_characterise makes it, on the netlist that the run simulates
characterise::Request deck_request(const Paths& paths, const RunConfig& config, const std::string& cell,
                                   const std::string& corner, double shift_mV, const std::string& netlist)
{
    characterise::Request request;
    request.root = fs::absolute(paths.root).lexically_normal().string();
    request.kit = config.kit;
    request.cell = cell;
    request.corner = config.corner(corner);
    request.shift_mV = shift_mV;
    request.netlist = fs::absolute(netlist).lexically_normal().string();
    request.runs_folder = fs::absolute(paths.build() + "/runs").lexically_normal().string();
    request.parts = config.deck_parts;
    return request;
}

// the corners whose libraries lib/release holds: the fresh corners that write one
std::vector<std::string> library_bases(const RunConfig& config)
{
    std::vector<std::string> out;
    for (const auto& corner : config.corners)
        if (corner.no_library.empty())
            out.push_back(corner.name);
    return out;
}

// ngspice seconds of a cell's decks at a corner, over the phase reports of the run
double ngspice_seconds(const Paths& paths, const std::string& cell, const std::string& corner)
{
    double seconds = 0;
    for (const char* name : {"characterise.fresh.json", "characterise.first_shift.json", "characterise.later_shifts.json"}) {
        std::string path = paths.report(name);
        std::ifstream in(path);
        if (!in)
            fail("cannot read " + path + ", which gives the ngspice time of the run's decks");
        nlohmann::json decks;
        try {
            decks = nlohmann::json::parse(in);
        } catch (const std::exception& error) {
            fail(path + ": " + error.what());
        }
        for (const auto& deck : decks) {
            if (!deck.contains("cell") || !deck.contains("corner") || !deck.contains("models") ||
                !deck.contains("ngspice_seconds") || !deck["ngspice_seconds"].is_number())
                fail(path + ": a deck lacks its cell, corner, models or ngspice time");
            if (deck["cell"] == cell && deck["corner"] == corner && deck["models"] == "libs.tech/combined")
                seconds += deck["ngspice_seconds"].get<double>();
        }
    }
    return seconds;
}

}

const CellRecord* DeckRecord::find(const std::string& cell, const std::string& corner) const
{
    for (const auto& entry : cells)
        if (entry.cell == cell && entry.corner == corner)
            return &entry;
    return nullptr;
}

std::string release_record_path(const Paths& paths) { return paths.root + "/lib/release/decks.toml"; }

DeckRecord read_deck_record(const std::string& path)
{
    if (!fs::is_regular_file(path))
        fail(path + ": cannot open the deck record of lib/release");
    toml::table document;
    try {
        document = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    }
    for (auto&& [key, node] : document)
        if (key != "run" && key != "cell")
            fail(where(path, node) + ": unknown key " + std::string(key.str()));
    DeckRecord record;
    auto run = document["run"].value<std::string>();
    if (!run || run->empty())
        fail(path + ": the run that wrote the record must be given as text");
    record.run = *run;
    const toml::array* cells = document["cell"].as_array();
    if (!cells || cells->empty())
        fail(path + ": no [[cell]] entry");
    for (const auto& node : *cells) {
        const toml::table* entry = node.as_table();
        if (!entry)
            fail(where(path, node) + ": a [[cell]] entry must be a table");
        for (auto&& [key, value] : *entry)
            if (key != "name" && key != "corner" && key != "run" && key != "ngspice_hours" && key != "deck")
                fail(where(path, value) + ": unknown key " + std::string(key.str()));
        CellRecord cell;
        auto name = (*entry)["name"].value<std::string>();
        auto corner = (*entry)["corner"].value<std::string>();
        auto cell_run = (*entry)["run"].value<std::string>();
        auto hours = (*entry)["ngspice_hours"].value<double>();
        if (!name || !corner || !cell_run || cell_run->empty())
            fail(where(path, node) + ": a [[cell]] entry needs its name, corner and run as text");
        if (!hours || !(*hours > 0))
            fail(where(path, node) + ": " + *name + " needs its ngspice_hours as a positive number");
        cell.cell = *name;
        cell.corner = *corner;
        cell.run = *cell_run;
        cell.ngspice_hours = *hours;
        const toml::array* decks = (*entry)["deck"].as_array();
        if (!decks || decks->empty())
            fail(where(path, node) + ": " + cell.cell + " at " + cell.corner + " lists no deck");
        for (const auto& deck_node : *decks) {
            const toml::table* deck = deck_node.as_table();
            if (!deck)
                fail(where(path, deck_node) + ": a deck must be a table");
            for (auto&& [key, value] : *deck)
                if (key != "name" && key != "shift_mV" && key != "signature")
                    fail(where(path, value) + ": unknown key " + std::string(key.str()));
            auto deck_name = (*deck)["name"].value<std::string>();
            auto shift = (*deck)["shift_mV"].value<double>();
            auto signature = (*deck)["signature"].value<std::string>();
            if (!deck_name || !shift)
                fail(where(path, deck_node) + ": a deck of " + cell.cell + " needs its name and shift_mV");
            if (!signature || !is_signature(*signature))
                fail(where(path, deck_node) + ": the deck " + *deck_name + " of " + cell.cell +
                     " needs its signature as 16 hexadecimal digits");
            for (const auto& known : cell.decks)
                if (known.deck == *deck_name)
                    fail(where(path, deck_node) + ": the deck " + *deck_name + " of " + cell.cell + " is given twice");
            cell.decks.push_back({*deck_name, *shift, *signature});
        }
        if (record.find(cell.cell, cell.corner))
            fail(where(path, node) + ": " + cell.cell + " at " + cell.corner + " is given twice");
        record.cells.push_back(cell);
    }
    return record;
}

std::string deck_record_text(const DeckRecord& record)
{
    std::ostringstream out;
    out << "# generated by rivet-age run from the release run that it names, and copied into lib/release with the\n"
        << "# libraries; not edited by hand. Each cell names the run that made its tables, the ngspice hours of\n"
        << "# its decks at the corner and the signature of each deck (Characterisation method, Deck signatures)\n\n"
        << "run = " << quoted(record.run) << "\n";
    for (const auto& cell : record.cells) {
        char hours[32];
        std::snprintf(hours, sizeof hours, "%.4f", cell.ngspice_hours);
        out << "\n[[cell]]\nname = " << quoted(cell.cell) << "\ncorner = " << quoted(cell.corner)
            << "\nrun = " << quoted(cell.run) << "\nngspice_hours = " << hours << "\ndeck = [\n";
        for (const auto& deck : cell.decks) {
            char shift[32];
            std::snprintf(shift, sizeof shift, "%.4g", deck.shift_mV);
            std::string shift_text = shift;
            if (shift_text.find_first_of(".e") == std::string::npos)
                shift_text += ".0";
            out << "    { name = " << quoted(deck.deck) << ", shift_mV = " << shift_text
                << ", signature = " << quoted(deck.signature) << " },\n";
        }
        out << "]\n";
    }
    return out.str();
}

std::vector<DeckSignature> release_signatures(const Paths& paths, const RunConfig& config, const std::string& cell,
                                              const std::string& corner)
{
    std::vector<DeckSignature> out;
    auto add = [&](double shift_mV, const std::string& netlist) {
        auto request = deck_request(paths, config, cell, corner, shift_mV, netlist);
        out.push_back({shift_folder(shift_mV), shift_mV, characterise::deck_signature(request)});
    };
    add(0, paths.netlist(corner, cell));
    if (config.corner(corner).ages.empty())
        return out;
    for (double shift : config.training_mV)
        add(shift, paths.training_netlist(corner, shift, cell));
    for (const auto& age : config.corner(corner).validate) {
        LibraryCorner aged = config.library_corner(corner + "_" + age);
        add(aged.shift_mV, paths.netlist(aged.name, cell));
    }
    return out;
}

void check_carried(const CellRecord& recorded, const std::vector<DeckSignature>& current)
{
    std::vector<std::string> changed;
    for (const auto& deck : current) {
        auto found = std::find_if(recorded.decks.begin(), recorded.decks.end(),
                                  [&](const DeckSignature& known) { return known.deck == deck.deck; });
        if (found == recorded.decks.end())
            changed.push_back(deck.deck + " (not in the record)");
        else if (found->signature != deck.signature)
            changed.push_back(deck.deck + " (" + found->signature + " in the record, " + deck.signature + " now)");
    }
    for (const auto& known : recorded.decks)
        if (std::none_of(current.begin(), current.end(), [&](const DeckSignature& deck) { return deck.deck == known.deck; }))
            changed.push_back(known.deck + " (in the record, no longer run)");
    if (!changed.empty())
        fail(recorded.cell + " at " + recorded.corner + " cannot be carried from " + recorded.run +
             ", because its decks have changed: " + join(changed) + "; run it in this release");
}

std::string cell_group(const std::string& library, const std::string& cell, const std::string& source)
{
    std::string opening = "    cell (\"" + cell + "\") {\n";
    std::size_t begin = library.find(opening);
    if (begin == std::string::npos || (begin > 0 && library[begin - 1] != '\n'))
        fail(source + " holds no cell " + cell);
    std::size_t end = library.find("\n    }\n", begin);
    std::size_t next = library.find("\n    cell (", begin + 1);
    if (end == std::string::npos || (next != std::string::npos && next < end))
        fail(source + ": the group of " + cell + " does not close");
    return library.substr(begin, end + 7 - begin);
}

namespace {

// the lu_table_template groups of a library's header, by name, each from its line to its closing brace
std::vector<std::pair<std::string, std::string>> templates(const std::string& header)
{
    std::vector<std::pair<std::string, std::string>> out;
    const std::string opening = "\n    lu_table_template (\"";
    for (std::size_t at = header.find(opening); at != std::string::npos; at = header.find(opening, at + 1)) {
        std::size_t name_end = header.find('"', at + opening.size());
        std::size_t end = header.find("\n    }\n", at + 1);
        if (name_end == std::string::npos || end == std::string::npos)
            fail("a lu_table_template group of the library header does not close");
        out.emplace_back(header.substr(at + opening.size(), name_end - at - opening.size()),
                         header.substr(at + 1, end + 7 - at - 1));
    }
    return out;
}

}

std::string splice_cells(const std::string& written, const std::string& release_library,
                         const std::vector<std::string>& cells, const std::vector<std::string>& carried,
                         const std::string& source)
{
    // each library holds its header, then the group of each cell after an empty line
    std::size_t first = written.find("\n\n    cell (");
    std::size_t last = written.rfind("\n    }\n");
    std::size_t release_first = release_library.find("\n\n    cell (");
    if (first == std::string::npos || last == std::string::npos || last < first)
        fail("the written library holds no cell group to place the carried cells among");
    if (release_first == std::string::npos)
        fail(source + " holds no cell group");

    // the release's header names the templates of the carried groups; a template that only the cells
    // run use is added after its last one. Every table gives its own index, so a template shared by
    // name keeps the release's default index
    std::string header = release_library.substr(0, release_first + 1);
    auto known = templates(header);
    std::string added;
    for (const auto& [name, block] : templates(written.substr(0, first + 1)))
        if (std::none_of(known.begin(), known.end(), [&](const auto& entry) { return entry.first == name; }))
            added += "\n" + block;
    if (!added.empty()) {
        if (known.empty())
            fail(source + ": its header holds no lu_table_template to place the new ones after");
        std::size_t after = header.find(known.back().second) + known.back().second.size();
        header.insert(after, added);
    }

    std::string out = header;
    for (const auto& cell : cells) {
        bool is_carried = std::find(carried.begin(), carried.end(), cell) != carried.end();
        out += "\n" + (is_carried ? cell_group(release_library, cell, source) : cell_group(written, cell, "the written library"));
    }
    return out + written.substr(last + 7);
}

void check_carried_cells(const Paths& paths, const RunConfig& config, const std::vector<std::string>& carried)
{
    if (carried.empty())
        return;
    DeckRecord record = read_deck_record(release_record_path(paths));
    extract(config, carried);
    std::vector<std::string> refused;
    for (const auto& cell : carried) {
        // the aged netlists take the stress fractions, which the stress deck measures again
        run_stress_step(paths, config, cell);
        for (const auto& corner : library_bases(config)) {
            prepare_fresh_netlist(paths, corner, cell);
            if (!config.corner(corner).ages.empty()) {
                for (double shift : config.training_mV)
                    write_aged_netlist(paths, cell, shift, paths.training_netlist(corner, shift, cell));
                run_age_step(paths, config, cell);
            }
            const CellRecord* recorded = record.find(cell, corner);
            if (!recorded) {
                refused.push_back(cell + " at " + corner + " cannot be carried: " + release_record_path(paths) +
                                  " has no record of it; run it in this release");
                continue;
            }
            try {
                check_carried(*recorded, release_signatures(paths, config, cell, corner));
            } catch (const Error& error) {
                refused.push_back(error.what());
                continue;
            }
            std::cout << "carried from lib/release: " << cell << " at " << corner << ", made by " << recorded->run
                      << ", whose " << recorded->decks.size() << " deck signatures match" << std::endl;
        }
    }
    // every cell that cannot be carried is named before the run stops
    if (!refused.empty()) {
        std::string text;
        for (const auto& line : refused)
            text += (text.empty() ? "" : "\n") + line;
        fail(text);
    }
}

void write_deck_record(const Paths& paths, const RunConfig& config, const std::string& run,
                       const std::vector<std::string>& carried)
{
    DeckRecord record;
    record.run = run;
    DeckRecord release;
    if (!carried.empty())
        release = read_deck_record(release_record_path(paths));
    for (const auto& corner : library_bases(config)) {
        for (const auto& cell : config.cells) {
            CellRecord entry;
            entry.cell = cell;
            entry.corner = corner;
            entry.run = run;
            entry.ngspice_hours = ngspice_seconds(paths, cell, corner) / 3600;
            entry.decks = release_signatures(paths, config, cell, corner);
            record.cells.push_back(entry);
        }
        for (const auto& cell : carried) {
            const CellRecord* recorded = release.find(cell, corner);
            if (!recorded)
                fail(release_record_path(paths) + " has no record of the carried cell " + cell + " at " + corner);
            record.cells.push_back(*recorded);
        }
    }
    std::string path = paths.report("decks.toml");
    write_text_file(path, deck_record_text(record));
    std::cout << "wrote " << path << std::endl;
}

std::vector<std::string> missing_derate_files(const std::string& release_folder)
{
    std::vector<fs::path> aged;
    if (fs::is_directory(release_folder))
        for (const auto& entry : fs::directory_iterator(release_folder)) {
            std::string stem = entry.path().stem().string();
            auto age = stem.substr(stem.rfind('_') + 1);
            if (entry.path().extension() == ".lib" && age.size() > 1 && age.back() == 'y' &&
                age.find_first_not_of("0123456789") == age.size() - 1)
                aged.push_back(entry.path());
        }
    if (aged.empty())
        fail(release_folder + ": no aged library (CORNER_AGE.lib)");
    std::sort(aged.begin(), aged.end());

    std::vector<std::string> missing;
    for (const auto& path : aged) {
        std::string stem = path.stem().string();
        std::string corner = stem.substr(0, stem.rfind('_'));
        std::string age = stem.substr(stem.rfind('_') + 1);
        liberty::Group library = liberty::parse_file(path.string());
        auto cells = library.find_groups("cell");
        if (cells.empty())
            fail(path.string() + ": no cell");
        for (const auto* cell : cells) {
            if (cell->args.empty())
                fail(path.string() + ":" + std::to_string(cell->line) + ": a cell without a name");
            std::string derates = release_folder + "/derates/" + corner + "/" + cell->args.front() + "." + age + ".tcl";
            if (!fs::is_regular_file(derates))
                missing.push_back(derates);
        }
    }
    return missing;
}

}
