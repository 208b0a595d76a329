#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

#include "channel.hpp"
#include "figures.hpp"
#include "json.hpp"
#include "link.hpp"
#include "margin.hpp"

using namespace ulldq;

namespace {

int failures = 0;
std::string cases_dir;

void check(bool condition, const std::string& what) {
    std::printf("%s: %s\n", condition ? "pass" : "FAIL", what.c_str());
    if (!condition) ++failures;
}

bool throws(const std::function<void()>& body) {
    try {
        body();
    } catch (const std::runtime_error&) {
        return true;
    }
    return false;
}

// An eye whose signed margin falls linearly to zero at -early and +late
Sampled linear_eye(double early, double late, double step, double slope_v_per_s) {
    Sampled sampled;
    sampled.step = step;
    sampled.centre = 200;
    std::vector<double> row(401);
    for (int k = 0; k < 401; ++k) {
        double t = (k - sampled.centre) * step;
        row[k] = slope_v_per_s * (t < 0 ? early + t : late - t);
    }
    sampled.samples.assign(4, row);
    return sampled;
}

// BATHTUB
void test_gaussian_edge() {
    // Jitter alone: the 1e-12 edge sits Q^-1(1e-12) = 7.0345 sigma inside the eye edge
    double sigma = std::hypot(4e-12, 4e-12);
    Sampled eye = linear_eye(200e-12, 200e-12, 625e-12 / 256, 1e9);
    Bathtub tub = bathtub(eye, sigma, 1e-9, 0.0);
    double expected = 2 * (200e-12 - 7.0345 * sigma);
    check(std::fabs(tub.margin - expected) < 1.0e-12,
          "jitter-only bathtub margin " + std::to_string(tub.margin * 1e12) + " ps, expected "
              + std::to_string(expected * 1e12) + " ps");
}

void test_noise_only() {
    // A flat 13 mV eye with 2 mV rms noise fails (Q(6.5) = 4e-11), 15 mV passes (Q(7.5) = 3e-14)
    Sampled eye = linear_eye(300e-12, 300e-12, 625e-12 / 64, 1e12);
    for (auto& row : eye.samples)
        for (double& value : row) value = value > 0 ? 13e-3 : value;
    Bathtub closed = bathtub(eye, 0.0, 2e-3, 0.0);
    check(closed.margin == 0.0 && closed.rate_at_centre > 1e-12, "13 mV against 2 mV rms noise fails at the centre");
    for (auto& row : eye.samples)
        for (double& value : row) value = value > 0 ? 15e-3 : value;
    Bathtub open = bathtub(eye, 0.0, 2e-3, 0.0);
    check(open.margin > 500e-12, "15 mV against 2 mV rms noise passes across the eye");
    Bathtub sensitive = bathtub(eye, 0.0, 2e-3, 2e-3);
    check(sensitive.margin == 0.0, "2 mV of slicer sensitivity closes the 15 mV eye");
}

void test_bathtub_orders() {
    Sampled early_close = linear_eye(100e-12, 250e-12, 625e-12 / 256, 1e9);
    Sampled late_close = linear_eye(250e-12, 100e-12, 625e-12 / 256, 1e9);
    Bathtub a = bathtub(early_close, 0.0, 0.0, 0.0, 1e-9);
    Bathtub b = bathtub(late_close, 0.0, 0.0, 0.0, 1e-9);
    check(std::fabs(a.margin - 200e-12) < 2e-12 && std::fabs(b.margin - 200e-12) < 2e-12,
          "the nearer edge sets the margin, early or late");
    check(a.early < a.late && b.late < b.early, "early and late edges are not swapped");
    check(worst_margin({0.3, 0.5}) == 0.3 && worst_margin({0.5, 0.3}) == 0.3, "worst margin in both orders");
    check(throws([] { worst_margin({}); }), "worst margin of nothing fails");
    check(throws([] { bathtub(Sampled{}, 0, 0, 0); }), "bathtub of no bits fails");
}

// EDGE TABLE AND TRACK
void test_edge_table() {
    std::vector<double> unit(5000, 1.0);
    EdgeTable table = make_edge_table(unit, 1e-12, 100e-12, 60e-12, 30e-12);
    check(std::fabs(table.at(150e-12, true) - 0.5) < 0.011, "a 60 ps 20-80 edge is half way 50 ps in");
    check(std::fabs(table.at(125e-12, false) - 0.5) < 0.021, "a 30 ps 20-80 edge is half way 25 ps in");
    check(table.at(99e-12, true) == 0.0 && std::fabs(table.at(1e-6, true) - 1.0) < 1e-12,
          "nothing before the bulk delay, the final value after the table");
    check(std::fabs(table.at(4.5e-9, true) - 1.0) < 1e-9, "a settled edge reaches the step's final value");
    check(throws([] { make_edge_table({1.0, NAN}, 1e-12, 0, 1e-12, 1e-12); }), "a step with a bad value fails");
}

// A slow skin-effect step, erfc of the square root of its time constant over time
std::vector<double> skin_step(std::size_t count, double dt) {
    std::vector<double> step(count);
    for (std::size_t i = 0; i < count; ++i)
        step[i] = 0.5 * std::erfc(std::sqrt(60e-12 / ((i + 1) * dt)));
    return step;
}

void test_track_tail() {
    // A slow skin-effect tail, and random edges every 625 ps for 3 us
    double dt = 2e-12;
    std::vector<double> step = skin_step(600000, dt);
    EdgeTable table = make_edge_table(step, dt, 500e-12, 60e-12, 60e-12);
    double span = dt * step.size() + 500e-12;
    Track exact, merged;
    std::mt19937 random(5);
    double worst = 0;
    for (int k = 0; k < 4800; ++k) {
        double t = k * 625e-12;
        double level = (random() & 1) ? 0.0 : -1.8;
        exact.set(t, level);
        merged.set(t, level);
        if (k % 64 == 0) merged.prune(t - 10e-9, span);
        if (k > 400 && k % 97 == 0)
            for (double back : {6e-9, 3.3e-9, 0.7e-9}) {
                double at = t - back;
                worst = std::max(worst, std::fabs(exact.evaluate(table, at) - merged.evaluate(table, at)));
            }
    }
    check(worst < 0.5e-3, "merged tail within 0.5 mV of the exact sum (" + std::to_string(worst * 1e3) + " mV)");
}

void test_exact_sum() {
    // Reads before, among and after five changes of both signs, the oldest
    // reaching past a short table, against the table read change by change.
    // The reads fall a quarter step off the table's points, because its last
    // point and its final value differ and the two reads round a lag there
    // apart.
    double dt = 2e-12, delay = 100e-12;
    std::vector<double> step = skin_step(400, dt);
    EdgeTable table = make_edge_table(step, dt, delay, 60e-12, 30e-12);
    Track track(1e-6);
    const double times[] = {0.0, 0.3e-9, 0.35e-9, 0.9e-9, 1.2e-9};
    const double levels[] = {1.0, 0.2, -0.7, 0.5, 0.1};
    for (int k = 0; k < 5; ++k) track.set(times[k], levels[k]);
    double worst = 0, largest = 0;
    int silent = 0, settled = 0;
    for (int n = 0; n < 380; ++n) {
        double t = -0.1e-9 + n * 7e-12 + 0.5e-12;
        double expected = 0, previous = 0;
        for (int k = 0; k < 5; ++k) {
            double delta = levels[k] - previous;
            previous = levels[k];
            double lag = t - times[k];
            if (lag > delay) expected += delta * table.at(lag, delta > 0);
            if (lag > delay + dt * step.size()) ++settled;
        }
        double read = track.evaluate(table, t);
        if (t <= delay) silent += read == 0.0;
        worst = std::max(worst, std::fabs(read - expected));
        largest = std::max(largest, std::fabs(expected));
    }
    std::printf("exact sum: worst %.3g V, largest %.3g V, %d silent reads, %d settled terms\n", worst, largest, silent,
                settled);
    check(worst < 1e-12 && largest > 0.1 && silent == 29 && settled > 100,
          "exact changes read before, among and past the table match the table");
}

void test_cached_tail() {
    // One track read at every edge, so that its cached tails are moved by
    // each prune, against one read only at the end from fresh sums. The short
    // table lets buckets settle as well.
    double dt = 2e-12;
    std::vector<double> step = skin_step(100000, dt);
    EdgeTable table = make_edge_table(step, dt, 500e-12, 60e-12, 30e-12);
    double span = dt * step.size() + 500e-12;
    Track read, fresh;
    std::mt19937 random(11);
    double t = 0;
    for (int k = 0; k < 3200; ++k) {
        t = k * 625e-12;
        double level = (random() & 1) ? 0.0 : -1.8;
        read.set(t, level);
        fresh.set(t, level);
        read.evaluate(table, t);
        if (k % 8 == 7) {
            read.prune(t - 10e-9, span);
            fresh.prune(t - 10e-9, span);
        }
    }
    double worst = 0;
    for (double back : {0.0, 0.7e-9, 3.3e-9})
        worst = std::max(worst, std::fabs(read.evaluate(table, t - back) - fresh.evaluate(table, t - back)));
    std::printf("cached tails: worst %.3g V\n", worst);
    check(worst < 1e-12, "cached tails moved by each prune match fresh sums");
}

void test_grid_curve() {
    // Changes on a 125 ps grid, one off it and one past the curve's span,
    // read through the curve and through the table at every grid step
    double dt = 2e-12, grid = 125e-12;
    std::vector<double> step(20000);
    for (std::size_t i = 0; i < step.size(); ++i) step[i] = 0.5 * std::erfc(std::sqrt(60e-12 / ((i + 1) * dt)));
    EdgeTable table = make_edge_table(step, dt, 0, 60e-12, 30e-12);
    GridCurve curve = make_grid_curve(table, grid, 5e-9);
    Track track(100e-9);
    std::mt19937 random(3);
    double worst = 0, spread = 0;
    double grid_time = 0;
    for (long n = 0; n < 120; ++n) {
        if (n == 10) track.add(grid_time + 40e-12, 0.2);
        if (n % 3 != 0) track.add(grid_time, (random() & 1) ? 1e-3 : -1.5e-3, n);
        grid_time += grid;
        double by_curve = track.evaluate(table, curve, n + 1, grid_time);
        double by_table = track.evaluate(table, grid_time);
        worst = std::max(worst, std::fabs(by_curve - by_table));
        spread = std::max(spread, std::fabs(by_table));
    }
    std::printf("grid curve: worst %.3g V, largest sum %.3g V\n", worst, spread);
    check(worst < 1e-12 && spread > 0.05, "grid changes read from the curve match the table");
    check(throws([&] { make_grid_curve(table, 0.0, 5e-9); }), "a grid curve without a grid step fails");
}

// FIGURES
void test_figures() {
    Figures figures = read_figures(cases_dir + "/figures_good.json");
    double composed = figures.insertion(full, 0, even, 5, 0);
    check(std::fabs(figures.aperture - 25e-12) < 1e-18, "the slicer samples 25 ps after its clock edge");
    check(std::fabs(composed - (700e-12 + 10e-12 + 40e-12 + 25e-12)) < 1e-15,
          "delay code 5 composes bits 0 and 2, and the aperture follows");
    double duty = figures.insertion(full, 1, odd, 0, 63);
    check(std::fabs(duty - (803e-12 - 5e-12 + 25e-12)) < 1e-15, "duty code -1 composes every duty bit, bit 5 at -32");
    check(figures.has_rate(full) && !figures.has_rate(half), "a file without 0.8 Gb/s clock figures says so");
    check(std::fabs(figures.reference(odd, 63) - 168.0 / 176 * 1.8) < 1e-4, "reference tap 63");
    for (const char* name : {"figures_truncated.json", "figures_missing.json", "figures_short_ladder.json",
                             "figures_text.json", "figures_no_aperture.json", "figures_no_ends.json",
                             "figures_no_odt.json", "no_such_file.json"}) {
        std::string path = cases_dir + "/" + name;
        check(throws([&] { read_figures(path); }), std::string("garbled figures fail: ") + name);
    }
    check(throws([] { Json::parse("{\"a\": 1,}", "inline"); }), "a trailing comma fails");
    check(throws([] { Json::parse("{\"a\": 1} x", "inline"); }), "text after the document fails");
}

// One slicer's reading of a delay bit can catch a pulse in flight, and the
// deck can drift between settings. Delay bits take the even slicer's weight
// on both slicers, and odd duty bits are read against the even slicer.
void test_composition() {
    Figures glitch = read_figures(cases_dir + "/figures_glitch.json");
    check(std::fabs(glitch.insertion(full, 0, odd, 64, 0) - 1343e-12) < 1e-15,
          "delay bit 6 moves the odd slicer by the even slicer's weight");
    check(std::fabs(glitch.insertion(full, 0, even, 5, 0) - 750e-12) < 1e-15,
          "delay code 5 composes bits 0 and 2");
    check(std::fabs(glitch.insertion(full, 0, even, 0, 63) - 700e-12) < 1e-15,
          "the duty code leaves the even slicer alone");
    check(std::fabs(glitch.insertion(full, 0, odd, 0, 63) - 698e-12) < 1e-15,
          "duty code -1 composes the odd slicer's bits against the even slicer");
    check(std::fabs(glitch.insertion(full, 0, odd, 0, 1) - glitch.insertion(full, 0, odd, 0, 0) - 5e-12) < 1e-15,
          "duty bit 0 moves the odd slicer by its own weight");
}

// The pair deck's phase at the rate mux, against the model's arrival and
// the idealised pads' delay, each the mean of both slicers, taken within
// half a clock period
void test_pair_deck() {
    Figures pair = read_figures(cases_dir + "/figures_pair.json");
    Figures plain = read_figures(cases_dir + "/figures_good.json");
    check(pair.pair_present && !plain.pair_present, "the pair figures are read where the file has them");
    Channel channel;
    channel.pair_arrival = {1.0e-9, 1.01e-9};
    std::array<double, 2> errors = arrival_errors(pair, channel);
    check(std::fabs(errors[0] - 40e-12) < 1e-15 && errors[1] == errors[0],
          "555 ps against 3015 ps predicted is 40 ps late on both edges");
    Channel later = channel;
    later.pair_arrival = {2.25e-9, 2.26e-9};
    check(std::fabs(arrival_errors(pair, later)[0] - 40e-12) < 1e-15, "a period more arrival changes nothing");
    later.pair_arrival = {1.0e-9, 2.26e-9};
    check(std::fabs(arrival_errors(pair, later)[0] - 40e-12) < 1e-15, "nor a period more on the odd edge alone");
    channel.arrival_error = errors;
    check(std::fabs(clock_arrival(pair, channel, 1) - 1.05e-9) < 1e-18, "the arrival carries the error");
    check(std::fabs(pair.insertion(full, 0, odd, 0, 0) - plain.insertion(full, 0, odd, 0, 0)) < 1e-18,
          "the insertion does not");
    Channel far = channel;
    far.pair_arrival = {0.74e-9, 0.75e-9};
    check(throws([&] { arrival_errors(pair, far); }), "a phase 300 ps from the model's fails");
    check(throws([&] { arrival_errors(plain, channel); }), "a file without the pair deck gives no error");
    check(throws([] { read_figures(cases_dir + "/figures_pair_bad.json"); }), "a phase beyond the period fails");
    check(throws([] { read_figures(cases_dir + "/figures_pair_part.json"); }), "part of the pair figures fail");
}

// Both edges of the pair cross through the route alike, whatever the ramps
void test_clock_arrival() {
    Figures figures = read_figures(cases_dir + "/figures_good.json");
    Channel channel;
    channel.clock_delay = 400e-12;    // no pair arrivals, as a channel made by hand
    double rising = clock_arrival(figures, channel, 0);
    double falling = clock_arrival(figures, channel, 1);
    double ramp = 0.5 * figures.rise / 0.6;
    check(std::fabs(rising - (figures.launch_clock[0] - ramp + 400e-12)) < 1e-18,
          "rising edge arrives after its launch and the route");
    check(std::fabs((falling - rising) - (figures.launch_clock[1] - figures.launch_clock[0])) < 1e-18,
          "falling edge keeps its launch spacing, not the ramps' difference");
    check(figures.rise != figures.fall, "the test figures have unequal ramps");
}

// A channel made from the same step for every response, with no history of
// the near-end current
Channel same_channel(const Figures& figures, const std::vector<double>& step, const std::vector<double>& fext,
                     double dt, double delay, double pole = 0, double flat_db = 0) {
    std::vector<double> current(step.size(), 1.0 / 80.0);
    return make_channel(step, fext, current, dt, delay, 40.0, 40.0, figures, pole, flat_db);
}

// The pair keeps its TX crossings through a lossless route, and a route
// that loses the fundamental but passes DC makes a TX duty error larger
void test_pair_arrival() {
    Figures figures = read_figures(cases_dir + "/figures_good.json");
    double dt = 1e-12;
    std::vector<double> step(20000, 0.5), quiet(20000, 0.0);
    Channel flat = same_channel(figures, step, quiet, dt, 100e-12);
    check(std::fabs(flat.pair_arrival[0] - (figures.launch_clock[0] + 100e-12)) < 2e-12,
          "rising pair edge arrives at its TX crossing plus the delay");
    check(std::fabs(flat.pair_arrival[1] - (figures.launch_clock[1] + 100e-12)) < 2e-12,
          "falling pair edge arrives at its TX crossing plus the delay");
    check(std::fabs(clock_arrival(figures, flat, 1) - flat.pair_arrival[1]) < 1e-18,
          "clock_arrival takes the pair's crossing");
    Channel lossy = same_channel(figures, step, quiet, dt, 100e-12, 1e-9);
    double tx_error = figures.launch_clock[1] - figures.launch_clock[0];
    double rx_error = lossy.pair_arrival[1] - lossy.pair_arrival[0];
    check(tx_error > 0 && rx_error > 2 * tx_error && rx_error < 6 * tx_error,
          "a lossy route makes the TX duty error larger at the receiver (" + std::to_string(rx_error * 1e12)
              + " ps from " + std::to_string(tx_error * 1e12) + " ps)");
}

// A flat loss scales the route's response at every lag and keeps its timing
void test_flat_loss() {
    Figures figures = read_figures(cases_dir + "/figures_good.json");
    double dt = 1e-12;
    std::vector<double> step(20000, 0.5), quiet(20000, 0.0);
    Channel plain = same_channel(figures, step, quiet, dt, 100e-12);
    Channel lossy = same_channel(figures, step, quiet, dt, 100e-12, 0.0, 20.0 * std::log10(4.0));
    double worst = 0;
    for (double lag : {120e-12, 160e-12, 400e-12, 5e-9})
        for (bool rising : {true, false})
            worst = std::max(worst, std::fabs(lossy.tables.through.at(lag, rising) - 0.25 * plain.tables.through.at(lag, rising)));
    check(plain.tables.through.at(5e-9, true) > 0.4 && worst < 1e-12, "12 dB of flat loss leaves a quarter of the response");
    check(std::fabs(lossy.clock_delay - plain.clock_delay) < 1e-13, "a flat loss keeps the clock's crossing");
    check(throws([&] { same_channel(figures, step, quiet, dt, 100e-12, 0.0, -3.0); }), "a negative flat loss fails");
    check(throws([&] { same_channel(figures, step, quiet, dt, 100e-12, 0.0, NAN); }), "a flat loss of NaN fails");
}

// SWITCHED ENDS
// Tables behind a 40 ohm reference into a route that is a bare 40 ohm far
// end, so every far-end level is the divider of the driver's end into 40 ohm.
// The admittance on an edge is given as if the line were 30 ohm, so that the
// current's history is not zero and the solution has to settle through it.
SwitchedTables divider_tables() {
    SwitchedTables tables;
    tables.reference = 40.0;
    tables.admittance = 1.0 / 70.0;
    tables.settled = 1.0 / 80.0;
    tables.span = 2e-9;
    std::vector<double> through(2000, 0.5), history(2000, 1.0 / 80.0 - 1.0 / 70.0);
    tables.through = make_edge_table(through, 1e-12, 0, 30e-12, 30e-12);
    tables.fext = make_edge_table(std::vector<double>(2000, 0.0), 1e-12, 0, 30e-12, 30e-12);
    tables.current = make_edge_table(history, 1e-12, 0, 30e-12, 30e-12);
    return tables;
}

void test_divider_levels() {
    Figures figures = read_figures(cases_dir + "/figures_good.json");
    SwitchedTables tables = divider_tables();
    // Code 3 holds a 0 through 120 ohm and takes a 1-to-0 bit through 40 ohm
    const int bits[] = {0, 0, 0, 1, 0, 1, 1, 0, 0};
    const double levels[] = {0.9, 1.35, 1.35, 1.8, 0.9, 1.8, 1.8, 0.9, 1.35};
    SwitchedSource source;
    source.reset(tables, figures.end(3, state_high));
    int previous = 1;
    for (int n = 0; n < 9; ++n) {
        source.schedule(n * 2e-9, figures.end(3, driver_state(bits[n], previous)));
        previous = bits[n];
    }
    double worst = 0;
    for (int n = 0; n < 9; ++n) {
        source.advance(n * 2e-9 + 1.5e-9);
        worst = std::max(worst, std::fabs(figures.vddq + source.through(n * 2e-9 + 1.5e-9) - levels[n]));
    }
    check(worst < 0.2e-3, "switched ends settle at each divider level, a held 0 at 1.35 V and a 1-to-0 bit at 0.9 V ("
                              + std::to_string(worst * 1e3) + " mV off)");
    SwitchedSource late;
    late.reset(tables, figures.end(3, state_high));
    late.schedule(2e-9, figures.end(3, state_fall));
    check(throws([&] { late.schedule(1e-9, figures.end(3, state_held)); }), "an end scheduled out of order fails");
}

void test_matched_step() {
    Figures figures = read_figures(cases_dir + "/figures_good.json");
    double dt = 2e-12;
    std::vector<double> step(20000);
    for (std::size_t i = 0; i < step.size(); ++i) step[i] = 0.5 * std::erfc(std::sqrt(60e-12 / ((i + 1) * dt)));
    // A matched line with no memory at its near end: the current is the edge's alone
    SwitchedTables tables;
    tables.reference = 40.0;
    tables.admittance = tables.settled = 1.0 / 80.0;
    tables.span = 40e-9;
    tables.through = make_edge_table(step, dt, 100e-12, 60e-12, 60e-12);
    tables.fext = make_edge_table(std::vector<double>(step.size(), 0.0), dt, 100e-12, 60e-12, 60e-12);
    tables.current = make_edge_table(std::vector<double>(step.size(), 0.0), dt, 0, 60e-12, 60e-12);
    SwitchedSource source;
    source.reset(tables, figures.end(0, state_high));
    source.schedule(1e-9, figures.end(0, state_fall));
    double worst = 0;
    for (double lag : {50e-12, 150e-12, 400e-12, 2e-9, 30e-9}) {
        source.advance(1e-9 + lag);
        worst = std::max(worst, std::fabs(source.through(1e-9 + lag) - (-1.8) * tables.through.at(lag, false)));
    }
    check(worst < 1e-5, "a 1-to-0 step into a matched end is the route's own step response, 1.8 V of emf");

    // The same step into a held 0 of 120 ohm launches half of it
    SwitchedSource held;
    held.reset(tables, figures.end(3, state_high));
    held.schedule(1e-9, figures.end(3, state_held));
    held.advance(3e-9);
    check(std::fabs(held.through(1e-9 + 2e-9) - (-0.9) * tables.through.at(2e-9, false)) < 1e-5,
          "a 120 ohm end launches 40 / 160 of the emf where 40 ohm launches a half");
    check(throws([] { read_figures(cases_dir + "/figures_swapped_end.json"); }),
          "a state with its pull-up and pull-down swapped fails");
}

// EDGES OF EACH CODE
void test_code_edges() {
    Figures figures = read_figures(cases_dir + "/figures_code_edges.json");
    check(figures.edges_by_code && std::fabs(figures.edge(1, true) - 50e-12) < 1e-18
              && std::fabs(figures.edge(2, false) - 65e-12) < 1e-18 && std::fabs(figures.rise - 60e-12) < 1e-18,
          "each code's edges are read beside code 3's");
    Figures plain = read_figures(cases_dir + "/figures_good.json");
    check(!plain.edges_by_code && plain.edge(0, true) == plain.rise && plain.edge(1, false) == plain.fall,
          "a file with code 3's edges alone gives them to every code");
    for (const char* name : {"figures_code_rise_only.json", "figures_code_edge_range.json", "figures_code_three.json"}) {
        std::string path = cases_dir + "/" + name;
        check(throws([&] { read_figures(path); }), std::string("garbled code edges fail: ") + name);
    }

    // A flat route: the pad's 20 to 80 % time is the code's own rise or fall
    std::vector<double> step(20000, 0.5), quiet(20000, 0.0);
    std::vector<double> current(step.size(), 1.0 / 80.0);
    Channel channel = make_channel(step, quiet, current, 1e-12, 100e-12, 40.0, 40.0, figures);
    double worst = 0;
    for (int code = 0; code < 4; ++code)
        for (bool rising : {true, false}) {
            SwitchedSource source;
            source.reset(channel.tables, figures.end(code, rising ? state_fall : state_high));
            source.schedule(1e-9, figures.end(code, rising ? state_rise : state_fall));
            source.advance(3e-9);
            double low = source.through(0.5e-9), high = source.through(2.5e-9);
            auto when = [&](double fraction) -> double {
                double level = low + fraction * (high - low);
                for (double t = 1e-9; t < 2.5e-9; t += 0.1e-12)
                    if ((source.through(t) - level) * (high - low) >= 0) return t;
                return NAN;
            };
            double edge = when(0.8) - when(0.2);
            worst = std::max(worst, std::fabs(edge - figures.edge(code, rising)));
        }
    check(worst < 0.5e-12, "every code's pad edge keeps its own 20 to 80 % time (worst "
                               + std::to_string(worst * 1e12) + " ps off)");
}

// LINK WITHOUT THE LOGIC
// Opens the gate at once and sends one byte over and over at fixed codes
class FixedLogic : public Logic {
public:
    FixedLogic(uint8_t byte, int delay) : byte_(byte), delay_(delay) {}
    void eval(Pins& pins) override {
        pins.gate_en = pins.drv_oe = pins.ck_en = pins.odt_en = pins.ref_en = true;
        pins.tx_byte = byte_;
        pins.de = 0;
        pins.ref_even = pins.ref_odd = 27;    // 1.35 V, the middle of the flat route's swing
        pins.delay = static_cast<uint8_t>(delay_);
    }

private:
    uint8_t byte_;
    int delay_;
};

std::unique_ptr<Link> fixed_link(const Figures& figures, const Channel& channel, uint8_t byte, int delay,
                                 double data_jitter = 0, double clock_jitter = 0, double noise = 0) {
    LinkOptions options;
    options.slices = 1;
    options.offsets = {{0.0, 0.0}};
    options.data_jitter = data_jitter;
    options.clock_jitter = clock_jitter;
    options.noise = noise;
    return std::make_unique<Link>(figures, channel, options,
                                  [=](int) { return std::make_unique<FixedLogic>(byte, delay); });
}

// Crossing of a level by the slicer input between two times, and its sense
double crossing(const Link& link, double level, double from, double to, bool& rising) {
    double previous = link.slicer_input(0, from) - level;
    for (double t = from + 0.5e-12; t <= to; t += 0.5e-12) {
        double v = link.slicer_input(0, t) - level;
        if ((previous < 0) != (v < 0)) {
            rising = v > previous;
            return t - 0.5e-12 * v / (v - previous);
        }
        previous = v;
    }
    return NAN;
}

// A skew on the bits sent after a gclk rise moves d1, d3, d5 and d7 alone.
// With 0x55 those bits are the 0s, with 0xaa the 1s, so the test needs no
// knowledge of the slots that carry them.
void test_launch_edges() {
    Figures plain = read_figures(cases_dir + "/figures_good.json");
    Figures skewed = plain;
    for (double& delay : skewed.launch_edge[after_rise]) delay += 40e-12;
    skewed.launch_data[after_rise] += 40e-12;
    std::vector<double> step(20000, 0.5), quiet(20000, 0.0);
    std::vector<double> current(step.size(), 1.0 / 80.0);
    Channel channel = make_channel(step, quiet, current, 1e-12, 100e-12, 40.0, 40.0, plain);

    for (int byte : {0x55, 0xaa}) {
        auto before = fixed_link(plain, channel, static_cast<uint8_t>(byte), 0);
        auto after = fixed_link(skewed, channel, static_cast<uint8_t>(byte), 0);
        before->run_ticks(64);
        after->run_ticks(64);
        int odd_moved = 0, even_still = 0, other = 0;
        for (int k = 17; k < 57; ++k) {
            double from = k * Link::tick + 200e-12, to = from + Link::tick;
            bool rising = false, rising_after = false;
            double shift = crossing(*after, 1.35, from, to, rising_after) - crossing(*before, 1.35, from, to, rising);
            // A rising crossing starts a 1
            bool odd_bit = rising == (byte == 0xaa);
            if (odd_bit && std::fabs(shift - 40e-12) < 0.5e-12)
                ++odd_moved;
            else if (!odd_bit && std::fabs(shift) < 0.5e-12)
                ++even_still;
            else
                ++other;
        }
        char label[120];
        std::snprintf(label, sizeof label, "byte 0x%02x: %d odd bits moved by 40 ps, %d even bits still, %d other",
                      byte, odd_moved, even_still, other);
        check(odd_moved == 20 && even_still == 20 && other == 0, label);
    }
}

// MARGIN AGAINST ITS CLOSED FORM
// An alternating byte on a flat route gives every bit the same eye, whose
// edges are single crossings. The 1e-12 edge then lies Q^-1(1e-12) sigma
// inside the crossing, with sigma the hypot of data jitter, clock jitter
// and the noise over the edge's slope.
void test_margin_closed_form() {
    Figures figures = read_figures(cases_dir + "/figures_good.json");
    std::vector<double> step(20000, 0.5), quiet(20000, 0.0);
    std::vector<double> current(step.size(), 1.0 / 80.0);
    Channel channel = make_channel(step, quiet, current, 1e-12, 100e-12, 40.0, 40.0, figures);

    // The delay code that puts the even slicer nearest the middle of a bit
    double data = 0.5 * (figures.launch_data[0] + figures.launch_data[1]) + 100e-12 + 0.5 * Link::tick;
    int delay = 0;
    double best = 1;
    for (int code = 0; code < 128; ++code) {
        double lag = clock_arrival(figures, channel, 0) + figures.insertion(full, 0, even, code, 0) - data;
        double off = std::fabs(lag - Link::tick * std::round(lag / Link::tick));
        if (off < best) {
            best = off;
            delay = code;
        }
    }

    const double q = 7.0345;   // Q^-1(1e-12)
    const double noise = 2e-3;
    struct Case {
        double data, clock;
    } cases[] = {{4e-12, 4e-12}, {8e-12, 4e-12}, {4e-12, 8e-12}};
    double margins[3] = {0, 0, 0};
    for (int c = 0; c < 3; ++c) {
        auto link = fixed_link(figures, channel, 0x55, delay, cases[c].data, cases[c].clock, noise);
        link->run_ticks(160);
        std::vector<SlicerMargin> found = measure_margins(*link, 32, 2000);

        // Clean crossings and slopes on each side of each slicer's eye
        double expected = 1;
        for (const SlicerMargin& m : found) {
            const Sampled& sampled = link->sampled(0, m.slicer);
            const std::vector<double>& row = sampled.samples.front();
            double sigma_time = std::hypot(cases[c].data, cases[c].clock);
            for (int side : {-1, 1}) {
                int k = sampled.centre;
                while (k + side >= 0 && k + side < static_cast<int>(row.size())
                       && row[k + side] - figures.sensitivity > 0)
                    k += side;
                double inside = row[k] - figures.sensitivity, outside = row[k + side] - figures.sensitivity;
                double distance = (std::abs(k - sampled.centre) + inside / (inside - outside)) * sampled.step;
                double slope = (inside - outside) / sampled.step;
                double sigma = std::hypot(sigma_time, noise / slope);
                expected = std::min(expected, 2 * (distance - q * sigma) / m.ui);
            }
        }
        margins[c] = worst_ui(found);
        char label[160];
        std::snprintf(label, sizeof label,
                      "data %.0f ps and clock %.0f ps rms: margin %.4f UI against %.4f UI from the closed form",
                      cases[c].data * 1e12, cases[c].clock * 1e12, margins[c], expected);
        check(std::fabs(margins[c] - expected) < 0.003, label);
    }
    check(margins[0] - margins[1] > 0.03 && margins[0] - margins[2] > 0.03,
          "doubling either jitter takes more than 0.03 UI off the margin");
}

}  // namespace

