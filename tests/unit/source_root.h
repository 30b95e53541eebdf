#pragma once

#include <filesystem>
#include <string>

// ctest and the fault commands run the tests from the project's root. It is read at start-up, before
// any test changes directory, and not compiled in, so that copies of the project share ccache's entries.
inline const std::string kSourceRoot = std::filesystem::current_path().string();
