// Parameter file of the lane model
#pragma once

#include <array>
#include <string>
#include <vector>

namespace mekar {

constexpr int taps = 3;
constexpr int spacing_codes = 16;
constexpr int slicers = 6;
constexpr int phases = 2;
constexpr int amp_codes = 31;

// tap order everywhere: pre (m1), main (0), post (p1)
extern const char *const tap_suffix[taps];

// the node that feeds each tap: buffer output, first and second section outputs
extern const char *const node_suffix[taps];

struct Params {
    std::string path;
    std::string corner;
    std::string channel;
    double ui_s = 0;
    double step_s = 0;
    double pulse_start_s = 0;
    std::array<std::array<std::vector<double>, spacing_codes>, taps> pulse;
    std::vector<double> tap_codes;
    std::array<std::vector<double>, taps> weight;
    std::array<std::vector<double>, taps> sat;

    // front end ahead of each tap: the tap's full-code gain from its input, and the curve of its input node
    std::array<double, taps> tap_gain{};
    std::array<double, taps> node_sat{};
    std::array<std::array<double, 9>, spacing_codes> noise_gram{};
    double latency_even_s = 0;
    double latency_odd_s = 0;
    double dac_lsb_v = 0;
    double dac_tau_s = 0;
    double slicer_offset_sigma_v = 0;
    double ffe_offset_sigma_v = 0;

    // amplifier of each phase: gain from the summing node to the slicers, and its offset DAC's step
    // and own offset, both referred to its input
    double amp_gain = 0;
    double amp_dac_lsb_v = 0;
    double amp_offset_sigma_v = 0;

    // slicer resolve time t = resolve_s + resolve_tau_s ln(resolve_v / |dv|), and what the selection latch allows
    double resolve_v = 0;
    double resolve_s = 0;
    double resolve_tau_s = 0;
    double latch_allow_s = 0;

    // receiver's own responses (optional): pad to summing node at +63 from t = 0, 1/s
    bool has_responses = false;
    double response_step_s = 0;
    std::array<std::array<std::vector<double>, spacing_codes>, taps> response;
    std::vector<double> pad_impulse;

    // false for a receiver data file, which has no pulses, noise or offsets
    bool has_pulses = true;
};

// Reads and checks a parameter file; on failure returns false with the reason in error.
bool read_params(const std::string &path, Params &params, std::string &error);

// The same for the AMI library: the keys it reads, checked as in a parameter file, and any other known key.
bool read_receiver_data(const std::string &path, Params &params, std::string &error);

}
