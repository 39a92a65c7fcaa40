// ============================================================================
// colvane_model.cpp   Entry point of the colvane-model tool
// ============================================================================

#include "command.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    std::vector<std::string> arguments(argv + 1, argv + argc);
    return colvane::model::run_command(arguments, std::cout, std::cerr, colvane::model::make_verilated_logic);
}
