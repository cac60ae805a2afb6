// IBIS-AMI receiver of the MEKAR lane on the lane model's parameter file
#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <dlfcn.h>

#include "model.h"
#include "params.h"

#if defined(_WIN32)
#define AMI_EXPORT extern "C" __declspec(dllexport)
#else
#define AMI_EXPORT extern "C" __attribute__((visibility("default")))
#endif

namespace {

using mekar::taps;

struct Refusal {
    std::string text;
};

// AMI_parameters_in

struct Node {
    std::string atom;
    bool quoted = false;
    std::vector<Node> children;
    bool is_list = false;
};

class Parser {
public:
    explicit Parser(const std::string &text) : text_(text) {}

    Node parse()
    {
        skip();
        Node root = node();
        skip();
        if (at_ < text_.size())
            throw Refusal{"the parameter string has text after its closing parenthesis"};
        return root;
    }

private:
    void skip()
    {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            at_++;
    }

    Node node()
    {
        if (at_ >= text_.size())
            throw Refusal{"the parameter string ends early"};
        Node found;
        if (text_[at_] == '(') {
            found.is_list = true;
            at_++;
            for (;;) {
                skip();
                if (at_ >= text_.size())
                    throw Refusal{"the parameter string lacks a closing parenthesis"};
                if (text_[at_] == ')') {
                    at_++;
                    return found;
                }
                found.children.push_back(node());
            }
        }
        if (text_[at_] == ')')
            throw Refusal{"the parameter string has an unmatched closing parenthesis"};
        if (text_[at_] == '"') {
            size_t end = text_.find('"', at_ + 1);
            if (end == std::string::npos)
                throw Refusal{"the parameter string has an unterminated quote"};
            found.atom = text_.substr(at_ + 1, end - at_ - 1);
            found.quoted = true;
            at_ = end + 1;
            return found;
        }
        size_t start = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) && text_[at_] != '(' &&
               text_[at_] != ')')
            at_++;
        found.atom = text_.substr(start, at_ - start);
        return found;
    }

    const std::string &text_;
    size_t at_ = 0;
};

struct Setting {
    const char *name;
    int low;
    int high;
};

// the logic's register ranges
constexpr std::array<Setting, 6> integer_settings = {{
    {"tap_m1", -63, 63}, {"tap_0", -63, 63}, {"tap_p1", -63, 63}, {"h1", 0, 127}, {"dlev", 0, 127}, {"spacing", 0, 15},
}};

struct Settings {
    std::map<std::string, int> code;
    std::string rx_data;
};

int whole_number(const std::string &name, const Node &value, int low, int high)
{
    if (value.is_list || value.quoted || value.atom.empty())
        throw Refusal{name + " must be a whole number"};
    const char *start = value.atom.c_str();
    char *end = nullptr;
    long parsed = std::strtol(start, &end, 10);
    if (*end != '\0')
        throw Refusal{name + " is '" + value.atom + "', not a whole number"};
    if (parsed < low || parsed > high)
        throw Refusal{name + " is " + value.atom + ", outside " + std::to_string(low) + " to " + std::to_string(high)};
    return int(parsed);
}

Settings read_settings(const char *text)
{
    if (text == nullptr)
        throw Refusal{"no parameter string"};
    std::string copy(text);
    Node root = Parser(copy).parse();
    if (!root.is_list || root.children.empty() || root.children[0].is_list)
        throw Refusal{"the parameter string must be (root (name value) ...)"};

    Settings settings;
    std::map<std::string, const Node *> given;
    for (size_t i = 1; i < root.children.size(); i++) {
        const Node &item = root.children[i];
        if (!item.is_list || item.children.size() != 2 || item.children[0].is_list)
            throw Refusal{"every parameter must be (name value)"};
        const std::string &name = item.children[0].atom;
        if (given.count(name))
            throw Refusal{name + " is given twice"};
        given[name] = &item.children[1];
    }

    for (const Setting &setting : integer_settings) {
        auto found = given.find(setting.name);
        if (found == given.end())
            throw Refusal{std::string("parameter ") + setting.name + " is missing"};
        settings.code[setting.name] = whole_number(setting.name, *found->second, setting.low, setting.high);
        given.erase(found);
    }
    auto data = given.find("rx_data");
    if (data == given.end())
        throw Refusal{"parameter rx_data is missing"};
    if (data->second->is_list || data->second->atom.empty())
        throw Refusal{"rx_data must name the receiver data file"};
    settings.rx_data = data->second->atom;
    given.erase(data);

    if (!given.empty())
        throw Refusal{"unknown parameter " + given.begin()->first};
    return settings;
}

