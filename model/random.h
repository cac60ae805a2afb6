// Seeded generator whose stream is the same on every platform
#pragma once

#include <cmath>
#include <cstdint>

namespace mekar {

// xoshiro256** seeded through splitmix64, with polar Gaussian pairs. We avoid
// std::normal_distribution because its output differs between C++ libraries.
class Random {
public:
    explicit Random(uint64_t seed = 1) { reseed(seed); }

    void reseed(uint64_t seed)
    {
        uint64_t mix = seed;
        for (uint64_t &word : state_) {
            mix += 0x9e3779b97f4a7c15ULL;
            uint64_t z = mix;
            z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
            z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
            word = z ^ (z >> 31);
        }
        spare_ready_ = false;
    }

    uint64_t next()
    {
        uint64_t result = rotate(state_[1] * 5, 7) * 9;
        uint64_t shifted = state_[1] << 17;
        state_[2] ^= state_[0];
        state_[3] ^= state_[1];
        state_[1] ^= state_[2];
        state_[0] ^= state_[3];
        state_[2] ^= shifted;
        state_[3] = rotate(state_[3], 45);
        return result;
    }

    // uniform on (-1, 1)
    double symmetric() { return double(int64_t(next() >> 11) - (int64_t(1) << 52)) / double(int64_t(1) << 52); }

    double gaussian()
    {
        if (spare_ready_) {
            spare_ready_ = false;
            return spare_;
        }
        double u, v, s;
        do {
            u = symmetric();
            v = symmetric();
            s = u * u + v * v;
        } while (s >= 1 || s == 0);
        double factor = std::sqrt(-2 * std::log(s) / s);
        spare_ = v * factor;
        spare_ready_ = true;
        return u * factor;
    }

private:
    static uint64_t rotate(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

    uint64_t state_[4]{};
    double spare_ = 0;
    bool spare_ready_ = false;
};

}
