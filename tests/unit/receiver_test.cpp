#include <gtest/gtest.h>

#include <string>

#include "dcalc/design.h"
#include "net_fixtures.h"
#include "util/error.h"

namespace hop {
namespace {

PiModel lumped(double farads) {
  PiModel pi;
  pi.lumped = true;
  pi.c1 = pi.total = farads;
  return pi;
}

DcCurrent flat_current() {
  DcCurrent table;
  table.input_voltage = {0, 1.2};
  table.output_voltage = {0, 1.2};
  table.current = {1e-4, 0, 0, -1e-4};
  return table;
}

// stages with every capacitance distinct, so that a swapped edge shows
StageModel stage(double miller_rise, double miller_fall, double node_rise, double node_fall) {
  StageModel model;
  model.current = flat_current();
  model.miller_rise = miller_rise;
  model.miller_fall = miller_fall;
  model.node_cap_rise = node_rise;
  model.node_cap_fall = node_fall;
  return model;
}

Cell receiver_cell(const std::vector<std::string>& whens, std::vector<StageModel> stages) {
  Cell cell;
  cell.name = "rcv";
  Pin a;
  a.name = "A";
  a.direction = "input";
  Pin y;
  y.name = "Y";
  y.direction = "output";
  for (const auto& when : whens) {
    TimingArc arc;
    arc.related_pin = "A";
    arc.timing_sense = "negative_unate";
    arc.when = when;
    arc.stages = stages;
    y.timing.push_back(arc);
  }
  cell.pins = {a, y};
  return cell;
}

TEST(ReceiverLoad, MillerOfTheNodesEdgeInBothOrders) {
  Cell cell = receiver_cell({""}, {stage(3e-15, 2e-15, 7e-15, 5e-15)});
  ReceiverArc found = receiver_arc(cell, "A");

  // a falling pin raises the node: the rise figures
  ReceiverLoad falling = receiver_load(cell, "A", found, false, 12e-15, lumped(10e-15));
  EXPECT_DOUBLE_EQ(falling.miller, 3e-15);
  EXPECT_DOUBLE_EQ(falling.ground, 6e-15);
  EXPECT_DOUBLE_EQ(falling.node, 17e-15);
  EXPECT_DOUBLE_EQ(falling.pin_capacitance, 12e-15);
  EXPECT_EQ(falling.current, &found.arc->stages.front().current);

  ReceiverLoad rising = receiver_load(cell, "A", found, true, 12e-15, lumped(10e-15));
  EXPECT_DOUBLE_EQ(rising.miller, 2e-15);
  EXPECT_DOUBLE_EQ(rising.ground, 8e-15);
  EXPECT_DOUBLE_EQ(rising.node, 15e-15);
}

TEST(ReceiverLoad, SecondStageMillerLoadsTheNodeInsteadOfTheOutput) {
  // the next stage's own node moves with the pin, so its figure of the pin's edge
  Cell cell = receiver_cell({""}, {stage(3e-15, 2e-15, 7e-15, 5e-15), stage(11e-15, 13e-15, 1e-15, 1e-15)});
  ReceiverArc found = receiver_arc(cell, "A");
  EXPECT_DOUBLE_EQ(receiver_load(cell, "A", found, false, 12e-15, lumped(99e-15)).node, 7e-15 + 13e-15);
  EXPECT_DOUBLE_EQ(receiver_load(cell, "A", found, true, 12e-15, lumped(99e-15)).node, 5e-15 + 11e-15);
}

TEST(ReceiverLoad, ResistiveOutputNetGoesBehindItsWire) {
  Cell cell = receiver_cell({""}, {stage(3e-15, 2e-15, 7e-15, 5e-15)});
  ReceiverArc found = receiver_arc(cell, "A");
  PiModel pi;
  pi.c1 = 17e-15;
  pi.c2 = 83e-15;
  pi.r = 4800;
  pi.total = 100e-15;
  ReceiverLoad load = receiver_load(cell, "A", found, false, 12e-15, pi);
  EXPECT_DOUBLE_EQ(load.node, 7e-15 + 17e-15);
  EXPECT_DOUBLE_EQ(load.wire, 4800);
  EXPECT_DOUBLE_EQ(load.far, 83e-15);

  ReceiverLoad whole = receiver_load(cell, "A", found, false, 12e-15, lumped(100e-15));
  EXPECT_DOUBLE_EQ(whole.node, 7e-15 + 100e-15);
  EXPECT_DOUBLE_EQ(whole.wire, 0);
  EXPECT_DOUBLE_EQ(whole.far, 0);
}

TEST(ReceiverLoad, PinJustAboveAndBelowTwiceTheMiller) {
  Cell cell = receiver_cell({""}, {stage(3e-15, 2e-15, 7e-15, 5e-15)});
  ReceiverArc found = receiver_arc(cell, "A");
  EXPECT_NEAR(receiver_load(cell, "A", found, false, 6.001e-15, lumped(0)).ground, 1e-18, 1e-24);
  EXPECT_THROW(receiver_load(cell, "A", found, false, 5.999e-15, lumped(0)), Error);
}

TEST(ReceiverLoad, NoStageModelNamesTheCellAndTheCommand) {
  Cell cell = receiver_cell({""}, {});
  ReceiverArc found = receiver_arc(cell, "A");
  try {
    receiver_load(cell, "A", found, true, 12e-15, lumped(0));
    FAIL() << "a receiver without stage models was accepted";
  } catch (const Error& e) {
    std::string text = e.what();
    EXPECT_NE(text.find("rcv"), std::string::npos) << text;
    EXPECT_NE(text.find("hopdelay characterize"), std::string::npos) << text;
  }

  StageModel empty = stage(3e-15, 2e-15, 7e-15, 5e-15);
  empty.current = DcCurrent{};
  Cell no_table = receiver_cell({""}, {empty});
  EXPECT_THROW(receiver_load(no_table, "A", receiver_arc(no_table, "A"), true, 12e-15, lumped(0)), Error);
}

TEST(ReceiverArc, DefaultGroupAmongStatesInEitherPlace) {
  for (auto whens : {std::vector<std::string>{"B", "!B", ""}, std::vector<std::string>{"", "!B", "B"}}) {
    Cell cell = receiver_cell(whens, {stage(3e-15, 2e-15, 7e-15, 5e-15)});
    ReceiverArc found = receiver_arc(cell, "A");
    ASSERT_NE(found.arc, nullptr);
    EXPECT_TRUE(found.arc->when.empty());
    EXPECT_EQ(found.output->name, "Y");
  }
}

TEST(ReceiverArc, StatesWithoutADefaultOrNoArcAreErrors) {
  Cell states = receiver_cell({"B", "!B"}, {stage(3e-15, 2e-15, 7e-15, 5e-15)});
  EXPECT_THROW(receiver_arc(states, "A"), Error);
  Cell only = receiver_cell({"B"}, {stage(3e-15, 2e-15, 7e-15, 5e-15)});
  EXPECT_EQ(receiver_arc(only, "A").arc->when, "B");
  EXPECT_THROW(receiver_arc(only, "C"), Error);
}

}  // namespace
}  // namespace hop
