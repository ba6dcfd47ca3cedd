// Sequencer, calibration and loop tests on rx_top with ideal slicers

#include "check.hpp"
#include "rx_harness.hpp"

#include <cmath>
#include <cstdio>

using logic_test::RxBench;

namespace {

logic_test::Tally tally;

void report(RxBench& bench, const char* label) {
    const uint32_t status = bench.read(logic_test::REG_STATUS);
    const uint32_t levels = bench.read(logic_test::REG_LEVELS);
    std::printf("  %s: state %u cause %u after %ld cycles, E+ %d E- %d D %u common trim %d, PI %d\n", label,
                status & 7u, (status >> 4) & 15u, bench.cycles, logic_test::signed_field(levels, 0, 7),
                logic_test::signed_field(levels, 8, 7), (levels >> 16) & 63u,
                logic_test::signed_field(levels, 24, 6), bench.pi_code());
}

void reset_values() {
    std::puts("reset values of the read and write registers");
    RxBench bench;
    const struct {
        uint8_t address;
        uint32_t value;
        const char* name;
    } expected[] = {
        {logic_test::REG_CONTROL, 0x00000000u, "CONTROL"},   {logic_test::REG_STATUS, 0x00000000u, "STATUS"},
        {logic_test::REG_CTLE, 0x00000003u, "CTLE"},         {logic_test::REG_TIMEOUTS, 0x00044020u, "TIMEOUTS"},
        {logic_test::REG_CAL, 0x00002040u, "CAL"},           {logic_test::REG_LEVEL, 0x10180080u, "LEVEL"},
        {logic_test::REG_LEVEL_INIT, 0x00000020u, "LEVEL_INIT"}, {logic_test::REG_MM, 0x00f82025u, "MM"},
        {logic_test::REG_PI_INIT, 0x00000000u, "PI_INIT"},
        {logic_test::REG_MM_LOCK, 0x00f80027u, "MM_LOCK"},
        {logic_test::REG_SCAN, 0x0004c004u, "SCAN"},        {logic_test::REG_SCAN_STATUS, 0x00000000u, "SCAN_STATUS"},
        {logic_test::REG_SCAN_CELLS, 0x00000000u, "SCAN_CELLS_0"},
        {logic_test::REG_SCAN_CELLS + 3, 0x00000000u, "SCAN_CELLS_3"},
    };
    for (const auto& entry : expected) {
        const uint32_t value = bench.read(entry.address);
        char name[64];
        std::snprintf(name, sizeof name, "%s reads 0x%08x", entry.name, static_cast<unsigned>(entry.value));
        tally.check(value == entry.value, name);
    }
    tally.check(bench.top.ctle_pk == 3 && bench.state() == logic_test::STATE_RESET, "pins after reset");
}

void training_on_prbs7() {
    std::puts("training on PRBS7 with slicer offsets and a 3-code CTLE offset");
    RxBench bench;
    const double offsets[8] = {5.5, -3.5, 2.5, -7.5, 0.5, 9.5, -4.5, 6.5};
    for (int i = 0; i < 8; ++i)
        bench.offsets[i] = offsets[i];
    bench.common_offset_codes = 3.0;
    bench.write(logic_test::REG_PI_INIT, 20);
    bench.write(logic_test::REG_CONTROL, 1);

    // Calibration with the CTLE in cal and both thresholds at zero
    // The pins follow the state one cycle later
    bool cal_pins = true;
    int cal_cycles = 0;
    while (bench.state() != logic_test::STATE_LOCK && bench.state() != logic_test::STATE_FAIL && bench.cycles < 60000) {
        bench.cycle();
        if (bench.state() == logic_test::STATE_CAL && ++cal_cycles > 1)
            cal_pins = cal_pins && bench.top.ctle_cal && bench.top.d_code == 0 && bench.top.e_code == 0;
    }
    tally.check(bench.state() == logic_test::STATE_LOCK, "calibration ends in LOCK");
    tally.check(cal_pins, "ctle_cal set, D and E zero throughout CAL");
    const unsigned trims[8] = {bench.top.trim_even_hi,  bench.top.trim_even_lo, bench.top.trim_even_err,
                               bench.top.trim_odd_hi,   bench.top.trim_odd_lo,  bench.top.trim_odd_err,
                               bench.top.trim_even_zero, bench.top.trim_odd_zero};
    bool trims_close = true;
    for (int i = 0; i < 8; ++i) {
        const int trim = logic_test::trim_from_pins(trims[i]);
        std::printf("  slicer %d: offset %+.1f, trim %+d\n", i, offsets[i], trim);
        trims_close = trims_close && std::fabs(trim - offsets[i]) <= 1.5;
    }
    tally.check(trims_close, "every trim within 1.5 codes of its offset");
    tally.check(bench.pi_code() == 20, "PI code at pi_init when LOCK starts");

    tally.check(bench.run_until(logic_test::STATE_RUN, 200000), "training reaches RUN");
    report(bench, "at RUN");
    bench.run(20000);
    const uint32_t errors = bench.read(logic_test::REG_PRBS_ERRORS);
    const uint32_t bits = bench.read(logic_test::REG_PRBS_BITS);
    const uint32_t violations = bench.read(logic_test::REG_RULE_VIOLATIONS);
    std::printf("  %u errors, %u rule violations in %u bits\n", static_cast<unsigned>(errors),
                static_cast<unsigned>(violations), static_cast<unsigned>(bits));
    tally.check(errors == 0 && violations == 0 && bits >= 20000u * 32u, "no errors over 20000 words in RUN");

    const uint32_t levels = bench.read(logic_test::REG_LEVELS);
    const int e_plus = logic_test::signed_field(levels, 0, 7);
    const int e_minus = logic_test::signed_field(levels, 8, 7);
    const int d = static_cast<int>((levels >> 16) & 63u);
    const int common = logic_test::signed_field(levels, 24, 6);
    report(bench, "after 20000 words");
    tally.check(std::abs(e_plus - 40) <= 2 && std::abs(e_minus + 40) <= 2, "E+ and E- within 2 codes of +-H");
    tally.check(std::abs(d - 20) <= 1, "D within a code of H/2");
    tally.check(std::abs(common - 3) <= 1, "common trim takes up the CTLE offset");
    tally.check(bench.largest_pi_step <= 1, "PI code never moved more than one code a cycle");
}

void check_timeout_and_retry() {
    std::puts("CHECK time-out on traffic other than PRBS7, one retry, then FAIL");
    RxBench bench;
    bench.traffic = RxBench::Traffic::Random;
    bench.write(logic_test::REG_CONTROL, 1);
    tally.check(bench.run_until(logic_test::STATE_CHECK, 100000), "reaches CHECK");
    const int learned = logic_test::signed_field(bench.read(logic_test::REG_FREQ), 0, 20);
    tally.check(bench.run_until(logic_test::STATE_LOCK, 10000), "CHECK time-out goes back to LOCK");
    const int start = bench.pi_code();
    int walked = 0;
    for (int i = 0; i < 40 && walked < 16; ++i) {
        const int before = bench.pi_code();
        bench.cycle();
        if (bench.pi_code() == ((before + 1) & 63))
            ++walked;
        else if (bench.pi_code() != before)
            break;
    }
    std::printf("  retry walked from %d to %d\n", start, bench.pi_code());
    tally.check(walked == 16 && bench.pi_code() == ((start + 16) & 63), "retry walks 16 codes one at a time");
    const int cleared = logic_test::signed_field(bench.read(logic_test::REG_FREQ), 0, 20);
    std::printf("  integral path %d before the retry, %d after its walk\n", learned, cleared);
    tally.check(learned != 0 && cleared == 0, "retry clears the integral path");
    tally.check((bench.read(logic_test::REG_STATUS) >> 9) & 1u, "retried bit set");
    tally.check(bench.run_until(logic_test::STATE_FAIL, 100000), "second time-out ends in FAIL");
    report(bench, "at FAIL");
    tally.check(((bench.read(logic_test::REG_STATUS) >> 4) & 15u) == 3u, "cause is the CHECK time-out");
    const unsigned pi = bench.top.pi_gray, e = bench.top.e_code, d = bench.top.d_code;
    bench.run(2000);
    tally.check(bench.top.pi_gray == pi && bench.top.e_code == e && bench.top.d_code == d, "codes frozen in FAIL");
    bench.write(logic_test::REG_CONTROL, 0);
    bench.run(2);
    tally.check(bench.state() == logic_test::STATE_RESET, "clearing run returns to RESET");
    tally.check(bench.largest_pi_step <= 1, "PI code never moved more than one code a cycle");
}

void lock_timeout() {
    std::puts("LOCK time-out with levels that cannot settle in time");
    RxBench bench;
    bench.write(logic_test::REG_LEVEL, 0xff180080u);
    bench.write(logic_test::REG_TIMEOUTS, 0x00040220u);
    bench.write(logic_test::REG_CONTROL, 1);
    tally.check(bench.run_until(logic_test::STATE_FAIL, 100000), "ends in FAIL");
    const uint32_t status = bench.read(logic_test::REG_STATUS);
    report(bench, "at FAIL");
    tally.check(((status >> 4) & 15u) == 2u && ((status >> 9) & 1u), "cause is the LOCK time-out after one retry");
}

void eye_scan_rows() {
    std::puts("eye scan in RUN: 32 rows from E = 24, 16 cycles a cell, read as each row is ready");
    RxBench bench;
    bench.write(logic_test::REG_CONTROL, 1);
    tally.check(bench.run_until(logic_test::STATE_RUN, 200000), "training reaches RUN");
    bench.run(2000);
    bench.write(logic_test::REG_CONTROL, 1 | 4);
    const int levels_before = static_cast<int>(bench.read(logic_test::REG_LEVELS));

    // Base row 24, 16 cycles a cell, rule and checker terms on
    const uint32_t fields = (24u << 16) | (16u << 8) | 4u | 8u;
    bench.largest_pi_step = 0;
    bench.write(logic_test::REG_SCAN, fields | 1u);
    int map[32][32] = {};
    int rows = 0;
    bool in_order = true;
    for (long guard = 0; guard < 400000 && rows < 32; guard += 64) {
        bench.run(64);
        const uint32_t status = bench.read(logic_test::REG_SCAN_STATUS);
        if (!(status & 2u))
            continue;
        in_order = in_order && static_cast<int>((status >> 8) & 31u) == rows;
        for (int word = 0; word < 4; ++word) {
            const uint32_t cells = bench.read(static_cast<uint8_t>(logic_test::REG_SCAN_CELLS + word));
            for (int cell = 0; cell < 8; ++cell)
                map[rows][8 * word + cell] = static_cast<int>((cells >> (4 * cell)) & 15u);
        }
        bench.write(logic_test::REG_SCAN, fields | 2u);
        ++rows;
    }
    bench.run(200);
    const uint32_t status = bench.read(logic_test::REG_SCAN_STATUS);
    tally.check(rows == 32 && in_order && (status & 3u) == 0u, "32 rows read in order, then idle");

    // Slicers with no timing: every cell of a row alike, open below E = 36, closed from E = 41 (H = 40)
    bool open = true, closed = true;
    for (int row = 0; row < 32; ++row)
        for (int column = 0; column < 32; ++column) {
            if (24 + row <= 36 && map[row][column] != 0)
                open = false;
            if (24 + row >= 41 && map[row][column] == 0)
                closed = false;
        }
    std::printf("  row E = 40: cells %d %d %d, row E = 44: cells %d %d %d\n", map[16][0], map[16][16], map[16][31],
                map[20][0], map[20][16], map[20][31]);
    tally.check(open, "cells clean while E lies inside the upper eye");
    tally.check(closed, "cells count from E = 41 up");
    tally.check(bench.largest_pi_step <= 1, "PI code moved at most one code a cycle during the scan");

    // Levels frozen during the scan, no errors counted at zero offset, still in RUN
    const uint32_t errors = bench.read(logic_test::REG_PRBS_ERRORS);
    const uint32_t bits = bench.read(logic_test::REG_PRBS_BITS);
    std::printf("  %u errors in %u bits counted with the scan running\n", static_cast<unsigned>(errors),
                static_cast<unsigned>(bits));
    tally.check(errors == 0 && bits > 0 && bench.state() == logic_test::STATE_RUN, "no errors counted, still in RUN");
    tally.check(static_cast<int>(bench.read(logic_test::REG_LEVELS)) == levels_before, "levels held through the scan");
    tally.check(logic_test::e_from_pins(bench.top.e_code) != 24 + 31, "E handed back to the level loop");
}

void calibration_end_stop() {
    std::puts("calibration that cannot succeed: odd_lo offset of 40 trim codes");
    RxBench bench;
    bench.offsets[4] = 40.0;
    bench.write(logic_test::REG_CONTROL, 1);
    tally.check(bench.run_until(logic_test::STATE_FAIL, 100000), "ends in FAIL");
    report(bench, "at FAIL");
    tally.check(((bench.read(logic_test::REG_STATUS) >> 4) & 15u) == 8u + 4u, "cause names odd_lo at its end stop");
    tally.check(logic_test::trim_from_pins(bench.top.trim_odd_lo) == 31, "odd_lo trim stopped at +31");
    tally.check(!bench.top.ctle_cal, "ctle_cal released in FAIL");
}

void calibration_timeout() {
    std::puts("CAL time-out");
    RxBench bench;
    bench.write(logic_test::REG_TIMEOUTS, 0x00044001u);
    bench.write(logic_test::REG_CAL, 0x000020ffu);
    bench.offsets[0] = 20.5;
    bench.write(logic_test::REG_CONTROL, 1);
    tally.check(bench.run_until(logic_test::STATE_FAIL, 100000), "ends in FAIL");
    report(bench, "at FAIL");
    tally.check(((bench.read(logic_test::REG_STATUS) >> 4) & 15u) == 1u, "cause is the CAL time-out");
    tally.check(bench.cycles > 1024 && bench.cycles < 1200, "after 1024 cycles");
}

}  // namespace

int main() {
    reset_values();
    training_on_prbs7();
    check_timeout_and_retry();
    lock_timeout();
    eye_scan_rows();
    calibration_end_stop();
    calibration_timeout();
    return tally.finish();
}
