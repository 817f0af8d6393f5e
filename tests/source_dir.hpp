#pragma once

#include <cstdlib>
#include <filesystem>
#include <string>

#include <catch2/catch_test_macros.hpp>

namespace rivet::test {

// ctest gives RIVET_SOURCE_DIR; the sign-off faults run unit_tests by hand from the project's root,
// so without it the current folder is taken. FAIL, not a throw, since a CHECK_THROWS around a path
// would take the throw for a pass
inline std::string source_dir()
{
    const char* given = std::getenv("RIVET_SOURCE_DIR");
    bool set = given && *given;
    std::filesystem::path folder = set ? std::filesystem::path(given) : std::filesystem::current_path();
    std::error_code error;
    if (!std::filesystem::is_regular_file(folder / "CMakeLists.txt", error)
        || !std::filesystem::is_directory(folder / "tests" / "cases", error))
        FAIL("no source tree at " << folder.string() << (set ? " (RIVET_SOURCE_DIR)" : " (the current folder, RIVET_SOURCE_DIR unset)")
                                  << ": run the tests through ctest, or from the project's root");
    return folder.string();
}

}
