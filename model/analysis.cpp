#include "analysis.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <numeric>
#include <stdexcept>

#include "lane.h"
#include "prbs.h"

namespace mekar {

namespace {

constexpr int prbs7_period = 127;
constexpr double pi = 3.14159265358979323846;
constexpr double minus_infinity = -std::numeric_limits<double>::infinity();

std::vector<int> prbs7_period_bits()
{
    Prbs generator(0);
    std::vector<int> bits(prbs7_period);
    for (int &bit : bits)
        bit = generator.next();
    return bits;
}

double log_add(double a, double b)
{
    if (a == minus_infinity)
        return b;
    if (b == minus_infinity)
        return a;
    double high = std::max(a, b);
    return high + std::log1p(std::exp(std::min(a, b) - high));
}

struct LogSum {
    double high = minus_infinity;
    std::vector<double> terms;

    void add(double term) { terms.push_back(term); high = std::max(high, term); }
    double value() const
    {
        if (high == minus_infinity)
            return minus_infinity;
        double total = 0;
        for (double term : terms)
            total += std::exp(term - high);
        return high + std::log(total);
    }
};

// Natural log of the error ratio of one phase with an ideal clock at instant t.
double log_ber_at(const Model &model, const Codes &codes, double h1_v, double t, double noise_sigma_v,
                  int patterns)
{
    // cursors of every tap on one index range
    std::array<Cursors, taps> tables;
    int low = 0, high = 0;
    bool first = true;
    for (int tap = 0; tap < taps; tap++) {
        tables[tap] = model.cursors(tap, codes.spacing, t);
        if (tables[tap].value.empty())
            continue;
        int begin = tables[tap].first, end = tables[tap].first + int(tables[tap].value.size());
        low = first ? begin : std::min(low, begin);
        high = first ? end : std::max(high, end);
        first = false;
    }
    low = std::min(low, 0);
    high = std::max(high, 3);
    int count = high - low;
    std::vector<std::array<double, taps>> cursor(count);
    std::vector<double> importance(count, 0), linear(count, 0);
    for (int k = 0; k < count; k++) {
        int m = low + k;
        for (int tap = 0; tap < taps; tap++) {
            const Cursors &table = tables[tap];
            int i = m - table.first;
            double value = i >= 0 && i < int(table.value.size()) ? table.value[i] : 0;
            cursor[k][tap] = value;
            double gain = model.gain(tap, codes.tap[tap]);
            importance[k] += std::fabs(gain * value);
            linear[k] += gain * value;
        }
    }

    // The decision bit, the h1 bit and the bit two before are always enumerated, then the largest others. The
    // bit two before is what a late slicer still holds.
    std::vector<int> order;
    for (int k = 0; k < count; k++)
        if (low + k < 0 || low + k > 2)
            order.push_back(k);
    std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return importance[a] > importance[b]; });
    int others = std::min(int(order.size()), std::max(patterns - 3, 0));
    std::vector<int> chosen = {-low, 1 - low, 2 - low};
    chosen.insert(chosen.end(), order.begin(), order.begin() + others);

    // the rest as Gaussian ISI beside the noise
    double variance = noise_sigma_v * noise_sigma_v;
    for (size_t i = others; i < order.size(); i++)
        variance += linear[order[i]] * linear[order[i]];
    double sigma = std::sqrt(variance);

    // the curves are odd, so the decision bit is held at +1 and every other bit walked in Gray order
    int free_bits = int(chosen.size()) - 1;
    std::array<double, taps> y{};
    std::vector<int> symbol(chosen.size(), 1);
    for (int tap = 0; tap < taps; tap++)
        for (int k : chosen)
            y[tap] += cursor[k][tap];

    LogSum errors;
    uint64_t total = uint64_t(1) << free_bits;
    for (uint64_t step = 0; step < total; step++) {
        if (step > 0) {
            int flip = 1 + __builtin_ctzll(step);
            symbol[flip] = -symbol[flip];
            for (int tap = 0; tap < taps; tap++)
                y[tap] += 2 * symbol[flip] * cursor[chosen[flip]][tap];
        }
        // Inside the dead band the decision comes too late, and the latch takes what the slicer held from
        // two bits before, which is wrong only when that bit differs.
        double level = -h1_v * symbol[1];
        for (int tap = 0; tap < taps; tap++)
            level += model.output(tap, codes.tap[tap], y[tap]);
        if (symbol[2] < 0)
            level -= model.dead_band();
        double term;
        if (sigma > 0)
            term = log_q(level / sigma);
        else
            term = level > 0 ? minus_infinity : (level == 0 ? std::log(0.5) : 0.0);
        errors.add(term);
    }
    return errors.value() - std::log(double(total));
}

