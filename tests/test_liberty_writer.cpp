#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <string>

#include "core/cell.hpp"
#include "core/error.hpp"
#include "core/tables.hpp"
#include "liberty/writer.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

namespace {

std::string cases() { return source_dir() + "/tests/cases/writer/"; }

rivet::liberty::KitConditions sample_kit() {
    rivet::liberty::KitConditions kit;
    kit.path = "sample_kit.lib";
    kit.library_name = "sample_kit_corner";
    kit.technology = "cmos";
    kit.delay_model = "table_lookup";
    kit.time_unit = "1ns";
    kit.voltage_unit = "1V";
    kit.current_unit = "1mA";
    kit.leakage_power_unit = "1nW";
    kit.pulling_resistance_unit = "1kohm";
    kit.capacitive_load_value = 1.0;
    kit.capacitive_load_unit = "pf";
    kit.input_threshold_pct_rise = 48.5;
    kit.input_threshold_pct_fall = 49.5;
    kit.output_threshold_pct_rise = 51.5;
    kit.output_threshold_pct_fall = 52.5;
    kit.slew_lower_threshold_pct_rise = 21.5;
    kit.slew_lower_threshold_pct_fall = 22.5;
    kit.slew_upper_threshold_pct_rise = 78.5;
    kit.slew_upper_threshold_pct_fall = 79.5;
    kit.slew_derate_from_library = 0.75;
    kit.nom_process = 1.25;
    kit.nom_voltage = 1.7;
    kit.nom_temperature = 31.0;
    kit.default_operating_conditions = "sample_conditions";
    kit.operating_conditions_name = "sample_conditions";
    kit.operating_process = 1.25;
    kit.operating_voltage = 1.7;
    kit.operating_temperature = 31.0;
    kit.tree_type = "balanced_tree";
    kit.voltage_map = {{"VPWR", 1.7}, {"VGND", 0.0}, {"VPB", 1.7}, {"VNB", 0.0}};
    return kit;
}

rivet::CellDescription sample_description() {
    rivet::CellDescription cell;
    cell.name = "sample_dff";
    cell.kind = "flip_flop";
    cell.pins = {{"CLK", "input", true, ""}, {"D", "input", false, ""}, {"Q", "output", false, "IQ"}};
    cell.pg_pins = {{"VPWR", "primary_power", "VPB"},
                    {"VGND", "primary_ground", "VNB"},
                    {"VPB", "nwell", ""},
                    {"VNB", "pwell", ""}};
    cell.ff = {"IQ", "IQ_N", "CLK", "D", ""};
    cell.arcs = {{"Q", "CLK", "rising_edge", "non_unate", {}},
                 {"D", "CLK", "setup_rising", "", {}},
                 {"D", "CLK", "hold_rising", "", {}},
                 {"CLK", "CLK", "min_pulse_width", "", {}}};
    cell.stress_probability = {{"D", 0.5}};
    return cell;
}

// rows step by 0.01 and columns by 0.001 from base, so every entry differs
std::vector<std::vector<double>> grid(double base, std::size_t rows, std::size_t columns) {
    std::vector<std::vector<double>> values(rows, std::vector<double>(columns));
    for (std::size_t i = 0; i < rows; ++i)
        for (std::size_t j = 0; j < columns; ++j)
            values[i][j] = base + 0.01 * static_cast<double>(i) + 0.001 * static_cast<double>(j);
    return values;
}

rivet::Table delay_table(const std::string& name, double base) {
    return {name, "input_net_transition", "total_output_net_capacitance",
            {0.02, 0.7}, {0.001, 0.012, 0.09}, grid(base, 2, 3)};
}

rivet::Table constraint_table(const std::string& name, double base) {
    return {name, "related_pin_transition", "constrained_pin_transition",
            {0.03, 0.9}, {0.04, 1.1}, grid(base, 2, 2)};
}

rivet::CellTables sample_tables() {
    rivet::CellTables tables;
    tables.cell = "sample_dff";
    tables.corner = "sample_corner";
    tables.shift_mV = 20.0;
    tables.netlist = "build/netlists/sample_corner/sample_dff.sp";

    tables.arcs.push_back({"Q", "CLK", "rising_edge", "non_unate",
                           {delay_table("cell_rise", 0.311), delay_table("cell_fall", 0.412),
                            delay_table("rise_transition", 0.051),
                            delay_table("fall_transition", 0.071)}});
    tables.arcs.push_back({"D", "CLK", "setup_rising", "",
                           {constraint_table("rise_constraint", 0.121),
                            constraint_table("fall_constraint", 0.231)}});
    tables.arcs.push_back({"D", "CLK", "hold_rising", "",
                           {constraint_table("rise_constraint", -0.043),
                            constraint_table("fall_constraint", -0.065)}});
    tables.arcs.push_back({"CLK", "CLK", "min_pulse_width", "",
                           {{"rise_constraint", "related_pin_transition", "", {0.03, 0.9, 2.2}, {},
                             {{0.1712, 0.2823, 0.3934}}},
                            {"fall_constraint", "related_pin_transition", "", {0.03, 0.9, 2.2}, {},
                             {{0.1645, 0.2756, 0.3867}}}}});

    tables.capacitances = {{"CLK", 0.00181, 0.00173}, {"D", 0.00166, 0.00169}};
    tables.notes = {"sample note"};
    return tables;
}

std::vector<rivet::liberty::LibraryCell> sample_cells() {
    return {{sample_description(), 18.5, sample_tables()}};
}

std::filesystem::path writer_file(const std::string& name) {
    std::filesystem::path folder = scratch("writer");
    std::filesystem::create_directories(folder);
    return folder / name;
}

void write_text(const std::filesystem::path& path, const std::string& text) {
    std::ofstream stream(path);
    stream << text;
}

}

