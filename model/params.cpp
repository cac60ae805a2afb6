#include "params.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace mekar {

const char *const tap_suffix[taps] = {"m1", "0", "p1"};
const char *const node_suffix[taps] = {"buf", "sec1", "sec2"};

namespace {

struct Entry {
    int line = 0;
    std::vector<std::string> values;
};

struct Failure {
    std::string text;
};

// keys of the receiver's own responses, which older files lack
std::map<std::string, int> response_keys()
{
    std::map<std::string, int> keys = {{"response_step_s", 1}, {"pad_impulse", -1}};
    for (int tap = 0; tap < taps; tap++)
        for (int code = 0; code < spacing_codes; code++)
            keys["response_" + std::string(tap_suffix[tap]) + "_" + std::to_string(code)] = -1;
    return keys;
}

// expected value count of every key, -1 for an array whose length is checked later
std::map<std::string, int> known_keys()
{
    std::map<std::string, int> keys = {
        {"corner", 1}, {"channel", 1}, {"ui_s", 1}, {"step_s", 1}, {"pulse_start_s", 1},
        {"tap_codes", -1}, {"latency_even_s", 1}, {"latency_odd_s", 1}, {"dac_lsb_v", 1},
        {"dac_tau_s", 1}, {"slicer_offset_sigma_v", 1}, {"ffe_offset_sigma_v", 1},
        {"resolve_v", 1}, {"resolve_s", 1}, {"resolve_tau_s", 1}, {"latch_allow_s", 1},
        {"amp_gain", 1}, {"amp_dac_lsb_v", 1}, {"amp_offset_sigma_v", 1},
    };
    for (int tap = 0; tap < taps; tap++) {
        keys[std::string("weight_") + tap_suffix[tap]] = -1;
        keys[std::string("sat_") + tap_suffix[tap]] = -1;
        keys[std::string("tap_gain_") + tap_suffix[tap]] = 1;
        keys[std::string("sat_") + node_suffix[tap]] = 1;
        for (int code = 0; code < spacing_codes; code++)
            keys["pulse_" + std::string(tap_suffix[tap]) + "_" + std::to_string(code)] = -1;
    }
    for (int code = 0; code < spacing_codes; code++)
        keys["noise_gram_" + std::to_string(code)] = 9;
    return keys;
}

// every principal minor of the symmetric part at least zero, to a rounding tolerance
bool semidefinite(const std::vector<double> &gram)
{
    double a[3][3];
    double largest = 0;
    for (int i = 0; i < 3; i++) {
        for (int j = 0; j < 3; j++)
            a[i][j] = 0.5 * (gram[3 * i + j] + gram[3 * j + i]);
        largest = std::max(largest, std::fabs(a[i][i]));
    }
    double tolerance = 1e-9 * largest;
    for (int i = 0; i < 3; i++)
        if (a[i][i] < -tolerance)
            return false;
    for (int i = 0; i < 3; i++)
        for (int j = i + 1; j < 3; j++)
            if (a[i][i] * a[j][j] - a[i][j] * a[i][j] < -tolerance * largest)
                return false;
    double determinant = a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1]) -
                         a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0]) +
                         a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]);
    return determinant >= -tolerance * largest * largest;
}

class Reader {
public:
    Reader(const std::string &path, std::map<std::string, Entry> entries)
        : path_(path), entries_(std::move(entries)) {}

    [[noreturn]] void fail(int line, const std::string &text) const
    {
        throw Failure{path_ + ":" + std::to_string(line) + ": " + text};
    }

    const Entry &entry(const std::string &key) const { return entries_.at(key); }
    bool has(const std::string &key) const { return entries_.count(key) > 0; }

    double number(const std::string &key, const std::string &text, int line) const
    {
        const char *start = text.c_str();
        char *end = nullptr;
        errno = 0;
        double value = std::strtod(start, &end);
        if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(line, key + ": '" + text + "' is not a number");
        return value;
    }

    double scalar(const std::string &key) const
    {
        const Entry &found = entry(key);
        return number(key, found.values[0], found.line);
    }

    std::vector<double> array(const std::string &key) const
    {
        const Entry &found = entry(key);
        std::vector<double> values;
        for (const std::string &text : found.values)
            values.push_back(number(key, text, found.line));
        return values;
    }

    double positive(const std::string &key) const
    {
        double value = scalar(key);
        if (value <= 0)
            fail(entry(key).line, key + " must be positive, not " + entry(key).values[0]);
        return value;
    }

    double not_negative(const std::string &key) const
    {
        double value = scalar(key);
        if (value < 0)
            fail(entry(key).line, key + " must not be negative, not " + entry(key).values[0]);
        return value;
    }

    // low <= value <= high, or low < value when open_low
    double within(const std::string &key, double low, double high, bool open_low = false) const
    {
        double value = scalar(key);
        if (value < low || value > high || (open_low && value == low)) {
            std::ostringstream range;
            range << key << " must be " << (open_low ? "above " : "from ") << low << (open_low ? " and at most " : " to ")
                  << high << ", not " << entry(key).values[0];
            fail(entry(key).line, range.str());
        }
        return value;
    }

