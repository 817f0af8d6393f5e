#pragma once

#include <string>

namespace rivet {

std::string lower(std::string text);

// writes through PATH.partial and a rename, so that a stopped run leaves no half-written file;
// the parent folder is created
void write_text_file(const std::string& path, const std::string& text);

}
