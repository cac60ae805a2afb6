#include "lane.h"

#include <algorithm>
#include <cmath>

namespace mekar {

Lane::Lane(Model model, int noise_seed)
    : model_(std::move(model)), noise_(uint64_t(noise_seed)), noise_on_(noise_seed != 0)
{
    latest_ = 0;
    for (int spacing = 0; spacing < spacing_codes; spacing++) {
        for (int phase = 0; phase < 2; phase++) {
            double t = model_.instant(spacing, phase);
            for (int tap = 0; tap < taps; tap++) {
                Cursors &table = cursors_[spacing][phase][tap];
                table = model_.cursors(tap, spacing, t);
                latest_ = std::max(latest_, table.first + int(table.value.size()));
            }
        }
    }
}

void Lane::mismatch(int seed)
{
    if (seed == 0) {
        own_offset_.fill(0);
        ffe_mismatch_.fill(0);
        amp_offset_.fill(0);
        return;
    }

    // a stream of its own, so the noise seed and the mismatch seed never share draws
    Random draw(uint64_t(uint32_t(seed)) ^ 0x6d69736d61746368ULL);
    const Params &params = model_.params();
    for (double &offset : own_offset_)
        offset = params.slicer_offset_sigma_v * draw.gaussian();
    for (double &offset : ffe_mismatch_)
        offset = params.ffe_offset_sigma_v * draw.gaussian();

    // drawn last, so a seed gives the slicers and the FFE the offsets it gave them before
    for (double &offset : amp_offset_)
        offset = params.amp_offset_sigma_v * draw.gaussian();
}

// Each tap carries the offset of its own path ahead of the summing node, scaled by its
// small-signal weight, so the FFE's offset moves when the weights do.
double Lane::ffe_offset() const
{
    double offset = 0;
    for (int tap = 0; tap < taps; tap++)
        offset += model_.gain(tap, codes_.tap[tap]) * ffe_mismatch_[tap];
    return offset;
}

// The pulses are measured to the slicer inputs, so only what enters at the amplifier's input is
// multiplied by its gain here. A positive DAC code moves the output down, as a threshold would.
double Lane::amp_output_offset(int phase) const
{
    const Params &params = model_.params();
    return params.amp_gain * (amp_offset(phase) - amp_code_[phase] * params.amp_dac_lsb_v);
}

int Lane::symbol(int64_t n)
{
    if (n < 0)
        return 0;
    while (n >= first_sent_ + int64_t(sent_.size()))
        sent_.push_back(int8_t(prbs_.next()));
    return 2 * sent_[size_t(n - first_sent_)] - 1;
}

double Lane::threshold(int slicer, double t) const
{
    const Dac &dac = dac_[slicer];
    double tau = model_.params().dac_tau_s;
    if (t <= dac.since)
        return dac.start;
    if (tau == 0)
        return dac.target;
    return dac.target + (dac.start - dac.target) * std::exp(-(t - dac.since) / tau);
}

Word Lane::word(const Codes &codes, bool cal_short, const std::array<int, slicers> &thresholds,
                const std::array<int, phases> &amp_codes)
{
    codes_ = codes;
    amp_code_ = amp_codes;
    double ui = model_.ui();
    int64_t first = 8 * words_;

    // new threshold codes take effect half a UI before the word's first sample
    double change = double(first) * ui + model_.even_instant(codes.spacing) - 0.5 * ui;
    for (int slicer = 0; slicer < slicers; slicer++) {
        Dac &dac = dac_[slicer];
        if (thresholds[slicer] == dac.code)
            continue;
        dac.start = threshold(slicer, change);
        dac.since = change;
        dac.code = thresholds[slicer];
        dac.target = dac.code * model_.params().dac_lsb_v;
    }

    std::array<double, phases> amp = {amp_output_offset(0), amp_output_offset(1)};
    double dead_band = model_.dead_band();
    double sigma = noise_on_ ? model_.noise_sigma(codes, 1e-3) : 0;
    auto sent = [this](int64_t n) { return symbol(n); };

    Word result;
    for (int j = 0; j < 8; j++) {
        int64_t n = first + j;
        int phase = j & 1;
        double t = double(n) * ui + model_.instant(codes.spacing, phase);

        double v = cal_short ? 0 : summing_node(model_, codes, cursors_[codes.spacing][phase], n, sent);
        double noise = noise_on_ ? sigma * noise_.gaussian() : 0;
        double input = v + noise + amp[phase];

        // A slicer that resolves after the selection latch and the demux have taken its output passes on
        // the decision it still holds from its last clock; its own latch then settles to the new one.
        int base = 3 * phase;
        std::array<int, 3> seen{};
        for (int k = 0; k < 3; k++) {
            int slicer = base + k;
            double over = input + own_offset_[slicer] - threshold(slicer, t);
            seen[k] = std::fabs(over) < dead_band ? held_[slicer] : int(over > 0);
            held_[slicer] = int(over > 0);
        }
        bool plus = seen[0], minus = seen[1], error = seen[2];

        // unrolled DFE: the other phase's last decision picks the slicer
        int decision = previous_ ? plus : minus;
        previous_ = decision;
        result.dout |= decision << j;
        if (j == 6)
            result.eout |= int(error);
        if (j == 7)
            result.eout |= int(error) << 1;
    }
    words_++;

    // keep only the bits that later words can still reach
    int64_t oldest = 8 * words_ - latest_ - 8;
    while (!sent_.empty() && first_sent_ < oldest) {
        sent_.pop_front();
        first_sent_++;
    }
    return result;
}

}
