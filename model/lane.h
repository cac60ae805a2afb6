// Bit-true lane behind the DPI-C functions
#pragma once

#include <array>
#include <cstdint>
#include <deque>

#include "model.h"
#include "prbs.h"
#include "random.h"

namespace mekar {

struct Word {
    int dout = 0;
    int eout = 0;
};

class Lane {
public:
    Lane(Model model, int noise_seed);

    const Model &model() const { return model_; }

    void prbs(int mode) { prbs_.select(mode); }
    void mismatch(int seed);
    void set_offset(int slicer, double volts) { own_offset_[slicer] = volts; }
    void set_amp_offset(int phase, double volts) { amp_offset_[phase] = volts; }

    // offset at the amplifier's input that its DAC must cancel: the FFE's and its own
    double amp_offset(int phase) const { return ffe_offset() + amp_offset_[phase]; }

    // a slicer's total input offset, through its amplifier at the DAC code last applied
    double offset(int slicer) const { return own_offset_[slicer] + amp_output_offset(slicer / 3); }

    Word word(const Codes &codes, bool cal_short, const std::array<int, slicers> &thresholds,
              const std::array<int, phases> &amp_codes);

    double sample_s() const { return model_.even_instant(codes_.spacing); }
    double time_s() const { return double(words_) * 8 * model_.ui(); }

    // threshold DAC output of a slicer at an instant on the sampling time line
    double threshold(int slicer, double t) const;

private:
    struct Dac {
        int code = 0;
        double start = 0;
        double target = 0;
        double since = 0;
    };

    int symbol(int64_t n);
    double ffe_offset() const;
    double amp_output_offset(int phase) const;

    Model model_;
    Prbs prbs_;
    Random noise_;
    bool noise_on_;

    // cursor tables per spacing code and phase
    std::array<std::array<std::array<Cursors, taps>, 2>, spacing_codes> cursors_;
    int latest_ = 0;

    std::deque<int8_t> sent_;
    int64_t first_sent_ = 0;

    Codes codes_;
    std::array<Dac, slicers> dac_{};
    std::array<double, slicers> own_offset_{};
    std::array<int, slicers> held_{};
    std::array<double, taps> ffe_mismatch_{};
    std::array<double, phases> amp_offset_{};
    std::array<int, phases> amp_code_{};
    int previous_ = 0;
    int64_t words_ = 0;
};

// Summing node for bit n from the cursor tables at its instant; symbol(k) gives bit k as +-1, or 0 before data.
template <class Symbol>
double summing_node(const Model &model, const Codes &codes, const std::array<Cursors, taps> &cursors,
                    int64_t n, Symbol symbol)
{
    double v = 0;
    for (int tap = 0; tap < taps; tap++) {
        if (codes.tap[tap] == 0)
            continue;
        const Cursors &table = cursors[tap];
        double linear = 0;
        for (size_t i = 0; i < table.value.size(); i++)
            linear += symbol(n - table.first - int64_t(i)) * table.value[i];
        v += model.output(tap, codes.tap[tap], linear);
    }
    return v;
}

}
