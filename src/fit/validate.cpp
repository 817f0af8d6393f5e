#include "fit/validate.hpp"

#include <algorithm>
#include <cmath>

#include "core/error.hpp"
#include "fit/fit.hpp"

namespace rivet::fit {

namespace {

bool is_constraint(const std::string& klass)
{
    return klass == "setup" || klass == "hold" || klass == "recovery" || klass == "removal" || klass == "pulse width";
}

const Table& twin(const CellTables& tables, const Arc& arc, const Table& table, const std::string& what)
{
    for (const auto& candidate : tables.arcs)
        if (candidate.key() == arc.key())
            if (const Table* found = candidate.find(table.name)) {
                if (found->index_1 != table.index_1 || found->index_2 != table.index_2 ||
                    found->values.size() != table.values.size())
                    fail(tables.cell + ": the " + what + " " + arc.key() + " " + table.name + " has other indices");
                return *found;
            }
    fail(tables.cell + ": the " + what + " tables have no " + arc.key() + " " + table.name);
}

}

std::string table_class(const Arc& arc, const Table& table)
{
    if (table.name == "cell_rise" || table.name == "cell_fall")
        return "delay";
    if (table.name == "rise_transition" || table.name == "fall_transition")
        return "slew";
    if (arc.timing_type.rfind("setup_", 0) == 0)
        return "setup";
    if (arc.timing_type.rfind("hold_", 0) == 0)
        return "hold";
    if (arc.timing_type.rfind("recovery_", 0) == 0)
        return "recovery";
    if (arc.timing_type.rfind("removal_", 0) == 0)
        return "removal";
    if (arc.timing_type == "min_pulse_width")
        return "pulse width";
    fail("no validation class for " + arc.key() + " " + table.name);
}

double value_limit_ps(const std::string& klass, double direct_ps, const Bounds& bounds)
{
    if (is_constraint(klass))
        return bounds.constraint_ps;
    return std::max(bounds.delay_pct / 100 * std::abs(direct_ps), bounds.delay_ps);
}

double increment_limit_ps(const std::string& klass, double direct_increment_ps, const Bounds& bounds)
{
    if (is_constraint(klass))
        return std::max(bounds.constraint_increment_pct / 100 * std::abs(direct_increment_ps),
                        bounds.constraint_increment_ps);
    return std::max(bounds.delay_increment_pct / 100 * std::abs(direct_increment_ps), bounds.delay_increment_ps);
}

double PointCheck::value_use() const { return std::abs(value_error_ps) / value_limit_ps; }
double PointCheck::increment_use() const { return std::abs(increment_error_ps) / increment_limit_ps; }

namespace {

const PointCheck& worst_by(const std::vector<PointCheck>& points, double (PointCheck::*use)() const, const char* what)
{
    if (points.empty())
        fail(std::string("no points to pick the worst ") + what + " from");
    const PointCheck* out = &points.front();
    for (const auto& point : points)
        if ((point.*use)() > ((*out).*use)())
            out = &point;
    return *out;
}

}

const PointCheck& worst_value(const std::vector<PointCheck>& points)
{
    return worst_by(points, &PointCheck::value_use, "value");
}

const PointCheck& worst_increment(const std::vector<PointCheck>& points)
{
    return worst_by(points, &PointCheck::increment_use, "increment");
}

Validation validate(const CellTables& fresh, const CellTables& fitted, const CellTables& direct, const Bounds& bounds)
{
    if (fitted.cell != fresh.cell || direct.cell != fresh.cell)
        fail("validation of " + fresh.cell + " was given the tables of " + fitted.cell + " and " + direct.cell);
    if (std::abs(fitted.shift_mV - direct.shift_mV) > 1e-9)
        fail(fresh.cell + ": the fitted tables at " + std::to_string(fitted.shift_mV) +
             " mV are judged against a direct run at " + std::to_string(direct.shift_mV) + " mV");

    Validation out;
    out.cell = fresh.cell;
    out.shift_mV = direct.shift_mV;
    for (const auto& arc : fresh.arcs)
        for (const auto& table : arc.tables) {
            const Table& fit_table = twin(fitted, arc, table, "fitted");
            const Table& direct_table = twin(direct, arc, table, "direct");
            std::string klass = table_class(arc, table);
            for (std::size_t i = 0; i < table.values.size(); ++i)
                for (std::size_t j = 0; j < table.values[i].size(); ++j) {
                    PointCheck point;
                    point.klass = klass;
                    point.arc = arc.key();
                    point.table = table.name;
                    point.i = i;
                    point.j = j;
                    point.fresh_ps = table.values[i][j] * 1e3;
                    point.fitted_ps = fit_table.values.at(i).at(j) * 1e3;
                    point.direct_ps = direct_table.values.at(i).at(j) * 1e3;
                    if (!std::isfinite(point.fresh_ps) || !std::isfinite(point.fitted_ps) ||
                        !std::isfinite(point.direct_ps))
                        fail(fresh.cell + ": " + point.arc + " " + table.name + " has no value at [" +
                             std::to_string(i) + "][" + std::to_string(j) + "]");
                    point.value_error_ps = point.fitted_ps - point.direct_ps;
                    point.value_limit_ps = value_limit_ps(klass, point.direct_ps, bounds);
                    double direct_increment = point.direct_ps - point.fresh_ps;
                    point.increment_error_ps = (point.fitted_ps - point.fresh_ps) - direct_increment;
                    point.increment_limit_ps = increment_limit_ps(klass, direct_increment, bounds);
                    out.points.push_back(point);
                }
        }
    if (out.points.empty())
        fail(fresh.cell + ": no table points to validate");

    for (const char* klass : {"delay", "slew", "setup", "hold", "recovery", "removal", "pulse width"}) {
        std::vector<PointCheck> members;
        for (const auto& point : out.points)
            if (point.klass == klass)
                members.push_back(point);
        if (members.empty())
            continue;
        ClassSummary summary;
        summary.klass = klass;
        summary.points = static_cast<int>(members.size());
        for (const auto& point : members)
            if (point.value_use() > 1 || point.increment_use() > 1)
                ++summary.failed;
        summary.worst_value = worst_value(members);
        summary.worst_increment = worst_increment(members);
        out.passed = out.passed && summary.failed == 0;
        out.classes.push_back(summary);
    }
    return out;
}

std::vector<ArcMiss> missed_arcs(const Validation& validation)
{
    std::vector<ArcMiss> out;
    for (const auto& point : validation.points) {
        if (point.value_use() <= 1 && point.increment_use() <= 1)
            continue;
        auto use = [](const PointCheck& check) { return std::max(check.value_use(), check.increment_use()); };
        auto found = std::find_if(out.begin(), out.end(), [&](const ArcMiss& miss) { return miss.arc == point.arc; });
        if (found == out.end()) {
            out.push_back({point.arc, 1, point});
            continue;
        }
        ++found->failed;
        if (use(point) > use(found->worst))
            found->worst = point;
    }
    return out;
}

}