    void length(const std::string &key, size_t wanted, const std::string &why) const
    {
        const Entry &found = entry(key);
        if (found.values.size() != wanted)
            fail(found.line, key + " has " + std::to_string(found.values.size()) + " values, " + why);
    }

private:
    std::string path_;
    std::map<std::string, Entry> entries_;
};

// keys that the AMI library reads; a receiver data file holds these and nothing it does not need
std::map<std::string, int> receiver_keys()
{
    std::map<std::string, int> keys = {
        {"corner", 1}, {"ui_s", 1}, {"latency_even_s", 1}, {"latency_odd_s", 1}, {"dac_lsb_v", 1}, {"tap_codes", -1},
    };
    for (int tap = 0; tap < taps; tap++) {
        keys[std::string("weight_") + tap_suffix[tap]] = -1;
        keys[std::string("sat_") + tap_suffix[tap]] = -1;
        keys[std::string("tap_gain_") + tap_suffix[tap]] = 1;
        keys[std::string("sat_") + node_suffix[tap]] = 1;
    }
    for (const auto &[key, count] : response_keys())
        if (key != "pad_impulse")
            keys[key] = count;
    return keys;
}

std::map<std::string, Entry> read_entries(const std::string &path, bool receiver_only)
{
    std::ifstream file(path);
    if (!file)
        throw Failure{path + ": cannot open the parameter file"};

    std::map<std::string, int> keys = known_keys();
    const std::map<std::string, int> optional = response_keys();
    keys.insert(optional.begin(), optional.end());
    std::map<std::string, Entry> entries;
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        line++;
        size_t comment = text.find('#');
        if (comment != std::string::npos)
            text.erase(comment);
        std::istringstream words(text);
        std::string key;
        if (!(words >> key))
            continue;

        auto known = keys.find(key);
        if (known == keys.end())
            throw Failure{path + ":" + std::to_string(line) + ": unknown key '" + key + "'"};
        auto earlier = entries.find(key);
        if (earlier != entries.end())
            throw Failure{path + ":" + std::to_string(line) + ": " + key + " given again (first on line " +
                          std::to_string(earlier->second.line) + ")"};

        Entry entry{line, {}};
        std::string value;
        while (words >> value)
            entry.values.push_back(value);
        if (entry.values.empty())
            throw Failure{path + ":" + std::to_string(line) + ": " + key + " has no value"};
        if (known->second > 0 && int(entry.values.size()) != known->second)
            throw Failure{path + ":" + std::to_string(line) + ": " + key + " takes " +
                          std::to_string(known->second) + " value" + (known->second > 1 ? "s" : "") +
                          ", found " + std::to_string(entry.values.size())};
        entries[key] = entry;
    }
    if (file.bad())
        throw Failure{path + ": read error"};
    if (entries.empty())
        throw Failure{path + ": no parameters in the file"};

    if (receiver_only) {
        bool any = false;
        for (const auto &[key, count] : optional)
            any = any || entries.count(key);
        if (!any)
            throw Failure{path + ": no tap responses (response_* keys); the fit writes them"};
        for (const auto &[key, count] : receiver_keys())
            if (!entries.count(key))
                throw Failure{path + ": missing key '" + key + "' of the receiver data"};
        return entries;
    }

    for (const auto &[key, count] : known_keys())
        if (!entries.count(key))
            throw Failure{path + ": missing key '" + key + "'"};

    // the responses come all together or not at all
    bool any = false;
    for (const auto &[key, count] : optional)
        any = any || entries.count(key);
    if (any)
        for (const auto &[key, count] : optional)
            if (!entries.count(key))
                throw Failure{path + ": missing key '" + key + "' beside the other response keys"};
    return entries;
}

void read_curves(const Reader &reader, Params &params)
{
    params.tap_codes = reader.array("tap_codes");
    const Entry &codes = reader.entry("tap_codes");
    for (size_t i = 0; i < params.tap_codes.size(); i++) {
        double code = params.tap_codes[i];
        if (code != std::floor(code) || code < 0 || code > 63)
            reader.fail(codes.line, "tap_codes must be whole numbers from 0 to 63, not " + codes.values[i]);
        if (i > 0 && code <= params.tap_codes[i - 1])
            reader.fail(codes.line, "tap_codes must be ascending");
    }
    if (params.tap_codes.back() != 63)
        reader.fail(codes.line, "the last of tap_codes must be 63");

    size_t count = params.tap_codes.size();
    std::string why = "but tap_codes has " + std::to_string(count);
    for (int tap = 0; tap < taps; tap++) {
        std::string weight = std::string("weight_") + tap_suffix[tap];
        std::string sat = std::string("sat_") + tap_suffix[tap];
        reader.length(weight, count, why);
        reader.length(sat, count, why);
        params.weight[tap] = reader.array(weight);
        params.sat[tap] = reader.array(sat);
        for (size_t i = 0; i < count; i++) {
            if (params.weight[tap][i] < 0)
                reader.fail(reader.entry(weight).line, weight + " must not be negative");
            if (params.tap_codes[i] == 0 && params.weight[tap][i] != 0)
                reader.fail(reader.entry(weight).line, weight + " must be 0 at code 0");
            if (params.sat[tap][i] <= 0)
                reader.fail(reader.entry(sat).line, sat + " must be positive");
        }
        params.tap_gain[tap] = reader.positive(std::string("tap_gain_") + tap_suffix[tap]);
        params.node_sat[tap] = reader.positive(std::string("sat_") + node_suffix[tap]);
    }
}