// OFFSET AFTER TRIM
void test_worst_trim() {
    std::vector<Threshold> nominal = {{1.000, 0}, {1.010, 0}, {0.980, 1}};
    double worst = worst_trim(nominal, {{1.012, 0}, {0.975, 1}});
    check(std::fabs(worst - 0.007) < 1e-12, "trim against the mean of its own phase, 7 mV");
    check(std::fabs(worst_trim(nominal, {{0.975, 1}, {1.012, 0}}) - 0.007) < 1e-12, "the same in the other order");
    check(std::fabs(worst_trim(nominal, {{0.991, 0}, {1.000, 1}}) - 0.020) < 1e-12,
          "a threshold below the mean counts by its size");
    check(std::fabs(worst_trim(nominal, {{0.980, 0}}) - 0.025) < 1e-12, "a phase-1 level on phase 0 is no match");
    check(throws([&] { worst_trim({{1.0, 0}}, {{1.0, 1}}); }), "a phase with no nominal threshold fails");
    check(throws([&] { worst_trim({}, {{1.0, 0}}); }), "no nominal threshold fails");
    check(throws([&] { worst_trim(nominal, {{1.0, 2}}); }), "a phase other than 0 or 1 fails");
    check(throws([&] { worst_trim(nominal, {{NAN, 0}}); }), "a threshold that is not a number fails");
}

