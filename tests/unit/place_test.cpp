#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>

#include "characterize/characterize.h"
#include "util/error.h"
#include "source_root.h"

namespace fs = std::filesystem;

namespace {

class PlaceCommand : public ::testing::Test {
 protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("hop_place_" + std::to_string(::getpid()) + "_" +
                                           ::testing::UnitTest::GetInstance()->current_test_info()->name());
    fs::create_directories(folder_);
    options_.cells = {"sg13g2_inv_4"};
    options_.decks = fs::path(kSourceRoot) / "decks";
    options_.grids = folder_ / "grids";
    options_.ranges = folder_ / "ranges.toml";
    options_.out = folder_ / "placed.lib";
    options_.work_dir = folder_ / "run";
    options_.cache_dir = folder_ / "cache";
    options_.jobs = 2;
    options_.place = true;
    options_.command = "hopdelay characterize --place";
  }
  void TearDown() override { fs::remove_all(folder_); }
  fs::path folder_;
  hop::CharacterizeOptions options_;
};

// 4 by 4 candidates (0.1, 0.125, 0.16 and 0.2 ns; 10, 12.5, 16 and 20 fF) into a budget of 4
TEST_F(PlaceCommand, WritesTheGridOfItsRangeAndBudget) {
  std::ofstream(options_.ranges) << "[[arc]]\ncell = \"sg13g2_inv_4\"\nrelated_pin = \"A\"\npin = \"Y\"\n"
                                    "slew_ns = [0.1, 0.2]\nload_pf = [0.01, 0.02]\npoints = 4\n";
  std::string log = hop::characterize(options_);
  std::printf("%s", log.c_str());

  auto grids = hop::read_grid_file(options_.grids / "sg13g2_inv_4.toml");
  ASSERT_EQ(grids.size(), 1u);
  ASSERT_EQ(grids[0].grid.slews.size(), 2u);
  ASSERT_EQ(grids[0].grid.loads.size(), 2u);
  EXPECT_DOUBLE_EQ(grids[0].grid.slews[1], 0.2e-9);
  EXPECT_DOUBLE_EQ(grids[0].grid.loads[1], 0.02e-12);

  std::ifstream in(options_.grids / "sg13g2_inv_4.toml");
  std::stringstream text;
  text << in.rdbuf();
  EXPECT_NE(text.str().find("# placed within 4 points from 4 x 4 candidates"), std::string::npos) << text.str();
  EXPECT_NE(text.str().find(" of 5 above the bound"), std::string::npos) << text.str();
  EXPECT_TRUE(fs::exists(options_.out));
}

TEST_F(PlaceCommand, ArcWithoutARangeFails) {
  std::ofstream(options_.ranges) << "[[arc]]\ncell = \"sg13g2_buf_8\"\nrelated_pin = \"A\"\npin = \"X\"\n"
                                    "slew_ns = [0.1, 0.2]\nload_pf = [0.01, 0.02]\npoints = 4\n";
  try {
    hop::characterize(options_);
    FAIL() << "an arc without a range was placed";
  } catch (const hop::Error& e) {
    EXPECT_NE(std::string(e.what()).find("no range for sg13g2_inv_4 A -> Y"), std::string::npos) << e.what();
  }
  EXPECT_FALSE(fs::exists(options_.grids / "sg13g2_inv_4.toml"));
}

}  // namespace
