// mekar_eval: sampling instant, cursors, inner eye and timing margin of trained codes
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>

#include "analysis.h"
#include "model.h"
#include "params.h"

namespace {

const char *const usage =
    "usage: mekar_eval PARAMS [--codes FILE] [--tap-m1 N] [--tap-0 N] [--tap-p1 N] [--spacing N]\n"
    "                  [--h1 N] [--dlev N] [--noise-mv MV] [--jitter-ps PS] [--ber RATIO]\n"
    "                  [--sigma-mv MV] [--patterns K] [--samples CSV] [--bathtub CSV]\n"
    "       mekar_eval PARAMS --best SWING --spacing N\n";

struct Failure {
    std::string text;
};

int whole_number(const std::string &name, const std::string &text)
{
    const char *start = text.c_str();
    char *end = nullptr;
    errno = 0;
    long value = std::strtol(start, &end, 10);
    if (end == start || *end != '\0' || errno == ERANGE || value < -1000000 || value > 1000000)
        throw Failure{name + ": '" + text + "' is not a whole number"};
    return int(value);
}

double real_number(const std::string &name, const std::string &text)
{
    const char *start = text.c_str();
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(start, &end);
    if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Failure{name + ": '" + text + "' is not a number"};
    return value;
}

// key = value lines of trained codes
std::map<std::string, int> read_codes(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw Failure{path + ": cannot open the codes file"};
    std::map<std::string, int> codes;
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        line++;
        size_t comment = text.find('#');
        if (comment != std::string::npos)
            text.erase(comment);
        size_t equals = text.find('=');
        std::istringstream words(equals == std::string::npos ? text : text.substr(0, equals));
        std::string key, extra;
        if (!(words >> key))
            continue;
        std::string where = path + ":" + std::to_string(line);
        if (equals == std::string::npos || (words >> extra))
            throw Failure{where + ": expected 'name = value'"};
        if (key != "tap_m1" && key != "tap_0" && key != "tap_p1" && key != "spacing" && key != "h1" && key != "dlev")
            throw Failure{where + ": unknown code '" + key + "'"};
        std::istringstream rest(text.substr(equals + 1));
        std::string value;
        if (!(rest >> value) || (rest >> extra))
            throw Failure{where + ": " + key + " needs one value"};
        codes[key] = whole_number(where + ": " + key, value);
    }
    return codes;
}

void check_range(const std::string &name, int value, int low, int high)
{
    if (value < low || value > high)
        throw Failure{name + " = " + std::to_string(value) + " is outside " + std::to_string(low) + " to " +
                      std::to_string(high)};
}

void print(const char *name, double value)
{
    std::printf("%s = %.10g\n", name, value);
}

void write_samples(const std::string &path, const std::vector<mekar::BitSample> &samples)
{
    std::ofstream file(path);
    if (!file)
        throw Failure{path + ": cannot write the samples"};
    file << "index,phase,bit,volts\n";
    char line[128];
    for (const mekar::BitSample &sample : samples) {
        std::snprintf(line, sizeof line, "%lld,%s,%d,%.12g\n", static_cast<long long>(sample.index),
                      sample.phase ? "odd" : "even", sample.bit, sample.volts);
        file << line;
    }
    if (!file)
        throw Failure{path + ": write error"};
}

double log10_of(double natural) { return natural / std::log(10.0); }

void write_bathtub(const std::string &path, const mekar::Bathtub &assumed, const mekar::Bathtub *simulated)
{
    std::ofstream file(path);
    if (!file)
        throw Failure{path + ": cannot write the bathtub"};
    file << "phase_ui,log10_ber,log10_ber_even,log10_ber_odd" << (simulated ? ",log10_ber_sim" : "") << "\n";

    // every eighth fine point is plenty for a plot
    char line[160];
    for (size_t k = 0; k < assumed.phase_ui.size(); k += 8) {
        std::snprintf(line, sizeof line, "%.6f,%.4f,%.4f,%.4f", assumed.phase_ui[k],
                      std::max(log10_of(assumed.log_ber[k]), -999.0), std::max(log10_of(assumed.log_ber_even[k]), -999.0),
                      std::max(log10_of(assumed.log_ber_odd[k]), -999.0));
        file << line;
        if (simulated) {
            std::snprintf(line, sizeof line, ",%.4f", std::max(log10_of(simulated->log_ber[k]), -999.0));
            file << line;
        }
        file << "\n";
    }
    if (!file)
        throw Failure{path + ": write error"};
}

