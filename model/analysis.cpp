#include "analysis.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <numeric>
#include <stdexcept>
#include <string>
#include <tuple>
#include <utility>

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

CursorRows cursor_rows(const Model &model, int spacing)
{
    std::vector<int> bits = prbs7_period_bits();
    auto symbol = [&](int64_t n) {
        int64_t k = ((n % prbs7_period) + prbs7_period) % prbs7_period;
        return 2 * bits[size_t(k)] - 1;
    };

    // window over every tap's cursors at the even instant
    CursorRows rows;
    double t = model.even_instant(spacing);
    int low = 0, high = 2;
    for (int tap = 0; tap < taps; tap++) {
        rows.tables[tap] = model.cursors(tap, spacing, t);
        low = std::min(low, rows.tables[tap].first);
        high = std::max(high, rows.tables[tap].first + int(rows.tables[tap].value.size()));
    }

    // A window as long as the period would alias, so we keep 100 cursors about the main one.
    low = std::max(low, -20);
    high = std::min(high, low + 100);
    int unknowns = high - low + 1;

    // regressors of one period, the constant last
    std::vector<std::vector<double>> regressors(prbs7_period, std::vector<double>(unknowns, 1));
    for (int64_t n = 0; n < prbs7_period; n++)
        for (int m = low; m < high; m++)
            regressors[n][m - low] = symbol(n - m);
    std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns, 0));
    for (const std::vector<double> &row : regressors)
        for (int i = 0; i < unknowns; i++)
            for (int j = 0; j < unknowns; j++)
                normal[i][j] += row[i] * row[j];

    // The normal matrix is solved once for the two cursors we want, and each cursor is then the
    // regressors times that solution applied to the samples.
    std::vector<std::vector<double>> right(unknowns, std::vector<double>(2, 0));
    right[-low][0] = 1;
    right[1 - low][1] = 1;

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
            for (int k = 0; k < 2; k++)
                right[i][k] -= factor * right[column][k];
        }
    }
    std::vector<std::vector<double>> solution(unknowns, std::vector<double>(2, 0));
    for (int i = unknowns - 1; i >= 0; i--) {
        for (int k = 0; k < 2; k++) {
            double sum = right[i][k];
            for (int j = i + 1; j < unknowns; j++)
                sum -= normal[i][j] * solution[j][k];
            solution[i][k] = sum / normal[i][i];
        }
    }

    rows.main.assign(prbs7_period, 0);
    rows.h1.assign(prbs7_period, 0);
    for (int n = 0; n < prbs7_period; n++) {
        for (int i = 0; i < unknowns; i++) {
            rows.main[n] += regressors[n][i] * solution[i][0];
            rows.h1[n] += regressors[n][i] * solution[i][1];
        }
    }
    return rows;
}

CursorFit fit_cursors(const Model &model, const Codes &codes)
{
    std::vector<int> bits = prbs7_period_bits();
    auto symbol = [&](int64_t n) {
        int64_t k = ((n % prbs7_period) + prbs7_period) % prbs7_period;
        return 2 * bits[size_t(k)] - 1;
    };

    CursorRows rows = cursor_rows(model, codes.spacing);
    CursorFit fit;
    for (int64_t n = 0; n < prbs7_period; n++) {
        double v = summing_node(model, codes, rows.tables, n, symbol);
        fit.main += rows.main[n] * v;
        fit.h1 += rows.h1[n] * v;
    }
    return fit;
}

