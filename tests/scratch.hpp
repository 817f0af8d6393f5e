#pragma once

#include <filesystem>
#include <string>

#include <unistd.h>

// copies of the project run their tests side by side, so each test process takes its own folders
inline std::filesystem::path scratch(const std::string& name)
{
    return std::filesystem::temp_directory_path() / ("rivet-age-" + std::to_string(getpid()) + "-" + name);
}
