// Duobinary eye tests on synthetic waveforms
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "eye.hpp"
#include "prbs.hpp"
#include "test_registry.hpp"

using gyre::test::check;
using gyre::test::near;
using gyre::test::throws;

namespace {

const double ui = 62.5e-12;
const double first_edge = 62.5e-12;
const size_t settle = 40;
const size_t symbol_count = settle + 3 * 127;

// Levels and edge placement of one synthetic eye
struct Shape {
    double plus = 0.16;
    double zero = 0.0;
    double minus = -0.16;
    double upper_jitter = 0.0;  // each 0 to +1 edge moves by this, early and late in turn
    double lower_jitter = 0.0;
    double upper_shift = 0.0;   // every 0 to +1 edge moves by this
    double lower_shift = 0.0;
    double ramp = 16e-12;
    double delay = 200e-12;
};

std::vector<int> sent_levels() {
    return gyre::duobinary(gyre::precode(gyre::prbs7(0x2b).take(symbol_count)));
}

// Level held across each UI, with linear edges at the UI boundaries
gyre::Trace synthetic_wave(const std::vector<int>& levels, const Shape& shape) {
    auto volts = [&](int level) { return level > 0 ? shape.plus : level < 0 ? shape.minus : shape.zero; };
    gyre::Trace trace;
    auto add = [&](double t, double v) {
        trace.time.push_back(t);
        trace.value.push_back(v);
    };

    add(0.0, volts(levels[0]));
    for (size_t k = 1; k < levels.size(); ++k) {
        if (levels[k] == levels[k - 1])
            continue;
        if (levels[k] + levels[k - 1] == 0)
            throw std::logic_error("duobinary never steps between +1 and -1");
        const bool upper = levels[k] + levels[k - 1] > 0;
        const double jitter = upper ? shape.upper_jitter : shape.lower_jitter;
        const double shift = (upper ? shape.upper_shift : shape.lower_shift) + (k % 2 ? jitter : -jitter);
        const double edge = first_edge + static_cast<double>(k) * ui + shape.delay + shift;
        add(edge - 0.5 * shape.ramp, volts(levels[k - 1]));
        add(edge + 0.5 * shape.ramp, volts(levels[k]));
    }
    add(first_edge + static_cast<double>(levels.size() + 1) * ui + shape.delay, volts(levels.back()));
    return trace;
}

gyre::Eye measure(const Shape& shape) {
    const auto levels = sent_levels();
    gyre::EyeSearch search;
    search.from_ui = settle;
    search.to_ui = levels.size();
    return gyre::measure_eye(synthetic_wave(levels, shape), ui, first_edge, levels, search);
}

}  // namespace

TEST_CASE("eye with the upper eye worse") {
    Shape shape;
    shape.plus = 0.150;
    shape.zero = 0.010;
    shape.minus = -0.160;
    shape.upper_jitter = 10e-12;
    shape.lower_jitter = 5e-12;
    const auto eye = measure(shape);

    near(eye.upper.height, 0.140, 1e-5, "upper height");
    near(eye.lower.height, 0.170, 1e-5, "lower height");
    near(eye.upper.width, ui - 20e-12, 0.25e-12, "upper width");
    near(eye.lower.width, ui - 10e-12, 0.25e-12, "lower width");
    near(eye.height, 0.140, 1e-5, "reported height is the upper eye's");
    near(eye.width, ui - 20e-12, 0.25e-12, "reported width is the upper eye's");
    near(eye.centre, shape.delay + ui / 2, 0.25e-12, "centre of the upper eye");
}

