#pragma once

#include <stdexcept>
#include <string>

namespace rivet {

// every stop of a run is one of these, with a message that names the file and line where it can
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

[[noreturn]] inline void fail(const std::string& message) { throw Error(message); }

}
