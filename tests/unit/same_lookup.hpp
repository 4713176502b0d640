// Two lookup answers compared field by field, the figures bit for bit
#pragma once

#include "table/table.hpp"

#include <gtest/gtest.h>

#include <cstdint>
#include <cstring>

namespace zoset::test {

inline std::uint64_t bits_of(double value)
{
    std::uint64_t bits = 0;
    std::memcpy(&bits, &value, sizeof bits);
    return bits;
}

inline void expect_same_lookup(const table::Lookup& indexed, const table::Lookup& direct)
{
    EXPECT_EQ(indexed.ok, direct.ok);
    EXPECT_EQ(indexed.reason, direct.reason);
    EXPECT_EQ(bits_of(indexed.pw_ps), bits_of(direct.pw_ps));
    EXPECT_EQ(bits_of(indexed.t1_ps), bits_of(direct.t1_ps));
    EXPECT_EQ(bits_of(indexed.t2_ps), bits_of(direct.t2_ps));
    EXPECT_EQ(bits_of(indexed.qcrit_fc), bits_of(direct.qcrit_fc));
    EXPECT_EQ(indexed.glitch, direct.glitch);
    EXPECT_EQ(indexed.band, direct.band);
    EXPECT_EQ(indexed.past_rating, direct.past_rating);
    EXPECT_EQ(bits_of(indexed.gate_qcrit_fc), bits_of(direct.gate_qcrit_fc));
    EXPECT_EQ(indexed.gate_state, direct.gate_state);
    EXPECT_EQ(bits_of(indexed.served_min_qcrit_fc), bits_of(direct.served_min_qcrit_fc));
    EXPECT_EQ(indexed.served_min_state, direct.served_min_state);
    EXPECT_EQ(indexed.gate_missing, direct.gate_missing);
}

}  // namespace zoset::test