// the best codes as a codes file
int print_best(const std::string &params_path, std::map<std::string, std::string> &flags)
{
    for (const char *name : {"--codes", "--tap-m1", "--tap-0", "--tap-p1", "--h1", "--dlev"})
        if (flags.count(name))
            throw Failure{std::string("--best finds the codes itself and takes no ") + name};
    if (!flags.count("--spacing"))
        throw Failure{"--best needs --spacing"};
    int swing = whole_number("--best", flags["--best"]);
    int spacing = whole_number("--spacing", flags["--spacing"]);
    check_range("swing", swing, 0, 127);
    check_range("spacing", spacing, 0, 15);

    mekar::Params params;
    std::string error;
    if (!mekar::read_params(params_path, params, error))
        throw Failure{error};
    mekar::Model model(std::move(params));
    mekar::BestCodes best = mekar::best_codes(model, spacing, swing);
    std::printf("tap_m1 = %d\ntap_0 = %d\ntap_p1 = %d\nspacing = %d\nh1 = %d\ndlev = %d\n", best.codes.tap[0],
                best.codes.tap[1], best.codes.tap[2], best.codes.spacing, best.h1, best.dlev);
    return 0;
}

int run(int argc, char **argv)
{
    if (argc < 2)
        throw Failure{std::string("no parameter file given\n") + usage};

    std::string params_path;
    std::map<std::string, std::string> flags;
    for (int i = 1; i < argc; i++) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0) {
            static const char *const known[] = {"--codes", "--tap-m1", "--tap-0", "--tap-p1", "--spacing",
                                                "--h1", "--dlev", "--noise-mv", "--jitter-ps", "--ber",
                                                "--sigma-mv", "--patterns", "--samples", "--bathtub", "--best"};
            bool found = false;
            for (const char *name : known)
                found = found || word == name;
            if (!found)
                throw Failure{"unknown option " + word + "\n" + usage};
            if (i + 1 >= argc)
                throw Failure{word + " needs a value"};
            flags[word] = argv[++i];
        } else if (params_path.empty()) {
            params_path = word;
        } else {
            throw Failure{"unexpected argument " + word + "\n" + usage};
        }
    }
    if (params_path.empty())
        throw Failure{std::string("no parameter file given\n") + usage};

    if (flags.count("--best"))
        return print_best(params_path, flags);

    // codes from the file, then the flags
    std::map<std::string, int> codes;
    if (flags.count("--codes"))
        codes = read_codes(flags["--codes"]);
    for (const char *name : {"tap_m1", "tap_0", "tap_p1", "spacing", "h1", "dlev"}) {
        std::string flag = "--" + std::string(name);
        for (char &c : flag)
            if (c == '_')
                c = '-';
        if (flags.count(flag))
            codes[name] = whole_number(flag, flags[flag]);
    }
    for (const char *name : {"tap_m1", "tap_0", "tap_p1", "spacing", "h1"})
        if (!codes.count(name))
            throw Failure{std::string("no ") + name + " code given"};
    check_range("tap_m1", codes["tap_m1"], -63, 63);
    check_range("tap_0", codes["tap_0"], -63, 63);
    check_range("tap_p1", codes["tap_p1"], -63, 63);
    check_range("spacing", codes["spacing"], 0, 15);
    check_range("h1", codes["h1"], 0, 127);
    if (codes.count("dlev"))
        check_range("dlev", codes["dlev"], 0, 127);

    double noise_mv = flags.count("--noise-mv") ? real_number("--noise-mv", flags["--noise-mv"]) : 1.0;
    double jitter_ps = flags.count("--jitter-ps") ? real_number("--jitter-ps", flags["--jitter-ps"]) : 8.0;
    double ber = flags.count("--ber") ? real_number("--ber", flags["--ber"]) : 1e-12;
    int patterns = flags.count("--patterns") ? whole_number("--patterns", flags["--patterns"]) : 14;
    if (noise_mv < 0 || jitter_ps < 0)
        throw Failure{"--noise-mv and --jitter-ps must not be negative"};
    if (!(ber > 0 && ber < 0.5))
        throw Failure{"--ber must lie between 0 and 0.5"};
    check_range("--patterns", patterns, 2, 22);
    std::optional<double> sigma_mv;
    if (flags.count("--sigma-mv")) {
        sigma_mv = real_number("--sigma-mv", flags["--sigma-mv"]);
        if (*sigma_mv < 0)
            throw Failure{"--sigma-mv must not be negative"};
    }

    mekar::Params params;
    std::string error;
    if (!mekar::read_params(params_path, params, error))
        throw Failure{error};
    mekar::Model model(std::move(params));

    mekar::Codes trained;
    trained.tap = {codes["tap_m1"], codes["tap_0"], codes["tap_p1"]};
    trained.spacing = codes["spacing"];
    double lsb = model.params().dac_lsb_v;
    double h1_v = codes["h1"] * lsb;

    // eye and cursors, noiseless
    std::vector<mekar::BitSample> samples = mekar::prbs7_samples(model, trained);
    if (flags.count("--samples"))
        write_samples(flags["--samples"], samples);
    mekar::CursorFit fit = mekar::fit_cursors(model, trained);

    // bathtubs
    mekar::BathtubOptions options;
    options.noise_sigma_v = model.noise_sigma(trained, noise_mv * 1e-3);
    options.jitter_rms_s = jitter_ps * 1e-12;
    options.patterns = patterns;
    mekar::Bathtub assumed = mekar::bathtub(model, trained, h1_v, options);
    mekar::Margin assumed_margin = mekar::margin(assumed, ber);

    std::optional<mekar::Bathtub> simulated;
    mekar::Margin simulated_margin;
    if (sigma_mv) {
        mekar::BathtubOptions with_sigma = options;
        with_sigma.noise_sigma_v = *sigma_mv * 1e-3;
        simulated = mekar::bathtub(model, trained, h1_v, with_sigma);
        simulated_margin = mekar::margin(*simulated, ber);
    }
    if (flags.count("--bathtub"))
        write_bathtub(flags["--bathtub"], assumed, simulated ? &*simulated : nullptr);

    print("sample_s", model.even_instant(trained.spacing));
    print("sample_odd_s", model.odd_instant(trained.spacing));
    print("main_mv", fit.main * 1e3);
    print("h1_mv", fit.h1 * 1e3);
    if (codes.count("dlev"))
        print("dlev_mv", codes["dlev"] * lsb * 1e3);
    print("inner_eye_mv", mekar::inner_eye(samples, h1_v) * 1e3);
    print("noise_mv", options.noise_sigma_v * 1e3);
    print("dead_band_mv", model.dead_band() * 1e3);
    print("margin_ui", assumed_margin.width_ui);
    print("margin_left_ui", assumed_margin.left_ui);
    print("margin_right_ui", assumed_margin.right_ui);
    if (simulated) {
        print("margin_sim_ui", simulated_margin.width_ui);
        print("margin_sim_left_ui", simulated_margin.left_ui);
        print("margin_sim_right_ui", simulated_margin.right_ui);
    }
    if (assumed_margin.capped || simulated_margin.capped)
        std::fprintf(stderr, "mekar_eval: the ratio stays below %g for half a UI on one side; the margin is capped there\n",
                     ber);
    return 0;
}

}

int main(int argc, char **argv)
{
    try {
        return run(argc, argv);
    } catch (const Failure &failure) {
        std::fprintf(stderr, "mekar_eval: %s\n", failure.text.c_str());
    } catch (const std::exception &exception) {
        std::fprintf(stderr, "mekar_eval: %s\n", exception.what());
    }
    return 1;
}
