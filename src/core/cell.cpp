#include "core/cell.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <initializer_list>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "core/error.hpp"

namespace rivet {

namespace {

const std::set<std::string> kinds = {"flip_flop", "latch", "combinational"};
const std::set<std::string> directions = {"input", "output"};
const std::set<std::string> pg_types = {"primary_power", "primary_ground", "nwell", "pwell"};
const std::set<std::string> timing_senses = {"positive_unate", "negative_unate", "non_unate"};
const std::set<std::string> timing_types = {
    "combinational",   "combinational_rise", "combinational_fall", "rising_edge",
    "falling_edge",    "preset",             "clear",              "setup_rising",
    "setup_falling",   "hold_rising",        "hold_falling",       "recovery_rising",
    "recovery_falling", "removal_rising",    "removal_falling",    "min_pulse_width",
    "minimum_period",  "skew_rising",        "skew_falling",
};

std::vector<std::string> identifiers(const std::string& expression) {
    std::vector<std::string> names;
    std::string current;
    for (char c : expression + " ") {
        const bool letter = std::isalpha(static_cast<unsigned char>(c)) || c == '_';
        const bool digit = std::isdigit(static_cast<unsigned char>(c));
        if (letter || (digit && !current.empty())) {
            current += c;
            continue;
        }
        if (!current.empty())
            names.push_back(current);
        current.clear();
    }
    return names;
}

class DescriptionReader {
public:
    explicit DescriptionReader(std::string path) : path_(std::move(path)) {}

    CellDescription read();

private:
    [[noreturn]] void reject(const toml::node& node, const std::string& key,
                             const std::string& message) const;
    void check_keys(const toml::table& table, const std::string& prefix,
                    std::initializer_list<const char*> allowed) const;
    std::string text(const toml::table& table, const std::string& prefix, const char* key,
                     bool required) const;
    bool flag(const toml::table& table, const std::string& prefix, const char* key) const;
    std::vector<const toml::table*> entries(const toml::table& table, const char* key,
                                            bool required) const;
    void check_names(const toml::node& node, const std::string& key,
                     const std::string& expression, const std::set<std::string>& known) const;

    PinDescription read_pin(const toml::table& table) const;
    PgPinDescription read_pg_pin(const toml::table& table) const;
    ArcDescription read_arc(const toml::table& table, const CellDescription& cell) const;
    void check_side_states(const toml::table& table, const ArcDescription& arc,
                           const CellDescription& cell) const;
    FlipFlopDescription read_ff(const toml::table& table, const CellDescription& cell) const;
    LatchDescription read_latch(const toml::table& table, const CellDescription& cell) const;
    void read_state(const toml::table& document, const char* group, const std::string& kind,
                    CellDescription& cell) const;
    void read_stress(const toml::table& table, CellDescription& cell) const;

