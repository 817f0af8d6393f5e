#pragma once

#include <string>

namespace rivet {

std::string lower(std::string text);

// writes through PATH.partial and a rename, so that a stopped run leaves no half-written file;
// the parent folder is created
void write_text_file(const std::string& path, const std::string& text);

// the whole of a file; one that cannot be read throws rivet::Error naming it
std::string read_text_file(const std::string& path);

}