TEST_CASE("eye with the lower eye worse") {
    Shape shape;
    shape.plus = 0.180;
    shape.zero = -0.020;
    shape.minus = -0.150;
    shape.upper_jitter = 4e-12;
    shape.lower_jitter = 12e-12;
    shape.lower_shift = 3e-12;
    const auto eye = measure(shape);

    near(eye.upper.height, 0.200, 1e-5, "upper height");
    near(eye.lower.height, 0.130, 1e-5, "lower height");
    near(eye.upper.width, ui - 8e-12, 0.25e-12, "upper width");
    near(eye.lower.width, ui - 24e-12, 0.25e-12, "lower width");
    near(eye.height, 0.130, 1e-5, "reported height is the lower eye's");
    near(eye.width, ui - 24e-12, 0.25e-12, "reported width is the lower eye's");
    near(eye.centre, shape.delay + ui / 2 + 3e-12, 0.25e-12, "centre of the lower eye");
}

TEST_CASE("eye takes each figure from the worse eye on its own") {
    Shape shape;
    shape.plus = 0.120;
    shape.minus = -0.170;
    shape.upper_jitter = 3e-12;
    shape.lower_jitter = 9e-12;
    shape.upper_shift = -4e-12;
    const auto eye = measure(shape);

    near(eye.height, 0.120, 1e-5, "height from the lower upper eye");
    near(eye.width, ui - 18e-12, 0.25e-12, "width from the narrower lower eye");
    near(eye.centre, shape.delay + ui / 2 - 4e-12, 0.25e-12, "instant from the eye with the smaller height");
    near(eye.upper.centre, shape.delay + ui / 2 - 4e-12, 0.25e-12, "upper centre");
    near(eye.lower.centre, shape.delay + ui / 2, 0.25e-12, "lower centre");
}

TEST_CASE("eye reports latency, phase and level means") {
    Shape shape;
    shape.plus = 0.170;
    shape.zero = 0.004;
    shape.minus = -0.150;
    shape.delay = 3 * ui + 7e-12;
    const auto eye = measure(shape);

    check(gyre::latency_of(eye.centre, ui) == 3, "latency should be 3 UI");
    near(gyre::phase_of(eye.centre, ui), 7e-12 + ui / 2, 0.25e-12, "phase inside the UI");
    near(eye.level_plus, 0.170, 1e-6, "mean of +1");
    near(eye.level_zero, 0.004, 1e-6, "mean of 0");
    near(eye.level_minus, -0.150, 1e-6, "mean of -1");
}

TEST_CASE("eye centred on a UI boundary is not cut") {
    for (double offset : {+1e-12, -1e-12}) {
        Shape shape;
        shape.upper_jitter = 6e-12;
        shape.lower_jitter = 6e-12;
        shape.delay = 4 * ui - ui / 2 + offset;
        const auto eye = measure(shape);
        near(eye.width, ui - 12e-12, 0.25e-12, "width across the boundary");
        near(eye.centre, 4 * ui + offset, 0.25e-12, "centre next to the boundary");
        check(gyre::latency_of(eye.centre, ui) == (offset > 0 ? 4 : 3), "latency on the right side");
    }
}

TEST_CASE("eye of an inverted signal is closed") {
    Shape shape;
    shape.plus = -0.16;
    shape.minus = 0.16;
    const auto eye = measure(shape);
    check(eye.height < 0.0, "inverted eye reads open");
    check(eye.width == 0.0, "closed eye has a width");
}

TEST_CASE("eye keeps both level pairs at one latency") {
    // An NRZ copy of the precoded bits reads as duobinary at its edges, and 6 UI later reads the bits themselves,
    // which opens the lower eye alone twice as high.
    const auto bits = gyre::prbs7(0x2b).take(symbol_count);
    const auto precoded = gyre::precode(bits);
    const auto levels = gyre::duobinary(precoded);
    const double delay = 150e-12;
    const double ramp = 20e-12;
    gyre::Trace wave;
    auto add = [&](double t, int p) {
        wave.time.push_back(t);
        wave.value.push_back(p ? 0.1 : -0.1);
    };
    add(0.0, 0);
    for (size_t k = 0; k < precoded.size(); ++k) {
        const int before = k > 0 ? precoded[k - 1] : 0;
        if (precoded[k] == before)
            continue;
        const double edge = first_edge + static_cast<double>(k) * ui + delay;
        add(edge - 0.5 * ramp, before);
        add(edge + 0.5 * ramp, precoded[k]);
    }
    add(first_edge + static_cast<double>(symbol_count + 1) * ui + delay, precoded.back());

    // Leave 16 UIs at the end so that the search reaches the wrong latency
    gyre::EyeSearch search;
    search.from_ui = settle;
    search.to_ui = symbol_count - 16;
    const auto eye = gyre::measure_eye(wave, ui, first_edge, levels, search);
    near(eye.upper.height, 0.1, 1e-5, "upper height");
    near(eye.lower.height, 0.1, 1e-5, "lower height from the edges, not from the bits 6 UI later");
    near(eye.width, ramp, 0.25e-12, "eye as wide as the NRZ edge");
    near(eye.upper.centre, delay, 0.25e-12, "upper centre on the edge");
    near(eye.lower.centre, delay, 0.25e-12, "lower centre on the edge");
}

