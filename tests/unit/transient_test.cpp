#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>

#include "dcalc/stage.h"
#include "net/rc_net.h"
#include "net/transient.h"
#include "net_fixtures.h"
#include "util/error.h"

namespace hop {
namespace {

constexpr double kSupply = 1.2;

DriverModel ramp_only(double slope, bool rising = true) {
  DriverModel driver;
  driver.output = Ramp{kSupply, rising, 0, slope};
  return driver;
}

TEST(Transient, RcUnderARampMatchesTheExponential) {
  const double tau = 1e-9;
  const double slope = kSupply / 0.5e-9;
  RcNet net = single_rc(1000, 1e-12);
  TransientOptions options;
  options.end = 20e-9;
  TransientResult run = simulate(net, ramp_only(slope), {SinkLevels{}}, 0.5, options);

  auto v = [&](double t) { return rc_ramp_response(t, tau, slope, kSupply); };
  double t50 = first_crossing(v, 0.5 * kSupply, 20e-9);
  double t20 = first_crossing(v, 0.2 * kSupply, 20e-9);
  double t80 = first_crossing(v, 0.8 * kSupply, 20e-9);
  ASSERT_EQ(run.sinks.size(), 1u);
  EXPECT_NEAR(run.sinks[0].crossing / t50, 1, 1e-4);
  EXPECT_NEAR(run.sinks[0].slew / (t80 - t20), 1, 1e-4);
  EXPECT_NEAR(run.driver_crossing, 0.25e-9, 1e-15);
}

TEST(Transient, RecordedSinkMustBeOnTheNet) {
  TransientOptions options;
  options.end = 20e-9;
  options.recorded_sink = 0;
  DriverModel driver = ramp_only(kSupply / 0.5e-9);
  EXPECT_EQ(simulate(single_rc(1000, 1e-12), driver, {SinkLevels{}}, 0.5, options).waveform.front().volts, 0);
  options.recorded_sink = 1;
  EXPECT_THROW(simulate(single_rc(1000, 1e-12), driver, {SinkLevels{}}, 0.5, options), Error);
}

TEST(Transient, RcUnderAStepMatchesTheExponential) {
  // a ramp a thousandth of tau long stands in for the step
  const double tau = 1e-9;
  const double slope = kSupply / 1e-12;
  RcNet net = single_rc(1000, 1e-12);
  TransientOptions options;
  options.end = 20e-9;
  TransientResult run = simulate(net, ramp_only(slope), {SinkLevels{}}, 0.5, options);
  auto v = [&](double t) { return rc_ramp_response(t, tau, slope, kSupply); };
  double t50 = first_crossing(v, 0.5 * kSupply, 20e-9);
  EXPECT_NEAR(t50, tau * std::log(2.0) + 0.5e-12, 1e-14);
  EXPECT_NEAR(run.sinks[0].crossing / t50, 1, 1e-4);
  EXPECT_NEAR(run.sinks[0].slew / (tau * std::log(4.0)), 1, 1e-4);
}

TEST(Transient, FallingRcAndDerate) {
  const double tau = 1e-9;
  const double slope = kSupply / 0.5e-9;
  RcNet net = single_rc(1000, 1e-12);
  TransientOptions options;
  options.end = 20e-9;
  SinkLevels levels{0.4, 0.1, 0.7, 0.5};
  TransientResult run = simulate(net, ramp_only(slope, false), {levels}, 0.5, options);

  // the falling response is the rising one mirrored about half the supply
  auto fall = [&](double t) { return kSupply - rc_ramp_response(t, tau, slope, kSupply); };
  auto rise_of_drop = [&](double t) { return kSupply - fall(t); };
  double t40 = first_crossing(rise_of_drop, 0.6 * kSupply, 20e-9);
  double t70 = first_crossing(rise_of_drop, 0.3 * kSupply, 20e-9);
  double t10 = first_crossing(rise_of_drop, 0.9 * kSupply, 20e-9);
  EXPECT_NEAR(run.sinks[0].crossing / t40, 1, 1e-4);
  EXPECT_NEAR(run.sinks[0].slew / ((t10 - t70) / 0.5), 1, 1e-4);
}

// I = (rail - V) / R: a resistor to the rail, whatever the input
DcCurrent resistor_table(double rail, double r) {
  DcCurrent table;
  table.input_voltage = {0, kSupply};
  table.output_voltage = {0, 0.6, kSupply};
  for (double vin : table.input_voltage) {
    (void)vin;
    for (double vout : table.output_voltage) table.current.push_back((rail - vout) / r);
  }
  return table;
}

TEST(Transient, CurrentRegionIsAnRcExponential) {
  // one node of 1 pF; the ramp reaches 0.6 V at the handover (0.3 ns), then 2 kohm to the supply
  const double c = 1e-12;
  const double r = 2000;
  RcNet net("lumped");
  net.add_capacitance(net.node("d"), c);
  net.add_sink("u1/A", 0);

  DcCurrent table = resistor_table(kSupply, r);
  DriverModel driver = ramp_only(2e9);
  driver.handover = 0.3e-9;
  auto chain = one_stage(table);
  driver.stages = &chain;
  driver.input = Ramp{kSupply, false, -0.1e-9, kSupply / 0.2e-9};

  SinkLevels levels{0.7, 0.6, 0.9, 1};
  TransientOptions options;
  options.end = 40e-9;
  TransientResult run = simulate(net, driver, {levels}, 0.5, options);

  // v = V - (V - 0.6) exp(-(t - 0.3 ns) / 2 ns)
  auto time_of = [&](double fraction) { return 0.3e-9 + r * c * std::log(0.6 / (kSupply * (1 - fraction))); };
  EXPECT_NEAR(run.sinks[0].crossing / time_of(0.7), 1, 1e-3);
  EXPECT_NEAR(run.sinks[0].slew / (time_of(0.9) - time_of(0.6)), 1, 1e-3);
  EXPECT_NEAR(run.driver_crossing, 0.3e-9, 1e-15);
  EXPECT_GT(run.newton_iterations, 0);
  EXPECT_EQ(run.bracket_searches, 0);
}

TEST(Transient, CurrentRegionFalling) {
  const double c = 1e-12;
  const double r = 2000;
  RcNet net("lumped");
  net.add_capacitance(net.node("d"), c);
  net.add_sink("u1/A", 0);

  DcCurrent table = resistor_table(0, r);
  DriverModel driver = ramp_only(2e9, false);
  driver.handover = 0.3e-9;
  auto chain = one_stage(table);
  driver.stages = &chain;
  driver.input = Ramp{kSupply, true, -0.1e-9, kSupply / 0.2e-9};

  SinkLevels levels{0.3, 0.1, 0.4, 1};
  TransientOptions options;
  options.end = 40e-9;
  TransientResult run = simulate(net, driver, {levels}, 0.5, options);

  // v = 0.6 exp(-(t - 0.3 ns) / 2 ns)
  auto time_of = [&](double fraction) { return 0.3e-9 + r * c * std::log(0.6 / (kSupply * fraction)); };
  EXPECT_NEAR(run.sinks[0].crossing / time_of(0.3), 1, 1e-3);
  EXPECT_NEAR(run.sinks[0].slew / (time_of(0.1) - time_of(0.4)), 1, 1e-3);
}

TEST(Transient, StepLimitJustEnoughAndOneShort) {
  RcNet net = single_rc(1000, 1e-12);
  TransientOptions options;
  options.end = 20e-9;
  DriverModel driver = ramp_only(kSupply / 0.5e-9);
  int needed = simulate(net, driver, {SinkLevels{}}, 0.5, options).steps;
  ASSERT_GT(needed, 10);

  options.max_steps = needed;
  EXPECT_EQ(simulate(net, driver, {SinkLevels{}}, 0.5, options).steps, needed);
  options.max_steps = needed - 1;
  try {
    simulate(net, driver, {SinkLevels{}}, 0.5, options);
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("ran out of"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("rc"), std::string::npos);
  }
}

TEST(Transient, SinkThatNeverCrossesIsAnError) {
  // the driver holds the net at half the supply after the handover, short of the 80% level
  RcNet net = single_rc(1000, 1e-12);
  DcCurrent table = resistor_table(0.6, 500);
  DriverModel driver = ramp_only(2e9);
  driver.handover = 0.3e-9;
  auto chain = one_stage(table);
  driver.stages = &chain;
  driver.input = Ramp{kSupply, false, -0.1e-9, kSupply / 0.2e-9};
  TransientOptions options;
  options.end = 30e-9;
  try {
    simulate(net, driver, {SinkLevels{}}, 0.5, options);
    FAIL() << "no error";
  } catch (const Error& e) {
    std::string message = e.what();
    EXPECT_NE(message.find("u1/A"), std::string::npos) << message;
    EXPECT_NE(message.find("window"), std::string::npos);
  }
}

TEST(Transient, CurrentRegionNeedsATable) {
  RcNet net = single_rc(1000, 1e-12);
  DriverModel driver = ramp_only(2e9);
  driver.handover = 0.3e-9;
  TransientOptions options;
  options.end = 30e-9;
  EXPECT_THROW(simulate(net, driver, {SinkLevels{}}, 0.5, options), Error);
}

TEST(Transient, LevelCountMustMatchSinks) {
  RcNet net = single_rc(1000, 1e-12);
  TransientOptions options;
  options.end = 30e-9;
  EXPECT_THROW(simulate(net, ramp_only(2e9), {}, 0.5, options), Error);
}

LibraryHeader plain_header() {
  LibraryHeader header;
  header.nom_voltage = kSupply;
  header.input_threshold_rise = header.input_threshold_fall = 0.5;
  header.output_threshold_rise = header.output_threshold_fall = 0.5;
  header.slew_lower_rise = header.slew_lower_fall = 0.2;
  header.slew_upper_rise = header.slew_upper_fall = 0.8;
  header.slew_derate = 1;
  return header;
}

// a weak driver (10 kohm behind its tables) on 100 ohm and 10 pF in 20 segments: the far end
// crosses near 69 ns, more than a hundred times the wire's Elmore delay of 0.5 ns
StageResult weak_driver_stage(const StageOptions& options, LookupCount& count, double delay_scale = 1) {
  const double rd = 10e3;
  const double r = 100;
  const double c = 10e-12;
  RcNet net("line100");
  size_t previous = net.node("n0");
  for (int k = 1; k <= 20; ++k) {
    size_t node = net.node("n" + std::to_string(k));
    net.add_resistor(previous, node, r / 20);
    net.add_capacitance(previous, c / 40);
    net.add_capacitance(node, c / 40);
    previous = node;
  }
  net.add_sink("r1/A", previous);

  TimingArc arc;
  arc.related_pin = "A";
  arc.timing_sense = "negative_unate";
  Table2 delay{{10e-12, 1e-9}, {1e-12, 5e-12, 10e-12, 20e-12}, {}};
  Table2 transition = delay;
  for (int i = 0; i < 2; ++i) {
    for (double load : delay.index_2) {
      delay.values.push_back(delay_scale * std::log(2.0) * rd * load);
      transition.values.push_back(std::log(4.0) * rd * load);
    }
  }
  arc.cell_rise = delay;
  arc.rise_transition = transition;
  arc.stages = one_stage(resistor_table(kSupply, rd));

  LibraryHeader header = plain_header();
  StageRequest request;
  request.arc = &arc;
  request.header = &header;
  request.rising = true;
  request.input_slew = 0.1e-9;
  request.sink_levels = {SinkLevels{}};
  request.arc_name = "A->X rise";
  return time_stage(net, request, options, count);
}

TEST(Transient, WeakDriverOnACapacitiveLineCompletes) {
  const double rd = 10e3;
  const double c = 10e-12;
  LookupCount count;
  // the hand figures below assume the hand-over at t50
  StageOptions options;
  options.handover = Handover::t50;
  StageResult stage = weak_driver_stage(options, count);

  ASSERT_TRUE(stage.simulated);
  ASSERT_EQ(stage.sinks.size(), 1u);
  double t50 = stage.ceff.estimate.t50;
  double wire = 0.5e-9;
  EXPECT_GT(stage.sinks[0].crossing, 100 * wire);
  EXPECT_GT(stage.window_end, stage.sinks[0].crossing);

  // the ramp passes 20% at t50 - 0.3 V / |k_o| and the current region 80% at t50 + Rd C ln 2.5;
  // the wire adds about the same lag to both
  double slope = 0.6 * kSupply / stage.ceff.tables.transition;
  double hand_slew = 0.3 * kSupply / slope + rd * c * std::log(2.5);
  EXPECT_NEAR(stage.sinks[0].slew / hand_slew, 1, 0.01);

  // within 0.1 ns, so a wire lag halved to 0.25 ns fails
  EXPECT_NEAR(stage.sinks[0].crossing - t50, wire, 0.1e-9);
  EXPECT_NEAR(stage.ceff.ceff / c, 1, 0.01);
  EXPECT_EQ(count.extrapolated, 0);
}

TEST(Transient, WeakDriverFromTheInputStartIsTheExponential) {
  const double rd = 10e3;
  const double c = 10e-12;
  LookupCount count;
  StageResult stage = weak_driver_stage(StageOptions(), count);

  // the table does not depend on the input, so the exponential starts with the input ramp, 0.1 ns / 0.6
  // wide and centred on zero. Behind Rd >> R the line's dominant pole is Rd C + R C / 3 and the far end
  // lags by R C / 6 more, so it crosses R C (ln 2 / 3 + 1 / 6) = 0.398 ns after Rd C ln 2; a line of
  // half the resistance would give 0.199 ns
  ASSERT_TRUE(stage.simulated);
  const double r = 100;
  double start = -0.5 * 0.1e-9 / 0.6;
  EXPECT_NEAR(stage.handover, start, 1e-15);
  EXPECT_NEAR(stage.sinks[0].crossing - (start + rd * c * std::log(2.0)), r * c * (std::log(2.0) / 3 + 1.0 / 6),
              0.01e-9);
  EXPECT_NEAR(stage.sinks[0].slew / (rd * c * std::log(4.0)), 1, 0.01);
}

TEST(Transient, SinksFromTheInputStartDoNotFollowTheDelayTable) {
  LookupCount count;
  StageResult plain = weak_driver_stage(StageOptions(), count);
  StageResult doubled = weak_driver_stage(StageOptions(), count, 2);

  // t50 comes from the table, the sinks from the chain alone
  EXPECT_NEAR(doubled.ceff.estimate.t50 / plain.ceff.estimate.t50, 2, 0.01);
  EXPECT_NEAR(doubled.sinks[0].crossing, plain.sinks[0].crossing, 1e-6 * plain.sinks[0].crossing);
  EXPECT_NEAR(doubled.sinks[0].slew, plain.sinks[0].slew, 1e-6 * plain.sinks[0].slew);
}

TEST(Transient, WeakDriverWithTheMatchedHandoverIsTheExponential) {
  const double rd = 10e3;
  const double c = 10e-12;
  LookupCount count;
  StageOptions options;
  options.handover = Handover::matched;
  StageResult stage = weak_driver_stage(options, count);

  // the device takes over at 0.1 Vdd when the exponential itself passes it, so the sink sees the
  // exponential crossing (Rd C ln 2) and its 20%-80% time (Rd C ln 4) behind the wire
  ASSERT_TRUE(stage.simulated);
  EXPECT_FALSE(stage.handover_clamped);
  EXPECT_NEAR(stage.handover, rd * c * std::log(1 / 0.9), 0.1e-9);
  EXPECT_NEAR(stage.sinks[0].crossing - rd * c * std::log(2.0), 0.5e-9, 0.1e-9);
  EXPECT_NEAR(stage.sinks[0].slew / (rd * c * std::log(4.0)), 1, 0.01);
  EXPECT_GT(stage.window_end, stage.sinks[0].crossing);
}

// 2 kohm and 5 pF behind flat tables whose last loads are given; Ceff settles near 0.04 pF
LookupCount clamped_lookups(double delay_last, double transition_last) {
  TimingArc arc;
  arc.related_pin = "A";
  arc.timing_sense = "negative_unate";
  arc.cell_rise = Table2{{10e-12, 1e-9}, {0.01e-12, delay_last}, std::vector<double>(4, 0.1e-9)};
  arc.rise_transition = Table2{{10e-12, 1e-9}, {0.01e-12, transition_last}, std::vector<double>(4, 0.2e-9)};
  arc.stages = one_stage(resistor_table(kSupply, 1000));
  LibraryHeader header = plain_header();

  StageRequest request;
  request.arc = &arc;
  request.header = &header;
  request.rising = true;
  request.input_slew = 0.1e-9;
  request.sink_levels = {SinkLevels{}};
  request.arc_name = "A->X rise";
  LookupCount count;
  StageResult stage = time_stage(single_rc(2000, 5e-12), request, StageOptions(), count);
  EXPECT_LT(stage.ceff.ceff, 0.05e-12);
  return count;
}

// the first pass starts at the smaller of the two last loads, so only the look-up at the 5 pF total
// goes past a table
TEST(Transient, FirstCeffPassInsideBothTablesInEitherOrder) {
  EXPECT_EQ(clamped_lookups(3e-12, 4e-12).extrapolated, 1);
  EXPECT_EQ(clamped_lookups(4e-12, 3e-12).extrapolated, 1);
}

// an inverting stage behaving as r ohm to the rail its input selects
DcCurrent linear_inverter(double r) {
  DcCurrent table;
  table.input_voltage = {0, kSupply};
  table.output_voltage = {-kSupply, 2 * kSupply};
  for (double vin : table.input_voltage) {
    for (double vout : table.output_voltage) table.current.push_back((kSupply - vin - vout) / r);
  }
  return table;
}

// the device region from the start: the pin's ramp would only leave its rail long after the window
DriverModel device_only(const std::vector<StageModel>& chain, bool rising, const Ramp& input) {
  DriverModel driver;
  driver.output = Ramp{kSupply, rising, 1e-6, kSupply / 1e-9};
  driver.handover = -1e-9;
  driver.stages = &chain;
  driver.input = input;
  return driver;
}

double bisect(const std::function<double(double)>& f, double level, double low, double high) {
  for (int k = 0; k < 100; ++k) {
    double middle = 0.5 * (low + high);
    (f(middle) < level ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

TEST(Transient, TwoStageChainIsTheTwoPoleResponse) {
  // the inner node falls with tau1 = R1 C1 after an input step, and the pin follows it with tau2 = R2 C
  const double r1 = 1e3, c1 = 0.2e-12, r2 = 2e3, c = 1e-12;
  std::vector<StageModel> chain = one_stage(linear_inverter(r1));
  chain.push_back(chain[0]);
  chain[0].node = "net1";
  chain[0].node_cap_fall = c1;
  chain[0].node_cap_rise = 5 * c1;
  chain[1].current = linear_inverter(r2);
  DriverModel driver = device_only(chain, true, Ramp{kSupply, true, 0, kSupply / 1e-15});
  TransientOptions options;
  options.end = 40e-9;
  double crossing = lumped_crossing(driver, c, 0.5, options);

  const double tau1 = r1 * c1, tau2 = r2 * c;
  auto pin = [&](double t) {
    return kSupply * (1 - (tau1 * std::exp(-t / tau1) - tau2 * std::exp(-t / tau2)) / (tau1 - tau2));
  };
  double hand = bisect(pin, 0.5 * kSupply, 0, 20e-9);
  EXPECT_NEAR(crossing / hand, 1, 1e-3) << crossing << " against " << hand;
  // without the inner node's delay the pin would cross at tau2 ln 2
  EXPECT_GT(crossing - tau2 * std::log(2.0), 0.5 * tau1);
}

TEST(Transient, TwoStageChainWithMillerOnTheLastStage) {
  // the last stage's Miller capacitance loads the inner node and couples it to the pin, which then
  // obeys a p'' + b p' + (p - V) / (R1 R2) = 0 with a = Cn Cp - Cm^2 and b = (Cn + Cm) / R2 + Cp / R1.
  // Right after the input step the pin falls at V Cm / (R1 a).
  const double r1 = 1e3, c1 = 0.2e-12, r2 = 2e3, c = 1e-12, cm = 0.3e-12, own = 0.1e-12;
  std::vector<StageModel> chain = one_stage(linear_inverter(r1));
  chain.push_back(chain[0]);
  chain[0].node = "net1";
  chain[0].node_cap_fall = c1;
  chain[0].node_cap_rise = 5 * c1;
  chain[1].current = linear_inverter(r2);
  chain[1].miller_rise = cm;
  chain[1].miller_fall = 3 * cm;
  chain[1].node_cap_rise = own;
  chain[1].node_cap_fall = 4 * own;
  DriverModel driver = device_only(chain, true, Ramp{kSupply, true, 0, kSupply / 1e-15});
  TransientOptions options;
  options.end = 40e-9;
  double crossing = lumped_crossing(driver, c, 0.5, options);

  const double cn = c1 + cm, cp = c + own + cm;
  const double a = cn * cp - cm * cm, b = (cn + cm) / r2 + cp / r1;
  const double root = std::sqrt(b * b - 4 * a / (r1 * r2));
  const double slow = (-b + root) / (2 * a), fast = (-b - root) / (2 * a);
  const double dip = -kSupply * cm / (r1 * a);
  const double slow_part = (dip + kSupply * fast) / (slow - fast);
  auto pin = [&](double t) {
    return kSupply + slow_part * std::exp(slow * t) - (kSupply + slow_part) * std::exp(fast * t);
  };
  double hand = bisect(pin, 0.5 * kSupply, 0, 20e-9);
  EXPECT_NEAR(crossing / hand, 1, 1e-3) << crossing << " against " << hand;
}

TEST(Transient, MillerCapacitanceKicksThePinAgainstItsEdge) {
  // a falling input step couples -V Cm / Ctot into the rising pin, which then charges with R Ctot
  const double r = 1e3, c = 1e-12, cm = 0.3e-12, own = 0.2e-12;
  std::vector<StageModel> chain = one_stage(linear_inverter(r));
  chain[0].miller_rise = cm;
  chain[0].miller_fall = 3 * cm;
  chain[0].node_cap_rise = own;
  DriverModel driver = device_only(chain, true, Ramp{kSupply, false, 0, kSupply / 1e-15});
  TransientOptions options;
  options.end = 40e-9;
  double crossing = lumped_crossing(driver, c, 0.5, options);

  const double total = c + own + cm;
  const double kick = kSupply * cm / total;
  double hand = r * total * std::log((kSupply + kick) / (0.5 * kSupply));
  EXPECT_NEAR(crossing / hand, 1, 1e-3) << crossing << " against " << hand;
}

TEST(Transient, ChainThatNeverCrossesIsInfinite) {
  std::vector<StageModel> chain = one_stage(linear_inverter(1e3));
  // an input that stays high holds the pin low
  DriverModel driver = device_only(chain, true, Ramp{kSupply, true, -2e-9, kSupply / 1e-12});
  TransientOptions options;
  options.end = 10e-9;
  EXPECT_TRUE(std::isinf(lumped_crossing(driver, 1e-12, 0.5, options)));
}

// one current row for both input values, so the node's residual depends on its own voltage alone
DcCurrent output_only(const std::vector<double>& output, const std::vector<double>& current) {
  DcCurrent table;
  table.input_voltage = {0, kSupply};
  table.output_voltage = output;
  table.current = current;
  table.current.insert(table.current.end(), current.begin(), current.end());
  return table;
}

TEST(NodeSolve, HealthyStepTakesTwoLookUps) {
  // 1 mS v - 0.2 mA = (1.2 - v) / 2 kohm, so v = 0.8 mA / 1.5 mS
  DcCurrent table = resistor_table(kSupply, 2000);
  VoltageSurface surface(table);
  NewtonCount count;
  double v = solve_node(surface, 1e-3, 2e-4, 0.3, 0.2, kSupply, "n", 0, count);
  EXPECT_NEAR(v, 0.8 / 1.5, 1e-12);
  EXPECT_EQ(count.iterations, 2);
  EXPECT_EQ(count.brackets, 0);
}

TEST(NodeSolve, NewtonThatLeavesItsBoundsFallsBackToTheBracket) {
  // v - I(v) rises by 0.5 a volt away from the root at 0.6 V and by 2.5 near it, so Newton from 1.6 V
  // jumps between -0.2 V and 1.4 V and never nears the root on its own
  DcCurrent table = output_only({-0.6, 0.4, 0.6, 0.8, 1.8}, {0.4, 0.9, 0.6, 0.3, 0.8});
  VoltageSurface surface(table);
  NewtonCount count;
  double v = solve_node(surface, 1.0, 0.0, 0.3, 1.6, kSupply, "n", 0, count);
  EXPECT_NEAR(v, 0.6, 1e-12);
  EXPECT_EQ(count.brackets, 1);

  // from beside the root the same table needs no bracket
  NewtonCount near;
  EXPECT_NEAR(solve_node(surface, 1.0, 0.0, 0.3, 0.7, kSupply, "n", 0, near), 0.6, 1e-12);
  EXPECT_EQ(near.brackets, 0);
}

TEST(NodeSolve, NoBalancingVoltageFails) {
  // a constant current into a node without capacitance has no root
  DcCurrent table = output_only({0, kSupply}, {1e-3, 1e-3});
  VoltageSurface surface(table);
  NewtonCount count;
  try {
    solve_node(surface, 0.0, 0.0, 0.3, 0.5, kSupply, "n7", 2e-9, count);
    FAIL() << "no root was found";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("net n7: no driver pin voltage balances"), std::string::npos) << e.what();
  }
}

}  // namespace
}  // namespace hop

namespace hop {
namespace {

// I = g (target - V_out) with target = supply - V_in: an inverting follower of conductance g
DcCurrent follower_table(double g) {
  DcCurrent table;
  table.input_voltage = {-kSupply, 0, kSupply, 2 * kSupply};
  table.output_voltage = {-kSupply, 0, kSupply, 2 * kSupply};
  for (double vin : table.input_voltage) {
    for (double vout : table.output_voltage) table.current.push_back(g * (kSupply - vin - vout));
  }
  return table;
}

// driver -1 kohm- sink, 20 fF of wire at the sink and a receiver pin of pin_farads on top
RcNet receiver_net(double pin_farads) {
  RcNet net = single_rc(1000, 20e-15);
  net.add_capacitance(1, pin_farads);
  return net;
}

TransientResult with_receiver(double pin_farads, const ReceiverLoad& load, bool rising = true) {
  TransientOptions options;
  options.end = 2e-9;
  return simulate(receiver_net(pin_farads), ramp_only(kSupply / 50e-12, rising), {SinkLevels{}}, 0.5, options,
                  {load});
}

TransientResult with_fixed(double farads, bool rising = true) {
  TransientOptions options;
  options.end = 2e-9;
  return simulate(receiver_net(farads), ramp_only(kSupply / 50e-12, rising), {SinkLevels{}}, 0.5, options);
}

TEST(Receiver, IdleStageIsTheCapacitiveDivider) {
  // no current: the node divides the pin's swing, so the pin sees ground + miller node / (miller + node)
  const DcCurrent idle = follower_table(0);
  ReceiverLoad load{&idle, 12e-15, 5e-15, 3e-15, 6e-15};
  const double seen = 5e-15 + 3e-15 * 6e-15 / 9e-15;
  for (bool rising : {true, false}) {
    TransientResult run = with_receiver(12e-15, load, rising);
    TransientResult fixed = with_fixed(seen, rising);
    EXPECT_NEAR(run.sinks[0].crossing, fixed.sinks[0].crossing, 2e-4 * fixed.sinks[0].crossing);
    EXPECT_NEAR(run.sinks[0].slew, fixed.sinks[0].slew, 2e-4 * fixed.sinks[0].slew);
    EXPECT_EQ(run.receivers, 1);
  }
}

// d -100- a -200- b, b -300- c1 -100- s1 -500- tail, c1 -400- stub, b -150- c2 -250- s2, with sinks at s1, s2
// and the branch node b; a, c1 and c2 lie on paths between sinks and stub and tail hang off them
RcNet branching_net(double sink_farads) {
  RcNet net("branching");
  net.driver = net.node("d");
  auto wire = [&](const char* from, const char* to, double ohms, double farads) {
    size_t node = net.node(to);
    net.add_resistor(net.node(from), node, ohms);
    net.add_capacitance(node, farads);
  };
  wire("d", "a", 100, 2e-15);
  wire("a", "b", 200, 1e-15);
  wire("b", "c1", 300, 2e-15);
  wire("c1", "s1", 100, 3e-15);
  wire("s1", "tail", 500, 1e-15);
  wire("c1", "stub", 400, 1e-15);
  wire("b", "c2", 150, 1e-15);
  wire("c2", "s2", 250, 2e-15);
  for (const char* sink : {"s1", "s2", "b"}) {
    net.add_capacitance(net.node(sink), sink_farads);
    net.add_sink(std::string(sink) + "/A", net.node(sink));
  }
  return net;
}

TEST(Receiver, IdleStagesOnABranchingNetAreTheirDividers) {
  // the passes solve only the driver, the three sinks and b, and recover the other nodes, while the
  // fixed capacitances leave every node to the elimination, so both ways of solving must agree
  const DcCurrent idle = follower_table(0);
  ReceiverLoad load{&idle, 12e-15, 5e-15, 3e-15, 6e-15};
  const double seen = 5e-15 + 3e-15 * 6e-15 / 9e-15;
  std::vector<SinkLevels> levels(3);
  TransientOptions options;
  options.end = 2e-9;
  for (bool rising : {true, false}) {
    DriverModel driver = ramp_only(kSupply / 50e-12, rising);
    TransientResult run = simulate(branching_net(12e-15), driver, levels, 0.5, options, {load, load, load});
    TransientResult fixed = simulate(branching_net(seen), driver, levels, 0.5, options);
    ASSERT_EQ(run.sinks.size(), 3u);
    EXPECT_EQ(run.steps, fixed.steps);
    for (size_t s = 0; s < 3; ++s) {
      EXPECT_NEAR(run.sinks[s].crossing, fixed.sinks[s].crossing, 1e-6 * fixed.sinks[s].crossing) << s;
      EXPECT_NEAR(run.sinks[s].slew, fixed.sinks[s].slew, 1e-6 * fixed.sinks[s].slew) << s;
    }
    EXPECT_GT(fixed.sinks[0].crossing, fixed.sinks[2].crossing);
  }
}

TEST(Receiver, GivenTreeGivesTheSameRunAndATreeOfAnotherNetFails) {
  const DcCurrent follower = follower_table(1e-4);
  ReceiverLoad load{&follower, 12e-15, 5e-15, 3e-15, 6e-15};
  std::vector<SinkLevels> levels(3);
  TransientOptions options;
  options.end = 2e-9;
  RcNet net = branching_net(12e-15);
  DriverModel driver = ramp_only(kSupply / 50e-12);
  TransientResult built = simulate(net, driver, levels, 0.5, options, {load, load, load});
  TransientResult given = simulate(net, build_tree(net), driver, levels, 0.5, options, {load, load, load});
  EXPECT_EQ(given.steps, built.steps);
  for (size_t s = 0; s < 3; ++s) {
    EXPECT_EQ(given.sinks[s].crossing, built.sinks[s].crossing) << s;
    EXPECT_EQ(given.sinks[s].slew, built.sinks[s].slew) << s;
  }

  RcNet other = single_rc(1000, 1e-12);
  EXPECT_THROW(simulate(net, build_tree(other), driver, levels, 0.5, options, {load, load, load}), Error);
  other.name = net.name;
  EXPECT_THROW(simulate(net, build_tree(other), driver, levels, 0.5, options, {load, load, load}), Error);
}

TEST(Receiver, StiffFollowerIsTheLibertyCapacitance) {
  // a node that follows the inverted pin at once gives the pin ground + 2 miller, the Liberty figure
  const DcCurrent stiff = follower_table(1.0);
  ReceiverLoad load{&stiff, 12e-15, 6e-15, 3e-15, 6e-15};
  TransientResult run = with_receiver(12e-15, load);
  TransientResult fixed = with_fixed(12e-15);
  EXPECT_NEAR(run.sinks[0].crossing, fixed.sinks[0].crossing, 1e-3 * fixed.sinks[0].crossing);
  EXPECT_NEAR(run.sinks[0].slew, fixed.sinks[0].slew, 1e-3 * fixed.sinks[0].slew);

  // and differs from the idle divider by far more than that
  const DcCurrent idle = follower_table(0);
  ReceiverLoad divider{&idle, 12e-15, 6e-15, 3e-15, 6e-15};
  EXPECT_LT(with_receiver(12e-15, divider).sinks[0].slew, 0.95 * run.sinks[0].slew);
}

TEST(Receiver, FollowerLagSlowsThePinBetweenTheTwoBounds) {
  // a follower of 0.1 mS behind 9 fF lags by about 90 ps, so the pin sees less than the Liberty figure
  // early in its edge and more than the divider
  const DcCurrent slow = follower_table(1e-4);
  ReceiverLoad load{&slow, 12e-15, 6e-15, 3e-15, 6e-15};
  const DcCurrent idle = follower_table(0);
  ReceiverLoad divider{&idle, 12e-15, 6e-15, 3e-15, 6e-15};
  double lagging = with_receiver(12e-15, load).sinks[0].crossing;
  EXPECT_GT(lagging, with_receiver(12e-15, divider).sinks[0].crossing);
  EXPECT_LT(lagging, with_fixed(12e-15).sinks[0].crossing);
}

TEST(Receiver, WireBetweenItsBounds) {
  // a far capacitance behind a short wire is part of the node, and behind an open one it is not there
  const DcCurrent slow = follower_table(1e-3);
  ReceiverLoad near_far{&slow, 12e-15, 6e-15, 3e-15, 6e-15, 1e-3, 20e-15};
  ReceiverLoad tiny{&slow, 12e-15, 6e-15, 3e-15, 6e-15, 1e-15, 20e-15};
  ReceiverLoad joined{&slow, 12e-15, 6e-15, 3e-15, 26e-15};
  ReceiverLoad open{&slow, 12e-15, 6e-15, 3e-15, 6e-15, 1e15, 20e-15};
  ReceiverLoad alone{&slow, 12e-15, 6e-15, 3e-15, 6e-15};
  for (bool rising : {true, false}) {
    TransientResult shorted = with_receiver(12e-15, near_far, rising);
    TransientResult whole = with_receiver(12e-15, joined, rising);
    EXPECT_NEAR(shorted.sinks[0].crossing, whole.sinks[0].crossing, 1e-4 * whole.sinks[0].crossing);
    EXPECT_NEAR(shorted.sinks[0].slew, whole.sinks[0].slew, 1e-4 * whole.sinks[0].slew);
    // a femto-ohm wire, where the far node's terms must not cancel
    TransientResult fused = with_receiver(12e-15, tiny, rising);
    EXPECT_NEAR(fused.sinks[0].crossing, whole.sinks[0].crossing, 1e-4 * whole.sinks[0].crossing);
    EXPECT_NEAR(fused.sinks[0].slew, whole.sinks[0].slew, 1e-4 * whole.sinks[0].slew);
    TransientResult opened = with_receiver(12e-15, open, rising);
    TransientResult bare = with_receiver(12e-15, alone, rising);
    EXPECT_NEAR(opened.sinks[0].crossing, bare.sinks[0].crossing, 1e-4 * bare.sinks[0].crossing);
    EXPECT_NEAR(opened.sinks[0].slew, bare.sinks[0].slew, 1e-4 * bare.sinks[0].slew);

    // and the two bounds lie apart
    EXPECT_GT(std::abs(whole.sinks[0].slew / bare.sinks[0].slew - 1), 0.01);
  }
}

// a pin charge of ground + miller against the pin and -miller against the node, on a coarse index that
// the pins leave on both sides
PinCharge linear_charge(double ground, double miller, double scale = 1) {
  PinCharge q;
  q.input_voltage = {0, 0.3, 0.9, kSupply};
  q.output_voltage = {0, 0.6, kSupply};
  for (double pin : q.input_voltage) {
    for (double node : q.output_voltage) q.charge.push_back(scale * ((ground + miller) * pin - miller * node));
  }
  return q;
}

TEST(Receiver, LinearPinChargeIsTheCapacitorForm) {
  const DcCurrent slow = follower_table(1e-4);
  const PinCharge charge = linear_charge(6e-15, 3e-15);
  ReceiverLoad capacitors{&slow, 12e-15, 6e-15, 3e-15, 6e-15};
  ReceiverLoad table = capacitors;
  table.charge = &charge;
  for (bool rising : {true, false}) {
    TransientResult run = with_receiver(12e-15, table, rising);
    TransientResult reference = with_receiver(12e-15, capacitors, rising);
    EXPECT_NEAR(run.sinks[0].crossing, reference.sinks[0].crossing, 1e-4 * reference.sinks[0].crossing);
    EXPECT_NEAR(run.sinks[0].slew, reference.sinks[0].slew, 1e-4 * reference.sinks[0].slew);
    EXPECT_EQ(run.receivers, 1);

    // the table's capacitances replace the load's own: zero ground and Miller change nothing
    ReceiverLoad bare = table;
    bare.ground = 0;
    bare.miller = 3e-15;
    EXPECT_NEAR(with_receiver(12e-15, bare, rising).sinks[0].crossing, run.sinks[0].crossing,
                1e-4 * run.sinks[0].crossing);

    // twice the charge is far away
    const PinCharge heavy = linear_charge(6e-15, 3e-15, 2);
    ReceiverLoad doubled = table;
    doubled.charge = &heavy;
    EXPECT_GT(with_receiver(12e-15, doubled, rising).sinks[0].slew, 1.2 * run.sinks[0].slew);
  }
}

TEST(Receiver, PortSinkKeepsItsCapacitance) {
  TransientResult run = with_receiver(12e-15, ReceiverLoad{});
  TransientResult fixed = with_fixed(12e-15);
  EXPECT_DOUBLE_EQ(run.sinks[0].crossing, fixed.sinks[0].crossing);
  EXPECT_EQ(run.receivers, 0);
}

TEST(Receiver, BadLoadsAreErrors) {
  const DcCurrent idle = follower_table(0);
  const DcCurrent empty;
  TransientOptions options;
  options.end = 2e-9;
  RcNet net = receiver_net(12e-15);
  auto run = [&](const std::vector<ReceiverLoad>& loads) {
    return simulate(net, ramp_only(kSupply / 50e-12), {SinkLevels{}}, 0.5, options, loads);
  };
  EXPECT_THROW(run({ReceiverLoad{}, ReceiverLoad{}}), Error);
  EXPECT_THROW(run({ReceiverLoad{&empty, 12e-15, 6e-15, 3e-15, 6e-15}}), Error);
  EXPECT_THROW(run({ReceiverLoad{&idle, 12e-15, -1e-18, 3e-15, 6e-15}}), Error);
  EXPECT_THROW(run({ReceiverLoad{&idle, 12e-15, 6e-15, -1e-18, 6e-15}}), Error);
  EXPECT_THROW(run({ReceiverLoad{&idle, 12e-15, 6e-15, 3e-15, std::nan("")}}), Error);
  EXPECT_THROW(run({ReceiverLoad{&idle, 12e-15, 6e-15, 3e-15, 6e-15, -1, 20e-15}}), Error);
  EXPECT_THROW(run({ReceiverLoad{&idle, 12e-15, 6e-15, 3e-15, 6e-15, 100, -1e-18}}), Error);
  const PinCharge no_charge;
  EXPECT_THROW(run({ReceiverLoad{&idle, 12e-15, 6e-15, 3e-15, 6e-15, 0, 0, &no_charge}}), Error);

  // the pin figure taken off must be on the net: 20 fF of wire with 12 fF on top holds 32 fF
  EXPECT_NO_THROW(run({ReceiverLoad{&idle, 31.9e-15, 0, 0, 0}}));
  EXPECT_THROW(run({ReceiverLoad{&idle, 32.1e-15, 0, 0, 0}}), Error);
}

}  // namespace
}  // namespace hop
