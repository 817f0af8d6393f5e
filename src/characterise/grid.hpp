#pragma once

#include <array>
#include <cstddef>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "core/tables.hpp"

namespace rivet::grid {

// index values of one timing group, ns or pF; index_2 is empty for a one-axis table
struct Index {
    std::vector<double> index_1;
    std::vector<double> index_2;
};

// what the grid run measured in one timing group, kept in the grid file for the report
struct GroupSummary {
    int added_1 = 0;
    int added_2 = 0;
    double kit_miss_ps = 0;                // worst midpoint miss on the kit's index
    double final_miss_ps = 0;              // worst midpoint miss on the written index
    std::string left_out;                  // why the arc stays out of the library; empty when it holds
};

// where a fresh search at an added point starts: the bilinear value of the grid the point refined,
// and the miss measured there, ns
struct StartPoint {
    std::string table;
    double x1 = 0, x2 = 0;
    double predicted_ns = 0;
    double miss_ns = 0;
};

// the points an axis may reach: constraint axes refine at half the bound up to points, and past it
// gain a point only where a midpoint misses the whole bound, up to two_axis or one_axis points
struct Limits {
    std::size_t points = 8;
    std::size_t two_axis = 12;
    std::size_t one_axis = 16;
    std::size_t delay = 12;
};

// the limits of a grid file written before they were given in it
Limits first_limits();

struct GridFile {
    std::string path;
    std::string cell;
    std::string corner;
    Limits limits = first_limits();
    std::vector<std::string> runs;         // the grid runs that made the file, oldest first
    std::map<std::string, Index> groups;   // by Arc::key()
    std::map<std::string, GroupSummary> summaries;
    std::map<std::string, std::vector<StartPoint>> starts;    // by Arc::key()
    std::map<std::string, int> lines;      // line of each group in the file
};

std::string grid_path(const std::string& root, const std::string& cell, const std::string& corner);

// a missing file, a garbled line, an unknown key, an index that is empty or not increasing
// throws rivet::Error naming the file and line
GridFile read_grid_file(const std::string& path);

// the text of a grid file, after the given comment lines
std::string grid_file_text(const GridFile& grid, const std::vector<std::string>& comments);

// puts the grid's index into every table of each named group; a group the layout lacks, an
// axis count that differs, or an index that drops a point of the layout's own index throws
// rivet::Error naming the file and line
void apply(const GridFile& grid, CellTables& layout);

// the index of one group in every table of its arc, without the kit's points; a group the layout
// lacks, or an axis count that differs, throws rivet::Error naming where
void set_index(CellTables& layout, const std::string& arc, const Index& index, const std::string& where);

// the midpoint of an interval, rounded to 1e-9 ns or pF so that it survives a written index
double midpoint(double low, double high);

// bilinear interpolation of a table at (x1, x2), or linear along index_1 for a one-axis table;
// a point outside the index or a value that is not finite throws rivet::Error
double interpolate(const Table& table, double x1, double x2 = 0);

// half the bound of a midpoint decides refinement; the whole bound leaves an arc out
enum class Kind { delay, constraint };
double half_bound_ns(Kind kind, double direct_ns);
double whole_bound_ns(Kind kind, double direct_ns);

// a check by the timing_type that ends the arc's key, a delay or slew otherwise
Kind kind_of(const std::string& arc);

using Point = std::pair<double, double>;  // (index_1, index_2); index_2 is 0 on a one-axis table
using Cell = std::array<double, 4>;       // low and high of index_1, then of index_2

// one timing group while it is refined: its index, every value simulated so far (one per table,
// in the order of tables) and the grid cells already judged
struct Group {
    std::string arc;
    Kind kind = Kind::constraint;
    std::vector<std::string> tables;
    Index index;
    std::map<Point, std::vector<double>> values;
    std::set<Cell> checked;
    std::map<double, double> wanted_1, wanted_2;   // midpoints asked for, by their largest share of half the bound

    bool one_axis() const { return index.index_2.empty(); }
    std::vector<Cell> cells() const;
};

struct Miss {
    std::string table;
    Point point;
    bool centre = false;
    double direct_ns = 0;
    double interpolated_ns = 0;

    double miss_ns() const { return direct_ns - interpolated_ns; }
};

// the points whose values the next judgement needs: the edge midpoints and centre of every cell
// not judged yet, less the points already simulated
std::vector<Point> needed(const Group& group);

// judges every cell not judged yet and asks for the midpoint of each interval whose edge misses
// half the bound, and for both midpoints where only the centre misses. Each call then adds, on each
// axis below limit points, the midpoint asked for with the largest share of the bound; the others
// wait for the next call, since the cells that the new point makes may ask for a worse one. Returns
// every midpoint judged, with the points added on each axis
struct Step {
    std::vector<Miss> judged;
    std::vector<double> added_1;
    std::vector<double> added_2;
};
Step refine(Group& group, std::size_t limit);

// the same up to the first limit; once that adds no point on either axis, each constraint axis below
// its second limit gains the midpoint whose miss is the largest share of the whole bound over the
// present cells, edges first and a centre only where its cell's edges hold. That judgement depends on
// the present index and values alone, so a run resumed from a grid file continues as the run that
// wrote it would have
Step refine(Group& group, const Limits& limits);

// the points each group needs before its next judgement, by arc: the midpoints of needed() and the
// index points without a value; none left means the refinement is over
std::map<std::string, std::vector<Point>> round_points(const std::vector<Group>& groups);

// the groups of a file that a resume under the given limits continues: the constraint groups left
// out, since a group that holds the whole bound gains no point past the first limit. Limits of
// another first limit or delay limit, or second limits below the file's, throw rivet::Error
std::vector<std::string> resumed_arcs(const GridFile& grid, const Limits& limits);

// the groups a resume continues: those of resumed_arcs, or where named is not empty, the named ones,
// which may also be constraint groups that hold the bound, simulated again after a change of their
// criterion. A named group that the file lacks or that is no constraint throws rivet::Error
std::vector<std::string> continued_arcs(const GridFile& grid, const Limits& limits, const std::set<std::string>& named);

// every midpoint of the group's present cells, judged against its present index
std::vector<Miss> present_misses(const Group& group);

// the miss of one table judged nearest to a point, in shares of each axis's span; the first of equals.
// None judged throws rivet::Error
double nearest_miss_ns(const Group& group, const std::vector<Miss>& judged, const std::string& table,
                       const Point& point);

// the largest miss by size, or 0 for none
double worst_miss_ns(const std::vector<Miss>& misses);

// the midpoints that miss the whole bound
std::vector<Miss> past_bound(const Group& group, const std::vector<Miss>& misses);

// the table of one group from its values, on its present index
Table table_of(const Group& group, std::size_t table);

}
