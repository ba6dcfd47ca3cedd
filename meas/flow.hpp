// Figures of the routed logic
#pragma once

#include <string>

namespace gyre {

// Violations listed in a detailed router's DRC report (one "violation type:" line each)
long drc_violations(const std::string& report);

// Smallest on-chip derate, in percent, of the set_timing_derate lines of a written SDC.
// Early and late must both cover cell and net delays; an early factor above 1 or a late one
// below 1 counts as a negative derate.
double derate_percent(const std::string& sdc);

// Standard cells in a table of "master NAME TYPE COUNT" lines, fill, decap and well taps left out
long standard_cells(const std::string& table);

}  // namespace gyre