void test_seed_pairs() {
    std::vector<double> seeds = {0.001, 0.002, 0.003, 0.004};
    auto pairs = seed_pairs(seeds, 5, 2, 0.0005);
    check(pairs[2][0] == 0.0005 && pairs[2][1] == 0.0005, "the nominal slice keeps the nominal offset");
    check(pairs[0][0] == 0.001 && pairs[0][1] == 0.002 && pairs[1][0] == 0.002 && pairs[1][1] == 0.003,
          "a seed sits on the odd slicer of one slice and the even slicer of the next");
    check(pairs[3][0] == 0.003 && pairs[4][0] == 0.004 && pairs[4][1] == 0.001, "the seeds wrap past the nominal slice");
    check(throws([] { seed_pairs({0.001}, 4, 2, 0.0); }), "fewer than two seeds fail");
    Figures figures = read_figures(cases_dir + "/figures_seeds.json");
    check(figures.seed_offsets.size() == 3 && std::fabs(figures.seed_offsets[1] + 6.5e-3) < 1e-15,
          "seed offsets are read in mV");
    check(read_figures(cases_dir + "/figures_good.json").seed_offsets.empty(), "a file without seeds has none");
    for (const char* name : {"figures_seed_range.json", "figures_seed_empty.json"}) {
        std::string path = cases_dir + "/" + name;
        check(throws([&] { read_figures(path); }), std::string("garbled seed offsets fail: ") + name);
    }
}

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: model_test CASES_DIR\n");
        return 2;
    }
    cases_dir = argv[1];
    std::vector<std::function<void()>> tests = {test_gaussian_edge, test_noise_only, test_bathtub_orders,
                                                test_edge_table, test_exact_sum, test_track_tail, test_cached_tail,
                                                test_grid_curve, test_figures,
                                                test_composition, test_clock_arrival, test_pair_deck,
                                                test_pair_arrival, test_flat_loss, test_divider_levels,
                                                test_matched_step, test_code_edges, test_launch_edges,
                                                test_margin_closed_form, test_worst_trim, test_seed_pairs};
    for (auto& test : tests) {
        try {
            test();
        } catch (const std::exception& error) {
            check(false, std::string("unexpected error: ") + error.what());
        }
    }
    std::printf("%d failed\n", failures);
    return failures ? 1 : 0;
}