TEST_CASE("eye search fails on short or one-sided input") {
    const auto levels = sent_levels();
    const auto wave = synthetic_wave(levels, Shape{});
    gyre::EyeSearch search;
    search.from_ui = settle;
    search.to_ui = levels.size() + 1;
    throws([&] { gyre::measure_eye(wave, ui, first_edge, levels, search); }, "range past the symbols");

    search.to_ui = settle;
    throws([&] { gyre::measure_eye(wave, ui, first_edge, levels, search); }, "empty range");

    std::vector<int> flat(levels.size(), 1);
    search.to_ui = levels.size();
    throws([&] { gyre::measure_eye(wave, ui, first_edge, flat, search); }, "only one level sent");

    gyre::Trace short_wave{{0.0, 1e-9}, {0.0, 0.0}};
    throws([&] { gyre::measure_eye(short_wave, ui, first_edge, levels, search); }, "waveform too short");
}

TEST_CASE("symbol reader reads the stimulus listing") {
    const auto symbols = gyre::Symbols::parse(
        "ui=6.25e-11 first_edge=6.25e-11 settle=2 bits=4\n0 1 1 0\n1 0 1 1\n2 1 0 0\n3 0 0 -1\n", "listing");
    near(symbols.ui, 62.5e-12, 1e-20, "ui");
    near(symbols.first_edge, 62.5e-12, 1e-20, "first edge");
    check(symbols.settle == 2 && symbols.count() == 4, "settle and count");
    check(symbols.level[1] == 1 && symbols.level[3] == -1 && symbols.bit[2] == 1, "columns in order");
}

TEST_CASE("symbol reader rejects bad input") {
    const std::string header = "ui=6.25e-11 first_edge=6.25e-11 settle=1 bits=2\n";
    throws([] { gyre::Symbols::read("/nonexistent/gyre/wave.symbols"); }, "missing file");
    throws([] { gyre::Symbols::parse("", "empty"); }, "empty input");
    throws([&] { gyre::Symbols::parse(header, "header only"); }, "no rows");
    throws([] { gyre::Symbols::parse("ui=6.25e-11 settle=1 bits=2\n0 1 1 0\n1 0 1 1\n", "no edge"); }, "missing key");
    throws([] { gyre::Symbols::parse("ui=fast first_edge=0 settle=1 bits=2\n0 1 1 0\n1 0 1 1\n", "word"); }, "bad ui");
    throws([&] { gyre::Symbols::parse(header + "0 1 1 0\n1 0 x 1\n", "garbled"); }, "garbled row");
    throws([&] { gyre::Symbols::parse(header + "0 1 1 0\n1 0 1\n", "short"); }, "short row");
    throws([&] { gyre::Symbols::parse(header + "0 1 1 0\n", "count"); }, "fewer rows than bits");
    throws([&] { gyre::Symbols::parse(header + "0 1 1 0\n2 0 1 1\n", "order"); }, "UI out of order");
    throws([&] { gyre::Symbols::parse(header + "0 1 1 0\n1 0 1 2\n", "level"); }, "level out of range");
}