double interpolate_log(const std::vector<double> &grid, double position)
{
    double floor_index = std::floor(position);
    int i = int(floor_index);
    if (i < 0)
        return grid.front();
    if (i + 1 >= int(grid.size()))
        return grid.back();

    // a ratio below e^-10000 is zero for every purpose here
    double a = std::max(grid[i], -1e4), b = std::max(grid[i + 1], -1e4);
    return a + (position - floor_index) * (b - a);
}

}

double log_q(double x)
{
    if (x < 20)
        return std::log(0.5 * std::erfc(x / std::sqrt(2.0)));
    double inverse = 1 / (x * x);
    double series = 1 - inverse + 3 * inverse * inverse - 15 * inverse * inverse * inverse;
    return -0.5 * x * x - std::log(x) - 0.5 * std::log(2 * pi) + std::log(series);
}

std::vector<BitSample> prbs7_samples(const Model &model, const Codes &codes)
{
    std::vector<int> bits = prbs7_period_bits();
    auto symbol = [&](int64_t n) {
        int64_t k = ((n % prbs7_period) + prbs7_period) % prbs7_period;
        return 2 * bits[size_t(k)] - 1;
    };

    std::vector<BitSample> samples;
    for (int64_t n = 0; n <= 2 * prbs7_period; n++) {
        int phase = int(n & 1);
        std::array<Cursors, taps> tables;
        double t = model.instant(codes.spacing, phase);
        for (int tap = 0; tap < taps; tap++)
            tables[tap] = model.cursors(tap, codes.spacing, t);
        BitSample sample;
        sample.index = n;
        sample.phase = phase;
        sample.bit = (symbol(n) + 1) / 2;
        sample.volts = summing_node(model, codes, tables, n, symbol);
        samples.push_back(sample);
    }
    return samples;
}

double inner_eye(const std::vector<BitSample> &samples, double h1_v)
{
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    for (size_t k = 1; k < samples.size(); k++) {
        double level = samples[k].volts - h1_v * (2 * samples[k - 1].bit - 1);
        if (samples[k].bit)
            lowest_one = std::min(lowest_one, level);
        else
            highest_zero = std::max(highest_zero, level);
    }
    return lowest_one - highest_zero;
}

CursorFit fit_cursors(const Model &model, const Codes &codes)
{
    std::vector<int> bits = prbs7_period_bits();
    auto symbol = [&](int64_t n) {
        int64_t k = ((n % prbs7_period) + prbs7_period) % prbs7_period;
        return 2 * bits[size_t(k)] - 1;
    };

    // window over every tap's cursors at the even instant
    double t = model.even_instant(codes.spacing);
    std::array<Cursors, taps> tables;
    int low = 0, high = 2;
    for (int tap = 0; tap < taps; tap++) {
        tables[tap] = model.cursors(tap, codes.spacing, t);
        low = std::min(low, tables[tap].first);
        high = std::max(high, tables[tap].first + int(tables[tap].value.size()));
    }

    // A window as long as the period would alias, so we keep 100 cursors about the main one.
    low = std::max(low, -20);
    high = std::min(high, low + 100);
    int unknowns = high - low + 1;

    // normal equations over one period, the constant last
    std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns, 0));
    std::vector<double> right(unknowns, 0), row(unknowns, 1);
    for (int64_t n = 0; n < prbs7_period; n++) {
        double v = summing_node(model, codes, tables, n, symbol);
        for (int m = low; m < high; m++)
            row[m - low] = symbol(n - m);
        for (int i = 0; i < unknowns; i++) {
            right[i] += row[i] * v;
            for (int j = 0; j < unknowns; j++)
                normal[i][j] += row[i] * row[j];
        }
    }

    // Gaussian elimination with partial pivoting
    for (int column = 0; column < unknowns; column++) {
        int pivot = column;
        for (int i = column + 1; i < unknowns; i++)
            if (std::fabs(normal[i][column]) > std::fabs(normal[pivot][column]))
                pivot = i;
        if (normal[pivot][column] == 0)
            throw std::runtime_error("the cursor fit is singular");
        std::swap(normal[column], normal[pivot]);
        std::swap(right[column], right[pivot]);
        for (int i = column + 1; i < unknowns; i++) {
            double factor = normal[i][column] / normal[column][column];
            for (int j = column; j < unknowns; j++)
                normal[i][j] -= factor * normal[column][j];
            right[i] -= factor * right[column];
        }
    }
    std::vector<double> solution(unknowns, 0);
    for (int i = unknowns - 1; i >= 0; i--) {
        double sum = right[i];
        for (int j = i + 1; j < unknowns; j++)
            sum -= normal[i][j] * solution[j];
        solution[i] = sum / normal[i][i];
    }
    return {solution[-low], solution[1 - low]};
}

