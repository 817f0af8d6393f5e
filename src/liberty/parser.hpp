#pragma once

#include <string>
#include <vector>

namespace rivet::liberty {

// name : value ;
struct SimpleAttribute {
    std::string name;
    std::string value;                     // quotes removed
    int line = 0;
};

// name ( value, value, ... ) ;
struct ComplexAttribute {
    std::string name;
    std::vector<std::string> values;       // quotes removed, one entry per argument
    int line = 0;
};

// name ( args ) { ... }
struct Group {
    std::string name;
    std::vector<std::string> args;
    std::vector<SimpleAttribute> simple;
    std::vector<ComplexAttribute> complex;
    std::vector<Group> groups;
    int line = 0;

    const SimpleAttribute* find_simple(const std::string& attribute) const;
    const ComplexAttribute* find_complex(const std::string& attribute) const;
    std::vector<const Group*> find_groups(const std::string& group_name) const;
};

// the numbers of a complex attribute, given as one quoted list or as separate arguments; a value
// that is not a number, or none at all, throws rivet::Error naming the file and line
std::vector<double> number_list(const ComplexAttribute& attribute, const std::string& path);

// parses a whole Liberty file; a syntax error throws rivet::Error naming the file and line
Group parse_file(const std::string& path);
Group parse_text(const std::string& text, const std::string& source_name);

}
