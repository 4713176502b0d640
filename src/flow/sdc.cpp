#include "flow/sdc.hpp"

#include "common/text.hpp"
#include "flow/error.hpp"
#include "flow/report.hpp"

#include <cctype>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <vector>

namespace fs = std::filesystem;

namespace zoset::flow {

namespace {

// A line refused for the reason given; the reader adds the line number and text
struct Refusal {
    std::string reason;
};

struct Token {
    std::string text;       // a word, or what stands inside the brackets
    bool bracket = false;
};

bool is_space(char c)
{
    return c == ' ' || c == '\t';
}

std::string trimmed(const std::string& text)
{
    std::size_t start = 0;
    std::size_t end = text.size();
    while (start < end && is_space(text[start]))
        ++start;
    while (end > start && is_space(text[end - 1]))
        --end;
    return text.substr(start, end - start);
}

// Tcl's quoting, substitution and separators are outside the subset, and so is a comment after a command
void check_plain(char c)
{
    static const std::string refused = "\"$\\;#";
    if (refused.find(c) != std::string::npos)
        throw Refusal{std::string("the character ") + c + " is not in the SDC subset" +
                      (c == '#' ? " (a comment needs a line of its own)" : "")};
}

std::vector<Token> split_tokens(const std::string& line)
{
    std::vector<Token> tokens;
    std::size_t k = 0;
    while (k < line.size()) {
        if (is_space(line[k])) {
            ++k;
            continue;
        }
        if (line[k] == '[') {
            int braces = 0;
            std::size_t close = k + 1;
            for (; close < line.size(); ++close) {
                char c = line[close];
                check_plain(c);
                if (c == '{')
                    ++braces;
                else if (c == '}' && --braces < 0)
                    throw Refusal{"a closing brace without its opening one"};
                else if (braces == 0 && c == '[')
                    throw Refusal{"a bracket inside a bracket is not in the SDC subset"};
                else if (braces == 0 && c == ']')
                    break;
            }
            if (close == line.size())
                throw Refusal{"a bracket that is not closed"};
            tokens.push_back({line.substr(k + 1, close - k - 1), true});
            k = close + 1;
            if (k < line.size() && !is_space(line[k])) {
                check_plain(line[k]);
                throw Refusal{"a bracket joined to the word after it"};
            }
            continue;
        }
        std::size_t start = k;
        for (; k < line.size() && !is_space(line[k]); ++k) {
            check_plain(line[k]);
            if (line[k] == '{' || line[k] == '}' || line[k] == '[' || line[k] == ']')
                throw Refusal{"braces or brackets in a word are not in the SDC subset"};
        }
        tokens.push_back({line.substr(start, k - start), false});
    }
    return tokens;
}

enum class Scope { AllInputs, AllOutputs, Ports };

struct Objects {
    Scope scope = Scope::Ports;
    std::vector<std::string> ports;
};

Objects objects(const Token& token)
{
    if (!token.bracket)
        throw Refusal{"'" + token.text + "' stands where [all_inputs], [all_outputs] or [get_ports {...}] should"};
    std::string inside = trimmed(token.text);
    if (inside == "all_inputs")
        return {Scope::AllInputs, {}};
    if (inside == "all_outputs")
        return {Scope::AllOutputs, {}};

    static const std::regex get_ports(R"(get_ports\s+\{([^{}]*)\})");
    static const std::regex port_name(R"([A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?)");
    std::smatch found;
    if (!std::regex_match(inside, found, get_ports))
        throw Refusal{"[" + token.text + "] is not [all_inputs], [all_outputs] or [get_ports {...}]"};
    Objects result;
    std::istringstream names(found[1].str());
    std::string name;
    while (names >> name) {
        if (!std::regex_match(name, port_name))
            throw Refusal{"'" + name + "' is not a plain port name"};
        result.ports.push_back(name);
    }
    if (result.ports.empty())
        throw Refusal{"get_ports names no port"};
    return result;
}

double number(const Token& token, const std::string& what)
{
    std::optional<double> value = token.bracket ? std::nullopt : decimal_number(token.text);
    if (!value)
        throw Refusal{"the " + what + " '" + token.text + "' is not a finite number"};
    if (*value < 0)
        throw Refusal{"the " + what + " " + token.text + " is negative"};
    return *value;
}

struct Arguments {
    std::map<std::string, std::string> options;
    std::vector<Token> positional;
};

// Options with one value each, in any order, and the positional arguments in their order
Arguments arguments(const std::vector<Token>& tokens, const std::set<std::string>& allowed)
{
    Arguments result;
    for (std::size_t k = 1; k < tokens.size(); ++k) {
        const Token& token = tokens[k];
        bool option = !token.bracket && token.text.size() > 1 && token.text[0] == '-' &&
                      !std::isdigit(static_cast<unsigned char>(token.text[1])) && token.text[1] != '.';
        if (!option) {
            result.positional.push_back(token);
            continue;
        }
        if (allowed.count(token.text) == 0)
            throw Refusal{"the option " + token.text + " of " + tokens[0].text + " is not in the SDC subset"};
        if (result.options.count(token.text) != 0)
            throw Refusal{"the option " + token.text + " is given twice"};
        if (k + 1 == tokens.size() || tokens[k + 1].bracket)
            throw Refusal{"the option " + token.text + " has no value"};
        result.options[token.text] = tokens[++k].text;
    }
    return result;
}

class SdcReader {
public:
    explicit SdcReader(const std::string& what) : what_(what) {}