Bathtub bathtub(const Model &model, const Codes &codes, double h1_v, const BathtubOptions &options)
{
    double ui = model.ui();
    double jitter = options.jitter_rms_s;

    // ideal-clock ratio on a coarse grid wide enough for the jitter's tails
    double reach = 0.5 * ui + 8 * jitter;
    double coarse = ui / options.steps_per_ui;
    int half = int(std::ceil(reach / coarse)) + 2;
    std::array<std::vector<double>, 2> ideal;
    for (int phase = 0; phase < 2; phase++) {
        double centre = model.instant(codes.spacing, phase);
        for (int k = -half; k <= half; k++)
            ideal[phase].push_back(
                log_ber_at(model, codes, h1_v, centre + k * coarse, options.noise_sigma_v, options.patterns));
    }

    // Gaussian clock jitter: the whole waveform is sampled early or late by the same amount
    double fine = ui / options.fine_steps_per_ui;
    std::vector<double> offsets, log_weights;
    if (jitter > 0) {
        int reach_steps = int(std::ceil(8 * jitter / fine));
        double total = 0;
        for (int i = -reach_steps; i <= reach_steps; i++) {
            double offset = i * fine;
            double weight = std::exp(-0.5 * offset * offset / (jitter * jitter));
            offsets.push_back(offset);
            log_weights.push_back(std::log(weight));
            total += weight;
        }
        for (double &weight : log_weights)
            weight -= std::log(total);
    } else {
        offsets.push_back(0);
        log_weights.push_back(0);
    }

    Bathtub tub;
    int points = options.fine_steps_per_ui / 2;
    for (int k = -points; k <= points; k++) {
        double phase_offset = k * fine;
        std::array<double, 2> log_ber;
        for (int phase = 0; phase < 2; phase++) {
            LogSum sum;
            for (size_t i = 0; i < offsets.size(); i++) {
                double position = (phase_offset + offsets[i]) / coarse + half;
                sum.add(log_weights[i] + interpolate_log(ideal[phase], position));
            }
            log_ber[phase] = sum.value();
        }
        tub.phase_ui.push_back(phase_offset / ui);
        tub.log_ber_even.push_back(log_ber[0]);
        tub.log_ber_odd.push_back(log_ber[1]);
        tub.log_ber.push_back(log_add(log_ber[0], log_ber[1]) - std::log(2.0));
    }
    return tub;
}

Margin margin(const Bathtub &tub, double ber)
{
    double target = std::log(ber);
    size_t centre = tub.phase_ui.size() / 2;
    Margin found;
    if (tub.log_ber[centre] > target)
        return found;

    // distance from the centre to where the ratio first rises through the target
    auto crossing = [&](int direction, bool &capped) {
        for (size_t k = centre;;) {
            size_t next = k + direction;
            if (next >= tub.phase_ui.size()) {
                capped = true;
                return std::fabs(tub.phase_ui[k]);
            }
            if (tub.log_ber[next] > target) {
                double a = std::max(tub.log_ber[k], -1e4), b = tub.log_ber[next];
                double fraction = (target - a) / (b - a);
                double phase = tub.phase_ui[k] + fraction * (tub.phase_ui[next] - tub.phase_ui[k]);
                return std::fabs(phase);
            }
            k = next;
        }
    };
    found.left_ui = crossing(-1, found.capped);
    found.right_ui = crossing(1, found.capped);
    found.width_ui = 2 * std::min(found.left_ui, found.right_ui);
    return found;
}

}
