#include "core/error.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "source_dir.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <optional>
#include <string>
#include <vector>

using namespace rivet::liberty;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::StartsWith;
using Catch::Matchers::WithinRel;
using rivet::test::source_dir;

namespace {

std::string case_path(const std::string& name)
{
    return source_dir() + "/tests/cases/liberty/" + name;
}

// sets PDK_ROOT for one test and puts the old value back
class ScopedPdkRoot {
public:
    explicit ScopedPdkRoot(const char* value)
    {
        if (const char* old = std::getenv("PDK_ROOT"))
            saved_ = old;
        if (value != nullptr)
            setenv("PDK_ROOT", value, 1);
        else
            unsetenv("PDK_ROOT");
    }

    ~ScopedPdkRoot()
    {
        if (saved_)
            setenv("PDK_ROOT", saved_->c_str(), 1);
        else
            unsetenv("PDK_ROOT");
    }

private:
    std::optional<std::string> saved_;
};

}

TEST_CASE("parser keeps quoted lists whole and tracks lines", "[liberty]")
{
    const Group library = parse_file(case_path("good.lib"));

    CHECK(library.name == "library");
    CHECK(library.args == std::vector<std::string>{"case_tt_025C_1v80"});
    CHECK(library.line == 1);

    const ComplexAttribute* load_unit = library.find_complex("capacitive_load_unit");
    REQUIRE(load_unit != nullptr);
    CHECK(load_unit->values == std::vector<std::string>{"1.0000000000", "pf"});
    CHECK(load_unit->line == 9);

    const SimpleAttribute* wire_load_mode = library.find_simple("default_wire_load_mode");
    REQUIRE(wire_load_mode != nullptr);
    CHECK(wire_load_mode->value == "top");
    CHECK(wire_load_mode->line == 39);

    const std::vector<const Group*> cells = library.find_groups("cell");
    REQUIRE(cells.size() == 2);
    CHECK(cells[0]->line == 47);
    const Group* data_pin = cells[0]->find_groups("pin")[1];
    const Group& fall = data_pin->find_groups("timing")[0]->groups[0];
    CHECK(fall.name == "fall_constraint");
    CHECK(fall.args == std::vector<std::string>{"vio_2_2"});
    CHECK(fall.line == 74);
    const ComplexAttribute* values = fall.find_complex("values");
    REQUIRE(values != nullptr);
    CHECK(values->values == std::vector<std::string>{"0.1100000000, 0.3000000000", "-0.0200000000, 0.2000000000"});
    CHECK(values->line == 77);
    CHECK(data_pin->find_groups("timing")[0]->find_simple("related_pin")->line == 80);
}

TEST_CASE("good library header is read back exactly", "[liberty]")
{
    const std::string path = case_path("good.lib");
    const KitConditions kit = read_kit_library(path, {}).conditions;

    CHECK(kit.path == path);
    CHECK(kit.library_name == "case_tt_025C_1v80");
    CHECK(kit.technology == "cmos");
    CHECK(kit.delay_model == "table_lookup");
    CHECK(kit.time_unit == "1ns");
    CHECK(kit.voltage_unit == "1V");
    CHECK(kit.current_unit == "1mA");
    CHECK(kit.leakage_power_unit == "1nW");
    CHECK(kit.pulling_resistance_unit == "1kohm");
    CHECK(kit.capacitive_load_value == 1.0);
    CHECK(kit.capacitive_load_unit == "pf");

    CHECK(kit.input_threshold_pct_rise == 50.0);
    CHECK(kit.input_threshold_pct_fall == 45.0);
    CHECK(kit.output_threshold_pct_rise == 55.0);
    CHECK(kit.output_threshold_pct_fall == 40.0);
    CHECK(kit.slew_lower_threshold_pct_rise == 20.0);
    CHECK(kit.slew_lower_threshold_pct_fall == 10.0);
    CHECK(kit.slew_upper_threshold_pct_rise == 80.0);
    CHECK(kit.slew_upper_threshold_pct_fall == 90.0);
    CHECK(kit.slew_derate_from_library == 0.6);

    CHECK(kit.nom_process == 1.0);
    CHECK(kit.nom_voltage == 1.8);
    CHECK(kit.nom_temperature == 25.0);
    CHECK(kit.default_operating_conditions == "case_tt");
    CHECK(kit.operating_conditions_name == "case_tt");
    CHECK(kit.operating_process == 1.1);
    CHECK(kit.operating_voltage == 1.75);
    CHECK(kit.operating_temperature == 27.0);
    CHECK(kit.tree_type == "balanced_tree");

    const std::vector<std::pair<std::string, double>> supplies{{"VPWR", 1.8}, {"VGND", 0.0}};
    CHECK(kit.voltage_map == supplies);
}

