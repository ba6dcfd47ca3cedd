// PRBS7 comparison and word sampling tests
#include <sstream>
#include <string>
#include <vector>

#include "bits.hpp"
#include "prbs.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;

namespace {

// Eight periods of PRBS7 starting partway through the sequence
std::vector<int> clean_stream() {
    auto generator = gyre::prbs7(0x15);
    generator.take(40);
    return generator.take(8 * 127);
}

}  // namespace

TEST_CASE("clean prbs7 stream reads no errors") {
    const auto result = gyre::compare_prbs7(clean_stream());
    check(result.errors == 0, "clean stream shows errors");
    check(result.bits == 8 * 127, "every bit is compared");
    near(result.rate(), 0.0, 0.0, "clean rate");
}

TEST_CASE("one wrong bit a period reads 7.87e-3") {
    auto stream = clean_stream();
    for (size_t k = 30; k < stream.size(); k += 127)
        stream[k] ^= 1;
    const auto result = gyre::compare_prbs7(stream);
    check(result.errors == 8, "eight forced errors expected, got " + std::to_string(result.errors));
    near(result.rate(), 7.87e-3, 0.01e-3, "error rate");

    // Two a period must read twice the rate
    for (size_t k = 90; k < stream.size(); k += 127)
        stream[k] ^= 1;
    near(gyre::compare_prbs7(stream).rate(), 2 * 7.874e-3, 0.01e-3, "two errors a period");
}

TEST_CASE("inverted prbs7 stream is not clean") {
    auto stream = clean_stream();
    for (auto& bit : stream)
        bit ^= 1;
    const auto result = gyre::compare_prbs7(stream);
    check(result.errors >= stream.size() / 4, "inverted stream aligned as if clean");
    throws([] { gyre::compare_prbs7({}); }, "empty stream");
}

TEST_CASE("words are sampled at rising clock edges, first column earliest") {
    // Words change on the falling clock edge and are held across the rising one
    const auto bits = clean_stream();
    const size_t words = 64;
    const double period = 500e-12;
    std::ostringstream text;
    text << "time v(clk2g) v(q0) v(q1)\n";
    for (size_t w = 0; w < words; ++w) {
        const double start = static_cast<double>(w) * period;
        const double held[2] = {w > 0 ? 0.7 * bits[2 * w - 2] : 0.0, w > 0 ? 0.7 * bits[2 * w - 1] : 0.0};
        text << start << " 0 " << held[0] << " " << held[1] << "\n";
        text << start + 10e-12 << " 0.7 " << held[0] << " " << held[1] << "\n";
        text << start + 240e-12 << " 0.7 " << held[0] << " " << held[1] << "\n";
        text << start + 260e-12 << " 0 " << 0.7 * bits[2 * w] << " " << 0.7 * bits[2 * w + 1] << "\n";
    }
    const auto wave = gyre::Waveform::parse(text.str(), "words");

    // Expect the empty word first, then the stream in order
    auto stream = gyre::sample_words(wave, "clk2g", {"q0", "q1"}, 0.35);
    check(stream.size() == 2 * words, "one word at each rising edge");
    check(stream[0] == 0 && stream[1] == 0, "first word is the empty one");
    for (size_t k = 2; k < stream.size(); ++k)
        check(stream[k] == bits[k - 2], "bit " + std::to_string(k) + " out of order");
    stream.erase(stream.begin(), stream.begin() + 2);
    check(gyre::compare_prbs7(stream).errors == 0, "sampled stream is clean");

    auto swapped = gyre::sample_words(wave, "clk2g", {"q1", "q0"}, 0.35);
    swapped.erase(swapped.begin(), swapped.begin() + 2);
    check(gyre::compare_prbs7(swapped).errors > 0, "swapped columns read clean");
    throws([&] { gyre::sample_words(wave, "clk2g", {}, 0.35); }, "no columns");
    throws([&] { gyre::sample_words(wave, "clk", {"q0"}, 0.35); }, "missing clock column");
}

TEST_CASE("prbs7 checker counts only what it compares") {
    auto stream = clean_stream();
    stream.resize(127);
    stream[0] ^= 1;
    const auto result = gyre::compare_prbs7(stream);
    check(result.bits == 127 && result.errors == 1, "one error in one period");
}
