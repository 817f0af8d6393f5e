#include "characterise/starts.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "characterise/deck.hpp"
#include "characterise/plan.hpp"
#include "core/error.hpp"

namespace fs = std::filesystem;

namespace rivet::characterise {

namespace {

const char* const hash_names[] = {"netlist", "models", "template"};

std::string file_text(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        fail("cannot read " + path + " to hash it");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// the path of an .include line or of a .lib line that takes a section, unquoted, or empty for any
// other line
std::string included_path(const std::string& line)
{
    std::istringstream words(line);
    std::string keyword, path, section;
    words >> keyword >> path >> section;
    keyword = lower(keyword);
    // a .lib line of one word opens a section of the file it stands in
    if (keyword != ".include" && keyword != ".inc" && (keyword != ".lib" || section.empty()))
        return "";
    if (path.size() >= 2 && (path.front() == '"' || path.front() == '\'') && path.back() == path.front())
        path = path.substr(1, path.size() - 2);
    return path;
}

// every file that the text includes, and what they include in turn, relative to the including file
void follow_includes(const std::string& text, const fs::path& folder, std::set<std::string>& seen)
{
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::string path = included_path(line);
        if (path.empty())
            continue;
        fs::path file = fs::path(path).is_absolute() ? fs::path(path) : folder / path;
        std::string name = file.lexically_normal().string();
        if (!seen.insert(name).second)
            continue;
        follow_includes(file_text(name), fs::path(name).parent_path(), seen);
    }
}

// the content hash of a file and of every file that it includes in turn, each once
std::string tree_hash(const std::string& path)
{
    std::string text = file_text(path);
    std::set<std::string> nested;
    follow_includes(text, fs::path(path).parent_path(), nested);
    for (const auto& name : nested)
        text += "\n" + file_text(name);
    return content_hash(text);
}

std::string where(const std::string& path, const toml::node& node)
{
    return path + ":" + std::to_string(node.source().begin.line);
}

}

std::string start_file_path(const std::string& root, const std::string& cell, const std::string& corner)
{
    return (fs::path(root) / "grids" / (cell + "." + corner + ".starts.toml")).lexically_normal().string();
}

std::string content_hash(const std::string& text)
{
    std::uint64_t hash = 14695981039346656037ull;
    for (unsigned char byte : text) {
        hash ^= byte;
        hash *= 1099511628211ull;
    }
    char out[17];
    std::snprintf(out, sizeof out, "%016llx", static_cast<unsigned long long>(hash));
    return out;
}

std::map<std::string, std::string> request_hashes(const Request& request)
{
    // the temperature comes from the corner, which the start file names, so the block is filled at 0 C
    std::string models = models_block(request.root, request.kit, request.models, request.corner.process, 0);
    std::set<std::string> included;
    follow_includes(models, fs::current_path(), included);
    std::string models_text = read_template(request.root, request.models == ModelSet::combined ? "models.sp" : "models_ngspice.sp") +
                              "\n" + request.corner.process + "\n";
    for (const auto& path : included)
        models_text += file_text(path);
    return {{"netlist", content_hash(file_text(request.netlist))},
            {"models", content_hash(models_text)},
            {"template", content_hash(read_template(request.root, "flip_flop.sp") + read_template(request.root, "search.ctl"))}};
}

std::string signature_text(const std::string& deck)
{
    std::istringstream lines(deck);
    std::string line, out;
    while (std::getline(lines, line)) {
        std::string path = included_path(line);
        if (path.empty()) {
            out += line + "\n";
            continue;
        }
        std::istringstream words(line);
        std::string keyword, quoted, section;
        words >> keyword >> quoted >> section;
        out += lower(keyword) + " content:" + tree_hash(fs::absolute(path).lexically_normal().string()) +
               (section.empty() ? "" : " " + section) + "\n";
    }
    return out;
}

std::string deck_signature(const Request& request)
{
    Request canonical = request;
    canonical.own_starts.clear();
    canonical.start_file = false;
    canonical.parts = 1;
    canonical.neighbour_wave = false;
    canonical.signature = true;
    canonical.starts.clear();
    // an aged deck starts every search from a fresh value, whose number the names hide
    if (canonical.shift_mV != 0)
        for (const auto& name : search_names(canonical))
            canonical.starts[name] = SearchStart{};
    return content_hash(signature_text(deck_text(canonical)));
}

StartFile read_start_file(const std::string& path)
{
    if (!fs::is_regular_file(path))
        fail(path + ": cannot open start file");
    toml::table document;
    try {
        document = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    }

    StartFile file;
    file.path = path;
    for (auto&& [key, node] : document)
        if (key != "cell" && key != "corner" && key != "netlist" && key != "models" && key != "template" &&
            key != "starts")
            fail(where(path, node) + ": unknown key " + std::string(key.str()));
    auto cell = document["cell"].value<std::string>();
    auto corner = document["corner"].value<std::string>();
    if (!cell || !corner)
        fail(path + ": cell and corner must be given as text");
    file.cell = *cell;
    file.corner = *corner;
    for (const char* name : hash_names) {
        auto hash = document[name].value<std::string>();
        if (!hash || hash->size() != 16 || hash->find_first_not_of("0123456789abcdef") != std::string::npos)
            fail(path + ": " + name + " must be given as a hash of 16 hexadecimal digits");
        file.hashes[name] = *hash;
    }

    const toml::array* starts = document["starts"].as_array();
    if (!starts || starts->empty())
        fail(path + ": no starts");
    std::set<std::string> keys;
    for (const auto& entry : *starts) {
        const toml::array* row = entry.as_array();
        std::string bad = where(path, entry) + ": a start must be [arc, table, state, index_1, index_2, value]";
        if (!row || row->size() != 6)
            fail(bad);
        auto arc = (*row)[0].value<std::string>(), table = (*row)[1].value<std::string>(),
             state = (*row)[2].value<std::string>();
        auto x1 = (*row)[3].value<double>(), x2 = (*row)[4].value<double>(), value = (*row)[5].value<double>();
        if (!arc || !table || !state || !x1 || !x2 || !value || !std::isfinite(*x1) || !std::isfinite(*x2) ||
            !std::isfinite(*value))
            fail(bad);
        OwnStart start{*arc, *table, *state, *x1, *x2, *value};
        if (!keys.insert(start_key(start.arc, start.table, start.state, start.x1, start.x2)).second)
            fail(where(path, entry) + ": the search is given twice");
        file.starts.push_back(start);
    }
    return file;
}

std::string start_file_text(const StartFile& file, const std::vector<std::string>& comments)
{
    std::ostringstream out;
    for (const auto& line : comments)
        out << "# " << line << "\n";
    out << "cell = \"" << file.cell << "\"\n"
        << "corner = \"" << file.corner << "\"\n";
    for (const char* name : hash_names)
        out << name << " = \"" << file.hashes.at(name) << "\"\n";
    out << "# arc, table, side state or capture, index_1, index_2, value, ns\n"
        << "starts = [\n";
    for (const auto& start : file.starts) {
        char numbers[120];
        std::snprintf(numbers, sizeof numbers, "%.9g, %.9g, %.6f", start.x1, start.x2, start.value_ns);
        out << "  [\"" << start.arc << "\", \"" << start.table << "\", \"" << start.state << "\", " << numbers << "],\n";
    }
    out << "]\n";
    return out.str();
}

StartFile make_start_file(const Request& request, const CellTables& tables)
{
    Request all = request;
    all.only.clear();
    StartFile file;
    file.cell = request.cell;
    file.corner = request.corner.name;
    file.hashes = request_hashes(request);
    file.starts = searched_values(all, tables);
    return file;
}

std::vector<OwnStart> searched_values(const Request& request, const CellTables& tables)
{
    Request all = request;
    all.only.clear();
    all.starts.clear();
    all.own_starts.clear();
    auto plan = detail::make_plan(all);
    std::vector<OwnStart> out;
    for (const auto& point : plan.searches) {
        if (!request.only.empty() && !request.only.count(point.name))
            continue;
        auto value = tables.searches.find(point.name);
        if (value == tables.searches.end() || !std::isfinite(value->second))
            fail(request.cell + ": no value of " + point.name + " for the start file");
        const Table& table = detail::find_table(detail::find_arc(plan.tables, point.arc), point.table);
        double x1 = table.index_1[point.i], x2 = table.index_2.empty() ? 0 : table.index_2[point.j];
        out.push_back({point.arc, point.table, point.state, x1, x2, value->second});
    }
    return out;
}

OwnStarts own_starts(const Request& request)
{
    OwnStarts out;
    std::string path = start_file_path(request.root, request.cell, request.corner.name);
    if (!fs::exists(path)) {
        out.note = "no start file " + path;
        return out;
    }
    StartFile file;
    try {
        file = read_start_file(path);
    } catch (const Error& error) {
        out.note = "the start file cannot be read (" + std::string(error.what()) + ")";
        return out;
    }
    if (file.cell != request.cell || file.corner != request.corner.name) {
        out.note = path + " holds " + file.cell + " at " + file.corner;
        return out;
    }
    auto hashes = request_hashes(request);
    std::string differ;
    for (const char* name : hash_names)
        if (hashes.at(name) != file.hashes.at(name))
            differ += std::string(differ.empty() ? "" : ", ") + name;
    if (!differ.empty()) {
        out.note = path + " was made with another " + differ + " than this run's";
        return out;
    }
    for (const auto& start : file.starts)
        out.by_key[start_key(start.arc, start.table, start.state, start.x1, start.x2)] = start.value_ns;
    out.note = "starts from " + path;
    return out;
}

}
