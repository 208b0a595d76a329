#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cases.hpp"
#include "json.hpp"
#include "logic_verilated.hpp"
#include "route.hpp"
#include "scenario.hpp"

using namespace ulldq;

namespace {

struct Arguments {
    std::string mode;
    std::map<std::string, std::string> values;

    std::string get(const std::string& key) const {
        auto found = values.find(key);
        if (found == values.end()) throw std::runtime_error("missing --" + key);
        return found->second;
    }
    std::string get(const std::string& key, const std::string& fallback) const {
        auto found = values.find(key);
        return found == values.end() ? fallback : found->second;
    }
    double number(const std::string& key, double fallback) const {
        auto found = values.find(key);
        return found == values.end() ? fallback : std::stod(found->second);
    }
};

Arguments parse(int argc, char** argv) {
    Arguments out;
    if (argc < 2) throw std::runtime_error("usage: ulldq_model run|waveform|ends|case|trace [--key value ...]");
    out.mode = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw std::runtime_error("bad argument " + key);
        out.values[key.substr(2)] = argv[++i];
    }
    return out;
}

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

// FULL RUN FOR THE MODEL BENCH

struct RateResult {
    bool trained = false;
    double margin_ui = 0;
    std::vector<Codes> codes;
    std::unique_ptr<Link> link;
    WakeResult wake;
};

// The lane takes the middle slice's codes and simulates the nominal slicer
LinkOptions bench_options(int slices, const std::vector<std::array<double, 2>>& offsets) {
    LinkOptions options;
    options.slices = slices;
    options.offsets = offsets;
    options.nominal_slice = slices / 2;
    return options;
}

RateResult train_and_measure(const Setup& setup, Rate rate, int slices, int bits, int de, bool wake,
                             const std::vector<std::array<double, 2>>& offsets, std::ostream& log) {
    LinkOptions options = bench_options(slices, offsets);
    RateResult out;
    out.link = std::make_unique<Link>(setup.figures, setup.channel, options, verilated_logic());
    Link& link = *out.link;
    Training training = bring_up(link, rate, 400000, de);
    log << "training at " << (rate == full ? "1.6" : "0.8") << " Gb/s: " << training.words << " words, "
        << (training.all_ready ? "every slice ready" : "not every slice ready") << "\n";
    for (std::size_t k = 0; k < training.timed_out.size(); ++k)
        log << "  slice " << training.timed_out[k] << " timed out in step " << training.steps[k] << "\n";
    for (int i = 0; i < link.slices(); ++i) {
        out.codes.push_back(applied_codes(link, i));
        log << "  slice " << i << " codes " << out.codes.back().json() << " locked " << link.pins(i).locked << "\n";
    }
    if (!training.all_ready || !training.timed_out.empty()) return out;
    out.trained = true;
    link.run_words(64);

    // Idle and wake on the logic's own PRBS, then margins on mission data
    if (wake) {
        out.wake = idle_and_wake(link, 200, log);
        for (int i = 0; i < link.slices(); ++i)
            log << "  slice " << i << " WAKE register " << link.read(i, reg::wake) << "\n";
    }
    start_mission(link, 0x6d697373696f6eull);
    std::vector<SlicerMargin> margins = measure_margins(link, bits, 200000);
    out.margin_ui = worst_ui(margins);
    for (const SlicerMargin& m : margins)
        log << "  slice " << m.slice << (m.slicer == even ? " even" : " odd") << ": margin "
            << m.tub.margin / m.ui << " UI (early " << m.tub.early / m.ui << ", late " << m.tub.late / m.ui
            << "), error rate at the trained phase " << m.tub.rate_at_centre << "\n";
    return out;
}