// A response in 1/s at one step, taken to another step through its running integral, so its area holds.
std::vector<double> resample(const std::vector<double> &response, double step, double dt)
{
    if (std::fabs(dt - step) <= 1e-9 * step)
        return response;
    std::vector<double> integral(response.size() + 1, 0.0);
    for (size_t i = 0; i < response.size(); i++)
        integral[i + 1] = integral[i] + response[i] * step;

    // integral[i] covers up to (i - 0.5) step, each sample standing for its own bin
    auto area_to = [&](double t) {
        double position = t / step + 0.5;
        if (position <= 0)
            return 0.0;
        if (position >= double(response.size()))
            return integral.back();
        size_t i = size_t(position);
        double fraction = position - double(i);
        return integral[i] + fraction * (integral[i + 1] - integral[i]);
    };

    size_t count = size_t(std::ceil(double(response.size()) * step / dt));
    std::vector<double> found(count);
    for (size_t n = 0; n < count; n++)
        found[n] = (area_to((double(n) + 0.5) * dt) - area_to((double(n) - 0.5) * dt)) / dt;
    return found;
}

// y[n] = dt sum over k of h[k] x[n - k], for n below x's length
std::vector<double> convolve(const std::vector<double> &h, const double *x, size_t length, double dt)
{
    std::vector<double> y(length, 0.0);
    for (size_t n = 0; n < length; n++) {
        double sum = 0;
        size_t last = std::min(n, h.size() - 1);
        for (size_t k = 0; k <= last; k++)
            sum += h[k] * x[n - k];
        y[n] = sum * dt;
    }
    return y;
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

class Receiver {
public:
    Receiver(mekar::Model model, Settings settings, double dt, double ui)
        : model_(std::move(model)), settings_(std::move(settings)), dt_(dt), ui_(ui)
    {
        int spacing = settings_.code.at("spacing");
        const mekar::Params &params = model_.params();
        for (int tap = 0; tap < taps; tap++) {
            response_[tap] = resample(params.response[tap][spacing], params.response_step_s, dt_);
            code_[tap] = settings_.code.at(tap_names[tap]);
        }
        h1_v_ = settings_.code.at("h1") * params.dac_lsb_v;
        skew_s_ = params.latency_odd_s - params.latency_even_s;
        history_.assign(response_[0].size() - 1, 0.0);
    }

    // the FFE's small-signal impulse at the trained weights
    std::vector<double> equaliser() const
    {
        std::vector<double> total(response_[0].size(), 0.0);
        for (int tap = 0; tap < taps; tap++) {
            double weight = model_.gain(tap, code_[tap]);
            for (size_t k = 0; k < total.size(); k++)
                total[k] += weight * response_[tap][k];
        }
        return total;
    }

    // Sampling instant from the impulse's start: the main tap's full-code pulse peaks there, as in the model.
    void find_instant(const double *impulse, size_t length)
    {
        std::vector<double> main = convolve(response_[1], impulse, length, dt_);

        // trapezoidal running integral, the first sample counting half a step from t = 0
        std::vector<double> integral(length);
        integral[0] = 0.5 * main[0] * dt_;
        for (size_t n = 1; n < length; n++)
            integral[n] = integral[n - 1] + 0.5 * (main[n] + main[n - 1]) * dt_;
        auto area_to = [&](double t) {
            double position = t / dt_;
            if (position < 0)
                return 0.0;
            if (position >= double(length - 1))
                return integral.back();
            size_t i = size_t(position);
            return integral[i] + (position - double(i)) * (integral[i + 1] - integral[i]);
        };
        size_t best = 0;
        double top = -1e300;
        for (size_t n = 0; n < length; n++) {
            double t = double(n) * dt_;
            double pulse = area_to(t) - area_to(t - ui_);
            if (pulse > top) {
                top = pulse;
                best = n;
            }
        }
        if (top <= 0)
            throw Refusal{"the main tap's pulse through the given impulse has no positive peak"};
        if (best + 1 >= length)
            throw Refusal{"the main tap's pulse still rises at the end of the impulse; the impulse is too short"};
        even_s_ = double(best) * dt_;
    }

    double even_s() const { return even_s_; }
    double odd_s() const { return even_s_ + skew_s_; }
    double h1_v() const { return h1_v_; }
    const std::vector<double> &response(int tap) const { return response_[tap]; }

    long get_wave(double *wave, long size, double *clock_times)
    {
        size_t memory = history_.size();
        std::vector<double> line(memory + size_t(size));
        std::copy(history_.begin(), history_.end(), line.begin());
        std::copy(wave, wave + size, line.begin() + memory);

        long ticks = 0;
        for (long i = 0; i < size; i++) {
            double t = double(sample_) * dt_;

            // FFE, each tap through its own curve
            double v = 0;
            for (int tap = 0; tap < taps; tap++) {
                if (code_[tap] == 0)
                    continue;
                const std::vector<double> &h = response_[tap];
                double linear = 0;
                const double *x = &line[memory + size_t(i)];
                for (size_t k = 0; k < h.size(); k++)
                    linear += h[k] * x[-long(k)];
                v += model_.output(tap, code_[tap], linear * dt_);
            }

            // The feedback changes half a UI after its decision, so the output holds one value around
            // every sampling instant.
            if (switch_pending_ && switch_at_ <= t) {
                feedback_ = decided_;
                switch_pending_ = false;
            }
            double instant = next_instant();
            if (instant <= t) {
                double fraction = sample_ > 0 ? (instant - (t - dt_)) / dt_ : 1.0;
                double sampled = previous_v_ + fraction * (v - previous_v_);
                decided_ = sampled - h1_v_ * feedback_ > 0 ? 1 : -1;
                switch_at_ = instant + 0.5 * ui_;
                switch_pending_ = true;
                clock_times[ticks++] = instant - 0.5 * ui_;
                bit_++;
            }

            previous_v_ = v;
            wave[i] = v - h1_v_ * feedback_;
            sample_++;
        }
        clock_times[ticks] = -1;

        std::copy(line.end() - long(memory), line.end(), history_.begin());
        return 1;
    }

    std::string message;
    std::string parameters_out;

private:
    static constexpr const char *tap_names[taps] = {"tap_m1", "tap_0", "tap_p1"};

    double next_instant() const
    {
        return (bit_ % 2 ? odd_s() : even_s()) + double(bit_) * ui_;
    }

    mekar::Model model_;
    Settings settings_;
    double dt_;
    double ui_;
    std::array<std::vector<double>, taps> response_;
    std::array<int, taps> code_{};
    double h1_v_ = 0;
    double skew_s_ = 0;
    double even_s_ = 0;

    std::vector<double> history_;
    int64_t sample_ = 0;
    int64_t bit_ = 0;
    double previous_v_ = 0;
    int feedback_ = 0;
    int decided_ = 0;
    bool switch_pending_ = false;
    double switch_at_ = 0;
};

thread_local std::string refusal_message;

// A relative rx_data is looked up beside the library first, where make views puts the data files, because
// a simulator's working folder is seldom the one that holds the .ibs.
std::string locate(const std::string &name)
{
    if (name.empty() || name[0] == '/')
        return name;
    Dl_info info{};
    if (dladdr(reinterpret_cast<void *>(&locate), &info) == 0 || info.dli_fname == nullptr)
        return name;
    std::string library(info.dli_fname);
    size_t slash = library.rfind('/');
    if (slash == std::string::npos)
        return name;
    std::string beside = library.substr(0, slash + 1) + name;
    return std::ifstream(beside) ? beside : name;
}

Receiver *start(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
                const char *parameters_in)
{
    if (impulse_matrix == nullptr)
        throw Refusal{"no impulse matrix"};
    if (row_size < 2)
        throw Refusal{"row_size is " + std::to_string(row_size) + ", too short for an impulse"};
    if (aggressors < 0)
        throw Refusal{"aggressors is " + std::to_string(aggressors)};
    if (!(sample_interval > 0) || !(bit_time > 0))
        throw Refusal{"sample_interval and bit_time must be positive"};

    Settings settings = read_settings(parameters_in);
    mekar::Params params;
    std::string error;
    settings.rx_data = locate(settings.rx_data);
    if (!mekar::read_receiver_data(settings.rx_data, params, error))
        throw Refusal{"receiver data: " + error};

    // the FFE and the DFE are baud-spaced at the file's UI
    if (std::fabs(bit_time / params.ui_s - 1) > 1e-3)
        throw Refusal{"bit_time is " + number(bit_time) + " s, but the receiver runs at " + number(params.ui_s) +
                      " s a bit"};
    if (sample_interval > bit_time / 4)
        throw Refusal{"sample_interval " + number(sample_interval) + " s is coarser than a quarter of a bit"};

    Receiver *receiver;
    try {
        receiver = new Receiver(mekar::Model(params), settings, sample_interval, bit_time);
    } catch (const std::runtime_error &failure) {
        throw Refusal{std::string("receiver data: ") + failure.what()};
    }

    try {
        // clock from the victim's impulse, then the FFE on every row
        receiver->find_instant(impulse_matrix, size_t(row_size));
        std::vector<double> equaliser = receiver->equaliser();
        for (long row = 0; row <= aggressors; row++) {
            double *impulse = impulse_matrix + row * row_size;
            std::vector<double> out = convolve(equaliser, impulse, size_t(row_size), sample_interval);
            std::copy(out.begin(), out.end(), impulse);
        }
    } catch (...) {
        delete receiver;
        throw;
    }

    const std::map<std::string, int> &code = settings.code;
    receiver->message = "mekar_rx: taps " + std::to_string(code.at("tap_m1")) + " " + std::to_string(code.at("tap_0")) +
                        " " + std::to_string(code.at("tap_p1")) + " at spacing " + std::to_string(code.at("spacing")) +
                        ", h1 " + number(receiver->h1_v() * 1e3) + " mV, sampling " +
                        number(receiver->even_s() * 1e9) + " ns after a bit starts, " + params.corner + " data";
    receiver->parameters_out = "(mekar_rx (sample_instant_s " + number(receiver->even_s()) + ")(sample_odd_s " +
                               number(receiver->odd_s()) + ")(h1_v " + number(receiver->h1_v()) + "))";
    return receiver;
}

}

