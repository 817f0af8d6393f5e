#pragma once

#include <string>

#include "characterise/deck.hpp"
#include "core/config.hpp"

namespace rivet::run {

struct Paths {
    std::string root = ".";
    std::string build() const { return root + "/build"; }
    std::string extracted(const std::string& cell) const { return build() + "/extracted/" + cell + ".spice"; }
    std::string netlist(const std::string& corner, const std::string& cell) const
    {
        return build() + "/netlists/" + corner + "/" + cell + ".sp";
    }
    std::string tables(const std::string& corner, double shift_mV, const std::string& cell) const
    {
        return build() + "/tables/" + corner + "/" + shift_folder(shift_mV) + "/" + cell + ".json";
    }
    std::string library(const std::string& corner) const { return build() + "/lib/" + corner + ".lib"; }
    std::string stress(const std::string& cell) const { return build() + "/stress/" + cell + ".csv"; }
    std::string report(const std::string& name) const { return build() + "/reports/" + name; }
    std::string derates(const std::string& corner, const std::string& cell, const std::string& age) const
    {
        return build() + "/derates/" + corner + "/" + cell + "." + age + ".tcl";
    }
    std::string training_netlist(const std::string& corner, double shift_mV, const std::string& cell) const
    {
        return build() + "/netlists/" + corner + "/" + shift_folder(shift_mV) + "/" + cell + ".sp";
    }
    std::string cross_check_tables(const std::string& corner, characterise::ModelSet models,
                                   const std::string& cell) const
    {
        std::string set = models == characterise::ModelSet::combined ? "combined" : "ngspice";
        return build() + "/crosscheck/" + corner + "/" + set + "/" + cell + ".json";
    }
};

}
