// ============================================================================
// colvane_measure.cpp   Entry point of the colvane-measure tool
// ============================================================================

#include "measure/measure.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    std::vector<std::string> arguments(argv + 1, argv + argc);
    return colvane::run_command(arguments, std::cout, std::cerr);
}
