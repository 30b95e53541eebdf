#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <limits>

#include "liberty/library.h"
#include "liberty/surface.h"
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

// every corner differs and so does every difference of neighbours, so a swapped axis, a wrong patch
// or a missing cross term shows in the slopes
DcCurrent surface_current() {
  DcCurrent dc;
  dc.input_voltage = {0.0, 0.4, 1.2};
  dc.output_voltage = {-0.2, 0.5, 1.3};
  dc.current = {2.0, 1.5, 0.3,
                1.7, 0.9, -0.6,
                1.1, 0.2, -1.4};
  return dc;
}

PinCharge surface_charge() {
  const DcCurrent dc = surface_current();
  return PinCharge{dc.input_voltage, dc.output_voltage, dc.current};
}

void expect_patch(const Patch& patch, double value, double by_input, double by_output) {
  EXPECT_NEAR(patch.value, value, 1e-12);
  EXPECT_NEAR(patch.by_input, by_input, 1e-12);
  EXPECT_NEAR(patch.by_output, by_output, 1e-12);
}

TEST(VoltageSurface, OffGridInBothAxes) {
  // input 0.1 is 0.25 of 0 to 0.4, output 0.15 is 0.5 of -0.2 to 0.5
  // rows at 0.15: 1.75 and 1.3; along the output the rows fall by 0.5 and 0.8 over 0.7
  DcCurrent dc = surface_current();
  expect_patch(VoltageSurface(dc).at(0.1, 0.15), 1.6375, -0.45 / 0.4, -0.575 / 0.7);
  PinCharge q = surface_charge();
  expect_patch(VoltageSurface(q).at(0.1, 0.15), 1.6375, -0.45 / 0.4, -0.575 / 0.7);
}

TEST(VoltageSurface, LastPatchOnBothAxes) {
  // input 0.9 is 0.625 of 0.4 to 1.2, output 1.1 is 0.75 of 0.5 to 1.3
  // rows at 1.1: -0.225 and -1.0; along the output the rows fall by 1.5 and 1.6 over 0.8
  DcCurrent dc = surface_current();
  expect_patch(VoltageSurface(dc).at(0.9, 1.1), -0.709375, -0.775 / 0.8, -1.5625 / 0.8);
}

TEST(VoltageSurface, GridLineTakesThePatchAboveAndTheLastValueThePatchBelow) {
  DcCurrent dc = surface_current();
  VoltageSurface surface(dc);
  // on input 0.4 the patch from 0.4 to 1.2 gives the slope; the one below would give -0.45 / 0.4
  expect_patch(surface.at(0.4, 0.15), 1.3, -0.65 / 0.8, -0.8 / 0.7);
  // on the last input value the patch below still holds
  expect_patch(surface.at(1.2, 0.15), 0.65, -0.65 / 0.8, -0.9 / 0.7);
}

TEST(VoltageSurface, CurrentClampsAndLosesItsSlopeJustPastTheIndex) {
  DcCurrent dc = surface_current();
  VoltageSurface surface(dc);
  expect_patch(surface.at(1.2 + 1e-12, 0.15), 0.65, 0.0, -0.9 / 0.7);
  expect_patch(surface.at(1.5, 0.15), 0.65, 0.0, -0.9 / 0.7);
  // below the output index the row 0.25 of the way from 2.0 to 1.7
  expect_patch(surface.at(0.1, -0.5), 1.925, -0.3 / 0.4, 0.0);
  expect_patch(surface.at(-0.3, 2.0), 0.3, 0.0, 0.0);
  EXPECT_DOUBLE_EQ(surface.at(1.5, 0.15).value, dc.at(1.5, 0.15));
}

TEST(VoltageSurface, PinChargeExtendsItsEdgePatches) {
  PinCharge q = surface_charge();
  VoltageSurface surface(q);
  // input 1.5 is 1.375 of 0.4 to 1.2; rows at 0.15 are 1.3 and 0.65
  expect_patch(surface.at(1.5, 0.15), 0.40625, -0.65 / 0.8, -0.9375 / 0.7);
  // input -0.2 is -0.5 of 0 to 0.4 and output -0.55 is -0.5 of -0.2 to 0.5; rows there 2.25 and 2.1
  expect_patch(surface.at(-0.2, -0.55), 2.325, -0.15 / 0.4, -0.35 / 0.7);
  EXPECT_DOUBLE_EQ(surface.at(1.5, 0.15).value, q.at(1.5, 0.15));
}

TEST(VoltageSurface, LookUpsInAnyOrderAgreeWithAFreshSurface) {
  DcCurrent dc = surface_current();
  VoltageSurface walked(dc);
  const double points[][2] = {{0.1, 0.15}, {1.1, 1.2}, {0.4, 0.5}, {0.39, 0.49}, {1.2, 1.3}, {0.0, -0.2},
                              {0.8, 0.9}, {-1.0, 3.0}, {0.41, 0.51}, {0.1, 0.15}};
  for (const auto& point : points) {
    Patch fresh = VoltageSurface(dc).at(point[0], point[1]);
    Patch patch = walked.at(point[0], point[1]);
    EXPECT_EQ(patch.value, fresh.value);
    EXPECT_EQ(patch.by_input, fresh.by_input);
    EXPECT_EQ(patch.by_output, fresh.by_output);
  }
}

