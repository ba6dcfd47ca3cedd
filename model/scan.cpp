// Eye scan through the logic's register port
#include "scan.hpp"

#include <cmath>

#include "registers.hpp"

namespace gyre::model {

uint32_t scan_control(const ScanSettings& settings, bool start, bool next) {
    return (static_cast<uint32_t>(settings.base_code) & 0x7fu) << 16 |
           (static_cast<uint32_t>(settings.cell_cycles) & 0xffu) << 8 | (settings.checker ? 8u : 0u) |
           (settings.rules ? 4u : 0u) | (next ? 2u : 0u) | (start ? 1u : 0u);
}

int centred_base(int level_code) {
    const int centre = static_cast<int>(std::lround(level_code / 2.0));
    return centre - gyre::ScanMap::rows / 2 + (level_code < 0 ? 1 : 0);
}

ScanRun run_scan(Model& model, const ScanSettings& settings) {
    ScanRun run;
    run.map.base_code = settings.base_code;
    const ErrorEstimate estimate = model.link().estimate();
    model.checker().pause(true);

    // Start, then poll for each ready row
    const uint64_t start = model.words();
    auto cycles = [&] { return (model.words() - start) / 4; };
    model.write(reg::scan, scan_control(settings, true, false));
    while (run.rows < gyre::ScanMap::rows && cycles() < settings.max_cycles) {
        model.run_words(4 * settings.poll_cycles);
        const uint32_t status = model.read(reg::scan_status);
        if (!(status & reg::scan_ready))
            continue;
        if (settings.reader_delay > 0)
            model.run_words(4 * settings.reader_delay);
        std::vector<uint32_t> words;
        for (int word = 0; word < 4; ++word)
            words.push_back(model.read(static_cast<uint8_t>(reg::scan_cells + word)));
        run.map.cell[run.rows] = gyre::scan_row_of(words);
        ++run.rows;
        model.write(reg::scan, scan_control(settings, false, true));
    }

    // Wait for the level loop to take E back
    while (cycles() < settings.max_cycles && (model.read(reg::scan_status) & reg::scan_busy))
        model.run_words(4 * 16);
    run.complete = run.rows == gyre::ScanMap::rows && !(model.read(reg::scan_status) & reg::scan_busy);
    run.cycles = cycles();

    model.checker().pause(false);
    model.link().estimate() = estimate;
    return run;
}

}  // namespace gyre::model
