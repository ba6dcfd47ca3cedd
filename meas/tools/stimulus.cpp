// Bench stimulus tool
#include <iostream>
#include <string>
#include <vector>

#include "stimulus.hpp"

int main(int argc, char** argv) {
    const std::vector<std::string> args(argv + 1, argv + argc);
    return gyre::stimulus::run(args, std::cerr);
}
