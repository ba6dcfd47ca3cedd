// Supply energy per bit
#include "energy.hpp"

#include <sstream>
#include <stdexcept>

namespace gyre {

SupplyEnergy supply_energy(const Trace& current, double vdd, double from, double to, double bit_rate) {
    if (!(vdd > 0.0) || !(bit_rate > 0.0))
        throw std::invalid_argument("vdd and bit rate must be positive");

    SupplyEnergy result;
    result.power = vdd * -mean(current, from, to);
    result.energy_per_bit = result.power / bit_rate;

    // A source that absorbs power is a sign or probe error
    if (!(result.power > 0.0)) {
        std::ostringstream text;
        text << "supply delivers no power (" << result.power
             << " W); expected a negative source current as ngspice reports it";
        throw std::runtime_error(text.str());
    }
    return result;
}

}  // namespace gyre
