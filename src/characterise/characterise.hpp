#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "core/cell.hpp"
#include "core/logic.hpp"
#include "core/config.hpp"
#include "characterise/deck.hpp"
#include "characterise/grid.hpp"
#include "core/tables.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace rivet::characterise {

// limits of the specification for one constraint search; a fresh search brackets the whole
// relaxed range, an aged one starts near the value it expects and may move its bracket twice, after
// which its bracket runs on to the end of the range on the side that the moves have shown
struct SearchLimits {
    double tolerance = 0.5e-12;            // s
    int max_transients = 20;
    double degrade = 1.10;                 // clock-to-output push-out that counts as a violation
    int widenings = 0;
};

// what a constraint search watches at each offset: the output switching with a push-out of at most
// the degrade, the output held within the level margin of its rail until the watch ends, or the
// output at its level at the read
enum class Rule { push_out = 0, rail = 1, level = 2 };

// share of VDD by which an output may stand off its level or rail
constexpr double level_margin = 0.1;

// a held output is watched this long past the read at tt, s, and longer by the corner's time scale
constexpr double rail_watch = 2e-9;

// an aged search takes the reference, both ends and two moves, five transients, before its bracket
// runs on to the end of the range, and narrowing up to 4 ns to 0.25 ps takes the tight end and 14 more
inline SearchLimits aged_limits() { return {0.25e-12, 22, 1.10, 2}; }

// the first aged search of a point has no prediction, and its bracket at a slow ramp is wide
inline SearchLimits first_aged_limits() { return {0.25e-12, 22, 1.10, 2}; }

// where an aged search starts: the fresh value of the point, and the increment that the shifts
// already run predict, if any
struct SearchStart {
    double fresh_ns = 0;
    bool predicted = false;
    double increment_ns = 0;
    bool bracketed = false;                // a fresh search from the bracket below
    double lo_ns = 0, hi_ns = 0;
    bool neighbours = false;               // first shift at an added point: the increment is the
                                           // bilinear value of the kit points' increments
};


struct Bracket {
    double lo = 0;                         // s
    double hi = 0;
};

// the key of a search in a start file: its arc, table and slews, and the side state and capture
// that its name adds
std::string start_key(const std::string& arc, const std::string& table, const std::string& state, double x1_ns,
                      double x2_ns);

// the first aged search of a point: the fresh value, plus and minus 20 ps and the share dVth/VDD
// of the slower pin's full-swing ramp, since ageing moves the switching point along a slow ramp
Bracket first_aged_bracket(double fresh_s, double shift_mV, double vdd, double slower_ramp_s);

// a later shift: the predicted value, plus and minus a quarter of its increment or 2 ps
Bracket predicted_bracket(double fresh_s, double increment_s);

// a fresh search at a point that refines a grid starts from the bracket it is given and may move it
// twice
inline SearchLimits refined_limits() { return {0.5e-12, 20, 1.10, 2}; }

// the bracket of such a search: the interpolated value, plus and minus twice the miss measured at
// the nearest midpoint and 4 ps
Bracket refined_bracket(double interpolated_s, double nearest_miss_s);

// in place of a search, a fixed sweep of off at one point, for the second simulation of a setup
struct Sweep {
    double from = 0;                       // s
    double to = 0;
    int count = 0;
};

struct Request {
    std::string root;                      // project root, for decks/ and cells/
    std::string kit;
    std::string cell;
    CornerConfig corner;
    double shift_mV = 0;
    std::string netlist;
    std::string runs_folder;               // build/runs
    ModelSet models = ModelSet::combined;
    SearchLimits limits;
    SearchLimits first_aged = first_aged_limits();
    SearchLimits aged = aged_limits();
    std::map<std::string, SearchStart> starts;     // by search name; a point without one searches as fresh
    std::map<std::string, double> own_starts;      // fresh searches: values of the start file by start_key, ns
    bool start_file = true;                // fresh searches take the start file's values where its hashes match
    bool neighbour_wave = false;           // first aged shift: kit points run first, and added points
                                           // start from their neighbours' increments
    bool kit_index = false;                // plan on the kit's index even where a grid file exists
    std::map<std::string, grid::Index> indices;    // by arc, in place of the kit's or the grid file's
    std::set<std::string> only;            // point names to keep; empty keeps every point
    bool delays_only = false;              // the delay and slew points alone
    Sweep sweep;                           // count 0 searches
    int parts = 1;                         // decks the points are spread over, run side by side
    bool signature = false;                // each search's start, bracket and limit written as names
};

struct SearchRecord {
    std::string name;
    int transients = 0;
    bool ramp_limited = false;
    int retries = 0;                       // transients run again with half the step
    int widened = 0;                       // times an aged bracket was moved
    bool aged = false;                     // started from a fresh value
    std::string start;                     // where the search started, as the run report names it
};

struct SweepRecord {
    std::string name;
    double reference_ns = 0;               // delay at the relaxed end
    double want = 0;                       // V
    double vdd = 0;
    std::vector<double> offsets_ns, levels, delays_ns;
};

