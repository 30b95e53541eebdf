#include <gtest/gtest.h>

#include <cmath>

#include "liberty/library.h"
#include "util/error.h"

namespace hop {
namespace {

// corners all differ, so a swapped axis or a wrong interval shows
Table2 sample_table() {
  Table2 t;
  t.index_1 = {1.0, 2.0, 4.0};
  t.index_2 = {10.0, 20.0, 40.0};
  t.values = {1.0, 2.0, 5.0,
              3.0, 7.0, 11.0,
              6.0, 13.0, 29.0};
  return t;
}

TEST(Lookup, OffGridBothAxes) {
  // x1 = 1.5 between rows 0 and 1, x2 = 15 between columns 0 and 1
  // row 0 at 15: 1.5, row 1 at 15: 5.0, halfway: 3.25
  EXPECT_DOUBLE_EQ(lookup(sample_table(), 1.5, 15.0), 3.25);
}

TEST(Lookup, LastIntervalBothAxes) {
  // x1 = 3 (row 1 to 2, fraction 0.5), x2 = 30 (column 1 to 2, fraction 0.5)
  // row 1 at 30: 9, row 2 at 30: 21, halfway: 15
  EXPECT_DOUBLE_EQ(lookup(sample_table(), 3.0, 30.0), 15.0);
}

TEST(Lookup, AxesAreNotSwapped) {
  // the transposed reading of (1.5, 15) would give a different number
  EXPECT_NE(lookup(sample_table(), 1.5, 30.0), lookup(sample_table(), 3.0, 15.0));
  EXPECT_DOUBLE_EQ(lookup(sample_table(), 2.0, 30.0), 9.0);
  EXPECT_DOUBLE_EQ(lookup(sample_table(), 3.0, 20.0), 10.0);
}

TEST(Lookup, OnGridPoint) {
  EXPECT_DOUBLE_EQ(lookup(sample_table(), 4.0, 20.0), 13.0);
}

TEST(Lookup, ExtrapolatesLinearlyAndCounts) {
  LookupNote note;
  // x2 = 60 on row 2: 29 + (29 - 13) * 20 / 20 = 45
  EXPECT_DOUBLE_EQ(lookup(sample_table(), 4.0, 60.0, &note), 45.0);
  EXPECT_TRUE(note.extrapolated);

  LookupNote inside;
  lookup(sample_table(), 3.0, 30.0, &inside);
  EXPECT_FALSE(inside.extrapolated);
}

TEST(Lookup, JustBelowTheFirstIndexExtrapolatesAndCounts) {
  // x1 = 0.9 and x2 = 9 are a tenth of the first interval below the first index values
  // row 0 at 15: 1.5, row 1 at 15: 5.0, so 1.5 - 0.1 * 3.5
  LookupNote below_first_row;
  EXPECT_NEAR(lookup(sample_table(), 0.9, 15.0, &below_first_row), 1.15, 1e-12);
  EXPECT_TRUE(below_first_row.extrapolated);

  // row 0 at 9: 0.9, row 1 at 9: 2.6, halfway: 1.75
  LookupNote below_first_column;
  EXPECT_NEAR(lookup(sample_table(), 1.5, 9.0, &below_first_column), 1.75, 1e-12);
  EXPECT_TRUE(below_first_column.extrapolated);

  LookupNote below_both;
  EXPECT_NEAR(lookup(sample_table(), 0.9, 9.0, &below_both), 0.73, 1e-12);
  EXPECT_TRUE(below_both.extrapolated);

  LookupNote one_axis;
  EXPECT_NEAR(lookup1({1.0, 2.0, 4.0}, {3.0, 7.0, 11.0}, 0.9, &one_axis), 2.6, 1e-12);
  EXPECT_TRUE(one_axis.extrapolated);
}

TEST(Lookup, ZeroIsTheLowLimitOnANonNegativeAxis) {
  // at zero: row 0 at 15 is 1.5 and row 1 is 5.0, a whole interval below: -2
  EXPECT_NEAR(lookup(sample_table(), 0.0, 15.0), -2.0, 1e-12);
  EXPECT_NEAR(lookup(sample_table(), 1.5, 0.0), -0.5, 1e-12);
  EXPECT_THROW(lookup(sample_table(), -1e-9, 15.0), Error);
  EXPECT_THROW(lookup(sample_table(), 1.5, -1e-9), Error);
}

TEST(Lookup, JustInsideTwiceTheLastIndex) {
  EXPECT_NO_THROW(lookup(sample_table(), 7.999, 20.0));
  EXPECT_NO_THROW(lookup(sample_table(), 2.0, 79.99));
}

TEST(Lookup, JustPastTwiceTheLastIndexFails) {
  EXPECT_THROW(lookup(sample_table(), 8.001, 20.0), Error);
  EXPECT_THROW(lookup(sample_table(), 2.0, 80.01), Error);
}

TEST(Lookup, UnlimitedLoadReachExtrapolatesPastTwiceOnTheLoadAxisOnly) {
  // x2 = 100 on row 2: 29 + (29 - 13) * 60 / 20 = 77
  LookupNote note;
  EXPECT_DOUBLE_EQ(lookup(sample_table(), 4.0, 100.0, &note, LoadReach::unlimited), 77.0);
  EXPECT_TRUE(note.extrapolated);
  EXPECT_THROW(lookup(sample_table(), 4.0, 100.0), Error);
  EXPECT_THROW(lookup(sample_table(), 8.001, 20.0, nullptr, LoadReach::unlimited), Error);
}

TEST(Lookup, GarbledTableFails) {
  Table2 t = sample_table();
  t.values.pop_back();
  EXPECT_THROW(lookup(t, 2.0, 20.0), Error);
  Table2 one = sample_table();
  one.index_1 = {1.0};
  EXPECT_THROW(lookup(one, 1.0, 20.0), Error);
}

// a non-uniform index on both axes whose corners all differ
DcCurrent sample_current() {
  DcCurrent dc;
  dc.input_voltage = {0.0, 0.5, 0.6, 1.2};
  dc.output_voltage = {-0.1, 0.3, 1.3};
  dc.current = {1.0, 0.8, -0.2,
                0.9, 0.5, -0.4,
                0.6, 0.1, -0.7,
                0.2, -0.3, -1.1};
  return dc;
}

TEST(DcCurrentLookup, OffGridOnANonUniformIndex) {
  // input 0.58 is 0.8 of the 0.5 to 0.6 interval, output 0.2 is 0.75 of -0.1 to 0.3
  // row 0.5 at 0.2: 0.6, row 0.6 at 0.2: 0.225, so 0.6 - 0.8 * 0.375
  EXPECT_NEAR(sample_current().at(0.58, 0.2), 0.3, 1e-12);
}

TEST(DcCurrentLookup, LastIntervalOnBothAxes) {
  // input 1.05 is 0.75 of 0.6 to 1.2, output 1.05 is 0.75 of 0.3 to 1.3
  // row 0.6 at 1.05: -0.5, row 1.2 at 1.05: -0.9, so -0.5 - 0.75 * 0.4
  EXPECT_NEAR(sample_current().at(1.05, 1.05), -0.8, 1e-12);
}

TEST(DcCurrentLookup, ClampsAtTheTableEdges) {
  EXPECT_DOUBLE_EQ(sample_current().at(1.5, -0.5), 0.2);
  EXPECT_DOUBLE_EQ(sample_current().at(-0.2, 2.0), -0.2);
}

TEST(DcCurrentLookup, GarbledTableFails) {
  DcCurrent short_table = sample_current();
  short_table.current.pop_back();
  EXPECT_THROW(short_table.at(0.6, 0.3), Error);
  EXPECT_THROW(DcCurrent{}.at(0.6, 0.3), Error);
}

PinCharge sample_charge() {
  const DcCurrent dc = sample_current();
  return PinCharge{dc.input_voltage, dc.output_voltage, dc.current};
}

TEST(PinChargeLookup, InsideAsTheCurrentTable) {
  EXPECT_NEAR(sample_charge().at(0.58, 0.2), 0.3, 1e-12);
  EXPECT_NEAR(sample_charge().at(1.05, 1.05), -0.8, 1e-12);
}

TEST(PinChargeLookup, ExtrapolatesBeyondTheIndex) {
  // input 1.5 is 1.5 of the 0.6 to 1.2 interval; rows at output 1.05 are -0.5 and -0.9
  EXPECT_NEAR(sample_charge().at(1.5, 1.05), -1.1, 1e-12);
  // input -0.2 is -0.4 of 0 to 0.5, output -0.5 is -1 of -0.1 to 0.3; rows 1.2 and 1.3
  EXPECT_NEAR(sample_charge().at(-0.2, -0.5), 1.16, 1e-12);
}

TEST(PinChargeLookup, GarbledTableFails) {
  PinCharge short_table = sample_charge();
  short_table.charge.pop_back();
  EXPECT_THROW(short_table.at(0.6, 0.3), Error);
  EXPECT_THROW(PinCharge{}.at(0.6, 0.3), Error);
  EXPECT_THROW(sample_charge().at(std::nan(""), 0.3), Error);
}

}  // namespace
}  // namespace hop
