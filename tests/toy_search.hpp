#pragma once

#include <algorithm>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "spice/runner.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

namespace rivet::test {

// a search of the production template on a toy deck under tests/cases/, whose output q follows
// the deck's own parameters and off
struct ToySearch {
    std::string name;
    double boundary = 1e-9;
    double tight = 0;
    double relaxed = 2e-9;
    double level = 1.8;
    int slope = 0;
    int gate = 1;
    bool tight_may_pass = false;
    double start_lo = -1;                  // an aged start; below zero searches as fresh
    double start_hi = -1;
    characterise::Rule rule = characterise::Rule::push_out;
    double want = 1.8;
    std::string deck = "search/toy.sp";
    std::map<std::string, double> params = {};   // a deck other than search/toy.sp takes these in place of lvl, slope and gate
    std::optional<characterise::SearchLimits> limits = std::nullopt;   // in place of the fresh or aged ones
    double edge = 1e-9, read = 2.5e-9;     // s; the watch of the rail rule ends 2 ns past the read
    double fall_lo = -1;                   // fallback bracket; below zero it is the whole range
    double fall_hi = -1;
    std::string reference = "r_toy";      // a shared reference of that name, which the toy times unless
    bool times_reference = true;           // told that an earlier toy of its deck did
    bool lazy_ends = false;                // halve before trying the bracket's ends
};

// runs each toy search through the production search template, one deck each
inline std::vector<spice::DeckResult> run_toys(const std::vector<ToySearch>& toys)
{
    using characterise::number;
    std::string root = source_dir();
    std::string search = characterise::read_template(root, "search.ctl");
    std::vector<spice::DeckJob> jobs;
    for (const auto& case_ : toys) {
        std::map<std::string, double> params = case_.params;
        if (case_.deck == "search/toy.sp")
            params = {{"lvl", case_.level}, {"slope", case_.slope}, {"gate", case_.gate}};
        params["boundary"] = case_.boundary;
        std::string alterparams;
        for (const auto& [name, value] : params)
            alterparams += "alterparam " + name + " = " + number(value) + "\n";
        alterparams.pop_back();

        characterise::SearchLimits limits = case_.limits       ? *case_.limits
                                            : case_.start_lo < 0 ? characterise::SearchLimits{}
                                                                 : characterise::aged_limits();
        double watch = case_.rule == characterise::Rule::rail ? case_.read + characterise::rail_watch : case_.read;
        double stop = std::max(3e-9, watch + 0.5e-9);
        characterise::Values values = {
            {"name", case_.name},
            {"params", alterparams},
            {"tight", number(case_.tight)},
            {"relaxed", number(case_.relaxed)},
            {"want", number(case_.want)},
            {"edge", number(case_.edge)},
            {"read", number(case_.read)},
            {"watch", number(watch)},
            {"stop", number(stop)},
            {"step", "1e-12"},
            {"edge_shift", "0"},
            {"output", "q"},
            {"half", "0.9"},
            {"level_margin", number(characterise::level_margin * 1.8)},
            {"rule", std::to_string(static_cast<int>(case_.rule))},
            {"peak", case_.want > 0.9 ? "min" : "max"},
            {"start_lo", number(case_.start_lo < 0 ? case_.tight : case_.start_lo)},
            {"start_hi", number(case_.start_hi < 0 ? case_.relaxed : case_.start_hi)},
            {"widenings", std::to_string(limits.widenings)},
            {"degrade", number(limits.degrade)},
            {"tolerance", number(limits.tolerance)},
            {"max_transients", std::to_string(limits.max_transients)},
            {"retry_step", "5e-13"},
            {"tight_may_pass", case_.tight_may_pass ? "1" : "0"},
            {"fall_lo", number(case_.fall_lo < 0 ? case_.tight : case_.fall_lo)},
            {"fall_hi", number(case_.fall_hi < 0 ? case_.relaxed : case_.fall_hi)},
            {"reference", case_.reference},
            {"lazy_ends", case_.lazy_ends ? "1" : "0"},
            {"times_reference", case_.times_reference && case_.rule == characterise::Rule::push_out ? "1" : "0"}};
        std::string control = characterise::fill(search, values, "decks/search.ctl");
        std::string toy = characterise::read_template(root, "../tests/cases/" + case_.deck);
        jobs.push_back({case_.name, characterise::fill(toy, {{"control", control}}, case_.deck)});
    }
    // ctest runs the cases side by side, so each takes a folder of its own
    auto folder = scratch("search-" + toys.front().name);
    return spice::run_decks(jobs, folder.string(), 2);
}

inline std::vector<std::string> outputs(const std::string& name, bool with_value = true)
{
    std::vector<std::string> names = {name + ".error", name + ".transients", name + ".limited", name + ".retries",
                                      name + ".widened", name + ".reference"};
    if (with_value)
        names.push_back(name);
    return names;
}

}