// a walk one patch at a time up and down both axes of a finer grid, onto grid lines, onto the index's
// ends and past them, so that the search from a neighbouring patch meets every case
TEST(VoltageSurface, WalkAcrossNeighbouringPatchesAgreesWithAFreshSurface) {
  DcCurrent dc;
  dc.input_voltage = {0.0, 0.2, 0.3, 0.55, 0.9, 1.2};
  dc.output_voltage = {-0.1, 0.25, 0.4, 0.8, 1.3};
  for (size_t i = 0; i < dc.input_voltage.size(); ++i) {
    for (size_t j = 0; j < dc.output_voltage.size(); ++j) {
      double x = static_cast<double>(i);
      double y = static_cast<double>(j);
      dc.current.push_back(0.3 * x * x - 0.7 * y + 0.11 * x * y * y);
    }
  }
  const PinCharge q{dc.input_voltage, dc.output_voltage, dc.current};
  std::vector<double> inputs = {-0.3, 0.0, 0.1, 0.2, 0.25, 0.3, 0.4, 0.55, 0.7, 0.9, 1.0, 1.2, 1.4};
  std::vector<double> outputs = {-0.4, -0.1, 0.1, 0.25, 0.3, 0.4, 0.6, 0.8, 1.0, 1.3, 1.6};
  std::vector<std::array<double, 2>> walk;
  for (size_t k = 0; k < inputs.size(); ++k) walk.push_back({inputs[k], outputs[k % outputs.size()]});
  for (size_t k = inputs.size(); k-- > 0;) walk.push_back({inputs[k], outputs[(inputs.size() - k) % outputs.size()]});
  walk.push_back({0.2, 1.3});
  walk.push_back({0.55, -0.1});

  VoltageSurface walked_current(dc);
  VoltageSurface walked_charge(q);
  for (const auto& point : walk) {
    Patch fresh = VoltageSurface(dc).at(point[0], point[1]);
    Patch patch = walked_current.at(point[0], point[1]);
    EXPECT_EQ(patch.value, fresh.value) << point[0] << " " << point[1];
    EXPECT_EQ(patch.by_input, fresh.by_input) << point[0] << " " << point[1];
    EXPECT_EQ(patch.by_output, fresh.by_output) << point[0] << " " << point[1];
    fresh = VoltageSurface(q).at(point[0], point[1]);
    patch = walked_charge.at(point[0], point[1]);
    EXPECT_EQ(patch.value, fresh.value) << point[0] << " " << point[1];
    EXPECT_EQ(patch.by_input, fresh.by_input) << point[0] << " " << point[1];
    EXPECT_EQ(patch.by_output, fresh.by_output) << point[0] << " " << point[1];
  }

  // on a grid line the patch above it, reached from the patch below
  VoltageSurface surface(dc);
  surface.at(0.25, 0.3);
  Patch line = surface.at(0.3, 0.3);
  EXPECT_NEAR(line.by_input, (dc.at(0.55, 0.3) - dc.at(0.3, 0.3)) / 0.25, 1e-12);
}

TEST(VoltageSurface, EmptyOrMisshapenTablesFail) {
  EXPECT_THROW(VoltageSurface{DcCurrent{}}, Error);
  EXPECT_THROW(VoltageSurface{PinCharge{}}, Error);

  DcCurrent short_values = surface_current();
  short_values.current.pop_back();
  EXPECT_THROW(VoltageSurface{short_values}, Error);

  DcCurrent one_input = surface_current();
  one_input.input_voltage = {0.0};
  one_input.current.resize(3);
  EXPECT_THROW(VoltageSurface{one_input}, Error);

  PinCharge repeated = surface_charge();
  repeated.output_voltage = {-0.2, 0.5, 0.5};
  EXPECT_THROW(VoltageSurface{repeated}, Error);

  PinCharge falling = surface_charge();
  falling.input_voltage = {1.2, 0.4, 0.0};
  EXPECT_THROW(VoltageSurface{falling}, Error);
}

TEST(VoltageSurface, NonFiniteVoltagesFail) {
  DcCurrent dc = surface_current();
  PinCharge q = surface_charge();
  const double nan = std::nan("");
  const double inf = std::numeric_limits<double>::infinity();
  for (double bad : {nan, inf, -inf}) {
    EXPECT_THROW(VoltageSurface(dc).at(bad, 0.15), Error);
    EXPECT_THROW(VoltageSurface(dc).at(0.1, bad), Error);
    EXPECT_THROW(VoltageSurface(q).at(bad, 0.15), Error);
    EXPECT_THROW(VoltageSurface(q).at(0.1, bad), Error);
  }
}

}  // namespace
}  // namespace hop
