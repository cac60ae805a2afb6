// Transmitted PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1)
#pragma once

#include <cstdint>

namespace mekar {

// The register holds the last bits sent, the newest in bit 0, and starts at all ones.
// Bit n is b[n - order] ^ b[n - tap], as in mekar/prbs.py.
class Prbs {
public:
    explicit Prbs(int mode = 0) { select(mode); }

    void select(int mode)
    {
        order_ = mode ? 31 : 7;
        tap_ = mode ? 28 : 6;
        mask_ = (uint32_t(1) << order_) - 1;
        state_ = mask_;
    }

    int next()
    {
        int bit = int(((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1);
        state_ = ((state_ << 1) | uint32_t(bit)) & mask_;
        return bit;
    }

private:
    int order_ = 7;
    int tap_ = 6;
    uint32_t mask_ = 0x7f;
    uint32_t state_ = 0x7f;
};

}