    void command(const std::vector<Token>& tokens)
    {
        const std::string& name = tokens[0].text;
        if (tokens[0].bracket)
            throw Refusal{"a line must start with a command"};
        if (name == "create_clock")
            create_clock(tokens);
        else if (name == "set_input_delay")
            external_delay(tokens, Scope::AllInputs, sdc_.input_delay_ns, input_delay_);
        else if (name == "set_output_delay")
            external_delay(tokens, Scope::AllOutputs, sdc_.output_delay_ns, output_delay_);
        else if (name == "set_input_transition")
            port_value(tokens, Scope::AllInputs, "transition", sdc_.input_transition_ns, sdc_.port_transition_ns,
                       input_transition_);
        else if (name == "set_load")
            port_value(tokens, Scope::AllOutputs, "load", sdc_.output_load_pf, sdc_.port_load_pf, output_load_);
        else
            throw Refusal{"the command " + name + " is not in the SDC subset"};
    }

    Constraints finish() const
    {
        if (sdc_.clock.empty())
            throw FlowError(what_ + " has no create_clock");
        if (!input_delay_)
            throw FlowError(what_ + " has no set_input_delay");
        if (!output_delay_)
            throw FlowError(what_ + " has no set_output_delay");
        if (!input_transition_)
            throw FlowError(what_ + " has no set_input_transition of [all_inputs]");
        if (!output_load_)
            throw FlowError(what_ + " has no set_load of [all_outputs]");
        return sdc_;
    }

private:
    void create_clock(const std::vector<Token>& tokens)
    {
        Arguments given = arguments(tokens, {"-name", "-period"});
        if (!given.positional.empty())
            throw Refusal{"create_clock takes no ports in the SDC subset (a virtual clock only)"};
        if (given.options.count("-name") == 0 || given.options.count("-period") == 0)
            throw Refusal{"create_clock needs -name and -period"};
        static const std::regex clock_name(R"([A-Za-z_][A-Za-z0-9_]*)");
        const std::string& name = given.options["-name"];
        if (!std::regex_match(name, clock_name))
            throw Refusal{"'" + name + "' is not a plain clock name"};
        if (!sdc_.clock.empty())
            throw Refusal{"a second create_clock, after that of " + sdc_.clock};
        double period = number({given.options["-period"], false}, "period");
        if (period <= 0)
            throw Refusal{"the period must be greater than zero"};
        sdc_.clock = name;
        sdc_.period_ns = period;
    }

    void external_delay(const std::vector<Token>& tokens, Scope scope, double& delay, bool& seen)
    {
        Arguments given = arguments(tokens, {"-clock"});
        const std::string list = scope == Scope::AllInputs ? "[all_inputs]" : "[all_outputs]";
        if (given.positional.size() != 2)
            throw Refusal{tokens[0].text + " takes a delay and " + list};
        double value = number(given.positional[0], "delay");
        if (objects(given.positional[1]).scope != scope)
            throw Refusal{tokens[0].text + " applies to " + list + " only in the SDC subset"};
        if (given.options.count("-clock") == 0)
            throw Refusal{tokens[0].text + " needs -clock"};
        const std::string& clock = given.options["-clock"];
        if (clock != sdc_.clock)
            throw Refusal{"the clock " + clock + " is not defined" +
                          (sdc_.clock.empty() ? " (no create_clock before this line)" : ", only " + sdc_.clock)};
        delay = value;
        seen = true;
    }

    void port_value(const std::vector<Token>& tokens, Scope scope, const std::string& what, double& all,
                    std::map<std::string, double>& ports, bool& seen_all)
    {
        Arguments given = arguments(tokens, {});
        const std::string list = scope == Scope::AllInputs ? "[all_inputs]" : "[all_outputs]";
        if (given.positional.size() != 2)
            throw Refusal{tokens[0].text + " takes a " + what + " and " + list + " or [get_ports {...}]"};
        double value = number(given.positional[0], what);
        Objects target = objects(given.positional[1]);
        if (target.scope == Scope::Ports) {
            for (const std::string& port : target.ports)
                ports[port] = value;
            return;
        }
        if (target.scope != scope)
            throw Refusal{tokens[0].text + " applies to " + list + " or [get_ports {...}] only"};

        // A command on every port overrides the earlier ones on single ports
        all = value;
        ports.clear();
        seen_all = true;
    }

    std::string what_;
    Constraints sdc_;
    bool input_delay_ = false;
    bool output_delay_ = false;
    bool input_transition_ = false;
    bool output_load_ = false;
};

}  // namespace

Constraints read_sdc_text(const std::string& text, const std::string& what)
{
    if (text.find_first_not_of(" \t\r\n") == std::string::npos)
        throw FlowError(what + " is empty");

    SdcReader reader(what);
    std::istringstream in(text);
    std::string line;
    for (std::size_t line_number = 1; std::getline(in, line); ++line_number) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::string content = trimmed(line);
        if (content.empty() || content[0] == '#')
            continue;
        try {
            reader.command(split_tokens(content));
        } catch (const Refusal& refusal) {
            throw FlowError(what + " line " + std::to_string(line_number) + ": " + refusal.reason + ": \"" + line + "\"");
        }
    }
    return reader.finish();
}

Constraints read_sdc(const fs::path& file)
{
    if (!fs::is_regular_file(file))
        throw FlowError("the SDC file " + file.string() + " is missing or not a file");
    return read_sdc_text(read_text<FlowError>(file), file.string());
}

double input_transition_ns(const Constraints& sdc, const std::string& port)
{
    auto found = sdc.port_transition_ns.find(port);
    return found != sdc.port_transition_ns.end() ? found->second : sdc.input_transition_ns;
}

double output_load_pf(const Constraints& sdc, const std::string& port)
{
    auto found = sdc.port_load_pf.find(port);
    return found != sdc.port_load_pf.end() ? found->second : sdc.output_load_pf;
}

}  // namespace zoset::flow
