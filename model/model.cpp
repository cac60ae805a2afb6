#include "model.h"

#include <cmath>
#include <stdexcept>

namespace mekar {

namespace {

double interpolate(const std::vector<double> &codes, const std::vector<double> &values, int code,
                   double below_first)
{
    if (code >= codes.back())
        return values.back();
    if (code <= codes.front()) {
        if (codes.front() == 0)
            return values.front();
        return below_first + (values.front() - below_first) * code / codes.front();
    }
    size_t i = 1;
    while (codes[i] < code)
        i++;
    double fraction = (code - codes[i - 1]) / (codes[i] - codes[i - 1]);
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
}

}

bool main_peak(const Params &params, int spacing, double &instant, std::string &error)
{
    const std::vector<double> &table = params.pulse[1][spacing];
    size_t best = 0;
    for (size_t i = 1; i < table.size(); i++)
        if (table[i] > table[best])
            best = i;
    if (table[best] <= 0) {
        error = "pulse_0_" + std::to_string(spacing) + " has no positive peak";
        return false;
    }

    instant = params.pulse_start_s + double(best) * params.step_s;
    return true;
}

Model::Model(Params params) : params_(std::move(params))
{
    for (int tap = 0; tap < taps; tap++) {
        for (int code = 0; code < 64; code++) {
            weight_[tap][code] = code == 0 ? 0 : interpolate(params_.tap_codes, params_.weight[tap], code, 0);
            sat_[tap][code] = interpolate(params_.tap_codes, params_.sat[tap], code, params_.sat[tap].front());
        }
    }
    if (params_.resolve_tau_s > 0)
        dead_band_ = params_.resolve_v * std::exp(-(params_.latch_allow_s - params_.resolve_s) / params_.resolve_tau_s);
    if (!params_.has_pulses) {
        even_instant_.fill(std::nan(""));
        return;
    }
    for (int spacing = 0; spacing < spacing_codes; spacing++) {
        std::string error;
        if (!main_peak(params_, spacing, even_instant_[spacing], error))
            throw std::runtime_error(params_.path + ": " + error);
    }
}

double Model::pulse(int tap, int spacing, double t) const
{
    const std::vector<double> &table = params_.pulse[tap][spacing];
    double position = (t - params_.pulse_start_s) / params_.step_s;
    if (position < 0 || position > double(table.size() - 1))
        return 0;
    size_t i = size_t(position);
    if (i + 1 >= table.size())
        return table.back();
    double fraction = position - double(i);
    return table[i] + fraction * (table[i + 1] - table[i]);
}

Cursors Model::cursors(int tap, int spacing, double t) const
{
    double ui = params_.ui_s;
    double end = params_.pulse_start_s + double(params_.pulse[tap][spacing].size() - 1) * params_.step_s;
    Cursors found;
    found.first = int(std::ceil((params_.pulse_start_s - t) / ui));
    int last = int(std::floor((end - t) / ui));
    for (int m = found.first; m <= last; m++)
        found.value.push_back(pulse(tap, spacing, t + m * ui));
    return found;
}

double Model::gain(int tap, int code) const
{
    int magnitude = std::abs(code);
    return code < 0 ? -weight_[tap][magnitude] : weight_[tap][magnitude];
}

double Model::output(int tap, int code, double linear) const
{
    int magnitude = std::abs(code);
    if (magnitude == 0)
        return 0;

    // the input node's curve on its linear signal, which is the tap's full-code output over the tap's gain
    double node = params_.node_sat[tap] * params_.tap_gain[tap];
    double full = node * std::tanh(linear / node);

    double sat = sat_[tap][magnitude];
    double y = sat * std::tanh(weight_[tap][magnitude] * full / sat);
    return code < 0 ? -y : y;
}

double Model::noise_sigma(const Codes &codes, double pad_rms_v) const
{
    const std::array<double, 9> &gram = params_.noise_gram[codes.spacing];
    double power = 0;
    for (int i = 0; i < taps; i++)
        for (int j = 0; j < taps; j++)
            power += gain(i, codes.tap[i]) * gram[3 * i + j] * gain(j, codes.tap[j]);

    // the gram is for 1 mV rms at the pads
    double scale = pad_rms_v / 1e-3;
    return power > 0 ? std::sqrt(power) * scale : 0;
}

}