TEST_CASE("good library cell indices are read back exactly", "[liberty]")
{
    const KitLibrary kit = read_kit_library(case_path("good.lib"), {"case__dff_1", "case__inv_1"});
    REQUIRE(kit.cells.size() == 2);

    const KitCell& flop = kit.cells.at("case__dff_1");
    CHECK(flop.name == "case__dff_1");
    CHECK(flop.indices.size() == 7);

    for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        const TableIndex& delay = flop.indices.at(index_key("Q", "CLK", "rising_edge", table));
        CHECK(delay.template_name == "del_2_3");
        CHECK(delay.index_1 == std::vector<double>{0.01, 1.5});
        CHECK(delay.index_2 == std::vector<double>{0.0005, 0.0123, 0.162});
    }

    for (const char* table : {"rise_constraint", "fall_constraint"}) {
        const TableIndex& setup = flop.indices.at(index_key("D", "CLK", "setup_rising", table));
        CHECK(setup.template_name == "vio_2_2");
        CHECK(setup.index_1 == std::vector<double>{0.01, 0.5});
        CHECK(setup.index_2 == std::vector<double>{0.02, 0.75});
    }

    const TableIndex& pulse = flop.indices.at("CLK/CLK/min_pulse_width/rise_constraint");
    CHECK(pulse.template_name == "pulse_3");
    CHECK(pulse.index_1 == std::vector<double>{0.01, 0.5, 1.5});
    CHECK(pulse.index_2.empty());

    const KitCell& inverter = kit.cells.at("case__inv_1");
    REQUIRE(inverter.indices.size() == 1);
    const TableIndex& rise = inverter.indices.at("Y/A/combinational/cell_rise");
    CHECK(rise.template_name == "del_1_2");
    CHECK(rise.index_1 == std::vector<double>{0.01, 1.5});
}

TEST_CASE("garbled line names file and line", "[liberty]")
{
    const std::string path = case_path("garbled.lib");
    REQUIRE_THROWS_MATCHES(read_kit_library(path, {}), rivet::Error,
                           MessageMatches(StartsWith(path + ":18:") && ContainsSubstring("'0.6000000000'")));
}

TEST_CASE("syntax errors give file and line", "[liberty]")
{
    const std::string group = case_path("unclosed_group.lib");
    REQUIRE_THROWS_MATCHES(parse_file(group), rivet::Error,
                           MessageMatches(StartsWith(group + ":8:") && ContainsSubstring("'library'")
                                          && ContainsSubstring("line 1")));

    const std::string comment = case_path("unclosed_comment.lib");
    REQUIRE_THROWS_MATCHES(parse_file(comment), rivet::Error,
                           MessageMatches(StartsWith(comment + ":3:") && ContainsSubstring("comment")));

    const std::string string = case_path("unclosed_string.lib");
    REQUIRE_THROWS_MATCHES(parse_file(string), rivet::Error,
                           MessageMatches(StartsWith(string + ":3:") && ContainsSubstring("string")));

    const std::string stray = case_path("stray_token.lib");
    REQUIRE_THROWS_MATCHES(parse_file(stray), rivet::Error,
                           MessageMatches(StartsWith(stray + ":3:") && ContainsSubstring("1ps")));

    REQUIRE_THROWS_MATCHES(parse_file(case_path("absent.lib")), rivet::Error,
                           MessageMatches(StartsWith(case_path("absent.lib") + ":")));
}

TEST_CASE("missing semicolon is accepted only at a line end", "[liberty]")
{
    const Group library = parse_text("library (x) {\n  a : 1\n  b(2, \"3, 4\")\n  c : 5 ; }\n", "inline.lib");
    CHECK(library.find_simple("a")->value == "1");
    CHECK(library.find_complex("b")->values == std::vector<std::string>{"2", "3, 4"});
    CHECK(library.find_simple("c")->line == 4);

    REQUIRE_THROWS_MATCHES(parse_text("library (x) {\n  a : 1 b : 2 ;\n}\n", "inline.lib"), rivet::Error,
                           MessageMatches(StartsWith("inline.lib:2:")));
    REQUIRE_THROWS_MATCHES(parse_text("library (x) {\n  a : 1 \\\n  b : 2 ;\n}\n", "inline.lib"), rivet::Error,
                           MessageMatches(StartsWith("inline.lib:3:")));
    REQUIRE_THROWS_MATCHES(parse_text("library (x) {\n}\n}\n", "inline.lib"), rivet::Error,
                           MessageMatches(StartsWith("inline.lib:3:")));
}

TEST_CASE("missing attribute names it and the file", "[liberty]")
{
    const std::string path = case_path("no_slew_derate.lib");
    REQUIRE_THROWS_MATCHES(read_kit_library(path, {}), rivet::Error,
                           MessageMatches(StartsWith(path + ":1:") && ContainsSubstring("slew_derate_from_library")));
}

TEST_CASE("non-numeric value of a numeric attribute fails", "[liberty]")
{
    const std::string path = case_path("bad_number.lib");
    REQUIRE_THROWS_MATCHES(read_kit_library(path, {}), rivet::Error,
                           MessageMatches(StartsWith(path + ":20:") && ContainsSubstring("nom_voltage")
                                          && ContainsSubstring("1.8V")));
}

