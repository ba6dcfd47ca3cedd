// Eye scan through the logic's register port
#pragma once

#include <cstdint>

#include "eye_scan.hpp"
#include "model.hpp"

namespace gyre::model {

struct ScanSettings {
    int base_code = 4;
    int cell_cycles = 192;
    bool rules = true;
    bool checker = false;
    uint64_t poll_cycles = 256;     // between reads of SCAN_STATUS
    uint64_t reader_delay = 0;      // cycles from a row's ready flag to its reading
    uint64_t max_cycles = 2000000;
};

struct ScanRun {
    gyre::ScanMap map;
    bool complete = false;  // 32 rows read and the scan idle again
    int rows = 0;
    uint64_t cycles = 0;
};

// SCAN register value for these settings with start or next set
uint32_t scan_control(const ScanSettings& settings, bool start, bool next);

// Start a scan in RUN and read its 32 rows as they become ready. The model's own checker and error
// estimate skip the scan, since the scan moves the sampling phase on purpose.
ScanRun run_scan(Model& model, const ScanSettings& settings);

// Base row that centres 32 rows on an eye: halfway between the level and 0
int centred_base(int level_code);

}  // namespace gyre::model
