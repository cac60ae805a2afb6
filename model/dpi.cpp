#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <memory>
#include <string>

#include "analysis.h"
#include "lane.h"
#include "mekar_model.h"

namespace {

std::unique_ptr<mekar::Lane> lane;

const char *const slicer_names[mekar::slicers] = {"ehp", "ehn", "ee", "ohp", "ohn", "oe"};

// A bad value from the logic ends the simulation, because a bench must never train on a code the
// slice cannot take.
[[noreturn]] void refuse(const std::string &text)
{
    std::fprintf(stderr, "mekar_model: error: %s\n", text.c_str());
    std::fflush(stderr);
    std::exit(3);
}

mekar::Lane &opened(const char *function)
{
    if (!lane)
        refuse(std::string(function) + " called with no lane open");
    return *lane;
}

void check_range(const char *function, const char *name, int value, int low, int high)
{
    if (value < low || value > high)
        refuse(std::string(function) + ": " + name + " = " + std::to_string(value) + " is outside " +
               std::to_string(low) + " to " + std::to_string(high));
}

mekar::Codes checked_codes(const char *function, int tap_m1, int tap_0, int tap_p1, int spacing, int h1)
{
    check_range(function, "tap_m1", tap_m1, -63, 63);
    check_range(function, "tap_0", tap_0, -63, 63);
    check_range(function, "tap_p1", tap_p1, -63, 63);
    check_range(function, "spacing", spacing, 0, 15);
    check_range(function, "h1", h1, 0, 127);
    mekar::Codes codes;
    codes.tap = {tap_m1, tap_0, tap_p1};
    codes.spacing = spacing;
    return codes;
}

}