// OFFSET AFTER TRIM
// Each seeded slicer's threshold against the mean threshold that the same
// bring-up gives every slicer of the link at the nominal offset, among those
// that sample the same final-mux phase of the TX. The phase decides the eye
// that a slicer sees, and the mean takes out the search's scatter of a code.
bool trim_offset(const Setup& setup, int slices, int de, const Link& seeded, double& worst, std::ostream& log) {
    LinkOptions options = bench_options(slices, std::vector<std::array<double, 2>>(
                                                        slices, {setup.figures.offset, setup.figures.offset}));
    Link nominal(setup.figures, setup.channel, options, verilated_logic());
    Training training = bring_up(nominal, full, 400000, de);
    if (!training.all_ready || !training.timed_out.empty()) {
        std::cerr << "model: bring-up at the nominal slicer offset did not finish on every slice\n";
        return false;
    }

    auto threshold = [&](const Link& link, int slice, int slicer) {
        Codes codes = applied_codes(link, slice);
        int ref = slicer == even ? codes.ref_even : codes.ref_odd;
        Slicer which = static_cast<Slicer>(slicer);
        return Threshold{setup.figures.taps[slicer].at(ref) + link.slicer_offset(slice, which),
                         link.sampled_phase(slice, which)};
    };
    std::vector<Threshold> nominal_thresholds, trimmed;
    for (int i = 0; i < slices; ++i) {
        log << "  slice " << i << " codes at the nominal offset " << applied_codes(nominal, i).json() << "\n";
        for (int s = 0; s < 2; ++s) nominal_thresholds.push_back(threshold(nominal, i, s));
    }
    for (int i = 0; i < slices; ++i) {
        if (i == options.nominal_slice) continue;
        for (int s = 0; s < 2; ++s) {
            trimmed.push_back(threshold(seeded, i, s));
            log << "  slice " << i << (s == even ? " even" : " odd") << ": offset "
                << 1e3 * seeded.slicer_offset(i, static_cast<Slicer>(s)) << " mV, threshold "
                << 1e3 * trimmed.back().volts << " mV, TX phase " << trimmed.back().phase << "\n";
        }
    }
    worst = worst_trim(nominal_thresholds, trimmed);
    return true;
}

int run_bench(const Arguments& args) {
    int slices = static_cast<int>(args.number("slices", 16));
    int bits = static_cast<int>(args.number("bits", 508));
    int de = static_cast<int>(args.number("de", -1));
    std::ofstream log(args.get("log", "/dev/null"));
    std::vector<std::pair<std::string, double>> figures;
    bool failed = false;

    // 1.6 Gb/s on the 10 dB route, then idle and wake on the same link
    double start = cpu_seconds();
    Setup setup = load_setup(args.get("figures"), args.get("route"), "route_dq", 0.0);
    log << "corner " << setup.figures.corner << ", clock crossing delay " << setup.channel.clock_delay
        << " s, pair arrivals " << setup.channel.pair_arrival[0] << " and " << setup.channel.pair_arrival[1]
        << " s, pair deck errors " << setup.channel.arrival_error[0] << " and " << setup.channel.arrival_error[1] << " s\n";
    bool wake = args.get("wake", "1") == "1";
    std::string offset_source = args.get("offsets", "draws");
    if (offset_source != "draws" && offset_source != "seeds")
        throw std::runtime_error("--offsets takes draws or seeds, not " + offset_source);
    std::vector<std::array<double, 2>> offsets;
    if (offset_source == "seeds") offsets = seed_pairs(setup.figures.seed_offsets, slices, slices / 2, setup.figures.offset);
    RateResult main = train_and_measure(setup, full, slices, bits, de, wake, offsets, log);
    if (main.trained) {
        figures.emplace_back("margin_ui", main.margin_ui);
    }
    if (main.trained && !offsets.empty() && args.get("trim", "1") == "1") {
        double trim = 0;
        if (trim_offset(setup, slices, de, *main.link, trim, log))
            figures.emplace_back("trim_offset_mv", 1e3 * trim);
        else
            failed = true;
    }
    if (main.trained && wake) {
        if (main.wake.measured) {
            figures.emplace_back("wake_words", main.wake.words);
            figures.emplace_back("wake_code_changes", main.wake.code_changes);
        } else {
            std::cerr << "model: the wake case saw no correct word on some slice\n";
            failed = true;
        }
    }
    if (!main.trained) {
        std::cerr << "model: training at 1.6 Gb/s did not finish on every slice\n";
        failed = true;
    }
    log << "cpu " << cpu_seconds() - start << " s\n";

    // Trained codes for the lane
    if (!main.codes.empty()) {
        std::ofstream codes(args.get("codes-out", "/dev/null"));
        int middle = slices / 2;
        codes << "{\"slice\": " << middle << ",\n \"codes\": " << main.codes[middle].json()
              << ",\n \"every_slice\": [\n";
        for (int i = 0; i < slices; ++i) codes << "  " << main.codes[i].json() << (i + 1 < slices ? ",\n" : "\n");
        codes << " ]}\n";
    }
    main.link.reset();

    // 0.8 Gb/s with its own codes
    if (args.get("half", "1") != "1") {
        log << "0.8 Gb/s not asked for\n";
    } else if (setup.figures.has_rate(half)) {
        start = cpu_seconds();
        RateResult slow = train_and_measure(setup, half, slices, bits, de, false, offsets, log);
        log << "cpu " << cpu_seconds() - start << " s\n";
        if (slow.trained)
            figures.emplace_back("margin_half_ui", slow.margin_ui);
        else
            std::cerr << "model: training at 0.8 Gb/s did not finish on every slice\n";
    } else {
        log << "no 0.8 Gb/s clock figures, margin_half_ui not measured\n";
    }

    // 13 dB route, a stretch figure
    if (args.get("stretch", "1") == "1") {
        start = cpu_seconds();
        Setup lossy = load_setup(args.get("figures"), args.get("route"), "route_dq_13db", 0.0);
        RateResult stretch = train_and_measure(lossy, full, slices, bits, de, false, offsets, log);
        log << "cpu " << cpu_seconds() - start << " s\n";
        if (stretch.trained)
            figures.emplace_back("margin_13db_ui", stretch.margin_ui);
        else
            std::cerr << "model: training over the 13 dB route did not finish on every slice\n";
    }

    for (auto& figure : figures) std::printf("%s = %.4g\n", figure.first.c_str(), figure.second);
    return failed ? 1 : 0;
}

