#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "sdf/sdf.h"
#include "util/error.h"

namespace hop {
namespace {

SdfDesign two_instances() {
  SdfDesign d;
  d.design = "top";
  d.cells.push_back({"inv_a", "u1", {{"A", "Y", "", 110.4e-12, 95.25e-12}}});
  d.cells.push_back({"buf_a",
                     "u2",
                     {{"A", "X", "", 150e-12, 0.1234e-9},
                      {"A", "X", "B==1'b1", 140e-12, std::nullopt}}});
  d.interconnects.push_back({"in", "u1/A", 0.0, -0.0});
  d.interconnects.push_back({"u1/Y", "u2/A", 12.3456e-12, 7.8e-12});
  d.interconnects.push_back({"u2/X", "out", 1e-12, 2e-12});
  return d;
}

TEST(SdfWriter, TwoInstanceText) {
  std::ostringstream out;
  write_sdf(two_instances(), out);
  const std::string expected =
      "(DELAYFILE\n"
      "  (SDFVERSION \"3.0\")\n"
      "  (DESIGN \"top\")\n"
      "  (PROGRAM \"hopdelay\")\n"
      "  (DIVIDER /)\n"
      "  (TIMESCALE 1ps)\n"
      "  (CELL\n"
      "    (CELLTYPE \"top\")\n"
      "    (INSTANCE)\n"
      "    (DELAY\n"
      "      (ABSOLUTE\n"
      "        (INTERCONNECT in u1/A (0.000:0.000:0.000) (0.000:0.000:0.000))\n"
      "        (INTERCONNECT u1/Y u2/A (12.346:12.346:12.346) (7.800:7.800:7.800))\n"
      "        (INTERCONNECT u2/X out (1.000:1.000:1.000) (2.000:2.000:2.000))\n"
      "      )\n"
      "    )\n"
      "  )\n"
      "  (CELL\n"
      "    (CELLTYPE \"inv_a\")\n"
      "    (INSTANCE u1)\n"
      "    (DELAY\n"
      "      (ABSOLUTE\n"
      "        (IOPATH A Y (110.400:110.400:110.400) (95.250:95.250:95.250))\n"
      "      )\n"
      "    )\n"
      "  )\n"
      "  (CELL\n"
      "    (CELLTYPE \"buf_a\")\n"
      "    (INSTANCE u2)\n"
      "    (DELAY\n"
      "      (ABSOLUTE\n"
      "        (IOPATH A X (150.000:150.000:150.000) (123.400:123.400:123.400))\n"
      "        (COND B==1'b1 (IOPATH A X (140.000:140.000:140.000) ()))\n"
      "      )\n"
      "    )\n"
      "  )\n"
      ")\n";
  EXPECT_EQ(out.str(), expected);
}

TEST(SdfWriter, EscapesAndRefusesBadValues) {
  SdfDesign d;
  d.design = "top";
  d.cells.push_back({"inv_a", "u[0]", {{"A", "Y", "", 1e-12, 1e-12}}});
  std::ostringstream out;
  write_sdf(d, out);
  EXPECT_NE(out.str().find("(INSTANCE u\\[0\\])"), std::string::npos) << out.str();

  d.cells[0].iopaths[0].rise = std::numeric_limits<double>::quiet_NaN();
  std::ostringstream bad;
  EXPECT_THROW(write_sdf(d, bad), Error);

  SdfDesign unnamed;
  EXPECT_THROW(write_sdf(unnamed, bad), Error);
}

}  // namespace
}  // namespace hop
