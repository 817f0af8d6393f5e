#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/error.hpp"
#include "spice/netlist.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

namespace {

std::string case_path(const std::string& name) { return source_dir() + "/tests/cases/netlist/" + name; }

}

TEST_CASE("the netlist reader sorts devices into classes", "[netlist]")
{
    auto subcircuit = spice::read_subcircuit(case_path("two_devices.spice"), "inv_case");
    REQUIRE(subcircuit.ports == std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    REQUIRE(subcircuit.devices.size() == 3);
    CHECK(subcircuit.devices[0].device_class == spice::DeviceClass::nmos);
    CHECK(subcircuit.devices[1].device_class == spice::DeviceClass::pmos);
    CHECK(subcircuit.devices[1].nodes == std::vector<std::string>{"Y", "A", "VPWR", "VPB"});
    CHECK(subcircuit.devices[1].parameters == "w=1 l=0.15");
    CHECK(subcircuit.devices[2].device_class == spice::DeviceClass::capacitor);
}

TEST_CASE("an unknown device model stops the netlist reader", "[netlist]")
{
    CHECK_THROWS_WITH(spice::read_subcircuit(case_path("unknown_model.spice"), "inv_case"),
                      ContainsSubstring("unknown_model.spice:4") && ContainsSubstring("nokit_pfet"));
    CHECK_THROWS_AS(spice::classify_model("nokit_nfet"), Error);
}

TEST_CASE("a malformed device line or a missing subcircuit stops the netlist reader", "[netlist]")
{
    CHECK_THROWS_WITH(spice::read_subcircuit(case_path("short_line.spice"), "inv_case"),
                      ContainsSubstring("short_line.spice:3"));
    CHECK_THROWS_WITH(spice::read_subcircuit(case_path("two_devices.spice"), "nand_case"),
                      ContainsSubstring("no subcircuit named nand_case"));
    CHECK_THROWS_AS(spice::read_subcircuit(case_path("absent.spice"), "inv_case"), Error);
}