TEST_CASE("library text carries the kit header", "[writer]") {
    const std::string text =
        rivet::liberty::write_library("sample_lib_10y", sample_kit(), sample_cells());

    CHECK(text.rfind("library (\"sample_lib_10y\") {\n", 0) == 0);
    const char* expected[] = {
        "technology(\"cmos\");",
        "delay_model : \"table_lookup\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1mA\";",
        "leakage_power_unit : \"1nW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "capacitive_load_unit(1.0000000000, \"pf\");",
        "nom_process : 1.2500000000;",
        "nom_voltage : 1.7000000000;",
        "nom_temperature : 31.0000000000;",
        "operating_conditions (\"sample_conditions\") {",
        "tree_type : \"balanced_tree\";",
        "default_operating_conditions : \"sample_conditions\";",
        "input_threshold_pct_rise : 48.5000000000;",
        "input_threshold_pct_fall : 49.5000000000;",
        "output_threshold_pct_rise : 51.5000000000;",
        "output_threshold_pct_fall : 52.5000000000;",
        "slew_lower_threshold_pct_rise : 21.5000000000;",
        "slew_lower_threshold_pct_fall : 22.5000000000;",
        "slew_upper_threshold_pct_rise : 78.5000000000;",
        "slew_upper_threshold_pct_fall : 79.5000000000;",
        "slew_derate_from_library : 0.7500000000;",
        "voltage_map(\"VPWR\", 1.7000000000);",
        "voltage_map(\"VNB\", 0.0000000000);",
    };
    for (const char* attribute : expected)
        CHECK_THAT(text, ContainsSubstring(attribute));
}

TEST_CASE("library text carries templates, ff group and pin capacitances", "[writer]") {
    const std::string text =
        rivet::liberty::write_library("sample_lib_10y", sample_kit(), sample_cells());

    CHECK_THAT(text, ContainsSubstring("lu_table_template (\"delay_template_2x3\") {\n"
                                       "        variable_1 : \"input_net_transition\";\n"
                                       "        variable_2 : \"total_output_net_capacitance\";\n"));
    CHECK_THAT(text, ContainsSubstring("lu_table_template (\"constraint_template_2x2\") {\n"
                                       "        variable_1 : \"related_pin_transition\";\n"
                                       "        variable_2 : \"constrained_pin_transition\";\n"));
    CHECK_THAT(text, ContainsSubstring("lu_table_template (\"pulse_template_3\") {\n"
                                       "        variable_1 : \"related_pin_transition\";\n"
                                       "        index_1(\"0.0300000000, 0.9000000000, 2.2000000000\");\n"
                                       "    }"));

    CHECK_THAT(text, ContainsSubstring("cell (\"sample_dff\") {\n        area : 18.5000000000;"));
    CHECK_THAT(text, ContainsSubstring("ff (\"IQ\",\"IQ_N\") {\n"
                                       "            clocked_on : \"CLK\";\n"
                                       "            next_state : \"D\";\n"
                                       "        }"));
    CHECK_THAT(text, ContainsSubstring("pg_pin (\"VNB\") {\n"
                                       "            pg_type : \"pwell\";\n"
                                       "            voltage_name : \"VNB\";\n"
                                       "            physical_connection : \"device_layer\";\n"));

    CHECK_THAT(text, ContainsSubstring("pin (\"CLK\") {\n"
                                       "            direction : \"input\";\n"
                                       "            capacitance : 0.0017700000;\n"
                                       "            rise_capacitance : 0.0018100000;\n"
                                       "            fall_capacitance : 0.0017300000;\n"
                                       "            clock : \"true\";\n"));
    CHECK_THAT(text, ContainsSubstring("pin (\"D\") {\n"
                                       "            direction : \"input\";\n"
                                       "            capacitance : 0.0016750000;\n"
                                       "            rise_capacitance : 0.0016600000;\n"
                                       "            fall_capacitance : 0.0016900000;\n"
                                       "            clock : \"false\";\n"));
    CHECK_THAT(text, ContainsSubstring("function : \"IQ\";\n"
                                       "            related_power_pin : \"VPWR\";\n"
                                       "            related_ground_pin : \"VGND\";\n"));
}

TEST_CASE("tables are written with rows over index_1", "[writer]") {
    const std::string text =
        rivet::liberty::write_library("sample_lib_10y", sample_kit(), sample_cells());

    CHECK_THAT(text, ContainsSubstring(
        "                related_pin : \"CLK\";\n"
        "                timing_type : \"rising_edge\";\n"
        "                timing_sense : \"non_unate\";\n"
        "                cell_rise (\"delay_template_2x3\") {\n"
        "                    index_1(\"0.0200000000, 0.7000000000\");\n"
        "                    index_2(\"0.0010000000, 0.0120000000, 0.0900000000\");\n"
        "                    values(\"0.3110000000, 0.3120000000, 0.3130000000\", \\\n"
        "                        \"0.3210000000, 0.3220000000, 0.3230000000\");\n"
        "                }\n"));

    CHECK_THAT(text, ContainsSubstring(
        "                timing_type : \"hold_rising\";\n"
        "                rise_constraint (\"constraint_template_2x2\") {\n"
        "                    index_1(\"0.0300000000, 0.9000000000\");\n"
        "                    index_2(\"0.0400000000, 1.1000000000\");\n"
        "                    values(\"-0.0430000000, -0.0420000000\", \\\n"
        "                        \"-0.0330000000, -0.0320000000\");\n"));

    CHECK_THAT(text, ContainsSubstring(
        "                timing_type : \"min_pulse_width\";\n"
        "                rise_constraint (\"pulse_template_3\") {\n"
        "                    index_1(\"0.0300000000, 0.9000000000, 2.2000000000\");\n"
        "                    values(\"0.1712000000, 0.2823000000, 0.3934000000\");\n"
        "                }\n"));
}

TEST_CASE("a described arc without tables stops the writer", "[writer]") {
    auto cells = sample_cells();
    auto& arcs = cells.front().tables.arcs;
    arcs.erase(arcs.begin() + 2);

    CHECK_THROWS_MATCHES(rivet::liberty::write_library("sample_lib", sample_kit(), cells),
                         rivet::Error, Catch::Matchers::MessageMatches(
                             ContainsSubstring("sample_dff") && ContainsSubstring("D/CLK/hold_rising")));

    cells = sample_cells();
    cells.front().tables.arcs.front().tables.clear();
    CHECK_THROWS_MATCHES(rivet::liberty::write_library("sample_lib", sample_kit(), cells),
                         rivet::Error, Catch::Matchers::MessageMatches(
                             ContainsSubstring("Q/CLK/rising_edge")));
}

TEST_CASE("an input pin without capacitance stops the writer", "[writer]") {
    auto cells = sample_cells();
    cells.front().tables.capacitances.pop_back();

    CHECK_THROWS_MATCHES(rivet::liberty::write_library("sample_lib", sample_kit(), cells),
                         rivet::Error, Catch::Matchers::MessageMatches(
                             ContainsSubstring("sample_dff") && ContainsSubstring("input pin D")));
}

TEST_CASE("a value that is not finite stops the writer", "[writer]") {
    auto cells = sample_cells();
    cells.front().tables.arcs.front().tables[1].values[1][2] = std::nan("");

    CHECK_THROWS_MATCHES(rivet::liberty::write_library("sample_lib", sample_kit(), cells),
                         rivet::Error, Catch::Matchers::MessageMatches(
                             ContainsSubstring("sample_dff") && ContainsSubstring("Q/CLK/rising_edge") &&
                             ContainsSubstring("cell_fall") && ContainsSubstring("(1, 2)")));

    cells = sample_cells();
    cells.front().tables.arcs.back().tables[0].values[0][1] = std::numeric_limits<double>::infinity();
    CHECK_THROWS_MATCHES(rivet::liberty::write_library("sample_lib", sample_kit(), cells),
                         rivet::Error, Catch::Matchers::MessageMatches(
                             ContainsSubstring("CLK/CLK/min_pulse_width") && ContainsSubstring("(1)")));
}

TEST_CASE("cell tables survive a JSON round trip", "[writer]") {
    rivet::CellTables tables = sample_tables();
    tables.arcs.front().tables.front().values[0][0] = 1.0 / 3.0;
    tables.arcs.front().tables.front().values[1][2] = 1.2345678901234567e-13;
    tables.shift_mV = 47.81;

    const std::filesystem::path folder = writer_file("round_trip");
    std::filesystem::remove_all(folder);
    const std::string path = (folder / "sample_corner" / "20" / "sample_dff.json").string();
    rivet::write_tables(path, tables);
    const rivet::CellTables read = rivet::read_tables(path);

    CHECK(read.cell == tables.cell);
    CHECK(read.corner == tables.corner);
    CHECK(read.shift_mV == tables.shift_mV);
    CHECK(read.netlist == tables.netlist);
    CHECK(read.notes == tables.notes);
    REQUIRE(read.capacitances.size() == tables.capacitances.size());
    for (std::size_t i = 0; i < read.capacitances.size(); ++i) {
        CHECK(read.capacitances[i].pin == tables.capacitances[i].pin);
        CHECK(read.capacitances[i].rise == tables.capacitances[i].rise);
        CHECK(read.capacitances[i].fall == tables.capacitances[i].fall);
    }

    REQUIRE(read.arcs.size() == tables.arcs.size());
    for (std::size_t i = 0; i < read.arcs.size(); ++i) {
        const rivet::Arc& arc = read.arcs[i];
        CHECK(arc.pin == tables.arcs[i].pin);
        CHECK(arc.related_pin == tables.arcs[i].related_pin);
        CHECK(arc.timing_type == tables.arcs[i].timing_type);
        CHECK(arc.timing_sense == tables.arcs[i].timing_sense);
        REQUIRE(arc.tables.size() == tables.arcs[i].tables.size());
        for (std::size_t j = 0; j < arc.tables.size(); ++j) {
            const rivet::Table& table = arc.tables[j];
            const rivet::Table& original = tables.arcs[i].tables[j];
            CHECK(table.name == original.name);
            CHECK(table.index_1_variable == original.index_1_variable);
            CHECK(table.index_2_variable == original.index_2_variable);
            CHECK(table.index_1 == original.index_1);
            CHECK(table.index_2 == original.index_2);
            CHECK(table.values == original.values);
        }
    }

    REQUIRE(read.arcs.front().find("fall_transition") != nullptr);
    CHECK(read.arcs.front().find("fall_transition")->values[0][0] == 0.071);
    CHECK(read.arcs.front().find("rise_constraint") == nullptr);
    std::filesystem::remove_all(folder);
}

TEST_CASE("a table whose values do not match its index is refused", "[writer]") {
    CHECK_THROWS_MATCHES(rivet::read_tables(cases() + "shape_mismatch.json"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("shape_mismatch.json") &&
                                                         ContainsSubstring("cell_rise")));
    CHECK_THROWS_MATCHES(rivet::read_tables(cases() + "missing_field.json"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("missing_field.json") &&
                                                         ContainsSubstring("values")));

    nlohmann::json one_axis = sample_tables().arcs.back().tables.front();
    one_axis["values"] = {{0.1, 0.2}};
    CHECK_THROWS_AS(one_axis.get<rivet::Table>(), rivet::Error);

    nlohmann::json two_axes = delay_table("cell_rise", 0.3);
    two_axes["values"] = grid(0.3, 3, 2);
    CHECK_THROWS_AS(two_axes.get<rivet::Table>(), rivet::Error);
}

TEST_CASE("read_tables names a missing or garbled file", "[writer]") {
    const std::string missing = writer_file("no_such_tables.json").string();
    std::filesystem::remove(missing);
    CHECK_THROWS_MATCHES(rivet::read_tables(missing), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring(missing)));

    CHECK_THROWS_MATCHES(rivet::read_tables(cases() + "garbled.json"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("garbled.json")));

    const std::filesystem::path truncated = writer_file("truncated.json");
    write_text(truncated, "[1, 2");
    CHECK_THROWS_MATCHES(rivet::read_tables(truncated.string()), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("truncated.json")));
    std::filesystem::remove(truncated);
}

