#pragma once

#include <string>
#include <vector>

namespace rivet::spice {

struct DeckJob {
    std::string name;                      // file stem, unique within a run
    std::string text;
};

struct DeckResult {
    std::string name;
    std::string deck_path;
    std::string log_path;
    std::string log;
    double seconds = 0;
};

// runs every deck with ngspice -b on a fixed number of workers, each in its own folder
// under runs_folder with one thread per ngspice; a deck that ngspice cannot finish throws
std::vector<DeckResult> run_decks(const std::vector<DeckJob>& jobs, const std::string& runs_folder,
                                  int workers);

}
