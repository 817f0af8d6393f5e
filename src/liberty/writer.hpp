#pragma once

#include <string>
#include <vector>

#include "core/cell.hpp"
#include "core/tables.hpp"
#include "liberty/kit.hpp"

namespace rivet::liberty {

struct LibraryCell {
    CellDescription description;
    double area = 0;                       // um2
    CellTables tables;
};

// text of one Liberty library named library_name, header matched to the kit's conditions
std::string write_library(const std::string& library_name, const KitConditions& kit,
                          const std::vector<LibraryCell>& cells);

}
