// Inner eye, cursor fit and bathtub of the trained lane
#pragma once

#include <cstdint>
#include <vector>

#include "model.h"

namespace mekar {

struct BitSample {
    int64_t index = 0;
    int phase = 0;
    int bit = 0;
    double volts = 0;
};

// Noiseless PRBS7 in steady state, each bit at its own phase's instant. The first of the 255
// samples only serves as the previous bit of the second, as in mekar.measure.inner_eye.
std::vector<BitSample> prbs7_samples(const Model &model, const Codes &codes);

double inner_eye(const std::vector<BitSample> &samples, double h1_v);

// Least-squares cursors of the noiseless PRBS7 at the even instant, with a constant, as the lane's fit does.
struct CursorFit {
    double main = 0;
    double h1 = 0;
};
CursorFit fit_cursors(const Model &model, const Codes &codes);

// The fit as weights on the 127 summing-node samples of one period (bit n at index n), since it is linear in them.
struct CursorRows {
    std::array<Cursors, taps> tables;  // every tap's cursors at the even instant
    std::vector<double> main;
    std::vector<double> h1;
};
CursorRows cursor_rows(const Model &model, int spacing);

// Codes that the evaluator rates best at one spacing code for a gain target of swing DAC steps
struct BestCodes {
    Codes codes;
    int h1 = 0;
    int dlev = 0;
    double main_v = 0;
    double inner_eye_v = 0;
};
BestCodes best_codes(const Model &model, int spacing, int swing);

struct BathtubOptions {
    double noise_sigma_v = 0;  // at the summing node
    double jitter_rms_s = 8e-12;
    int patterns = 14;          // cursors enumerated through the tap curves, decision and h1 included
    int steps_per_ui = 256;     // grid of the ideal-clock error ratio
    int fine_steps_per_ui = 2048;
};

struct Bathtub {
    std::vector<double> phase_ui;
    std::vector<double> log_ber;  // natural logarithms
    std::vector<double> log_ber_even;
    std::vector<double> log_ber_odd;
};

Bathtub bathtub(const Model &model, const Codes &codes, double h1_v, const BathtubOptions &options);

struct Margin {
    double left_ui = 0;
    double right_ui = 0;
    double width_ui = 0;
    bool capped = false;  // a side reached half a UI without the ratio rising above the target
};

Margin margin(const Bathtub &tub, double ber);

// natural logarithm of the Gaussian tail Q(x), finite far into the tail
double log_q(double x);

}
