#include "fit/fit.hpp"

#include <algorithm>
#include <cmath>

#include <Eigen/Dense>

#include "core/error.hpp"

namespace rivet::fit {

namespace {

std::string describe(double shift_mV) { return std::to_string(shift_mV) + " mV"; }

const Arc* find_arc(const CellTables& tables, const std::string& key)
{
    for (const auto& arc : tables.arcs)
        if (arc.key() == key)
            return &arc;
    return nullptr;
}

const PinCapacitance* find_capacitance(const CellTables& tables, const std::string& pin)
{
    for (const auto& capacitance : tables.capacitances)
        if (capacitance.pin == pin)
            return &capacitance;
    return nullptr;
}

std::map<std::string, Coefficients> fit_searches(const CellTables& fresh, const std::vector<CellTables>& aged)
{
    std::vector<double> shifts;
    for (const auto& tables : aged)
        shifts.push_back(tables.shift_mV);
    std::map<std::string, Coefficients> out;
    for (const auto& [name, value] : fresh.searches) {
        std::vector<double> increments;
        for (const auto& tables : aged) {
            auto found = tables.searches.find(name);
            if (found == tables.searches.end())
                fail(fresh.cell + ": the tables at " + describe(tables.shift_mV) + " have no search " + name);
            increments.push_back(found->second - value);
        }
        out[name] = fit_increment(shifts, increments);
    }
    return out;
}

}

Coefficients fit_increment(const std::vector<double>& shifts_mV, const std::vector<double>& increments)
{
    if (shifts_mV.empty() || shifts_mV.size() != increments.size())
        fail("the fit needs one increment per shift, and at least one shift");
    for (std::size_t k = 0; k < shifts_mV.size(); ++k) {
        if (!(shifts_mV[k] > 0) || !std::isfinite(shifts_mV[k]))
            fail("a training shift of " + describe(shifts_mV[k]) + " cannot be fitted");
        if (!std::isfinite(increments[k]))
            fail("the increment at " + describe(shifts_mV[k]) + " is not a number");
        for (std::size_t m = 0; m < k; ++m)
            if (shifts_mV[m] == shifts_mV[k])
                fail("the shift " + describe(shifts_mV[k]) + " is given twice");
    }

    int terms = shifts_mV.size() == 1 ? 1 : 2;
    Eigen::MatrixXd design(shifts_mV.size(), terms);
    Eigen::VectorXd observed(shifts_mV.size());
    for (std::size_t k = 0; k < shifts_mV.size(); ++k) {
        design(k, 0) = shifts_mV[k];
        if (terms == 2)
            design(k, 1) = shifts_mV[k] * shifts_mV[k];
        observed(k) = increments[k];
    }
    Eigen::VectorXd solution = design.colPivHouseholderQr().solve(observed);

    Coefficients out;
    out.b1 = solution(0);
    out.b2 = terms == 2 ? solution(1) : 0;
    Eigen::VectorXd misfit = design * solution - observed;
    out.residual = std::sqrt(misfit.squaredNorm() / shifts_mV.size());
    return out;
}

double increment(const Coefficients& coefficients, double shift_mV)
{
    return coefficients.b1 * shift_mV + coefficients.b2 * shift_mV * shift_mV;
}

CellFit fit_cell(const CellTables& fresh, const std::vector<CellTables>& aged, const std::vector<double>& training_mV)
{
    if (aged.empty())
        fail(fresh.cell + ": no aged tables to fit");
    if (fresh.shift_mV != 0)
        fail(fresh.cell + ": the fresh tables carry a shift of " + describe(fresh.shift_mV));
    CellFit out;
    out.cell = fresh.cell;
    out.corner = fresh.corner;
    for (const auto& tables : aged) {
        if (tables.cell != fresh.cell || tables.corner != fresh.corner)
            fail("the fit of " + fresh.cell + " at " + fresh.corner + " was given the tables of " + tables.cell +
                 " at " + tables.corner);
        out.shifts_mV.push_back(tables.shift_mV);
    }
    for (double shift : training_mV)
        if (std::count(out.shifts_mV.begin(), out.shifts_mV.end(), shift) != 1)
            fail(fresh.cell + " at " + fresh.corner + ": the training shift " + describe(shift) +
                 " is missing or given twice");
    if (out.shifts_mV.size() != training_mV.size())
        fail(fresh.cell + " at " + fresh.corner + ": the aged tables hold a shift that is not a training shift");

    // every point of every table
    for (const auto& arc : fresh.arcs) {
        ArcFit arc_fit;
        arc_fit.key = arc.key();
        std::vector<const Arc*> aged_arcs;
        for (const auto& tables : aged) {
            const Arc* found = find_arc(tables, arc_fit.key);
            if (!found)
                fail(fresh.cell + ": the tables at " + describe(tables.shift_mV) + " have no arc " + arc_fit.key);
            aged_arcs.push_back(found);
        }
        for (const auto& table : arc.tables) {
            TableFit table_fit;
            table_fit.name = table.name;
            std::vector<const Table*> aged_tables;
            for (std::size_t k = 0; k < aged.size(); ++k) {
                const Table* found = aged_arcs[k]->find(table.name);
                if (!found || found->index_1 != table.index_1 || found->index_2 != table.index_2 ||
                    found->values.size() != table.values.size())
                    fail(fresh.cell + ": " + arc_fit.key + " " + table.name + " at " + describe(aged[k].shift_mV) +
                         " is missing or has other indices than the fresh table");
                aged_tables.push_back(found);
            }
            for (std::size_t i = 0; i < table.values.size(); ++i) {
                table_fit.points.emplace_back();
                for (std::size_t j = 0; j < table.values[i].size(); ++j) {
                    std::vector<double> increments;
                    for (std::size_t k = 0; k < aged.size(); ++k) {
                        if (aged_tables[k]->values[i].size() != table.values[i].size())
                            fail(fresh.cell + ": " + arc_fit.key + " " + table.name + " differs in shape at " +
                                 describe(aged[k].shift_mV));
                        increments.push_back(aged_tables[k]->values[i][j] - table.values[i][j]);
                    }
                    try {
                        table_fit.points.back().push_back(fit_increment(out.shifts_mV, increments));
                    } catch (const Error& error) {
                        fail(fresh.cell + ": " + arc_fit.key + " " + table.name + " [" + std::to_string(i) + "][" +
                             std::to_string(j) + "]: " + error.what());
                    }
                }
            }
            arc_fit.tables.push_back(table_fit);
        }
        out.arcs.push_back(arc_fit);
    }

    // pin capacitances
    for (const auto& capacitance : fresh.capacitances) {
        std::vector<double> rise, fall;
        for (const auto& tables : aged) {
            const PinCapacitance* found = find_capacitance(tables, capacitance.pin);
            if (!found)
                fail(fresh.cell + ": the tables at " + describe(tables.shift_mV) + " have no capacitance of " +
                     capacitance.pin);
            rise.push_back(found->rise - capacitance.rise);
            fall.push_back(found->fall - capacitance.fall);
        }
        out.capacitances.push_back(
            {capacitance.pin, fit_increment(out.shifts_mV, rise), fit_increment(out.shifts_mV, fall)});
    }

    // each search, so that a later run can start from its prediction
    out.searches = fit_searches(fresh, aged);
    return out;
}

std::map<std::string, double> predicted_increments(const CellTables& fresh, const std::vector<CellTables>& previous,
                                                   double shift_mV)
{
    std::map<std::string, double> out;
    for (const auto& [name, coefficients] : fit_searches(fresh, previous))
        out[name] = increment(coefficients, shift_mV);
    return out;
}

CellTables aged_tables(const CellTables& fresh, const CellFit& fit, double shift_mV)
{
    if (fresh.cell != fit.cell || fresh.corner != fit.corner)
        fail("the fit of " + fit.cell + " at " + fit.corner + " cannot age the tables of " + fresh.cell);
    CellTables out = fresh;
    out.shift_mV = shift_mV;
    out.netlist.clear();
    out.notes.clear();
    out.searches.clear();
    for (auto& arc : out.arcs) {
        const ArcFit* arc_fit = nullptr;
        for (const auto& candidate : fit.arcs)
            if (candidate.key == arc.key())
                arc_fit = &candidate;
        if (!arc_fit)
            fail(fit.cell + ": the fit has no arc " + arc.key());
        for (auto& table : arc.tables) {
            const TableFit* table_fit = nullptr;
            for (const auto& candidate : arc_fit->tables)
                if (candidate.name == table.name)
                    table_fit = &candidate;
            if (!table_fit || table_fit->points.size() != table.values.size())
                fail(fit.cell + ": the fit of " + arc_fit->key + " has no " + table.name + " of this shape");
            for (std::size_t i = 0; i < table.values.size(); ++i) {
                if (table_fit->points[i].size() != table.values[i].size())
                    fail(fit.cell + ": the fit of " + arc_fit->key + " " + table.name + " differs in shape");
                for (std::size_t j = 0; j < table.values[i].size(); ++j)
                    table.values[i][j] += increment(table_fit->points[i][j], shift_mV);
            }
        }
    }
    for (auto& capacitance : out.capacitances) {
        const CapacitanceFit* found = nullptr;
        for (const auto& candidate : fit.capacitances)
            if (candidate.pin == capacitance.pin)
                found = &candidate;
        if (!found)
            fail(fit.cell + ": the fit has no capacitance of " + capacitance.pin);
        capacitance.rise += increment(found->rise, shift_mV);
        capacitance.fall += increment(found->fall, shift_mV);
    }
    return out;
}

}
