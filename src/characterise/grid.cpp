#include "characterise/grid.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <toml++/toml.hpp>

#include "core/error.hpp"

namespace rivet::grid {

namespace {

constexpr double pico_ns = 1e-3;

std::string where(const std::string& path, const toml::node& node)
{
    return node.source().begin ? path + ":" + std::to_string(node.source().begin.line) : path;
}

std::vector<double> read_index(const std::string& path, const toml::table& group, const char* key, bool required)
{
    const toml::node* node = group.get(key);
    if (!node) {
        if (required)
            fail(where(path, group) + ": " + key + " is missing");
        return {};
    }
    const toml::array* array = node->as_array();
    if (!array || array->empty())
        fail(where(path, *node) + ": " + key + " is not a list of numbers");
    std::vector<double> out;
    for (const auto& entry : *array) {
        auto value = entry.value<double>();
        if (!value || !std::isfinite(*value) || *value <= 0)
            fail(where(path, entry) + ": " + key + " holds an entry that is not a positive number");
        if (!out.empty() && *value <= out.back())
            fail(where(path, entry) + ": " + key + " is not increasing");
        out.push_back(*value);
    }
    return out;
}

Limits read_limits(const std::string& path, const toml::node& node)
{
    const toml::table* table = node.as_table();
    if (!table)
        fail(where(path, node) + ": limits is not a table");
    for (auto&& [key, entry] : *table)
        if (key != "points" && key != "two_axis" && key != "one_axis" && key != "delay")
            fail(where(path, entry) + ": unknown key limits." + std::string(key.str()));
    Limits limits;
    auto read = [&](const char* key, std::size_t& out) {
        auto value = (*table)[key].value<int64_t>();
        if (!value || *value < 2)
            fail(where(path, node) + ": limits." + key + " must be a count of at least 2");
        out = static_cast<std::size_t>(*value);
    };
    read("points", limits.points);
    read("two_axis", limits.two_axis);
    read("one_axis", limits.one_axis);
    read("delay", limits.delay);
    if (limits.two_axis < limits.points || limits.one_axis < limits.points)
        fail(where(path, node) + ": a second limit lies below limits.points");
    return limits;
}

// a file written before the runs key names its run in a comment line
std::vector<std::string> header_runs(const std::string& path)
{
    std::ifstream in(path);
    std::vector<std::string> out;
    const std::string mark = "# run of ";
    for (std::string line; std::getline(in, line);)
        if (line.compare(0, mark.size(), mark) == 0)
            out.push_back(line.substr(mark.size()));
    return out;
}

std::string text_of(const std::vector<double>& values)
{
    std::string out = "[";
    char number[32];
    for (std::size_t k = 0; k < values.size(); ++k) {
        std::snprintf(number, sizeof number, "%.9g", values[k]);
        out += (k ? ", " : "") + std::string(number);
    }
    return out + "]";
}

bool contains(const std::vector<double>& index, double value)
{
    return std::any_of(index.begin(), index.end(), [&](double entry) { return std::abs(entry - value) <= 1e-12; });
}

// position of the interval that holds x, which must lie within the index
std::size_t interval(const std::vector<double>& index, double x, const std::string& what)
{
    if (index.size() < 2)
        fail(what + ": an index of fewer than two points cannot be interpolated");
    if (!(x >= index.front() - 1e-12 && x <= index.back() + 1e-12))
        fail(what + ": " + std::to_string(x) + " lies outside the index");
    std::size_t k = std::upper_bound(index.begin(), index.end(), x) - index.begin();
    return std::min(std::max<std::size_t>(k, 1), index.size() - 1) - 1;
}

const std::vector<double>& at(const Group& group, const Point& point)
{
    auto found = group.values.find(point);
    if (found == group.values.end())
        fail(group.arc + ": no value at (" + std::to_string(point.first) + ", " + std::to_string(point.second) + ")");
    return found->second;
}

// the midpoints of one cell, edges of index_1 first; a one-axis cell has its midpoint alone
struct Probe {
    Point point;
    int axis;                              // 1 or 2 for an edge, 0 for the centre
};

std::vector<Probe> probes(const Group& group, const Cell& cell)
{
    double m1 = midpoint(cell[0], cell[1]);
    if (group.one_axis())
        return {{{m1, 0}, 1}};
    double m2 = midpoint(cell[2], cell[3]);
    return {{{m1, cell[2]}, 1}, {{m1, cell[3]}, 1}, {{cell[0], m2}, 2}, {{cell[1], m2}, 2}, {{m1, m2}, 0}};
}

std::vector<Miss> judge(const Group& group, const Cell& cell, std::vector<Probe>& where_probes)
{
    where_probes = probes(group, cell);
    std::vector<Miss> out;
    for (const auto& probe : where_probes)
        for (std::size_t t = 0; t < group.tables.size(); ++t) {
            Miss miss;
            miss.table = group.tables[t];
            miss.point = probe.point;
            miss.centre = probe.axis == 0;
            miss.direct_ns = at(group, probe.point)[t];
            miss.interpolated_ns = interpolate(table_of(group, t), probe.point.first, probe.point.second);
            out.push_back(miss);
        }
    return out;
}

// judges one cell against a bound and asks for the midpoint of each interval whose edge misses it,
// or for both where only the centre misses, by the largest share of the bound
std::vector<Miss> ask(const Group& group, const Cell& cell, double (*bound_ns)(Kind, double),
                      std::map<double, double>& wanted_1, std::map<double, double>& wanted_2)
{
    std::vector<Probe> cell_probes;
    auto misses = judge(group, cell, cell_probes);
    double m1 = midpoint(cell[0], cell[1]), m2 = group.one_axis() ? 0 : midpoint(cell[2], cell[3]);
    bool edge_missed = false;
    double centre_share = 0;
    for (const auto& miss : misses) {
        double share = std::abs(miss.miss_ns()) / bound_ns(group.kind, miss.direct_ns);
        if (share <= 1)
            continue;
        if (miss.centre) {
            centre_share = std::max(centre_share, share);
            continue;
        }
        edge_missed = true;
        bool on_axis_1 = group.one_axis() || miss.point.first == m1;
        auto& wanted = on_axis_1 ? wanted_1 : wanted_2;
        double added = on_axis_1 ? m1 : m2;
        wanted[added] = std::max(wanted[added], share);
    }
    if (centre_share > 0 && !edge_missed) {
        wanted_1[m1] = std::max(wanted_1[m1], centre_share);
        wanted_2[m2] = std::max(wanted_2[m2], centre_share);
    }
    return misses;
}

// adds the wanted point of the largest share; an equal share takes the lower point
void grow_to(std::vector<double>& index, std::map<double, double>& wanted, std::vector<double>& added, std::size_t limit)
{
    if (wanted.empty() || index.size() >= limit)
        return;
    auto worst = wanted.begin();
    for (auto entry = wanted.begin(); entry != wanted.end(); ++entry)
        if (entry->second > worst->second)
            worst = entry;
    index.insert(std::upper_bound(index.begin(), index.end(), worst->first), worst->first);
    added.push_back(worst->first);
    wanted.erase(worst);
}

}

Limits first_limits() { return {8, 8, 8, 12}; }

Kind kind_of(const std::string& arc)
{
    std::string timing_type = arc.substr(arc.rfind('/') + 1);
    for (const char* type : {"setup_rising", "hold_rising", "recovery_rising", "removal_rising", "setup_falling",
                             "hold_falling", "min_pulse_width"})
        if (timing_type == type)
            return Kind::constraint;
    return Kind::delay;
}

std::string grid_path(const std::string& root, const std::string& cell, const std::string& corner)
{
    return (std::filesystem::path(root) / "grids" / (cell + "." + corner + ".toml")).lexically_normal().string();
}

GridFile read_grid_file(const std::string& path)
{
    if (!std::filesystem::is_regular_file(path))
        fail(path + ": cannot open grid file");
    toml::table document;
    try {
        document = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    }

    GridFile grid;
    grid.path = path;
    for (auto&& [key, node] : document)
        if (key != "cell" && key != "corner" && key != "limits" && key != "runs" && key != "group")
            fail(where(path, node) + ": unknown key " + std::string(key.str()));
    auto cell = document["cell"].value<std::string>();
    auto corner = document["corner"].value<std::string>();
    if (!cell || !corner)
        fail(path + ": cell and corner must be given as text");
    grid.cell = *cell;
    grid.corner = *corner;
    if (const toml::node* node = document.get("limits"))
        grid.limits = read_limits(path, *node);
    if (const toml::node* node = document.get("runs")) {
        const toml::array* runs = node->as_array();
        if (!runs)
            fail(where(path, *node) + ": runs is not a list of text");
        for (const auto& entry : *runs) {
            auto run = entry.value<std::string>();
            if (!run)
                fail(where(path, entry) + ": runs holds an entry that is not text");
            grid.runs.push_back(*run);
        }
    } else {
        grid.runs = header_runs(path);
    }

    const toml::array* groups = document["group"].as_array();
    if (!groups || groups->empty())
        fail(path + ": no [[group]]");
    for (const auto& entry : *groups) {
        const toml::table* group = entry.as_table();
        if (!group)
            fail(where(path, entry) + ": group is not a table");
        for (auto&& [key, node] : *group)
            if (key != "arc" && key != "index_1" && key != "index_2" && key != "added_1" && key != "added_2" &&
                key != "kit_miss_ps" && key != "final_miss_ps" && key != "left_out" && key != "starts")
                fail(where(path, node) + ": unknown key " + std::string(key.str()));
        auto arc = (*group)["arc"].value<std::string>();
        if (!arc)
            fail(where(path, *group) + ": arc is missing");
        if (grid.groups.count(*arc))
            fail(where(path, *group) + ": " + *arc + " is given twice");
        Index index{read_index(path, *group, "index_1", true), read_index(path, *group, "index_2", false)};
        GroupSummary summary;
        summary.added_1 = (*group)["added_1"].value_or(0);
        summary.added_2 = (*group)["added_2"].value_or(0);
        summary.kit_miss_ps = (*group)["kit_miss_ps"].value_or(0.0);
        summary.final_miss_ps = (*group)["final_miss_ps"].value_or(0.0);
        summary.left_out = (*group)["left_out"].value_or(std::string());
        if (const toml::node* node = group->get("starts")) {
            const toml::array* starts = node->as_array();
            if (!starts)
                fail(where(path, *node) + ": starts is not a list");
            for (const auto& entry : *starts) {
                const toml::array* row = entry.as_array();
                std::string bad = where(path, entry) + ": a start must be [table, index_1, index_2, predicted, miss]";
                if (!row || row->size() != 5)
                    fail(bad);
                StartPoint start;
                auto table = (*row)[0].value<std::string>();
                auto x1 = (*row)[1].value<double>(), x2 = (*row)[2].value<double>();
                auto predicted = (*row)[3].value<double>(), miss = (*row)[4].value<double>();
                if (!table || !x1 || !x2 || !predicted || !miss || !std::isfinite(*predicted) || !std::isfinite(*miss))
                    fail(bad);
                if (!contains(index.index_1, *x1) || (index.index_2.empty() ? *x2 != 0 : !contains(index.index_2, *x2)))
                    fail(where(path, entry) + ": a start lies off the group's index");
                grid.starts[*arc].push_back({*table, *x1, *x2, *predicted, *miss});
            }
        }
        grid.groups[*arc] = index;
        grid.summaries[*arc] = summary;
        grid.lines[*arc] = group->source().begin ? static_cast<int>(group->source().begin.line) : 0;
    }
    return grid;
}

std::string grid_file_text(const GridFile& grid, const std::vector<std::string>& comments)
{
    std::ostringstream out;
    for (const auto& line : comments)
        out << "# " << line << "\n";
    out << "cell = \"" << grid.cell << "\"\n";
    out << "corner = \"" << grid.corner << "\"\n";
    out << "runs = [";
    for (std::size_t k = 0; k < grid.runs.size(); ++k)
        out << (k ? ", " : "") << "\"" << grid.runs[k] << "\"";
    out << "]\n";
    out << "\n# points an axis may reach, at half the bound and then past it only where a midpoint misses the whole bound\n";
    out << "[limits]\npoints = " << grid.limits.points << "\ntwo_axis = " << grid.limits.two_axis
        << "\none_axis = " << grid.limits.one_axis << "\ndelay = " << grid.limits.delay << "\n";
    for (const auto& [arc, index] : grid.groups) {
        out << "\n[[group]]\n";
        out << "arc = \"" << arc << "\"\n";
        out << "index_1 = " << text_of(index.index_1) << "\n";
        if (!index.index_2.empty())
            out << "index_2 = " << text_of(index.index_2) << "\n";
        auto summary = grid.summaries.find(arc);
        if (summary == grid.summaries.end())
            continue;
        char line[200];
        out << "added_1 = " << summary->second.added_1 << "\n";
        if (!index.index_2.empty())
            out << "added_2 = " << summary->second.added_2 << "\n";
        std::snprintf(line, sizeof line, "kit_miss_ps = %.2f\nfinal_miss_ps = %.2f\n", summary->second.kit_miss_ps,
                      summary->second.final_miss_ps);
        out << line;
        if (!summary->second.left_out.empty())
            out << "left_out = \"" << summary->second.left_out << "\"\n";
        auto starts = grid.starts.find(arc);
        if (starts == grid.starts.end() || starts->second.empty())
            continue;
        out << "# table, index_1, index_2, the bilinear value of the grid the point refined and the miss there, ns\n";
        out << "starts = [\n";
        for (const auto& start : starts->second) {
            std::snprintf(line, sizeof line, "  [\"%s\", %.9g, %.9g, %.6f, %.6f],\n", start.table.c_str(), start.x1,
                          start.x2, start.predicted_ns, start.miss_ns);
            out << line;
        }
        out << "]\n";
    }
    return out.str();
}

void set_index(CellTables& layout, const std::string& key, const Index& index, const std::string& where)
{
    auto arc = std::find_if(layout.arcs.begin(), layout.arcs.end(), [&](const Arc& entry) { return entry.key() == key; });
    if (arc == layout.arcs.end())
        fail(where + ": " + layout.cell + " has no arc " + key);
    for (auto& table : arc->tables) {
        if (table.index_2.empty() != index.index_2.empty())
            fail(where + ": " + key + " " + table.name + " has " + (table.index_2.empty() ? "one axis" : "two axes"));
        table.index_1 = index.index_1;
        table.index_2 = index.index_2;
        std::size_t rows = index.index_2.empty() ? 1 : index.index_1.size();
        std::size_t columns = index.index_2.empty() ? index.index_1.size() : index.index_2.size();
        table.values.assign(rows, std::vector<double>(columns, std::nan("")));
    }
}

void apply(const GridFile& grid, CellTables& layout)
{
    if (grid.cell != layout.cell)
        fail(grid.path + ": the grid of " + grid.cell + " given for " + layout.cell);
    for (const auto& [key, index] : grid.groups) {
        std::string line = grid.path + ":" + std::to_string(grid.lines.count(key) ? grid.lines.at(key) : 0);
        auto arc = std::find_if(layout.arcs.begin(), layout.arcs.end(), [&](const Arc& entry) { return entry.key() == key; });
        if (arc == layout.arcs.end())
            fail(line + ": " + layout.cell + " has no arc " + key);
        for (const auto& table : arc->tables) {
            for (double value : table.index_1)
                if (!contains(index.index_1, value))
                    fail(line + ": index_1 of " + key + " drops the point " + std::to_string(value) + " of the kit");
            for (double value : table.index_2)
                if (!contains(index.index_2, value))
                    fail(line + ": index_2 of " + key + " drops the point " + std::to_string(value) + " of the kit");
        }
        set_index(layout, key, index, line);
    }
}

double midpoint(double low, double high) { return std::round((low + high) / 2 * 1e9) / 1e9; }

double interpolate(const Table& table, double x1, double x2)
{
    std::string what = table.name;
    auto value = [&](std::size_t i, std::size_t j) {
        double v = table.index_2.empty() ? table.values.at(0).at(i) : table.values.at(i).at(j);
        if (!std::isfinite(v))
            fail(what + ": no finite value at [" + std::to_string(i) + "][" + std::to_string(j) + "]");
        return v;
    };
    std::size_t i = interval(table.index_1, x1, what + " index_1");
    double u = (x1 - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
    if (table.index_2.empty())
        return (1 - u) * value(i, 0) + u * value(i + 1, 0);
    std::size_t j = interval(table.index_2, x2, what + " index_2");
    double v = (x2 - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);
    return (1 - u) * (1 - v) * value(i, j) + u * (1 - v) * value(i + 1, j) + (1 - u) * v * value(i, j + 1) +
           u * v * value(i + 1, j + 1);
}

double half_bound_ns(Kind kind, double direct_ns)
{
    return kind == Kind::constraint ? 2 * pico_ns : std::max(1 * pico_ns, 0.025 * std::abs(direct_ns));
}

double whole_bound_ns(Kind kind, double direct_ns) { return 2 * half_bound_ns(kind, direct_ns); }

std::vector<Cell> Group::cells() const
{
    std::vector<Cell> out;
    for (std::size_t i = 0; i + 1 < index.index_1.size(); ++i) {
        if (one_axis()) {
            out.push_back({index.index_1[i], index.index_1[i + 1], 0, 0});
            continue;
        }
        for (std::size_t j = 0; j + 1 < index.index_2.size(); ++j)
            out.push_back({index.index_1[i], index.index_1[i + 1], index.index_2[j], index.index_2[j + 1]});
    }
    return out;
}

std::vector<Point> needed(const Group& group)
{
    std::set<Point> out;
    for (const auto& cell : group.cells()) {
        if (group.checked.count(cell))
            continue;
        for (const auto& probe : probes(group, cell))
            if (!group.values.count(probe.point))
                out.insert(probe.point);
    }
    return {out.begin(), out.end()};
}

Step refine(Group& group, std::size_t limit)
{
    Limits limits{limit, limit, limit, limit};
    return refine(group, limits);
}

Step refine(Group& group, const Limits& limits)
{
    Step step;
    std::size_t limit = group.kind == Kind::constraint ? limits.points : limits.delay;
    for (const auto& cell : group.cells()) {
        if (group.checked.count(cell))
            continue;
        auto misses = ask(group, cell, half_bound_ns, group.wanted_1, group.wanted_2);
        step.judged.insert(step.judged.end(), misses.begin(), misses.end());
        group.checked.insert(cell);
    }
    grow_to(group.index.index_1, group.wanted_1, step.added_1, limit);
    if (!group.one_axis())
        grow_to(group.index.index_2, group.wanted_2, step.added_2, limit);
    if (!step.added_1.empty() || !step.added_2.empty() || group.kind != Kind::constraint)
        return step;

    // past the first limit, the whole bound over the present cells
    std::size_t second = group.one_axis() ? limits.one_axis : limits.two_axis;
    std::map<double, double> past_1, past_2;
    for (const auto& cell : group.cells())
        ask(group, cell, whole_bound_ns, past_1, past_2);
    if (group.index.index_1.size() >= limit)
        grow_to(group.index.index_1, past_1, step.added_1, second);
    if (!group.one_axis() && group.index.index_2.size() >= limit)
        grow_to(group.index.index_2, past_2, step.added_2, second);
    return step;
}

std::map<std::string, std::vector<Point>> round_points(const std::vector<Group>& groups)
{
    std::map<std::string, std::vector<Point>> out;
    for (const auto& group : groups) {
        auto points = needed(group);
        for (double x1 : group.index.index_1)
            for (double x2 : group.one_axis() ? std::vector<double>{0} : group.index.index_2)
                if (!group.values.count({x1, x2}))
                    points.push_back({x1, x2});
        if (!points.empty())
            out[group.arc] = points;
    }
    return out;
}

std::vector<std::string> resumed_arcs(const GridFile& grid, const Limits& limits)
{
    if (limits.points != grid.limits.points || limits.delay != grid.limits.delay)
        fail(grid.path + ": a resume keeps the file's limits of " + std::to_string(grid.limits.points) + " and " +
             std::to_string(grid.limits.delay) + " points");
    if (limits.two_axis < grid.limits.two_axis || limits.one_axis < grid.limits.one_axis)
        fail(grid.path + ": a resume cannot lower the file's second limits of " + std::to_string(grid.limits.two_axis) +
             " and " + std::to_string(grid.limits.one_axis) + " points");
    std::vector<std::string> out;
    for (const auto& [arc, index] : grid.groups) {
        auto summary = grid.summaries.find(arc);
        if (summary == grid.summaries.end() || summary->second.left_out.empty())
            continue;
        std::size_t second = index.index_2.empty() ? limits.one_axis : limits.two_axis;
        bool room = index.index_1.size() < second || (!index.index_2.empty() && index.index_2.size() < second);
        if (kind_of(arc) == Kind::constraint && room)
            out.push_back(arc);
    }
    return out;
}

std::vector<std::string> continued_arcs(const GridFile& grid, const Limits& limits, const std::set<std::string>& named)
{
    auto resumed = resumed_arcs(grid, limits);
    if (named.empty())
        return resumed;
    std::vector<std::string> out;
    for (const auto& arc : named) {
        if (!grid.groups.count(arc))
            fail(grid.path + ": no group " + arc + " to resume");
        if (kind_of(arc) != Kind::constraint)
            fail(grid.path + ": " + arc + " is no constraint group, and a resume continues constraints alone");
        out.push_back(arc);
    }
    return out;
}

std::vector<Miss> present_misses(const Group& group)
{
    std::vector<Miss> out;
    for (const auto& cell : group.cells()) {
        std::vector<Probe> cell_probes;
        auto misses = judge(group, cell, cell_probes);
        out.insert(out.end(), misses.begin(), misses.end());
    }
    return out;
}

double nearest_miss_ns(const Group& group, const std::vector<Miss>& judged, const std::string& table,
                       const Point& point)
{
    double span_1 = group.index.index_1.back() - group.index.index_1.front();
    double span_2 = group.one_axis() ? 1 : group.index.index_2.back() - group.index.index_2.front();
    double best = -1, miss = 0;
    for (const auto& entry : judged) {
        if (entry.table != table)
            continue;
        double d1 = (entry.point.first - point.first) / span_1, d2 = (entry.point.second - point.second) / span_2;
        double distance = d1 * d1 + d2 * d2;
        if (best < 0 || distance < best) {
            best = distance;
            miss = entry.miss_ns();
        }
    }
    if (best < 0)
        fail(group.arc + " " + table + ": no miss measured yet to start a search from");
    return miss;
}

double worst_miss_ns(const std::vector<Miss>& misses)
{
    double worst = 0;
    for (const auto& miss : misses)
        worst = std::max(worst, std::abs(miss.miss_ns()));
    return worst;
}

std::vector<Miss> past_bound(const Group& group, const std::vector<Miss>& misses)
{
    std::vector<Miss> out;
    for (const auto& miss : misses)
        if (std::abs(miss.miss_ns()) > whole_bound_ns(group.kind, miss.direct_ns))
            out.push_back(miss);
    return out;
}

Table table_of(const Group& group, std::size_t table)
{
    Table out;
    out.name = group.arc + " " + group.tables.at(table);
    out.index_1 = group.index.index_1;
    out.index_2 = group.index.index_2;
    std::size_t columns = group.one_axis() ? out.index_1.size() : out.index_2.size();
    out.values.assign(group.one_axis() ? 1 : out.index_1.size(), std::vector<double>(columns, std::nan("")));
    for (std::size_t i = 0; i < out.index_1.size(); ++i)
        for (std::size_t j = 0; j < (group.one_axis() ? 1 : columns); ++j) {
            Point point{out.index_1[i], group.one_axis() ? 0 : out.index_2[j]};
            auto found = group.values.find(point);
            double value = found == group.values.end() ? std::nan("") : found->second.at(table);
            (group.one_axis() ? out.values[0][i] : out.values[i][j]) = value;
        }
    return out;
}

}
