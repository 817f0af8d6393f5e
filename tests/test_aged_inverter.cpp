#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>

#include <catch2/catch_test_macros.hpp>

#include "characterise/deck.hpp"
#include "liberty/kit.hpp"
#include "spice/age.hpp"
#include "spice/measures.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using rivet::test::source_dir;

namespace {

const std::string kit = "sky130_fd_sc_hd";
const std::string inverter = "sky130_fd_sc_hd__inv_1";

}

// a gate source on the PMOS slows the rising output alone; one on an NMOS would speed up the
// fall, which a test that only asks the fall not to grow would miss
TEST_CASE("ageing the kit's inv_1 slows its rise and leaves its fall", "[aged_inverter]")
{
    auto kit_library = liberty::read_kit_library(liberty::kit_liberty_path(kit, "tt_025C_1v80"), {inverter});
    const auto& index = kit_library.cells.at(inverter).indices.at("Y/A/combinational/cell_rise");
    double slew_ns = index.index_1.front();
    double load_pf = index.index_2.back();
    REQUIRE(slew_ns == 0.01);
    REQUIRE(load_pf > 0.18);

    auto folder = scratch("aged-inverter");
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);

    // gamma 0.5 on every PMOS of the cell, 47.81 mV
    std::string fresh = liberty::kit_spice_path(kit);
    std::map<std::string, double> gammas;
    for (const auto& device : spice::read_subcircuit(fresh, inverter).devices)
        if (device.device_class == spice::DeviceClass::pmos)
            gammas[device.name] = 0.5;
    REQUIRE(gammas.size() == 1);
    std::string aged = (folder / "inverter_aged.spice").string();
    std::ofstream(aged) << spice::aged_netlist(fresh, inverter, gammas, 47.81);

    using characterise::number;
    double vdd = kit_library.conditions.nom_voltage;
    double ramp = slew_ns * 1e-9 / 0.6;
    std::string models = characterise::models_block(source_dir(), kit, characterise::ModelSet::combined, "tt",
                                                    kit_library.conditions.nom_temperature);
    std::ifstream template_file(source_dir() + "/tests/cases/aged_inverter/inverter.sp");
    std::string deck((std::istreambuf_iterator<char>(template_file)), std::istreambuf_iterator<char>());
    REQUIRE(!deck.empty());
    std::vector<spice::DeckJob> jobs;
    for (const auto& [label, netlist] : {std::pair{"fresh", fresh}, std::pair{"aged", aged}})
        jobs.push_back({label, characterise::fill(deck,
                                                  {{"label", label},
                                                   {"models_block", models},
                                                   {"netlist", netlist},
                                                   {"vdd", number(vdd)},
                                                   {"half", number(vdd / 2)},
                                                   {"rise_start", number(1e-9 - ramp / 2)},
                                                   {"rise_end", number(1e-9 + ramp / 2)},
                                                   {"fall_start", number(6e-9 - ramp / 2)},
                                                   {"fall_end", number(6e-9 + ramp / 2)},
                                                   {"load", number(load_pf * 1e-12)},
                                                   {"step", number(1e-12)}},
                                                  "tests/cases/aged_inverter/inverter.sp")});
    auto results = spice::run_decks(jobs, (folder / "runs").string(), 2);
    std::map<std::string, std::map<std::string, double>> delays;
    for (const auto& result : results)
        delays[result.name] = spice::read_measures(result.log, result.log_path,
                                                   {"inverter.cell_fall", "inverter.cell_rise"});

    double fall_change = delays["aged"]["inverter.cell_fall"] / delays["fresh"]["inverter.cell_fall"] - 1;
    double rise_change = delays["aged"]["inverter.cell_rise"] / delays["fresh"]["inverter.cell_rise"] - 1;
    INFO("fall " << delays["fresh"]["inverter.cell_fall"] << " to " << delays["aged"]["inverter.cell_fall"] << " ps");
    INFO("rise " << delays["fresh"]["inverter.cell_rise"] << " to " << delays["aged"]["inverter.cell_rise"] << " ps");
    CHECK(std::abs(fall_change) < 0.005);
    CHECK(rise_change > 0.01);
}
