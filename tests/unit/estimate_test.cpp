#include <gtest/gtest.h>

#include "dcalc/ceff.h"
#include "dcalc/stage.h"
#include "util/error.h"

namespace hop {
namespace {

// every rise figure differs from its fall figure, so a swapped edge shows
LibraryHeader odd_header() {
  LibraryHeader h;
  h.nom_voltage = 1.2;
  h.input_threshold_rise = 0.4;
  h.input_threshold_fall = 0.6;
  h.output_threshold_rise = 0.55;
  h.output_threshold_fall = 0.45;
  h.slew_lower_rise = 0.25;
  h.slew_upper_rise = 0.75;
  h.slew_lower_fall = 0.3;
  h.slew_upper_fall = 0.7;
  h.slew_derate = 0.5;
  return h;
}

TEST(LinearEstimate, FallingEdgeOddThresholds) {
  // delay 100 ps, transition 200 ps, input at 10 ps: t50 = 110 ps
  // |k_o| = 0.4 * 1.2 V / (0.5 * 200 ps) = 4.8 mV/ps
  // t_o = 110 - (0.9 - 0.45) * 1.2 / 0.0048 = 110 - 112.5 = -2.5 ps
  // t_d = -2.5 - 0.12 / 0.0048 = -27.5 ps, window 137.5 ps
  EdgeLevels levels = output_levels(odd_header(), false);
  LinearEstimate e = linear_estimate(10e-12, 100e-12, 200e-12, false, levels);
  EXPECT_NEAR(e.t50, 110e-12, 1e-24);
  EXPECT_NEAR(e.slope, 4.8e9, 1e-3);
  EXPECT_NEAR(e.anchor, -2.5e-12, 1e-24);
  EXPECT_NEAR(e.ramp_start, -27.5e-12, 1e-24);
  EXPECT_NEAR(e.window, 137.5e-12, 1e-24);
  EXPECT_FALSE(e.rising);
}

TEST(LinearEstimate, RisingEdgeOddThresholds) {
  // |k_o| = 0.5 * 1.2 V / (0.5 * 200 ps) = 6 mV/ps
  // t_o = 110 - (0.55 - 0.1) * 1.2 / 0.006 = 110 - 90 = 20 ps
  // t_d = 20 - 0.12 / 0.006 = 0 ps, window 110 ps
  EdgeLevels levels = output_levels(odd_header(), true);
  LinearEstimate e = linear_estimate(10e-12, 100e-12, 200e-12, true, levels);
  EXPECT_NEAR(e.t50, 110e-12, 1e-24);
  EXPECT_NEAR(e.slope, 6e9, 1e-3);
  EXPECT_NEAR(e.anchor, 20e-12, 1e-24);
  EXPECT_NEAR(e.ramp_start, 0, 1e-24);
  EXPECT_NEAR(e.window, 110e-12, 1e-24);
}

TEST(LinearEstimate, RampPassesItsOwnLevels) {
  EdgeLevels levels = output_levels(odd_header(), false);
  LinearEstimate e = linear_estimate(0, 80e-12, 150e-12, false, levels);
  Ramp ramp{1.2, false, e.ramp_start, e.slope};
  EXPECT_NEAR(ramp.at(e.t50), 0.45 * 1.2, 1e-12);
  EXPECT_NEAR(ramp.at(e.anchor), 0.9 * 1.2, 1e-12);
  EXPECT_NEAR(ramp.at(e.ramp_start), 1.2, 1e-12);
  // 30% to 70% takes derate times the transition
  double t70 = e.ramp_start + 0.3 * 1.2 / e.slope;
  double t30 = e.ramp_start + 0.7 * 1.2 / e.slope;
  EXPECT_NEAR(t30 - t70, 0.5 * 150e-12, 1e-24);
}

TEST(LinearEstimate, NonPositiveTransitionIsAnError) {
  EdgeLevels levels = output_levels(odd_header(), true);
  EXPECT_THROW(linear_estimate(0, 1e-11, 0, true, levels), Error);
  EXPECT_THROW(linear_estimate(0, 1e-11, -1e-12, true, levels), Error);
}

TEST(InputRamp, BothEdgesOddThresholds) {
  // rising: 25% to 75% is 0.5 * 100 ps, so the full ramp is 100 ps; 40% at 0 puts its start at -40 ps
  Ramp up = input_ramp(odd_header(), true, 100e-12, 0);
  EXPECT_NEAR(up.start, -40e-12, 1e-24);
  EXPECT_NEAR(up.end(), 60e-12, 1e-24);
  EXPECT_NEAR(up.at(0), 0.4 * 1.2, 1e-12);

  // falling: 30% to 70% is 50 ps, full ramp 125 ps; 60% at 0 puts its start at -50 ps
  Ramp down = input_ramp(odd_header(), false, 100e-12, 0);
  EXPECT_NEAR(down.start, -50e-12, 1e-24);
  EXPECT_NEAR(down.end(), 75e-12, 1e-24);
  EXPECT_NEAR(down.at(0), 0.6 * 1.2, 1e-12);
}

TEST(InputRamp, KitThresholdsGiveSlewOverPointSix) {
  LibraryHeader h = odd_header();
  h.input_threshold_rise = 0.5;
  h.slew_lower_rise = 0.2;
  h.slew_upper_rise = 0.8;
  h.slew_derate = 1;
  Ramp up = input_ramp(h, true, 0.1e-9, 0);
  EXPECT_NEAR(up.end() - up.start, 0.1e-9 / 0.6, 1e-22);
}

TEST(InputSense, UnateArcs) {
  TimingArc arc;
  arc.timing_sense = "negative_unate";
  EXPECT_FALSE(input_rises(arc, true));
  EXPECT_TRUE(input_rises(arc, false));
  arc.timing_sense = "positive_unate";
  EXPECT_TRUE(input_rises(arc, true));
  EXPECT_FALSE(input_rises(arc, false));
  arc.timing_sense = "non_unate";
  EXPECT_THROW(input_rises(arc, true), Error);
}

TEST(Handover, Names) {
  EXPECT_EQ(parse_handover("t50"), Handover::t50);
  EXPECT_EQ(parse_handover("t_o"), Handover::anchor);
  EXPECT_THROW(parse_handover("t90"), Error);
  EXPECT_STREQ(handover_name(Handover::anchor), "t_o");
}

}  // namespace
}  // namespace hop