extern "C" {

int mekar_model_open(const char *params, int noise_seed)
{
    lane.reset();
    if (!params) {
        std::fprintf(stderr, "mekar_model_open: no parameter file named\n");
        return 1;
    }
    try {
        mekar::Params read;
        std::string error;
        if (!mekar::read_params(params, read, error)) {
            std::fprintf(stderr, "mekar_model_open: %s\n", error.c_str());
            return 1;
        }
        lane = std::make_unique<mekar::Lane>(mekar::Model(std::move(read)), noise_seed);
    } catch (const std::exception &exception) {
        std::fprintf(stderr, "mekar_model_open: %s\n", exception.what());
        return 1;
    }
    return 0;
}

void mekar_model_prbs(int mode)
{
    mekar::Lane &found = opened("mekar_model_prbs");
    check_range("mekar_model_prbs", "mode", mode, 0, 1);
    found.prbs(mode);
}

void mekar_model_mismatch(int seed)
{
    opened("mekar_model_mismatch").mismatch(seed);
}

void mekar_model_set_offset(int slicer, double volts)
{
    mekar::Lane &found = opened("mekar_model_set_offset");
    check_range("mekar_model_set_offset", "slicer", slicer, 0, mekar::slicers - 1);
    if (!std::isfinite(volts))
        refuse("mekar_model_set_offset: the offset of " + std::string(slicer_names[slicer]) + " is not finite");
    found.set_offset(slicer, volts);
}

void mekar_model_set_amp_offset(int phase, double volts)
{
    mekar::Lane &found = opened("mekar_model_set_amp_offset");
    check_range("mekar_model_set_amp_offset", "phase", phase, 0, mekar::phases - 1);
    if (!std::isfinite(volts))
        refuse("mekar_model_set_amp_offset: the offset of phase " + std::to_string(phase) + " is not finite");
    found.set_amp_offset(phase, volts);
}

void mekar_model_word(int tap_m1, int tap_0, int tap_p1, int spacing, int cal_short, int thr_ehp, int thr_ehn,
                      int thr_ee, int thr_ohp, int thr_ohn, int thr_oe, int amp_e, int amp_o, int *dout, int *eout)
{
    const char *function = "mekar_model_word";
    mekar::Lane &found = opened(function);
    check_range(function, "tap_m1", tap_m1, -63, 63);
    check_range(function, "tap_0", tap_0, -63, 63);
    check_range(function, "tap_p1", tap_p1, -63, 63);
    check_range(function, "spacing", spacing, 0, 15);
    check_range(function, "cal_short", cal_short, 0, 1);
    std::array<int, mekar::slicers> thresholds = {thr_ehp, thr_ehn, thr_ee, thr_ohp, thr_ohn, thr_oe};
    for (int slicer = 0; slicer < mekar::slicers; slicer++)
        check_range(function, (std::string("thr_") + slicer_names[slicer]).c_str(), thresholds[slicer], -128, 127);
    check_range(function, "amp_e", amp_e, -mekar::amp_codes, mekar::amp_codes);
    check_range(function, "amp_o", amp_o, -mekar::amp_codes, mekar::amp_codes);
    if (!dout || !eout)
        refuse(std::string(function) + ": null output pointer");

    mekar::Codes codes;
    codes.tap = {tap_m1, tap_0, tap_p1};
    codes.spacing = spacing;
    mekar::Word word = found.word(codes, cal_short != 0, thresholds, {amp_e, amp_o});
    *dout = word.dout;
    *eout = word.eout;
}

double mekar_model_offset(int slicer)
{
    mekar::Lane &found = opened("mekar_model_offset");
    check_range("mekar_model_offset", "slicer", slicer, 0, mekar::slicers - 1);
    return found.offset(slicer);
}

double mekar_model_amp_offset(int phase)
{
    mekar::Lane &found = opened("mekar_model_amp_offset");
    check_range("mekar_model_amp_offset", "phase", phase, 0, mekar::phases - 1);
    return found.amp_offset(phase);
}

double mekar_model_sample_s(void)
{
    return opened("mekar_model_sample_s").sample_s();
}

double mekar_model_time_s(void)
{
    return opened("mekar_model_time_s").time_s();
}

int mekar_model_best(int spacing, int swing, int *tap_m1, int *tap_0, int *tap_p1, int *h1)
{
    const char *function = "mekar_model_best";
    mekar::Lane &found = opened(function);
    check_range(function, "spacing", spacing, 0, 15);
    check_range(function, "swing", swing, 0, 127);
    if (!tap_m1 || !tap_0 || !tap_p1 || !h1)
        refuse(std::string(function) + ": null output pointer");
    try {
        mekar::BestCodes best = mekar::best_codes(found.model(), spacing, swing);
        *tap_m1 = best.codes.tap[0];
        *tap_0 = best.codes.tap[1];
        *tap_p1 = best.codes.tap[2];
        *h1 = best.h1;
    } catch (const std::exception &exception) {
        std::fprintf(stderr, "%s: %s\n", function, exception.what());
        return 1;
    }
    return 0;
}

// the evaluator's margin_ui at its defaults: 1 mV rms at the pads, 8 ps rms jitter, 1e-12
double mekar_model_margin(int tap_m1, int tap_0, int tap_p1, int spacing, int h1)
{
    const char *function = "mekar_model_margin";
    mekar::Lane &found = opened(function);
    mekar::Codes codes = checked_codes(function, tap_m1, tap_0, tap_p1, spacing, h1);
    const mekar::Model &model = found.model();
    mekar::BathtubOptions options;
    options.noise_sigma_v = model.noise_sigma(codes, 1e-3);
    options.jitter_rms_s = 8e-12;
    double h1_v = h1 * model.params().dac_lsb_v;
    return mekar::margin(mekar::bathtub(model, codes, h1_v, options), 1e-12).width_ui;
}

double mekar_model_eye(int tap_m1, int tap_0, int tap_p1, int spacing, int h1)
{
    const char *function = "mekar_model_eye";
    mekar::Lane &found = opened(function);
    mekar::Codes codes = checked_codes(function, tap_m1, tap_0, tap_p1, spacing, h1);
    const mekar::Model &model = found.model();
    return mekar::inner_eye(mekar::prbs7_samples(model, codes), h1 * model.params().dac_lsb_v);
}

void mekar_model_close(void)
{
    lane.reset();
}

}