AMI_EXPORT long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                         void **AMI_memory_handle, char **msg)
{
    if (AMI_memory_handle != nullptr)
        *AMI_memory_handle = nullptr;
    try {
        Receiver *receiver = start(impulse_matrix, row_size, aggressors, sample_interval, bit_time, AMI_parameters_in);
        if (AMI_memory_handle == nullptr) {
            delete receiver;
            throw Refusal{"no memory handle to return the receiver in"};
        }
        *AMI_memory_handle = receiver;
        if (msg != nullptr)
            *msg = const_cast<char *>(receiver->message.c_str());
        if (AMI_parameters_out != nullptr)
            *AMI_parameters_out = const_cast<char *>(receiver->parameters_out.c_str());
        return 1;
    } catch (const Refusal &refusal) {
        refusal_message = "mekar_rx: error: " + refusal.text;
    } catch (const std::exception &failure) {
        refusal_message = std::string("mekar_rx: error: ") + failure.what();
    }
    if (msg != nullptr)
        *msg = const_cast<char *>(refusal_message.c_str());
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = const_cast<char *>("");
    return 0;
}

AMI_EXPORT long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                            void *AMI_memory)
{
    Receiver *receiver = static_cast<Receiver *>(AMI_memory);
    if (receiver == nullptr || wave == nullptr || clock_times == nullptr || wave_size < 0)
        return 0;
    try {
        long done = receiver->get_wave(wave, wave_size, clock_times);
        if (AMI_parameters_out != nullptr)
            *AMI_parameters_out = const_cast<char *>(receiver->parameters_out.c_str());
        return done;
    } catch (const std::exception &) {
        return 0;
    }
}

AMI_EXPORT long AMI_Close(void *AMI_memory)
{
    delete static_cast<Receiver *>(AMI_memory);
    return 1;
}