struct Report {
    std::string deck;
    std::string start_note;                // which start file the fresh searches took, or why none
    double seconds = 0;
    int delay_points = 0;                  // delay transients, one per point and side state
    std::vector<SearchRecord> searches;
    std::vector<SweepRecord> sweeps;
};

// the starts of the first aged shift at the points that a grid file adds to the kit's index: the
// fresh value of each, from the request's starts, and the bilinear value over the kit's index of the
// increments that the kit points took in kit_wave. A kit point without a value throws rivet::Error
std::map<std::string, SearchStart> neighbour_starts(const Request& request, const CellTables& kit_wave);

// the names of weighted points spread over at most parts groups, each point to the group that
// weighs least so far, the first on a tie; empty groups are dropped. A weight that is not
// positive, or fewer than one part, throws rivet::Error
std::vector<std::vector<std::string>> split_points(const std::vector<std::pair<std::string, double>>& points, int parts);

// one deck per cell, corner and shift, or its parts; the decks of several requests run side by side, with any
// other decks given, whose results come back in others_results
std::vector<CellTables> characterise(const std::vector<Request>& requests, int workers,
                                     std::vector<Report>& reports, const std::vector<spice::DeckJob>& others = {},
                                     std::vector<spice::DeckResult>* others_results = nullptr);

// the instance's nets in subcircuit port order, lower case; a port the description does not
// know throws rivet::Error
std::string instance_ports(const spice::Subcircuit& subcircuit, const CellDescription& cell);

// why a search printed "failed" in place of its value, from the error code of decks/search.ctl and
// the count that stops it; an unknown code is named as such
std::string search_error(int code, int max_transients);

// a deck's log must print every search's error code and count, and a search that stopped throws
// rivet::Error naming it, its count and the reason
void check_search_errors(const std::vector<std::pair<std::string, int>>& searches, const std::string& log,
                         const std::string& log_path);

// the measures the decks of a request print
std::vector<std::string> expected_measures(const Request& request);

// the tables of a request from the measures its decks print; a missing measure throws rivet::Error
CellTables tables_from_measures(const Request& request, const std::map<std::string, double>& values, Report& report);

// the grid file that the request's cell and corner plan on, or empty where it runs on the kit's index
std::string grid_file(const Request& request);

// the whole deck of a request, in one part
std::string deck_text(const Request& request);

// names of the search points of a cell, as the deck prints them
std::vector<std::string> search_names(const Request& request);

// one planned search as its deck runs it: the rule, the level wanted, the timed edge, the read and
// the end of the watch at offset 0, and the data pins that the preset edge moves, with their preset
// levels
struct PlannedSearch {
    std::string name;
    Rule rule = Rule::push_out;
    double want = 0;                       // V
    double read = 0, watch = 0;            // s
    double edge = 0;                       // s
    std::map<std::string, double> preset;  // V
};

std::vector<PlannedSearch> planned_searches(const Request& request);

// names of the points that fill one entry of a table (Arc::key(), table name, positions); an entry
// that no point fills throws rivet::Error
std::vector<std::string> entry_points(const Request& request, const std::string& arc, const std::string& table,
                                      std::size_t index_1, std::size_t index_2);

// every point of a request with the entry it fills, from one plan; a delay or clear point fills its
// entry in every table of its arc
struct PointEntry {
    std::string name;
    std::string arc;
    std::string table;
    std::size_t i = 0, j = 0;
};
std::vector<PointEntry> point_entries(const Request& request);

// the empty tables that a request plans, with their indices
CellTables planned_tables(const Request& request);

struct Edge {
    double time = 0;                       // 50% point, s
    double ramp = 0;                       // full swing, s
};

// the edges of each source must follow one another without overlap, and no breakpoint of one
// source may lie within 0.1 ps of a breakpoint of another
void check_edges(const std::vector<Edge>& clock, const std::vector<Edge>& data, const std::string& point,
                 const std::vector<Edge>& reset = {});

// largest simulation step at every slew, s; a transient that stops short runs again with half of it
constexpr double step_cap = 20e-12;

// the state of the clock and the data while the reset clears Q
struct ClearSide {
    bool clock_high = false;
    bool data_high = false;

    std::string name() const { return std::string(clock_high ? "clk1" : "clk0") + (data_high ? "_d1" : "_d0"); }
};

// every side state that the clear arc allows with Q high before, since none sets Q against the reset
std::vector<ClearSide> clear_sides();

// position of the greatest of the values of one point over its side states; an empty list or a
// value that is not a number throws rivet::Error
std::size_t slowest_side(const std::vector<double>& values, const std::string& point);

// a clear transient is usable only when Q stood high before the reset edge and low at the end
void check_cleared(const std::string& point, double before, double end, double vdd);

// a pulse must capture either value, so the table holds the wider of the two
double worst_pulse(double capture_one_ns, double capture_zero_ns);

// a delay transient is usable only when the output stood within 1% of VDD of its rail before each
// timed edge, since an edge timed from a level short of it is fast, and ended within the level
// margin of its last rail; where names the arc, its slew and load, and the point
constexpr double delay_start_margin = 0.01;
void check_settled(const std::string& where, double low, double high, double end, double vdd);

}