TEST_CASE("read_cell reads the dfxtp_1 description", "[writer]") {
    const rivet::CellDescription cell =
        rivet::read_cell(source_dir() + "/cells/sky130_fd_sc_hd__dfxtp_1.toml");

    CHECK(cell.name == "sky130_fd_sc_hd__dfxtp_1");
    CHECK(cell.kind == "flip_flop");
    REQUIRE(cell.pins.size() == 3);
    CHECK(cell.pin("CLK").clock);
    CHECK_FALSE(cell.pin("D").clock);
    CHECK(cell.pin("Q").direction == "output");
    CHECK(cell.pin("Q").function == "IQ");
    CHECK(cell.inputs() == std::vector<std::string>{"CLK", "D"});
    CHECK_THROWS_AS(cell.pin("RESET_B"), rivet::Error);

    REQUIRE(cell.pg_pins.size() == 4);
    CHECK(cell.pg_pins[0].name == "VPWR");
    CHECK(cell.pg_pins[0].pg_type == "primary_power");
    CHECK(cell.pg_pins[0].related_bias_pin == "VPB");
    CHECK(cell.pg_pins[3].pg_type == "pwell");
    CHECK(cell.pg_pins[3].related_bias_pin.empty());

    CHECK(cell.ff.state == "IQ");
    CHECK(cell.ff.state_inverted == "IQ_N");
    CHECK(cell.ff.clocked_on == "CLK");
    CHECK(cell.ff.next_state == "D");

    REQUIRE(cell.arcs.size() == 4);
    CHECK(cell.arcs[0].timing_type == "rising_edge");
    CHECK(cell.arcs[0].timing_sense == "non_unate");
    CHECK(cell.arcs[1].pin == "D");
    CHECK(cell.arcs[1].timing_type == "setup_rising");
    CHECK(cell.arcs[1].timing_sense.empty());
    CHECK(cell.arcs[3].timing_type == "min_pulse_width");

    REQUIRE(cell.stress_probability.size() == 1);
    CHECK(cell.stress_probability.at("D") == 0.5);
}