    std::string path_;
    const toml::table* document_ = nullptr;
};

void DescriptionReader::reject(const toml::node& node, const std::string& key,
                               const std::string& message) const {
    std::string where = path_;
    if (&node != document_ && node.source().begin)
        where += ":" + std::to_string(node.source().begin.line);
    fail(where + ": " + key + ": " + message);
}

void DescriptionReader::check_keys(const toml::table& table, const std::string& prefix,
                                   std::initializer_list<const char*> allowed) const {
    for (auto&& [key, node] : table) {
        const std::string name(key.str());
        if (std::none_of(allowed.begin(), allowed.end(),
                         [&](const char* candidate) { return name == candidate; }))
            reject(node, prefix + name, "unknown key");
    }
}

std::string DescriptionReader::text(const toml::table& table, const std::string& prefix,
                                    const char* key, bool required) const {
    const toml::node* node = table.get(key);
    if (!node) {
        if (required)
            reject(table, prefix + key, "missing key");
        return {};
    }
    if (!node->is_string())
        reject(*node, prefix + key, "must be a string");

    std::string value = node->value<std::string>().value_or("");
    if (value.empty())
        reject(*node, prefix + key, "must not be empty");
    return value;
}

bool DescriptionReader::flag(const toml::table& table, const std::string& prefix,
                             const char* key) const {
    const toml::node* node = table.get(key);
    if (!node)
        return false;
    if (!node->is_boolean())
        reject(*node, prefix + key, "must be true or false");
    return node->value<bool>().value_or(false);
}

std::vector<const toml::table*> DescriptionReader::entries(const toml::table& table,
                                                           const char* key, bool required) const {
    std::vector<const toml::table*> found;
    const toml::node* node = table.get(key);
    if (!node) {
        if (required)
            reject(table, key, "missing key");
        return found;
    }

    const toml::array* array = node->as_array();
    if (!array)
        reject(*node, key, std::string("must be written as [[") + key + "]] tables");
    for (const toml::node& entry : *array) {
        if (!entry.is_table())
            reject(entry, key, std::string("must be written as [[") + key + "]] tables");
        found.push_back(entry.as_table());
    }
    return found;
}

void DescriptionReader::check_names(const toml::node& node, const std::string& key,
                                    const std::string& expression,
                                    const std::set<std::string>& known) const {
    for (const std::string& name : identifiers(expression))
        if (!known.count(name))
            reject(node, key, "'" + name + "' is not a declared pin");
}

PinDescription DescriptionReader::read_pin(const toml::table& table) const {
    check_keys(table, "pin.", {"name", "direction", "clock", "function"});

    PinDescription pin;
    pin.name = text(table, "pin.", "name", true);
    pin.direction = text(table, "pin.", "direction", true);
    pin.clock = flag(table, "pin.", "clock");
    pin.function = text(table, "pin.", "function", false);

    if (!directions.count(pin.direction))
        reject(*table.get("direction"), "pin.direction", "must be input or output, not '" +
                                                              pin.direction + "'");
    if (pin.direction == "output" && pin.function.empty())
        reject(table, "pin.function", "missing key for output " + pin.name);
    if (pin.direction == "input" && !pin.function.empty())
        reject(*table.get("function"), "pin.function", "given for input " + pin.name);
    if (pin.direction == "output" && pin.clock)
        reject(*table.get("clock"), "pin.clock", "given for output " + pin.name);
    return pin;
}

PgPinDescription DescriptionReader::read_pg_pin(const toml::table& table) const {
    check_keys(table, "pg_pin.", {"name", "pg_type", "related_bias_pin"});

    PgPinDescription pin;
    pin.name = text(table, "pg_pin.", "name", true);
    pin.pg_type = text(table, "pg_pin.", "pg_type", true);
    pin.related_bias_pin = text(table, "pg_pin.", "related_bias_pin", false);

    if (!pg_types.count(pin.pg_type))
        reject(*table.get("pg_type"), "pg_pin.pg_type", "unknown pg_type '" + pin.pg_type + "'");
    return pin;
}

ArcDescription DescriptionReader::read_arc(const toml::table& table,
                                           const CellDescription& cell) const {
    check_keys(table, "arc.", {"pin", "related_pin", "timing_type", "timing_sense", "side_states"});

    ArcDescription arc;
    arc.pin = text(table, "arc.", "pin", true);
    arc.related_pin = text(table, "arc.", "related_pin", true);
    arc.timing_type = text(table, "arc.", "timing_type", true);
    arc.timing_sense = text(table, "arc.", "timing_sense", false);

    std::set<std::string> pins;
    for (const PinDescription& pin : cell.pins)
        pins.insert(pin.name);
    if (!pins.count(arc.pin))
        reject(*table.get("pin"), "arc.pin", "'" + arc.pin + "' is not a declared pin");
    if (!pins.count(arc.related_pin))
        reject(*table.get("related_pin"), "arc.related_pin",
               "'" + arc.related_pin + "' is not a declared pin");
    if (!timing_types.count(arc.timing_type))
        reject(*table.get("timing_type"), "arc.timing_type",
               "unknown timing_type '" + arc.timing_type + "'");
    if (!arc.timing_sense.empty() && !timing_senses.count(arc.timing_sense))
        reject(*table.get("timing_sense"), "arc.timing_sense",
               "unknown timing_sense '" + arc.timing_sense + "'");

    if (const toml::node* node = table.get("side_states")) {
        const toml::array* array = node->as_array();
        if (!array || array->empty())
            reject(*node, "arc.side_states", "must be a list of one or more strings");
        for (const toml::node& entry : *array) {
            if (!entry.is_string())
                reject(entry, "arc.side_states", "must be a list of one or more strings");
            std::string where = path_ + (entry.source().begin ? ":" + std::to_string(entry.source().begin.line) : "") +
                                ": arc.side_states";
            arc.side_states.push_back(parse_side_state(entry.value<std::string>().value_or(""), where));
        }
    }
    return arc;
}

// a side state names every data pin but the moving one once; the moving pin is the constrained
// pin of a setup or hold, and named by the state of a delay or pulse arc. A setup or hold state
// may also name the ff group's state, the value Q holds before the timed capture
void DescriptionReader::check_side_states(const toml::table& table, const ArcDescription& arc,
                                          const CellDescription& cell) const {
    const std::vector<std::string> data = cell.data_pins();
    const bool on_data = std::find(data.begin(), data.end(), arc.pin) != data.end();
    const bool constraint = (arc.timing_type == "setup_rising" || arc.timing_type == "hold_rising") && on_data;
    const bool moving = arc.timing_type == "rising_edge" ||
                        (arc.timing_type == "min_pulse_width" && cell.has_pin(arc.pin) && cell.pin(arc.pin).clock);
    const toml::node* node = table.get("side_states");
    if (arc.side_states.empty()) {
        if (data.size() > 1 && (constraint || moving)) {
            std::string names;
            for (const auto& pin : data)
                names += (names.empty() ? "" : ", ") + pin;
            reject(table, "arc.side_states", "missing key: " + arc.pin + " " + arc.timing_type +
                                                 " of a cell whose data pins are " + names +
                                                 " needs the levels of the pins that stand still");
        }
        return;
    }
    if (!constraint && !moving)
        reject(*node, "arc.side_states", "side states are read only for rising_edge, for setup_rising and "
                                         "hold_rising of a data pin, and for the clock's min_pulse_width");
    for (const SideState& state : arc.side_states) {
        std::string mover = constraint ? arc.pin : state.moves;
        if (constraint && !state.moves.empty())
            reject(*node, "arc.side_states", "'" + state.text + "': the constrained pin " + arc.pin +
                                                 " is the one that moves, so no pin is named as moving");
        if (moving && state.moves.empty())
            reject(*node, "arc.side_states", "'" + state.text + "': name the pin that moves ('PIN moves')");
        if (std::find(data.begin(), data.end(), mover) == data.end())
            reject(*node, "arc.side_states", "'" + state.text + "': " + mover + " is not a data pin");
        std::set<std::string> named = {mover};
        for (const auto& [pin, level] : state.levels) {
            // the ff group's state is the value Q holds before the timed capture; only a setup or a
            // hold sets it, by a capture of its own
            if (!cell.ff.state.empty() && pin == cell.ff.state) {
                if (!constraint)
                    reject(*node, "arc.side_states", "'" + state.text + "': the state " + pin +
                                                         " can be set only in a setup or hold state");
                if (level == SideLevel::opposite)
                    reject(*node, "arc.side_states", "'" + state.text + "': the state " + pin + " must be 0 or 1");
                if (!named.insert(pin).second)
                    reject(*node, "arc.side_states", "'" + state.text + "': " + pin + " is named twice");
                continue;
            }
            if (std::find(data.begin(), data.end(), pin) == data.end())
                reject(*node, "arc.side_states", "'" + state.text + "': " + pin + " is not a data pin");
            if (!named.insert(pin).second)
                reject(*node, "arc.side_states", "'" + state.text + "': " + pin + " is named twice");
            if (level == SideLevel::opposite && arc.timing_type == "rising_edge")
                reject(*node, "arc.side_states", "'" + state.text + "': a delay state moves its pin both ways, "
                                                     "so a held pin cannot be opposite to it");
        }
        for (const auto& pin : data)
            if (!named.count(pin))
                reject(*node, "arc.side_states", "'" + state.text + "': no level for " + pin);
    }
}

FlipFlopDescription DescriptionReader::read_ff(const toml::table& table,
                                               const CellDescription& cell) const {
    check_keys(table, "ff.", {"state", "state_inverted", "clocked_on", "next_state", "clear"});

    FlipFlopDescription ff;
    ff.state = text(table, "ff.", "state", true);
    ff.state_inverted = text(table, "ff.", "state_inverted", true);
    ff.clocked_on = text(table, "ff.", "clocked_on", true);
    ff.next_state = text(table, "ff.", "next_state", true);
    ff.clear = text(table, "ff.", "clear", false);

    std::set<std::string> inputs;
    for (const std::string& name : cell.inputs())
        inputs.insert(name);
    check_names(*table.get("clocked_on"), "ff.clocked_on", ff.clocked_on, inputs);
    if (!ff.clear.empty())
        check_names(*table.get("clear"), "ff.clear", ff.clear, inputs);

    inputs.insert(ff.state);
    inputs.insert(ff.state_inverted);
    check_names(*table.get("next_state"), "ff.next_state", ff.next_state, inputs);
    return ff;
}

LatchDescription DescriptionReader::read_latch(const toml::table& table,
                                              const CellDescription& cell) const {
    check_keys(table, "latch.", {"state", "state_inverted", "enable", "data_in"});

    LatchDescription latch;
    latch.state = text(table, "latch.", "state", true);
    latch.state_inverted = text(table, "latch.", "state_inverted", true);
    latch.enable = text(table, "latch.", "enable", true);
    latch.data_in = text(table, "latch.", "data_in", true);

    std::set<std::string> inputs;
    for (const std::string& name : cell.inputs())
        inputs.insert(name);
    check_names(*table.get("enable"), "latch.enable", latch.enable, inputs);
    check_names(*table.get("data_in"), "latch.data_in", latch.data_in, inputs);
    return latch;
}

// the ff group belongs to a flip_flop and the latch group to a latch, and to nothing else
void DescriptionReader::read_state(const toml::table& document, const char* group,
                                   const std::string& kind, CellDescription& cell) const {
    const toml::node* node = document.get(group);
    // a missing group is placed at the kind that asks for it
    if (cell.kind == kind && !node)
        reject(*document.get("kind"), group, "missing key for a " + kind);
    if (!node)
        return;
    if (cell.kind != kind)
        reject(*node, group, "given for a cell of kind " + cell.kind);
    if (!node->is_table())
        reject(*node, group, "must be a table");
    if (kind == "flip_flop")
        cell.ff = read_ff(*node->as_table(), cell);
    else
        cell.latch = read_latch(*node->as_table(), cell);
}

void DescriptionReader::read_stress(const toml::table& table, CellDescription& cell) const {
    const std::vector<std::string> inputs = cell.inputs();
    for (auto&& [key, node] : table) {
        const std::string pin(key.str());
        const std::string name = "stress." + pin;
        if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
            reject(node, name, "'" + pin + "' is not a declared input pin");
        if (!node.is_number())
            reject(node, name, "must be a number");

        const double probability = node.value<double>().value_or(-1.0);
        if (!(probability >= 0.0 && probability <= 1.0)) {
            std::ostringstream text;
            text << "probability " << probability << " is outside [0, 1]";
            reject(node, name, text.str());
        }
        cell.stress_probability[pin] = probability;
    }
}

CellDescription DescriptionReader::read() {
    if (!std::filesystem::is_regular_file(path_))
        fail(path_ + ": cannot open cell description");

    toml::table document;
    try {
        document = toml::parse_file(path_);
    } catch (const toml::parse_error& error) {
        fail(path_ + ":" + std::to_string(error.source().begin.line) + ": " +
             std::string(error.description()));
    }

    document_ = &document;
    check_keys(document, "", {"name", "kind", "pin", "pg_pin", "ff", "latch", "arc", "stress"});

    CellDescription cell;
    cell.name = text(document, "", "name", true);
    cell.kind = text(document, "", "kind", true);
    if (!kinds.count(cell.kind))
        reject(*document.get("kind"), "kind", "unsupported kind '" + cell.kind + "'");

    // pins
    std::set<std::string> names;
    for (const toml::table* table : entries(document, "pin", true)) {
        PinDescription pin = read_pin(*table);
        if (!names.insert(pin.name).second)
            reject(*table, "pin.name", "pin '" + pin.name + "' declared twice");
        cell.pins.push_back(pin);
    }
    for (const toml::table* table : entries(document, "pg_pin", false)) {
        PgPinDescription pin = read_pg_pin(*table);
        if (!names.insert(pin.name).second)
            reject(*table, "pg_pin.name", "pin '" + pin.name + "' declared twice");
        cell.pg_pins.push_back(pin);
    }
    for (const toml::table* table : entries(document, "pg_pin", false)) {
        const std::string bias = text(*table, "pg_pin.", "related_bias_pin", false);
        const bool declared = std::any_of(cell.pg_pins.begin(), cell.pg_pins.end(),
                                          [&](const PgPinDescription& pin) { return pin.name == bias; });
        if (!bias.empty() && !declared)
            reject(*table->get("related_bias_pin"), "pg_pin.related_bias_pin",
                   "'" + bias + "' is not a declared pg_pin");
    }

    // state
    read_state(document, "ff", "flip_flop", cell);
    read_state(document, "latch", "latch", cell);

    std::set<std::string> known;
    for (const PinDescription& pin : cell.pins)
        known.insert(pin.name);
    for (const std::string& name : {cell.ff.state, cell.ff.state_inverted, cell.latch.state,
                                    cell.latch.state_inverted})
        if (!name.empty())
            known.insert(name);
    for (const toml::table* table : entries(document, "pin", true)) {
        const std::string function = text(*table, "pin.", "function", false);
        if (!function.empty())
            check_names(*table->get("function"), "pin.function", function, known);
    }

    // arcs and stress
    for (const toml::table* table : entries(document, "arc", true)) {
        cell.arcs.push_back(read_arc(*table, cell));
        check_side_states(*table, cell.arcs.back(), cell);
    }

    if (const toml::node* stress = document.get("stress")) {
        if (!stress->is_table())
            reject(*stress, "stress", "must be a table of pin = probability");
        read_stress(*stress->as_table(), cell);
    }
    return cell;
}

}

bool CellDescription::has_pin(const std::string& name) const
{
    return std::any_of(pins.begin(), pins.end(), [&](const PinDescription& entry) { return entry.name == name; });
}

const PinDescription& CellDescription::pin(const std::string& pin_name) const {
    for (const PinDescription& candidate : pins)
        if (candidate.name == pin_name)
            return candidate;
    fail("cell " + name + " has no pin " + pin_name);
}

std::vector<std::string> CellDescription::inputs() const {
    std::vector<std::string> names;
    for (const PinDescription& candidate : pins)
        if (candidate.direction == "input")
            names.push_back(candidate.name);
    return names;
}

std::vector<std::string> CellDescription::data_pins() const {
    std::set<std::string> cleared;
    for (const std::string& name : identifiers(ff.clear))
        cleared.insert(name);
    std::vector<std::string> names;
    for (const PinDescription& candidate : pins)
        if (candidate.direction == "input" && !candidate.clock && !cleared.count(candidate.name))
            names.push_back(candidate.name);
    return names;
}

SideState parse_side_state(const std::string& text, const std::string& where) {
    auto trim = [](std::string value) {
        const auto first = value.find_first_not_of(" \t");
        const auto last = value.find_last_not_of(" \t");
        return first == std::string::npos ? std::string() : value.substr(first, last - first + 1);
    };
    auto is_name = [](const std::string& value) {
        if (value.empty() || std::isdigit(static_cast<unsigned char>(value[0])))
            return false;
        return std::all_of(value.begin(), value.end(), [](char c) {
            return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
        });
    };
    SideState state;
    state.text = text;
    if (trim(text).empty())
        fail(where + ": a side state is empty");
    if (trim(text).back() == ',')
        fail(where + ": '" + text + "' ends in a comma");
    std::stringstream items(text);
    std::set<std::string> named;
    for (std::string item; std::getline(items, item, ',');) {
        item = trim(item);
        const std::string moves_suffix = " moves";
        if (item.size() > moves_suffix.size() &&
            item.compare(item.size() - moves_suffix.size(), moves_suffix.size(), moves_suffix) == 0) {
            std::string pin = trim(item.substr(0, item.size() - moves_suffix.size()));
            if (!is_name(pin))
                fail(where + ": '" + text + "': '" + item + "' does not name one pin");
            if (!state.moves.empty())
                fail(where + ": '" + text + "': two pins move");
            if (!named.insert(pin).second)
                fail(where + ": '" + text + "': " + pin + " is named twice");
            state.moves = pin;
            continue;
        }
        const auto equals = item.find('=');
        if (equals == std::string::npos)
            fail(where + ": '" + text + "': '" + item + "' is neither PIN=LEVEL nor 'PIN moves'");
        const std::string pin = trim(item.substr(0, equals));
        const std::string level = trim(item.substr(equals + 1));
        if (!is_name(pin))
            fail(where + ": '" + text + "': '" + pin + "' is not a pin name");
        if (!named.insert(pin).second)
            fail(where + ": '" + text + "': " + pin + " is named twice");
        if (level == "0")
            state.levels.push_back({pin, SideLevel::low});
        else if (level == "1")
            state.levels.push_back({pin, SideLevel::high});
        else if (level == "opposite")
            state.levels.push_back({pin, SideLevel::opposite});
        else
            fail(where + ": '" + text + "': the level of " + pin + " must be 0, 1 or opposite, not '" + level + "'");
    }
    return state;
}

CellDescription read_cell(const std::string& path) {
    return DescriptionReader(path).read();
}

}
