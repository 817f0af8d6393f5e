#include "core/config.hpp"

#include <algorithm>
#include <cstdio>
#include <set>

#include <toml++/toml.hpp>

#include "core/error.hpp"

namespace rivet {

namespace {

void check_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where)
{
    for (const auto& [key, value] : table)
        if (!known.count(std::string(key.str())))
            fail(where + ": unknown key '" + std::string(key.str()) + "'");
}

double require_number(const toml::table& table, const char* key, const std::string& where)
{
    auto value = table[key].value<double>();
    if (!value)
        fail(where + ": '" + key + "' must be given as a number");
    return *value;
}

std::vector<std::string> string_list(const toml::table& table, const char* key, const std::string& owner)
{
    std::vector<std::string> out;
    if (!table.contains(key))
        return out;
    auto* list = table[key].as_array();
    if (!list)
        fail(owner + ": '" + key + "' must be a list");
    for (const auto& node : *list) {
        auto text = node.value<std::string>();
        if (!text)
            fail(owner + ": every entry of '" + key + "' must be a string");
        out.push_back(*text);
    }
    return out;
}

nbti::RateConstants read_rates(const toml::table& table, const std::string& where)
{
    return {require_number(table, "k_f", where), require_number(table, "k_r", where),
            require_number(table, "N_0", where), require_number(table, "D_H2", where)};
}

nbti::Law read_law(const toml::table& table, const std::string& where)
{
    check_keys(table, {"k_f", "k_r", "N_0", "D_H2", "stress_temperature", "year_days", "calibration"}, where);
    nbti::Law law;
    law.rates = read_rates(table, where);
    law.stress_temperature = require_number(table, "stress_temperature", where);
    law.year_days = require_number(table, "year_days", where);
    auto* calibration = table["calibration"].as_table();
    if (!calibration)
        fail(where + ": the law needs its [nbti.calibration]");
    std::string calibration_where = where + ".calibration";
    check_keys(*calibration, {"k_f", "k_r", "N_0", "D_H2", "shift_mV", "years"}, calibration_where);
    law.calibration_rates = read_rates(*calibration, calibration_where);
    law.calibration_shift_mV = require_number(*calibration, "shift_mV", calibration_where);
    law.calibration_years = require_number(*calibration, "years", calibration_where);
    nbti::check(law, where);
    return law;
}

}

std::vector<LibraryCorner> RunConfig::library_corners() const
{
    std::vector<LibraryCorner> out;
    for (const auto& corner : corners) {
        out.push_back({corner.name, corner, nullptr, 0});
        for (const auto& age_name : corner.ages)
            for (const auto& age : ages)
                if (age.name == age_name)
                    out.push_back({corner.name + "_" + age.name, corner, &age, nbti::shift_mV(law, age.years)});
    }
    return out;
}

LibraryCorner RunConfig::library_corner(const std::string& name) const
{
    for (const auto& corner : library_corners())
        if (corner.name == name)
            return corner;
    fail(path + ": no corner named " + name);
}

const CornerConfig& RunConfig::corner(const std::string& name) const
{
    for (const auto& corner : corners)
        if (corner.name == name)
            return corner;
    fail(path + ": no corner named " + name);
}