TEST_CASE("read_cell reads the clear of the dfrtp_4 description", "[writer]") {
    const rivet::CellDescription cell =
        rivet::read_cell(source_dir() + "/cells/sky130_fd_sc_hd__dfrtp_4.toml");

    CHECK(cell.ff.clear == "!RESET_B");
    CHECK(cell.ff.clocked_on == "CLK");
    CHECK(cell.ff.next_state == "D");
    CHECK(cell.inputs() == std::vector<std::string>{"CLK", "D", "RESET_B"});
    CHECK(cell.has_pin("RESET_B"));
    CHECK_FALSE(cell.has_pin("RESET"));
    REQUIRE(cell.arcs.size() == 8);
    CHECK(cell.arcs[1].related_pin == "RESET_B");
    CHECK(cell.arcs[1].timing_type == "clear");
    CHECK(cell.arcs[4].timing_type == "recovery_rising");
    CHECK(cell.arcs[5].timing_type == "removal_rising");
    CHECK(cell.arcs[7].pin == "RESET_B");
    CHECK(cell.arcs[7].timing_type == "min_pulse_width");
    CHECK(cell.stress_probability.at("RESET_B") == 1.0);

    const rivet::CellDescription plain =
        rivet::read_cell(source_dir() + "/cells/sky130_fd_sc_hd__dfxtp_1.toml");
    CHECK(plain.ff.clear.empty());
}