BestCodes best_codes(const Model &model, int spacing, int swing)
{
    if (spacing < 0 || spacing >= spacing_codes)
        throw std::invalid_argument("spacing code " + std::to_string(spacing) + " is outside 0 to 15");
    std::vector<int> bits = prbs7_period_bits();
    auto symbol = [&](int64_t n) {
        int64_t k = ((n % prbs7_period) + prbs7_period) % prbs7_period;
        return 2 * bits[size_t(k)] - 1;
    };
    double lsb = model.params().dac_lsb_v;
    double target = swing * lsb;

    // every tap alone at every code, since the summing node is the sum of the taps' own outputs
    constexpr int codes = 127, eye_samples = 2 * prbs7_period + 1;
    CursorRows rows = cursor_rows(model, spacing);
    std::array<std::array<Cursors, taps>, 2> at_phase;
    for (int phase = 0; phase < 2; phase++)
        for (int tap = 0; tap < taps; tap++)
            at_phase[phase][tap] = model.cursors(tap, spacing, model.instant(spacing, phase));
    std::array<std::vector<double>, taps> main_share, h1_share, samples;
    for (int tap = 0; tap < taps; tap++) {
        main_share[tap].assign(codes, 0);
        h1_share[tap].assign(codes, 0);
        samples[tap].assign(size_t(codes) * eye_samples, 0);
        for (int index = 0; index < codes; index++) {
            Codes alone;
            alone.spacing = spacing;
            alone.tap[tap] = index - 63;
            for (int64_t n = 0; n < prbs7_period; n++) {
                double v = summing_node(model, alone, rows.tables, n, symbol);
                main_share[tap][index] += rows.main[n] * v;
                h1_share[tap][index] += rows.h1[n] * v;
            }
            for (int n = 0; n < eye_samples; n++)
                samples[tap][size_t(index) * eye_samples + n] =
                    summing_node(model, alone, at_phase[n & 1], n, symbol);
        }
    }
    std::vector<double> previous(eye_samples, 0);
    std::vector<int> one(eye_samples, 0);
    for (int n = 1; n < eye_samples; n++) {
        previous[n] = 2 * bits[size_t((n - 1) % prbs7_period)] - 1;
        one[n] = bits[size_t(n % prbs7_period)];
    }

    // codes in the order that wins a tie: 0, 1, -1, 2, -2 and on
    std::vector<int> by_magnitude = {0};
    for (int magnitude = 1; magnitude <= 63; magnitude++) {
        by_magnitude.push_back(magnitude);
        by_magnitude.push_back(-magnitude);
    }
    std::vector<std::pair<int, int>> pairs;
    for (int pre : by_magnitude)
        for (int post : by_magnitude)
            pairs.emplace_back(pre, post);
    auto rank = [](const std::pair<int, int> &pair) {
        return std::make_tuple(std::abs(pair.first) + std::abs(pair.second), std::abs(pair.second),
                               std::abs(pair.first), pair.first < 0, pair.second < 0);
    };
    std::stable_sort(pairs.begin(), pairs.end(), [&](const auto &a, const auto &b) { return rank(a) < rank(b); });

    // Every pair is visited, so no coarse grid can miss the optimum, and the tables above make a
    // pair cost a few hundred additions.
    BestCodes best;
    best.inner_eye_v = -std::numeric_limits<double>::infinity();
    for (const auto &[pre, post] : pairs) {
        int m1 = pre + 63, p1 = post + 63;

        // main cursor nearest the target, or 63 when every code falls short
        int main_code = 63;
        double nearest = std::numeric_limits<double>::infinity(), highest = -nearest;
        for (int code : by_magnitude) {
            double cursor = main_share[0][m1] + main_share[1][code + 63] + main_share[2][p1];
            highest = std::max(highest, cursor);
            if (std::fabs(cursor - target) < nearest) {
                nearest = std::fabs(cursor - target);
                main_code = code;
            }
        }
        if (highest < target)
            main_code = 63;
        int m0 = main_code + 63;
        double main = main_share[0][m1] + main_share[1][m0] + main_share[2][p1];

        // h1 nearest the first post-cursor, half a step rounding down
        double post_cursor = h1_share[0][m1] + h1_share[1][m0] + h1_share[2][p1];
        int h1 = int(std::ceil(post_cursor / lsb - 0.5));
        h1 = std::clamp(h1, 0, 127);
        double h1_v = h1 * lsb;

        // inner eye as inner_eye takes it, the taps added in the same order as summing_node
        const double *a = &samples[0][size_t(m1) * eye_samples];
        const double *b = &samples[1][size_t(m0) * eye_samples];
        const double *c = &samples[2][size_t(p1) * eye_samples];
        double lowest_one = std::numeric_limits<double>::infinity();
        double highest_zero = -std::numeric_limits<double>::infinity();
        for (int n = 1; n < eye_samples; n++) {
            double level = a[n] + b[n] + c[n] - h1_v * previous[n];
            if (one[n])
                lowest_one = std::min(lowest_one, level);
            else
                highest_zero = std::max(highest_zero, level);
        }
        double eye = lowest_one - highest_zero;
        if (eye > best.inner_eye_v) {
            best.codes.tap = {pre, main_code, post};
            best.h1 = h1;
            best.main_v = main;
            best.inner_eye_v = eye;
        }
    }
    best.codes.spacing = spacing;
    best.dlev = swing;
    return best;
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
