#pragma once

#include <string>
#include <vector>

#include "core/config.hpp"
#include "run/paths.hpp"

namespace rivet::run {

// one deck of a cell at a fresh corner, named by its shift folder (0mV, 20mV, 47.81mV), and its
// signature (Characterisation method, Deck signatures)
struct DeckSignature {
    std::string deck;
    double shift_mV = 0;
    std::string signature;
};

// what made a cell's tables in lib/release at one corner: the run, the ngspice hours of its decks
// there, and the signature of each deck
struct CellRecord {
    std::string cell;
    std::string corner;
    std::string run;
    double ngspice_hours = 0;
    std::vector<DeckSignature> decks;
};

// the deck record of a release: the run that wrote it, and each cell's record at each corner
struct DeckRecord {
    std::string run;
    std::vector<CellRecord> cells;

    const CellRecord* find(const std::string& cell, const std::string& corner) const;
};

// lib/release/decks.toml, which the release copies from build/reports/decks.toml
std::string release_record_path(const Paths& paths);

// a missing file, an unknown key, a cell without its run or decks, or a signature that is not 16
// hexadecimal digits throws rivet::Error naming the file and line
DeckRecord read_deck_record(const std::string& path);

std::string deck_record_text(const DeckRecord& record);

// the signatures of the decks that a release runs for a cell at a fresh corner: the fresh deck, each
// training shift and each validated age, on the netlists that the run prepares in build/netlists
std::vector<DeckSignature> release_signatures(const Paths& paths, const RunConfig& config, const std::string& cell,
                                              const std::string& corner);

// a carried cell keeps its tables only when each of its decks has the signature that the record
// gives it; otherwise this throws rivet::Error naming the cell and every changed, added or missing deck
void check_carried(const CellRecord& recorded, const std::vector<DeckSignature>& current);

// the Liberty group of one cell, from its "cell (NAME) {" line to its closing brace, as written; a
// cell that the text lacks, or whose group does not close, throws rivet::Error
std::string cell_group(const std::string& library, const std::string& cell, const std::string& source);

// the library text written for the cells that a release ran, with the group of every carried cell
// taken byte for byte from its release library, all in the order of cells. The header is the release
// library's, which names the templates of the carried groups, with any template that only the cells
// run use added after its last one; a header without templates, or a cell missing from either
// library, throws rivet::Error
std::string splice_cells(const std::string& written, const std::string& release_library,
                         const std::vector<std::string>& cells, const std::vector<std::string>& carried,
                         const std::string& source);

// before a release of some cells simulates anything: every carried cell's netlists are prepared and
// each of its decks generated, without running them, and compared with lib/release's record
void check_carried_cells(const Paths& paths, const RunConfig& config, const std::vector<std::string>& carried);

// the derate files that a release folder lacks: one per cell of each aged library in it
// (CORNER_AGE.lib), at derates/CORNER/CELL.AGE.tcl. A folder without an aged library, or a library
// that does not parse or holds no cell, throws rivet::Error
std::vector<std::string> missing_derate_files(const std::string& release_folder);

// after a release: build/reports/decks.toml, with the signatures and ngspice hours of the cells run
// by this run, named run, and the carried cells' records as lib/release's record gives them
void write_deck_record(const Paths& paths, const RunConfig& config, const std::string& run,
                       const std::vector<std::string>& carried);

}