TEST_CASE("read_cell refuses a clear on an undeclared pin", "[writer]") {
    CHECK_THROWS_MATCHES(rivet::read_cell(cases() + "ff_unknown_clear.toml"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("ff_unknown_clear.toml") &&
                                                         ContainsSubstring("ff.clear") &&
                                                         ContainsSubstring("'RESET' is not a declared pin")));
}

TEST_CASE("read_cell refuses an unknown key", "[writer]") {
    CHECK_THROWS_MATCHES(rivet::read_cell(cases() + "unknown_key.toml"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("unknown_key.toml") &&
                                                         ContainsSubstring("pin.drive")));
}

TEST_CASE("read_cell refuses a probability outside [0, 1]", "[writer]") {
    CHECK_THROWS_MATCHES(rivet::read_cell(cases() + "probability_above_one.toml"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("probability_above_one.toml") &&
                                                         ContainsSubstring("stress.D")));
}

TEST_CASE("read_cell refuses an arc on an undeclared pin", "[writer]") {
    CHECK_THROWS_MATCHES(rivet::read_cell(cases() + "undeclared_arc_pin.toml"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("undeclared_arc_pin.toml") &&
                                                         ContainsSubstring("arc.pin") &&
                                                         ContainsSubstring("SCD")));
}

TEST_CASE("read_cell reads the dlxtp_1 description and its latch group", "[writer]") {
    const rivet::CellDescription cell =
        rivet::read_cell(source_dir() + "/cells/sky130_fd_sc_hd__dlxtp_1.toml");

    CHECK(cell.kind == "latch");
    CHECK(cell.pin("GATE").clock);
    CHECK(cell.latch.state == "IQ");
    CHECK(cell.latch.state_inverted == "IQ_N");
    CHECK(cell.latch.enable == "GATE");
    CHECK(cell.latch.data_in == "D");
    CHECK(cell.ff.next_state.empty());
    REQUIRE(cell.arcs.size() == 5);
    CHECK(cell.arcs[0].timing_type == "combinational");
    CHECK(cell.arcs[2].timing_type == "setup_falling");
    CHECK(cell.arcs[3].timing_type == "hold_falling");
}