// One bring-up of one slice, with its codes and sequencer state written at
// every word clock on which one of them changed, and at the last one
int trace_mode(const Arguments& args) {
    Setup setup = load_setup(args.get("figures"), args.get("route"), "route_dq", 0.0);
    LinkOptions options;
    options.slices = 1;
    Link link(setup.figures, setup.channel, options, verilated_logic());
    std::ofstream out(args.get("out"));
    if (!out) throw std::runtime_error("cannot write " + args.get("out"));
    out << "word,state,de,ref_even,ref_odd,delay,duty\n";
    std::string last;
    long last_word = -1;
    auto row = [&](long word) {
        Codes codes = applied_codes(link, 0);
        std::ostringstream line;
        line << static_cast<int>(link.pins(0).state) << "," << codes.de << "," << codes.ref_even << ","
             << codes.ref_odd << "," << codes.delay << "," << codes.duty;
        if (line.str() != last) {
            out << word << "," << line.str() << "\n";
            last = line.str();
            last_word = word;
        }
        return line.str();
    };
    long words = static_cast<long>(args.number("words", 400000));
    int de = static_cast<int>(args.number("de", -1));
    long final_word = 0;
    std::string final_line;
    Training training = bring_up(link, full, words, de, [&](long word) {
        final_line = row(word);
        final_word = word;
    });
    if (final_word != last_word) out << final_word << "," << final_line << "\n";
    if (!out) throw std::runtime_error("writing " + args.get("out") + " failed");
    std::printf("trace_words = %ld\n", training.words);
    if (!training.all_ready) {
        std::cerr << "model: the traced bring-up did not finish ready\n";
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Arguments args = parse(argc, argv);
        if (args.mode == "run") return run_bench(args);
        if (args.mode == "waveform") return waveform_mode(args.values);
        if (args.mode == "ends") return ends_mode(args.values);
        if (args.mode == "case") return run_case(args.get("name"), args.values);
        if (args.mode == "trace") return trace_mode(args);
        throw std::runtime_error("unknown mode " + args.mode);
    } catch (const std::exception& error) {
        std::cerr << "model: " << error.what() << "\n";
        return 2;
    }
}
