// Pulses, tap curves and noise of one parameter file
#pragma once

#include <array>
#include <string>
#include <vector>

#include "params.h"

namespace mekar {

struct Codes {
    std::array<int, taps> tap{};  // pre, main, post, -63..63
    int spacing = 0;
};

// Cursors of one tap at one instant: value[i] is the pulse at t + (first + i) UI, the
// response to the bit sent first + i UI before the bit being sampled.
struct Cursors {
    int first = 0;
    std::vector<double> value;
};

class Model {
public:
    explicit Model(Params params);

    const Params &params() const { return params_; }
    double ui() const { return params_.ui_s; }

    double pulse(int tap, int spacing, double t) const;
    Cursors cursors(int tap, int spacing, double t) const;

    double even_instant(int spacing) const { return even_instant_[spacing]; }
    double odd_instant(int spacing) const
    {
        return even_instant_[spacing] + params_.latency_odd_s - params_.latency_even_s;
    }
    double instant(int spacing, int phase) const { return phase ? odd_instant(spacing) : even_instant(spacing); }

    // Signed small-signal gain relative to full code, and the large-signal output for the tap's linear
    // full-code output at the summing node, through its input node's curve and its own.
    double gain(int tap, int code) const;
    double output(int tap, int code, double linear) const;

    // summing-node noise sigma for a given rms at the pads (white to 4 GHz)
    double noise_sigma(const Codes &codes, double pad_rms_v) const;

    // slicer input whose resolve time equals what the selection latch allows
    double dead_band() const { return dead_band_; }

private:
    Params params_;
    std::array<std::array<double, 64>, taps> weight_{};
    std::array<std::array<double, 64>, taps> sat_{};
    std::array<double, spacing_codes> even_instant_{};
    double dead_band_ = 0;
};

// The main tap's peak at a spacing code, or a message when the pulse has none.
bool main_peak(const Params &params, int spacing, double &instant, std::string &error);

}