TEST_CASE("read_cell refuses a latch without its group, a group of the other kind and an unknown enable",
          "[writer]") {
    CHECK_THROWS_MATCHES(rivet::read_cell(cases() + "latch_without_group.toml"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("latch_without_group.toml:2") &&
                                                         ContainsSubstring("missing key for a latch")));
    CHECK_THROWS_MATCHES(rivet::read_cell(cases() + "flip_flop_with_latch.toml"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("flip_flop_with_latch.toml") &&
                                                         ContainsSubstring("given for a cell of kind flip_flop")));
    CHECK_THROWS_MATCHES(rivet::read_cell(cases() + "latch_unknown_enable.toml"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("latch_unknown_enable.toml:39") &&
                                                         ContainsSubstring("latch.enable") &&
                                                         ContainsSubstring("'G' is not a declared pin")));
    CHECK_THROWS_MATCHES(rivet::read_cell(cases() + "latch_garbled.toml"), rivet::Error,
                         Catch::Matchers::MessageMatches(ContainsSubstring("latch_garbled.toml:39") &&
                                                         ContainsSubstring("latch.enable: must be a string")));
}

TEST_CASE("a latch is written with its latch group and no ff group", "[writer]") {
    auto cells = sample_cells();
    auto& cell = cells[0];
    cell.description.kind = "latch";
    cell.description.ff = {};
    cell.description.latch = {"IQ", "IQ_N", "CLK", "D"};
    const std::string text = rivet::liberty::write_library("sample_lib", sample_kit(), cells);

    CHECK_THAT(text, ContainsSubstring("latch (\"IQ\",\"IQ_N\") {\n"
                                       "            data_in : \"D\";\n"
                                       "            enable : \"CLK\";\n"
                                       "        }"));
    CHECK_THAT(text, !ContainsSubstring("ff ("));
}

