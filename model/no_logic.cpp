// Build without the rtl
#include <stdexcept>

#include "logic.hpp"

namespace gyre::model {

bool verilated_logic_built() { return false; }

std::unique_ptr<Logic> make_verilated_logic() {
    throw std::runtime_error("this build holds no logic: rtl/rx_top.sv was missing when the model was built");
}

}  // namespace gyre::model
