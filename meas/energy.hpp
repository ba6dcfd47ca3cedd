// Supply energy per bit
#pragma once

#include "waveform.hpp"

namespace gyre {

struct SupplyEnergy {
    double power = 0.0;          // W
    double energy_per_bit = 0.0; // J
};

// Power drawn from a supply source whose current is negative while it delivers power
SupplyEnergy supply_energy(const Trace& current, double vdd, double from, double to, double bit_rate);

}  // namespace gyre