TEST_CASE("arcs on refined indices of different sizes get a template each and keep their own index", "[writer]") {
    auto cells = sample_cells();
    auto& arcs = cells[0].tables.arcs;
    // setup on a 3 by 2 index, hold on a 2 by 3 index of other values
    for (auto& table : arcs[1].tables) {
        table.index_1 = {0.01, 0.255, 0.5};
        table.index_2 = {0.01, 0.5};
        table.values = {{0.1, 0.2}, {0.3, 0.4}, {0.5, 0.6}};
    }
    for (auto& table : arcs[2].tables) {
        table.index_1 = {0.01, 0.5};
        table.index_2 = {0.01, 0.1325, 0.5};
        table.values = {{-0.1, -0.2, -0.3}, {-0.4, -0.5, -0.6}};
    }
    const std::string text = rivet::liberty::write_library("sample_lib", sample_kit(), cells);
    CHECK_THAT(text, ContainsSubstring("lu_table_template (\"constraint_template_3x2\") {"));
    CHECK_THAT(text, ContainsSubstring("lu_table_template (\"constraint_template_2x3\") {"));
    CHECK_THAT(text, ContainsSubstring("rise_constraint (\"constraint_template_3x2\") {\n"
                                       "                    index_1(\"0.0100000000, 0.2550000000, 0.5000000000\");\n"
                                       "                    index_2(\"0.0100000000, 0.5000000000\");"));
    CHECK_THAT(text, ContainsSubstring("fall_constraint (\"constraint_template_2x3\") {\n"
                                       "                    index_1(\"0.0100000000, 0.5000000000\");\n"
                                       "                    index_2(\"0.0100000000, 0.1325000000, 0.5000000000\");"));
}