RunConfig read_config(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail(path + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    }
    // [spot] and [offgrid] belong to their checks, which read them on their own
    check_keys(root, {"kit", "extract_config", "workers", "deck_parts", "cells", "corner", "age", "nbti", "training_mV",
                      "spot", "offgrid"},
               path);

    RunConfig config;
    config.path = path;
    auto require_string = [&](const char* key) {
        auto value = root[key].value<std::string>();
        if (!value)
            fail(path + ": '" + key + "' must be given as a string");
        return *value;
    };
    config.kit = require_string("kit");
    config.extract_config = require_string("extract_config");

    auto workers = root["workers"].value<int64_t>();
    if (!workers || *workers < 1)
        fail(path + ": 'workers' must be a whole number of at least 1");
    config.workers = static_cast<int>(*workers);
    if (root.contains("deck_parts")) {
        auto parts = root["deck_parts"].value<int64_t>();
        if (!parts || *parts < 1 || !root["deck_parts"].is_integer())
            fail(path + ": 'deck_parts' must be a whole number of at least 1");
        config.deck_parts = static_cast<int>(*parts);
    }

    auto* cells = root["cells"].as_array();
    if (!cells || cells->empty())
        fail(path + ": 'cells' must list at least one cell");
    for (const auto& cell : *cells) {
        auto name = cell.value<std::string>();
        if (!name)
            fail(path + ": every entry of 'cells' must be a string");
        config.cells.push_back(*name);
    }

    auto* corners = root["corner"].as_array();
    if (!corners || corners->empty())
        fail(path + ": at least one [[corner]] is needed");
    for (const auto& node : *corners) {
        auto* table = node.as_table();
        if (!table)
            fail(path + ": [[corner]] must be a table");
        check_keys(*table, {"name", "time_scale", "ages", "no_library", "cross_check", "validate", "leave_out_misses"},
                   path + " [[corner]]");
        CornerConfig corner;
        auto name = (*table)["name"].value<std::string>();
        if (!name)
            fail(path + ": a [[corner]] has no name");
        corner.name = *name;
        corner.process = corner.name.substr(0, 2);
        static const std::set<std::string> processes = {"tt", "ss", "ff", "sf", "fs"};
        if (!processes.count(corner.process))
            fail(path + ": corner " + corner.name + " does not start with a process (tt, ss, ff, sf, fs)");
        corner.time_scale = (*table)["time_scale"].value_or(1.0);
        if (corner.time_scale < 1)
            fail(path + ": corner " + corner.name + " has a time_scale below 1");
        std::string owner = path + ": corner " + corner.name;
        corner.ages = string_list(*table, "ages", owner);
        if ((*table).contains("no_library")) {
            auto reason = (*table)["no_library"].value<std::string>();
            if (!reason || reason->empty())
                fail(owner + ": 'no_library' must give its reason as a string");
            corner.no_library = *reason;
        }
        corner.validate = string_list(*table, "validate", owner);
        for (const auto& age_name : corner.validate)
            if (std::find(corner.ages.begin(), corner.ages.end(), age_name) == corner.ages.end())
                fail(owner + " validates age '" + age_name + "', which it does not list");
        if ((*table).contains("leave_out_misses")) {
            auto leave = (*table)["leave_out_misses"].value<bool>();
            if (!leave || !(*table)["leave_out_misses"].is_boolean())
                fail(owner + ": 'leave_out_misses' must be true or false");
            if (*leave && corner.validate.empty())
                fail(owner + ": 'leave_out_misses' needs an age to validate");
            corner.leave_out_misses = *leave;
        }
        corner.cross_check = string_list(*table, "cross_check", owner);
        config.corners.push_back(corner);
    }

    if (auto* ages = root["age"].as_array())
        for (const auto& node : *ages) {
            auto* table = node.as_table();
            if (!table)
                fail(path + ": [[age]] must be a table");
            check_keys(*table, {"name", "years"}, path + " [[age]]");
            auto name = (*table)["name"].value<std::string>();
            auto years = (*table)["years"].value<double>();
            if (!name || !years || *years <= 0)
                fail(path + ": every [[age]] needs a name and a positive number of years");
            config.ages.push_back({*name, *years});
        }
    else if (root.contains("age"))
        fail(path + ": 'age' must be an array of tables");

    bool aged = false;
    for (const auto& corner : config.corners)
        for (const auto& age_name : corner.ages) {
            aged = true;
            bool known = false;
            for (const auto& age : config.ages)
                known = known || age.name == age_name;
            if (!known)
                fail(path + ": corner " + corner.name + " lists age '" + age_name + "', which no [[age]] defines");
        }
    if (auto* shifts = root["training_mV"].as_array())
        for (const auto& node : *shifts) {
            auto shift = node.value<double>();
            if (!shift || !(*shift > 0) ||
                std::find(config.training_mV.begin(), config.training_mV.end(), *shift) != config.training_mV.end())
                fail(path + ": every entry of 'training_mV' must be a distinct shift above 0");
            config.training_mV.push_back(*shift);
        }
    else if (root.contains("training_mV"))
        fail(path + ": 'training_mV' must be a list");
    if (aged && config.training_mV.size() < 2)
        fail(path + ": aged corners are fitted, and need at least two shifts in 'training_mV'");
    std::sort(config.training_mV.begin(), config.training_mV.end());
    if (auto* nbti = root["nbti"].as_table())
        config.law = read_law(*nbti, path + " [nbti]");
    else if (aged)
        fail(path + ": aged corners need the [nbti] law");
    return config;
}

std::string shift_folder(double shift_mV)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%gmV", shift_mV);
    return buffer;
}

}
