#include "core/text.hpp"

#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iterator>

#include "core/error.hpp"

namespace rivet {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string read_text_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        fail("cannot read " + path);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    return text;
}

void write_text_file(const std::string& path, const std::string& text)
{
    const std::filesystem::path target(path);
    std::error_code code;
    if (target.has_parent_path()) {
        std::filesystem::create_directories(target.parent_path(), code);
        if (code)
            fail(path + ": cannot create folder " + target.parent_path().string() + ": " + code.message());
    }

    const std::string partial = path + ".partial";
    {
        std::ofstream stream(partial, std::ios::trunc);
        stream << text;
        stream.close();
        if (!stream)
            fail(partial + ": cannot write");
    }

    std::filesystem::rename(partial, target, code);
    if (code) {
        std::remove(partial.c_str());
        fail(path + ": cannot rename " + partial + ": " + code.message());
    }
}

}