TEST_CASE("requested cell missing from the library fails", "[liberty]")
{
    const std::string path = case_path("good.lib");
    REQUIRE_THROWS_MATCHES(read_kit_library(path, {"case__dff_1", "case__nand2_1"}), rivet::Error,
                           MessageMatches(StartsWith(path + ":") && ContainsSubstring("case__nand2_1")));
}

TEST_CASE("table without index_1 fails", "[liberty]")
{
    const std::string path = case_path("no_index.lib");
    REQUIRE_THROWS_MATCHES(read_kit_library(path, {"case__inv_1"}), rivet::Error,
                           MessageMatches(StartsWith(path + ":52:") && ContainsSubstring("index_1")));
}

TEST_CASE("one key from two timing groups fails naming both lines", "[liberty]")
{
    const std::string path = case_path("duplicate_timing.lib");
    REQUIRE_THROWS_MATCHES(read_kit_library(path, {"case__inv_1"}), rivet::Error,
                           MessageMatches(StartsWith(path + ":60:") && ContainsSubstring("Y/A/combinational/cell_rise")
                                          && ContainsSubstring("line 52")));
}

TEST_CASE("unknown kit and missing kit files fail", "[liberty]")
{
    REQUIRE_THROWS_MATCHES(kit_liberty_path("nokit", "tt_025C_1v80"), rivet::Error,
                           MessageMatches(ContainsSubstring("unknown kit 'nokit': rivet-age knows sky130_fd_sc_hd")));
    REQUIRE_THROWS_MATCHES(kit_lef_path("nokit"), rivet::Error,
                           MessageMatches(ContainsSubstring("unknown kit 'nokit'")));
    REQUIRE_THROWS_MATCHES(kit_model_folder("nokit"), rivet::Error,
                           MessageMatches(ContainsSubstring("unknown kit 'nokit'")));

    const std::string root = case_path("pdk");
    const std::string kit_folder = root + "/sky130A/libs.ref/sky130_fd_sc_hd";
    {
        ScopedPdkRoot pdk_root(root.c_str());
        REQUIRE_THROWS_MATCHES(kit_liberty_path("sky130_fd_sc_hd", "xx_000C_0v00"), rivet::Error,
                               MessageMatches(ContainsSubstring(kit_folder + "/lib/sky130_fd_sc_hd__xx_000C_0v00.lib")));
        REQUIRE_THROWS_MATCHES(kit_lef_path("sky130_fd_sc_hd"), rivet::Error,
                               MessageMatches(ContainsSubstring(kit_folder + "/lef/sky130_fd_sc_hd.lef")));
    }
    {
        ScopedPdkRoot pdk_root(nullptr);
        REQUIRE_THROWS_MATCHES(kit_liberty_path("sky130_fd_sc_hd", "tt_025C_1v80"), rivet::Error,
                               MessageMatches(ContainsSubstring("PDK_ROOT")));
    }
}

TEST_CASE("LEF area comes from the macro's SIZE", "[liberty]")
{
    const std::string path = case_path("cells.lef");
    CHECK_THAT(read_lef_area(path, "case__inv_1"), WithinRel(1.38 * 2.72, 1e-12));
    CHECK_THAT(read_lef_area(path, "case__dff_1"), WithinRel(5.06 * 2.72, 1e-12));

    REQUIRE_THROWS_MATCHES(read_lef_area(path, "case__nand2_1"), rivet::Error,
                           MessageMatches(StartsWith(path + ":") && ContainsSubstring("case__nand2_1")));
    REQUIRE_THROWS_MATCHES(read_lef_area(path, "case__fill_1"), rivet::Error,
                           MessageMatches(StartsWith(path + ":30:") && ContainsSubstring("SIZE")));
}

TEST_CASE("kit Liberty gives the dfxtp_1 indices", "[liberty][kit]")
{
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    const KitLibrary tt = read_kit_library(kit_liberty_path("sky130_fd_sc_hd", "tt_025C_1v80"), {cell});
    const KitCell& flop = tt.cells.at(cell);
    CHECK_NOTHROW(kit_model_folder("sky130_fd_sc_hd"));

    const TableIndex& rise = flop.indices.at("Q/CLK/rising_edge/cell_rise");
    REQUIRE(rise.index_1.size() == 7);
    CHECK(rise.index_1.front() == 0.01);
    CHECK(rise.index_2.size() == 7);

    const TableIndex& setup = flop.indices.at("D/CLK/setup_rising/rise_constraint");
    CHECK(setup.index_1.size() == 3);
    CHECK(setup.index_2.size() == 3);

    const KitLibrary ss = read_kit_library(kit_liberty_path("sky130_fd_sc_hd", "ss_100C_1v60"), {cell});
    CHECK(ss.cells.at(cell).indices.at("Q/CLK/rising_edge/cell_rise").index_1.size() == 7);
}
