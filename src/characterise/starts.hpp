#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/characterise.hpp"

namespace rivet::characterise {

// the fresh value of one search, under its arc, table, side state or capture, and slews
struct OwnStart {
    std::string arc;
    std::string table;
    std::string state;
    double x1 = 0, x2 = 0;                 // ns; x2 is 0 on a one-axis table
    double value_ns = 0;
};

// the hashes name what made the values: the netlist, the model files and the deck template
struct StartFile {
    std::string path;
    std::string cell;
    std::string corner;
    std::map<std::string, std::string> hashes;
    std::vector<OwnStart> starts;
};

std::string start_file_path(const std::string& root, const std::string& cell, const std::string& corner);

// FNV-1a over 64 bits, as 16 hexadecimal digits; it tells changed content apart, and is no
// protection against a file made to collide
std::string content_hash(const std::string& text);

// the content hashes of what decides a request's search values: its netlist file, the model
// files that its models block includes, followed through every nested .include, and the deck
// and search templates; a file that cannot be read throws rivet::Error
std::map<std::string, std::string> request_hashes(const Request& request);

// a deck's text as its signature reads it: each .include line, and each .lib line that takes a
// section, names the content hash of the file and of everything it includes in turn in place of its
// path. A file that cannot be read throws rivet::Error
std::string signature_text(const std::string& deck);

// the signature of a request's deck: the hash of its whole text in one part, with each search's
// start, bracket, fallback bracket, lazy ends, moves and transient limit written as names, every
// aged search started from a fresh value, and every included file replaced by its content hash.
// Starts change the transients a search takes and never its value, so they leave it as it is;
// the templates, the waveform and measure code, the grid, the netlist (with its stress fractions)
// and the models change it
std::string deck_signature(const Request& request);

// a missing file, a garbled line, an unknown key, a missing hash or a value that is not finite
// throws rivet::Error naming the file and line
StartFile read_start_file(const std::string& path);

std::string start_file_text(const StartFile& file, const std::vector<std::string>& comments);

// the start file of a fresh run of the request, from the values of its searches
StartFile make_start_file(const Request& request, const CellTables& tables);

// the values of the searches of a request that its only set keeps (every search when it is empty), as
// start entries; such a search without a finite value throws rivet::Error
std::vector<OwnStart> searched_values(const Request& request, const CellTables& tables);

// the starts a fresh request takes, by start_key, and a sentence on where they came from or why
// there are none: no file, a file that cannot be read, another cell or corner, or a netlist,
// models or template that differ
struct OwnStarts {
    std::map<std::string, double> by_key;
    std::string note;
};
OwnStarts own_starts(const Request& request);

}