// the receiver's own responses
void read_responses(const Reader &reader, Params &params)
{
    params.has_responses = true;
    params.response_step_s = reader.positive("response_step_s");
    const std::string head = "response_m1_0";
    size_t length = reader.entry(head).values.size();
    if (length < 2)
        reader.fail(reader.entry(head).line, head + " needs at least two samples");
    for (int tap = 0; tap < taps; tap++) {
        for (int code = 0; code < spacing_codes; code++) {
            std::string key = "response_" + std::string(tap_suffix[tap]) + "_" + std::to_string(code);
            reader.length(key, length, "but " + head + " has " + std::to_string(length));
            params.response[tap][code] = reader.array(key);
        }
    }
    if (reader.has("pad_impulse"))
        params.pad_impulse = reader.array("pad_impulse");
}

// A receiver data file carries only what the AMI library reads, so its pulses, noise and offsets stay empty.
void read_all(const std::string &path, Params &params, bool receiver_only)
{
    Reader reader(path, read_entries(path, receiver_only));
    params.path = path;

    // names and timing
    params.corner = reader.entry("corner").values[0];
    params.ui_s = reader.positive("ui_s");
    params.latency_even_s = reader.scalar("latency_even_s");
    params.latency_odd_s = reader.scalar("latency_odd_s");
    params.dac_lsb_v = reader.positive("dac_lsb_v");
    read_curves(reader, params);
    if (reader.has("response_step_s"))
        read_responses(reader, params);
    if (receiver_only) {
        params.has_pulses = false;
        return;
    }

    params.channel = reader.entry("channel").values[0];
    if (params.channel != "16db" && params.channel != "19db")
        reader.fail(reader.entry("channel").line, "channel must be 16db or 19db, not " + params.channel);
    params.step_s = reader.positive("step_s");
    if (params.step_s > params.ui_s)
        reader.fail(reader.entry("step_s").line, "step_s is longer than ui_s");
    params.pulse_start_s = reader.scalar("pulse_start_s");

    // threshold DAC and mismatch
    params.dac_tau_s = reader.not_negative("dac_tau_s");
    params.slicer_offset_sigma_v = reader.not_negative("slicer_offset_sigma_v");
    params.ffe_offset_sigma_v = reader.not_negative("ffe_offset_sigma_v");

    // amplifier; the limits refuse a fit that went wrong, not a design
    params.amp_gain = reader.within("amp_gain", 1, 10);
    params.amp_dac_lsb_v = reader.within("amp_dac_lsb_v", 0, 10e-3, true);
    params.amp_offset_sigma_v = reader.within("amp_offset_sigma_v", 0, 50e-3);

    // resolve time
    params.resolve_v = reader.positive("resolve_v");
    params.resolve_s = reader.scalar("resolve_s");
    params.resolve_tau_s = reader.positive("resolve_tau_s");
    params.latch_allow_s = reader.scalar("latch_allow_s");

    // pulses, one length for all
    const std::string first = "pulse_m1_0";
    size_t samples = reader.entry(first).values.size();
    if (samples < 2)
        reader.fail(reader.entry(first).line, first + " needs at least two samples");
    if (double(samples - 1) * params.step_s > 4096 * params.ui_s)
        reader.fail(reader.entry(first).line, first + " spans more than 4096 UI");
    for (int tap = 0; tap < taps; tap++) {
        for (int code = 0; code < spacing_codes; code++) {
            std::string key = "pulse_" + std::string(tap_suffix[tap]) + "_" + std::to_string(code);
            reader.length(key, samples, "but " + first + " has " + std::to_string(samples));
            params.pulse[tap][code] = reader.array(key);
        }
    }

    // noise
    for (int code = 0; code < spacing_codes; code++) {
        std::string key = "noise_gram_" + std::to_string(code);
        std::vector<double> gram = reader.array(key);
        for (int i = 0; i < 9; i++)
            params.noise_gram[code][i] = gram[i];
        if (!semidefinite(gram))
            reader.fail(reader.entry(key).line, key + " is not a positive semidefinite matrix");
    }
}

bool read_file(const std::string &path, Params &params, std::string &error, bool receiver_only)
{
    try {
        Params fresh;
        read_all(path, fresh, receiver_only);
        params = std::move(fresh);
        return true;
    } catch (const Failure &failure) {
        error = failure.text;
    } catch (const std::exception &exception) {
        error = path + ": " + exception.what();
    }
    return false;
}

}

bool read_params(const std::string &path, Params &params, std::string &error)
{
    return read_file(path, params, error, false);
}

bool read_receiver_data(const std::string &path, Params &params, std::string &error)
{
    return read_file(path, params, error, true);
}

}
