#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace rivet::liberty {

// attributes taken unchanged from the kit's Liberty of one corner; never a table value
struct KitConditions {
    std::string path;
    std::string library_name;              // sky130_fd_sc_hd__tt_025C_1v80

    std::string technology;                // cmos
    std::string delay_model;               // table_lookup
    std::string time_unit;
    std::string voltage_unit;
    std::string current_unit;
    std::string leakage_power_unit;
    std::string pulling_resistance_unit;
    double capacitive_load_value = 0;      // capacitive_load_unit(1.0, "pf")
    std::string capacitive_load_unit;

    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 0;

    double nom_process = 0;
    double nom_voltage = 0;
    double nom_temperature = 0;
    std::string default_operating_conditions;
    std::string operating_conditions_name;
    double operating_process = 0;
    double operating_voltage = 0;
    double operating_temperature = 0;
    std::string tree_type;

    std::vector<std::pair<std::string, double>> voltage_map;
};

// index values of one table group of the kit's cell, keyed in KitCell::indices
struct TableIndex {
    std::string template_name;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

struct KitCell {
    std::string name;
    // key: "PIN/RELATED_PIN/TIMING_TYPE/TABLE", for example "Q/CLK/rising_edge/cell_rise"
    std::map<std::string, TableIndex> indices;
};

struct KitLibrary {
    KitConditions conditions;
    std::map<std::string, KitCell> cells;
};

// kit lookup: only kits installed under $PDK_ROOT are known
std::string kit_liberty_path(const std::string& kit, const std::string& corner);
std::string kit_lef_path(const std::string& kit);
std::string kit_spice_path(const std::string& kit);     // the plain schematic netlist of every cell

// folder of the kit's device models for ngspice (libs.tech/combined), which the sign-off
// command loads too
std::string kit_model_folder(const std::string& kit);

// the kit's other model library for ngspice (libs.tech/ngspice/sky130.lib.spice), loaded only by
// the model-set cross-check
std::string kit_ngspice_library(const std::string& kit);

// cell area in um2 from the SIZE statement of the kit's LEF macro
double read_lef_area(const std::string& lef_path, const std::string& cell);

// reads the header and the index values of the named cells; a garbled line, a missing
// attribute or a missing cell throws rivet::Error naming the file and line
KitLibrary read_kit_library(const std::string& path, const std::vector<std::string>& cells);

std::string index_key(const std::string& pin, const std::string& related_pin,
                      const std::string& timing_type, const std::string& table);

}
