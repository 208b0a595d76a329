#include "cases.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

#include "json.hpp"
#include "logic_verilated.hpp"
#include "scenario.hpp"

namespace ulldq {

namespace {

constexpr int case_slices = 3;
constexpr long train_words = 400000;
constexpr double centring_limit = 0.05;   // UI, each slicer after training
constexpr int step_start = 1;
constexpr int step_reference = 3;
constexpr int step_lock = 6;
constexpr int checker_flags = 7 << 5;   // status: check_error, wake_fail, lock_fail
constexpr int status_ready = 1 << 0;
constexpr int status_locked = 1 << 1;
constexpr int status_timeout = 1 << 2;
constexpr int status_busy = 1 << 3;
constexpr int status_lock_fail = 1 << 7;
constexpr int state_lock = 6;
constexpr int state_ready = 7;
constexpr int drain_words = 4;          // word clocks from the gate shutting to ODT and driver off in idle
constexpr int delay_top = 127;
constexpr long command_words = 2000;   // bound on a restart without training

std::string value(const Values& values, const std::string& key, const std::string& fallback = "") {
    auto found = values.find(key);
    if (found != values.end()) return found->second;
    if (fallback.empty()) throw std::runtime_error("missing --" + key);
    return fallback;
}

struct Verdict {
    bool pass = false;
    std::string detail;
};

struct Context {
    std::string figures;
    std::string route;
    double lossy_pole;
    double lossy_flat_db;
    int lossy_de;
    std::string lossy_variant;
    double lossy_skin;
    bool lossy_scan;     // skin scale chosen from the eye, without --lossy-skin
};

// The route's responses take seconds each, so every case shares them
const Setup& setup_for(const Context& context, double pole, double flat_db = 0,
                       const std::string& variant = "route_dq", double skin = 1) {
    static std::map<std::tuple<std::string, double, double, double>, Setup> setups;
    auto key = std::make_tuple(variant, pole, flat_db, skin);
    auto found = setups.find(key);
    if (found == setups.end())
        found = setups.emplace(key, load_setup(context.figures, context.route, variant, pole, flat_db, skin)).first;
    return found->second;
}

std::unique_ptr<Link> make_link(const Setup& setup, const LinkOptions& options) {
    return std::make_unique<Link>(setup.figures, setup.channel, options, verilated_logic());
}

LinkOptions case_options() {
    LinkOptions options;
    options.slices = case_slices;
    return options;
}

std::string describe(const Training& training) {
    std::ostringstream out;
    out << training.words << " words, " << (training.all_ready ? "ready" : "not ready");
    for (std::size_t k = 0; k < training.timed_out.size(); ++k)
        out << ", slice " << training.timed_out[k] << " timed out in step " << training.steps[k];
    return out.str();
}

std::string statuses(Link& link) {
    std::ostringstream out;
    for (int i = 0; i < link.slices(); ++i) out << ", slice " << i << " status 0x" << std::hex << link.read(i, reg::status);
    return out.str();
}

bool clean(const Training& training) { return training.all_ready && training.timed_out.empty(); }

// Noise-free eye edges of every slicer; the centring error is half the
// difference of the distances to the two edges.
double worst_centring(Link& link, std::string& detail) {
    measure_margins(link, 254, 100000);
    double worst = 0;
    std::ostringstream out;
    for (int i = 0; i < link.slices(); ++i)
        for (int s = 0; s < 2; ++s) {
            const Sampled& sampled = link.sampled(i, static_cast<Slicer>(s));
            double ui = sampled.step * link.plan().points_per_ui;
            Bathtub tub = bathtub(sampled, 0.0, 0.0, 0.0, 1e-9);
            double error = tub.margin > 0 ? 0.5 * (tub.late - tub.early) / ui : INFINITY;
            out << " " << i << (s == even ? "e" : "o") << "=" << error;
            if (!(std::fabs(error) <= std::fabs(worst))) worst = error;
        }
    detail += out.str();
    return std::fabs(worst);
}

bool all_locked(const Link& link) {
    for (int i = 0; i < link.slices(); ++i)
        if (!link.pins(i).locked) return false;
    return true;
}

bool any_flagged(Link& link) {
    for (int i = 0; i < link.slices(); ++i) {
        uint16_t status = link.read(i, reg::status);
        if (!link.pins(i).locked || (status & checker_flags)) return true;
    }
    return false;
}

// TRAINED LINK
// Six cases start from the same bring-up at 1.6 Gb/s. It is run once, and
// each of those cases goes on in a forked copy of the process, so that every
// case starts from exactly the link that it would have trained itself and
// none sees what another did to it.
struct Trained {
    std::unique_ptr<Link> link;   // empty when the bring-up was not clean
    std::string detail;
};

// Released by run_case, because a link left to the static destructors can
// outlive the Verilated context that its models were built in.
std::unique_ptr<Trained> shared_link;

const Trained& shared_training(const Context& context) {
    if (!shared_link) {
        auto run = std::make_unique<Trained>();
        run->link = make_link(setup_for(context, 0.0), case_options());
        Training training = bring_up(*run->link, full, train_words);
        run->detail = describe(training);
        if (clean(training))
            run->link->run_words(64);
        else
            run->link.reset();
        shared_link = std::move(run);
    }
    return *shared_link;
}

// The child prints the case's lines and its own failure to run; a child that
// ends any other way fails the case in the parent.
void on_trained(const Context& context, const std::string& name,
                const std::function<void(Link*, const std::string&)>& body) {
    const Trained& trained = shared_training(context);
    std::fflush(stdout);
    std::fflush(stderr);
    pid_t child = fork();
    if (child < 0) throw std::runtime_error("cannot fork the trained link");
    if (child == 0) {
        try {
            body(trained.link.get(), trained.detail);
        } catch (const std::exception& error) {
            std::printf("case %s: fail: could not run: %s\n", name.c_str(), error.what());
        }
        std::fflush(stdout);
        std::fflush(stderr);
        std::_Exit(0);
    }
    int status = 0;
    if (waitpid(child, &status, 0) != child || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("the copy of the trained link ended abnormally");
}

// CASES

Verdict bringup_at(const Context& context, int de) {
    const Setup& setup = setup_for(context, 0.0);
    auto link = make_link(setup, case_options());
    Training training = bring_up(*link, full, train_words, de);
    Verdict verdict;
    verdict.detail = describe(training);
    if (!clean(training)) return verdict;
    link->run_words(64);
    double error = worst_centring(*link, verdict.detail);
    verdict.pass = all_locked(*link) && error <= centring_limit;
    verdict.detail += ", locked " + std::to_string(all_locked(*link));
    return verdict;
}

// LOSSY ROUTE

constexpr int implied_reference[4] = {27, 30, 32, 37};   // coarse centring's reference by de-emphasis code
constexpr int reference_run = 5;                           // codes the reference scan needs
constexpr double coarse_run = 0.25;                        // UI coarse centring needs
constexpr long eye_bits = 254;                             // every PRBS7 history on each slicer
constexpr int probe_code = 8;                              // codes above the implied reference

// Skin scales tried in order for the lossy route
const std::vector<double> lossy_scales = {2.20, 2.22, 2.24, 2.26, 2.28, 2.30, 2.32, 2.34, 2.36, 2.38, 2.40,
                                          2.42, 2.44, 2.46, 2.48, 2.50, 2.55, 2.60, 2.65, 2.70, 2.80};

// Every slicer of the lossy route sits at the nominal offset. A random draw
// moves a slicer's eye off the implied reference. On the tt figures of the
// circuits of 2f63c06 one slicer's eye middle sat 17 mV above code 30, and
// its slice was at most 0.24 UI wide there at every scale in the list, so
// that slice would have stopped in coarse centring on any scale.
LinkOptions lossy_options(const Figures& figures) {
    LinkOptions options = case_options();
    options.offsets.assign(options.slices, {figures.offset, figures.offset});
    return options;
}

// PRBS7 at fixed codes and no training, so that the lossy route's eye is
// measured without the logic under test
class PatternLogic : public Logic {
public:
    PatternLogic(int steps, int de, int reference, int delay) : de_(de), reference_(reference), delay_(delay) {
        for (int k = 0; k < steps; ++k) next_bit();
    }

    void eval(Pins& pins) override {
        pins.gate_en = pins.drv_oe = pins.odt_en = pins.ref_en = pins.ck_en = true;
        pins.div_rst = pins.rate_half = pins.range = false;
        pins.de = static_cast<uint8_t>(de_);
        pins.ref_even = pins.ref_odd = static_cast<uint8_t>(reference_);
        pins.delay = static_cast<uint8_t>(delay_);
        pins.duty = 0;
        if (pins.bclk_tx && !clock_) {
            byte_ = 0;
            for (int bit = 0; bit < 8; ++bit) byte_ |= next_bit() << bit;
        }
        clock_ = pins.bclk_tx;
        pins.tx_byte = static_cast<uint8_t>(byte_);
    }

private:
    int next_bit() {
        int bit = state_ & 1;
        state_ = prbs_next(state_);
        return bit;
    }

    int de_, reference_, delay_;
    int state_ = 0x7f;
    int byte_ = 0xff;
    bool clock_ = false;
};

// Noise-free samples of every slicer over two UI about its sampling instant,
// with the neighbours 48 bits apart as in training
std::vector<Sampled> pattern_samples(const Setup& setup, int de, int reference, int delay) {
    LinkOptions options = lossy_options(setup.figures);
    options.impairments = false;
    Link link(setup.figures, setup.channel, options, [de, reference, delay](int slice) {
        return std::make_unique<PatternLogic>((48 * slice) % 127, de, reference, delay);
    });
    link.run_words(200);
    SamplingPlan plan;
    plan.bits = eye_bits;
    plan.half_points = plan.points_per_ui;
    link.start_sampling(plan);
    for (long word = 0; !link.sampling_done(); ++word) {
        if (word > 4000) throw std::runtime_error("lossy eye: sampling did not finish");
        link.run_words(1);
    }
    std::vector<Sampled> out;
    for (int i = 0; i < link.slices(); ++i)
        for (int s = 0; s < 2; ++s) out.push_back(link.sampled(i, static_cast<Slicer>(s)));
    return out;
}

struct SlicerEye {
    double width = 0;   // UI at the implied reference
    double height = 0;  // V, at the middle of the open phases
    int codes = 0;      // ladder codes inside the eye there
    double top = 0;     // V, rails there from the implied reference
    double bottom = 0;
};

// One slicer's eye from its samples at the implied reference and at a
// second code. The change between the two runs gives each sample's bit, and
// so the eye's rails with the slicer's offset taken out.
SlicerEye slicer_eye(const Figures& figures, Slicer slicer, const Sampled& sampled, const Sampled& other,
                     int reference, int other_code) {
    double step_up = figures.reference(slicer, other_code) - figures.reference(slicer, reference);
    if (sampled.samples.size() != static_cast<std::size_t>(eye_bits) || other.samples.size() != sampled.samples.size()
        || !(std::fabs(step_up) > 1e-3))
        throw std::runtime_error("lossy eye: the two pattern runs differ");
    int points = static_cast<int>(sampled.samples[0].size());
    std::vector<double> worst(points, INFINITY), top(points, INFINITY), bottom(points, -INFINITY);
    for (std::size_t b = 0; b < sampled.samples.size(); ++b) {
        double sign = (sampled.samples[b][0] - other.samples[b][0]) / step_up;
        for (int k = 0; k < points; ++k) {
            double here = sampled.samples[b][k];
            if (!(std::fabs(sign) > 0.5 && std::fabs((here - other.samples[b][k]) / step_up - sign) < 1e-6))
                throw std::runtime_error("lossy eye: a sample moved by other than the reference step");
            worst[k] = std::min(worst[k], here);
            if (sign > 0)
                top[k] = std::min(top[k], here);
            else
                bottom[k] = std::max(bottom[k], -here);
        }
    }

    SlicerEye eye;
    int best = static_cast<int>(std::max_element(worst.begin(), worst.end()) - worst.begin());
    if (!(worst[best] > 0)) return eye;
    Sampled centred = sampled;
    centred.centre = best;
    Bathtub tub = bathtub(centred, 0.0, 0.0, 0.0, 1e-9);
    if (tub.early >= best * sampled.step || tub.late >= (points - 1 - best) * sampled.step)
        throw std::runtime_error("lossy eye: the eye reaches the end of the phase grid");
    eye.width = (tub.early + tub.late) / (sampled.step * SamplingPlan{}.points_per_ui);

    // The rails are relative to the implied reference, as is every code below
    int middle = best + static_cast<int>(std::lround(0.5 * (tub.late - tub.early) / sampled.step));
    eye.top = top[middle];
    eye.bottom = bottom[middle];
    eye.height = eye.top - eye.bottom;
    for (int code = 0; code < 64; ++code) {
        double level = figures.reference(slicer, code) - figures.reference(slicer, reference);
        eye.codes += level - bottom[middle] > 0.5 * figures.sensitivity
                     && top[middle] - level > 0.5 * figures.sensitivity;
    }
    return eye;
}

struct LossyEye {
    double width = INFINITY;   // UI, the narrowest slice at its wider pairing
    double height = 0;         // V, the tallest shorter slicer of any pairing
    int codes = 0;             // its codes
};

// eyes[pairing][2 * slice + slicer]
LossyEye combine_pairings(const std::vector<std::vector<SlicerEye>>& eyes) {
    if (eyes.size() != 2 || eyes[0].empty() || eyes[0].size() % 2 || eyes[1].size() != eyes[0].size())
        throw std::runtime_error("lossy eye: pairings of unequal slices");
    LossyEye eye;
    for (std::size_t slice = 0; slice < eyes[0].size() / 2; ++slice) {
        double width = 0;
        for (int pairing = 0; pairing < 2; ++pairing) {
            const SlicerEye& even_eye = eyes[pairing][2 * slice];
            const SlicerEye& odd_eye = eyes[pairing][2 * slice + 1];
            width = std::max(width, std::min(even_eye.width, odd_eye.width));
            const SlicerEye& shorter = even_eye.codes <= odd_eye.codes ? even_eye : odd_eye;
            if (shorter.codes > eye.codes || (shorter.codes == eye.codes && shorter.height > eye.height)) {
                eye.codes = shorter.codes;
                eye.height = shorter.height;
            }
        }
        eye.width = std::min(eye.width, width);
    }
    return eye;
}

// Which launch phase each slicer samples depends on the delay code, and on
// this route the two phases' eyes differ by up to 15 mV, so every slice is
// measured at two delay codes one UI apart. Coarse centring keeps the pair
// with the wider narrower run, and the reference scan fails when either
// slicer of the pair is short, so the width is the better pairing's and the
// height the worse pairing's.
LossyEye lossy_eye(const Setup& setup, int de) {
    const Figures& figures = setup.figures;
    LinkOptions options = lossy_options(figures);
    int reference = implied_reference[de];
    int other_code = reference + probe_code;
    Link probe(figures, setup.channel, options, verilated_logic());
    int delays[2] = {24, 24 + ui_codes(probe, full)};
    if (delays[1] > 127) throw std::runtime_error("lossy eye: one UI is more than the delay line");

    std::vector<std::vector<SlicerEye>> eyes(2);
    for (int pairing = 0; pairing < 2; ++pairing) {
        std::vector<Sampled> at_reference = pattern_samples(setup, de, reference, delays[pairing]);
        std::vector<Sampled> at_other = pattern_samples(setup, de, other_code, delays[pairing]);
        if (at_reference.size() != at_other.size()) throw std::runtime_error("lossy eye: the two pattern runs differ");
        for (std::size_t n = 0; n < at_reference.size(); ++n)
            eyes[pairing].push_back(slicer_eye(figures, static_cast<Slicer>(n % 2), at_reference[n], at_other[n],
                                               reference, other_code));
    }

    return combine_pairings(eyes);
}

// The route's skin loss is scaled until the eye at the implied reference is
// still wide enough for coarse centring but too short for the reference
// scan, so that every slice must time out in the reference step. A pole
// closes the width first and times out in step 2 instead.
Verdict lossy_route(const Context& context) {
    if (!(context.lossy_de >= 0 && context.lossy_de <= 3)) throw std::runtime_error("--lossy-de is not 0 to 3");
    std::vector<double> scales = lossy_scales;
    if (!context.lossy_scan) scales.assign(1, context.lossy_skin);

    // The noise-free eye must keep coarse centring's quarter UI with two
    // sigma of data and clock jitter at each edge.
    LinkOptions options = case_options();
    double wide = coarse_run + 4 * std::hypot(options.data_jitter, options.clock_jitter) / Link::tick;

    // Each scale's responses are used once, so they are not kept
    Setup chosen;
    double scale = 0;
    LossyEye eye;
    bool shaped = false;
    std::string scan;
    for (double candidate : scales) {
        scale = candidate;
        chosen = load_setup(context.figures, context.route, context.lossy_variant, context.lossy_pole,
                            context.lossy_flat_db, scale);
        eye = lossy_eye(chosen, context.lossy_de);
        char line[96];
        std::snprintf(line, sizeof line, "%s%.2f %.3f UI %d codes", scan.empty() ? "" : ", ", scale, eye.width,
                      eye.codes);
        scan += line;
        shaped = eye.width >= wide && eye.codes < reference_run;
        if (shaped) break;
    }

    Verdict verdict;
    char rule[96];
    std::snprintf(rule, sizeof rule, "eye of %.3f UI under %d codes at code %d", wide, reference_run,
                  implied_reference[context.lossy_de]);
    verdict.detail = (shaped ? "" : "no skin scale gives an ") + std::string(rule) + " (scan " + scan + "), ";
    if (!shaped && context.lossy_scan) return verdict;

    // A single scale from --lossy-skin is trained even when its eye has the wrong shape
    auto link = make_link(chosen, lossy_options(chosen.figures));
    Training training = bring_up(*link, full, train_words, context.lossy_de);
    char loss[160];
    std::snprintf(loss, sizeof loss, "skin scale %.2f, route %.2f dB at 800 MHz, de %d, eye %.3f UI, %.1f mV, "
                  "%d codes, ", scale, chosen.loss_db, context.lossy_de, eye.width, 1e3 * eye.height, eye.codes);
    verdict.detail += loss + describe(training) + statuses(*link);
    bool every = static_cast<int>(training.timed_out.size()) == link->slices();
    bool in_reference = every;
    for (int step : training.steps) in_reference = in_reference && step == step_reference;
    // The flag as the controller reads it: timeout set, ready low, the step in bits 10:8
    bool flagged = true;
    for (int i = 0; i < link->slices(); ++i) {
        uint16_t status = link->read(i, reg::status);
        flagged = flagged && (status & status_timeout) && !(status & status_ready)
                  && ((status >> 8) & 7) == step_reference;
    }
    verdict.pass = shaped && every && in_reference && flagged;
    return verdict;
}

// KNOWN ANSWERS OF THE LOSSY EYE

// Samples of a square eye with rails top and bottom (V, from the
// reference), width UI wide and centred offset UI from the sampling
// instant. Outside it every bit decides wrong by 10 to 70 mV.
std::pair<Sampled, Sampled> synthetic_eye(double width, double offset, double top, double bottom, double step_up) {
    Sampled at_reference, at_other;
    at_reference.step = at_other.step = Link::tick / 64;
    at_reference.centre = at_other.centre = 64;
    for (long b = 0; b < eye_bits; ++b) {
        double sign = b % 3 ? 1.0 : -1.0;
        std::vector<double> row(129), other(129);
        for (int k = 0; k < 129; ++k) {
            bool open = std::fabs((k - 64) / 64.0 - offset) < 0.5 * width;
            row[k] = open ? (sign > 0 ? top : -bottom) : -0.01 * (b % 7 + 1);
            other[k] = row[k] - sign * step_up;
        }
        at_reference.samples.push_back(row);
        at_other.samples.push_back(other);
    }
    return {at_reference, at_other};
}

Verdict lossy_eye_check(const Context& context) {
    Figures figures = read_figures(context.figures);
    Verdict verdict;
    std::ostringstream out;
    int reference = 30, other_code = reference + probe_code;
    double step_up = figures.reference(even, other_code) - figures.reference(even, reference);
    auto codes_between = [&](double low, double high) {
        int count = 0;
        for (int code = 0; code < 64; ++code) {
            double level = figures.reference(even, code) - figures.reference(even, reference);
            count += level > low && level < high;
        }
        return count;
    };
    double guard = 0.5 * figures.sensitivity;
    bool good = true;
    auto expect = [&](bool condition, const std::string& what) {
        if (!condition) out << " " << what;
        good = good && condition;
    };

    // An eye taller above the reference than below, off the sampling instant
    auto [high, high_other] = synthetic_eye(0.40, 0.15, 0.040, -0.020, step_up);
    SlicerEye upper = slicer_eye(figures, even, high, high_other, reference, other_code);
    expect(std::fabs(upper.width - 0.40) <= 1.5 / 64, "width of 0.40 UI read " + std::to_string(upper.width));
    expect(std::fabs(upper.height - 0.060) < 1e-3, "height of 60 mV read " + std::to_string(upper.height));
    expect(std::fabs(upper.top - 0.040) < 1e-6 && std::fabs(upper.bottom + 0.020) < 1e-6,
           "rails of +40 and -20 mV read " + std::to_string(upper.top) + " and " + std::to_string(upper.bottom));
    int inside = codes_between(-0.020 + guard, 0.040 - guard);
    expect(upper.codes == inside && inside >= 4,
           "codes of the upper eye read " + std::to_string(upper.codes) + " against " + std::to_string(inside));

    // Half the width and the height
    auto [narrow, narrow_other] = synthetic_eye(0.20, -0.10, 0.015, -0.015, step_up);
    SlicerEye small = slicer_eye(figures, even, narrow, narrow_other, reference, other_code);
    expect(std::fabs(small.width - 0.20) <= 1.5 / 64, "width of 0.20 UI read " + std::to_string(small.width));
    expect(std::fabs(small.height - 0.030) < 1e-3, "height of 30 mV read " + std::to_string(small.height));

    // Worst and best of the pairings, in both orders
    // The second order swaps the slices, the pairings and the slicers of each pair
    SlicerEye tall{0.40, 0.07, 7}, wide{0.40, 0.06, 6}, mid{0.30, 0.05, 5}, thin{0.20, 0.03, 3};
    for (int order = 0; order < 2; ++order) {
        std::vector<std::vector<SlicerEye>> eyes = {{wide, thin, wide, tall}, {mid, wide, thin, mid}};
        if (order) eyes = {{mid, thin, wide, mid}, {tall, wide, thin, wide}};
        LossyEye eye = combine_pairings(eyes);
        expect(std::fabs(eye.width - 0.30) < 1e-12, "combined width read " + std::to_string(eye.width));
        expect(eye.codes == 6 && std::fabs(eye.height - 0.06) < 1e-12,
               "combined codes read " + std::to_string(eye.codes));
    }

    // Garbled inputs must throw
    auto throws = [&](const std::function<void()>& call, const std::string& what) {
        bool thrown = false;
        try {
            call();
        } catch (const std::runtime_error&) {
            thrown = true;
        }
        expect(thrown, what + " was accepted");
    };
    throws([&] { slicer_eye(figures, even, high, high, reference, other_code); }, "an unmoved second run");
    throws([&] {
        Sampled shorter = high;
        shorter.samples.pop_back();
        slicer_eye(figures, even, shorter, high_other, reference, other_code);
    }, "a missing bit");
    throws([&] {
        auto [edge, edge_other] = synthetic_eye(0.40, 0.85, 0.040, -0.020, step_up);
        slicer_eye(figures, even, edge, edge_other, reference, other_code);
    }, "an eye at the end of the grid");
    throws([&] { combine_pairings({{wide, wide}, {wide}}); }, "pairings of unequal slices");

    verdict.pass = good;
    verdict.detail = good ? "widths, heights, codes, pairings and garbled inputs as expected" : out.str();
    return verdict;
}

// duty_ui of RX duty error at a duty step of duty_scale makes the duty loop run at every phase
Verdict phase_sweep(const Context& context, double duty_ui = 0.0, double duty_scale = 1.0,
                    const char* figure = "centring_error_ui") {
    const Setup& setup = setup_for(context, 0.0);
    Verdict verdict;
    double worst = 0;
    bool every = true;
    for (int k = 0; k < 8; ++k) {
        LinkOptions options = case_options();
        options.slices = 1;
        options.clock_phase = k * Link::tick / 8;
        options.rx_duty_error = duty_ui * Link::tick;
        options.duty_scale = duty_scale;
        auto link = make_link(setup, options);
        Training training = bring_up(*link, full, train_words);
        verdict.detail += " [" + std::to_string(k) + "/8 UI: " + describe(training);
        if (!clean(training)) {
            every = false;
            verdict.detail += "]";
            continue;
        }
        link->run_words(64);
        worst = std::max(worst, worst_centring(*link, verdict.detail));
        verdict.detail += "]";
    }
    std::printf("%s = %.4f\n", figure, worst);
    verdict.pass = every && worst <= centring_limit;
    return verdict;
}

// TWO EYES IN THE LINE
// The line spans more than two UI at tt, so the clock phase can put two eyes
// clear of its ends, one 0.3 UI from the middle of the delay range and the
// other 0.7 UI from it on the far side. A probe bring-up at phase 0 gives the
// positions of the eyes, one UI apart, and the phase then moves them there
// with the nearer eye below the middle and again above it.
Verdict two_eyes(const Context& context) {
    const Setup& setup = setup_for(context, 0.0);
    Verdict verdict;
    LinkOptions probe_options = case_options();
    probe_options.slices = 1;
    auto probe = make_link(setup, probe_options);
    Training probe_training = bring_up(*probe, full, train_words);
    verdict.detail = "probe at phase 0: " + describe(probe_training);
    if (!clean(probe_training)) return verdict;
    int ui = ui_codes(*probe, full);
    int probe_delay = applied_codes(*probe, 0).delay;
    verdict.detail += ", delay " + std::to_string(probe_delay) + ", " + std::to_string(ui) + " codes a UI";

    const double middle = 0.5 * delay_top;
    bool pass = true;
    for (int side : {-1, 1}) {
        double nearer = middle + side * 0.3 * ui;
        double farther = nearer - side * ui;
        double shift = nearer - probe_delay;
        shift -= ui * std::round(shift / ui);

        // Both eyes must keep a quarter UI run an eighth of a UI from the ends
        double reach = 0.375 * ui;
        bool both = farther >= reach && farther <= delay_top - reach;

        LinkOptions options = case_options();
        options.clock_phase = -shift * Link::tick / ui;
        auto link = make_link(setup, options);
        Training training = bring_up(*link, full, train_words);
        char head[160];
        std::snprintf(head, sizeof head, " [nearer eye %s the middle at %.1f, farther at %.1f, phase %+.3f UI: ",
                      side < 0 ? "below" : "above", nearer, farther, options.clock_phase / Link::tick);
        verdict.detail += head + describe(training);
        if (!both) verdict.detail += ", the farther eye is not clear of the ends";
        if (!clean(training) || !both) {
            pass = false;
            verdict.detail += "]";
            continue;
        }
        link->run_words(64);
        double error = worst_centring(*link, verdict.detail);
        bool chosen = true;
        for (int i = 0; i < link->slices(); ++i) {
            int delay = applied_codes(*link, i).delay;
            verdict.detail += ", slice " + std::to_string(i) + " delay " + std::to_string(delay);
            chosen = chosen && std::fabs(delay - nearer) <= 0.15 * ui;
        }
        verdict.detail += "]";
        pass = pass && chosen && error <= centring_limit && all_locked(*link);
    }
    verdict.pass = pass;
    return verdict;
}

Verdict duty_case(const Context& context, double duty_ui, double duty_scale) {
    const Setup& setup = setup_for(context, 0.0);
    LinkOptions options = case_options();
    options.rx_duty_error = duty_ui * Link::tick;
    options.duty_scale = duty_scale;
    auto link = make_link(setup, options);
    Training training = bring_up(*link, full, train_words);
    Verdict verdict;
    verdict.detail = describe(training);
    if (!clean(training)) return verdict;
    link->run_words(64);
    double error = worst_centring(*link, verdict.detail);
    verdict.detail += ", duty code " + std::to_string(applied_codes(*link, 0).duty);
    verdict.pass = error <= centring_limit && all_locked(*link);
    return verdict;
}

Verdict tx_duty_case(const Context& context) {
    const Setup& setup = setup_for(context, 0.0);
    LinkOptions options = case_options();
    options.tx_duty_error = 26e-12;
    // Scale the line so that code 127 spans 3 UI
    const ClockUnits& units = setup.figures.units[full][0][even];
    double full_scale = 0;
    for (int bit = 0; bit < 7; ++bit) full_scale += units.delay_step[bit];
    options.delay_scale = 3 * Link::tick / full_scale;
    auto link = make_link(setup, options);
    Training training = bring_up(*link, full, train_words);
    Verdict verdict;
    verdict.detail = describe(training);
    if (!clean(training)) return verdict;
    link->run_words(64);
    double error = worst_centring(*link, verdict.detail);
    verdict.pass = error <= centring_limit && all_locked(*link);
    return verdict;
}

// Both rates trained, then stored-code rate changes
struct TwoRates {
    std::unique_ptr<Link> link;
    Training slow, fast;
};

TwoRates two_rates(const Context& context, const LinkOptions& options) {
    TwoRates out;
    const Setup& setup = setup_for(context, 0.0);
    if (!setup.figures.has_rate(half)) throw std::runtime_error("the figures hold no 0.8 Gb/s clock figures");
    out.link = make_link(setup, options);
    out.slow = bring_up(*out.link, half, train_words);
    out.fast = retrain(*out.link, full, train_words);
    return out;
}

bool counts_equal(Link& link, std::string& detail) {
    // Stop the clock and let the edges in flight arrive before comparing
    link.write(-1, reg::command, reg::idle);
    link.run_words(32);
    bool equal = true;
    for (int i = 0; i < link.slices(); ++i) {
        detail += ", slice " + std::to_string(i) + " TX " + std::to_string(link.tx_slots(i)) + " RX "
                  + std::to_string(link.rx_edges(i));
        equal = equal && link.tx_slots(i) == link.rx_edges(i);
    }
    return equal;
}

std::vector<std::pair<std::string, Verdict>> rate_cases(const Context& context) {
    std::vector<std::pair<std::string, Verdict>> out;
    TwoRates run = two_rates(context, case_options());
    Verdict down, up;
    std::string trained = "0.8: " + describe(run.slow) + "; 1.6: " + describe(run.fast);
    if (!clean(run.slow) || !clean(run.fast)) {
        down.detail = up.detail = trained;
        return {{"rate_down", down}, {"rate_up", up}};
    }
    Training to_slow = change_rate(*run.link, half, 20000);
    run.link->run_words(64);
    down.detail = trained + "; to 0.8: " + describe(to_slow) + statuses(*run.link);
    down.pass = clean(to_slow) && all_locked(*run.link) && !any_flagged(*run.link);
    Training to_fast = change_rate(*run.link, full, 20000);
    run.link->run_words(64);
    up.detail = "to 1.6: " + describe(to_fast) + statuses(*run.link);
    up.pass = clean(to_fast) && all_locked(*run.link) && !any_flagged(*run.link);
    return {{"rate_down", down}, {"rate_up", up}};
}

Verdict cr3_case(const Context& context) {
    // 0.8, then 1.6 with a duty error to train out, then 0.8 again
    LinkOptions options = case_options();
    options.rx_duty_error = 0.2 * Link::tick;
    TwoRates run = two_rates(context, options);
    Verdict verdict;
    verdict.detail = "0.8: " + describe(run.slow) + "; 1.6: " + describe(run.fast);
    if (!clean(run.slow) || !clean(run.fast)) return verdict;
    int duty = applied_codes(*run.link, 0).duty;
    verdict.detail += ", duty code " + std::to_string(duty);
    Training back = change_rate(*run.link, half, 20000);
    run.link->run_words(64);
    verdict.detail += "; back to 0.8: " + describe(back);
    bool locked = all_locked(*run.link) && !any_flagged(*run.link);
    bool equal = counts_equal(*run.link, verdict.detail);
    verdict.pass = clean(back) && duty != 0 && locked && equal;
    return verdict;
}

Verdict rx_late_case(Link* link, const std::string& trained) {
    Verdict verdict;
    verdict.detail = trained;
    if (!link) return verdict;
    // A restart at the same rate resets both dividers; the RX one then starts one clock cycle late
    for (int i = 0; i < link->slices(); ++i) link->skip_rx_edges(i, 2);
    Training restart = change_rate(*link, full, 20000);
    link->run_words(64);
    verdict.detail += "; restart: " + describe(restart);
    for (int i = 0; i < link->slices(); ++i)
        verdict.detail += ", slice " + std::to_string(i) + " status " + std::to_string(link->read(i, reg::status))
                          + " skipped " + std::to_string(link->tx_slots(i) - link->rx_edges(i));
    bool flagged = true;
    for (int i = 0; i < link->slices(); ++i) {
        uint16_t status = link->read(i, reg::status);
        flagged = flagged && (!link->pins(i).locked || (status & checker_flags));
    }
    verdict.pass = flagged;
    return verdict;
}

Verdict wake_cases(Link* link, const std::string& trained, bool drop, long& wake_words_out) {
    Verdict verdict;
    verdict.detail = trained;
    if (!link) return verdict;
    std::ostringstream log;
    WakeResult wake = idle_and_wake(*link, 200, log, drop);
    std::string text = log.str();
    for (char& c : text) if (c == '\n') c = ';';
    verdict.detail += "; " + text;
    if (drop) {
        verdict.pass = any_flagged(*link);
        bool every = true;
        for (int i = 0; i < link->slices(); ++i) {
            uint16_t status = link->read(i, reg::status);
            every = every && (!link->pins(i).locked || (status & checker_flags));
        }
        verdict.pass = every;
    } else {
        wake_words_out = wake.words;
        verdict.pass = wake.measured && wake.words <= 64 && wake.code_changes == 0 && !wake.flagged;
    }
    return verdict;
}

// IDLE DRAIN
// Two idles in a row, each followed by a wake. ODT and the driver must turn
// off exactly drain_words word clocks after the gate shuts on both.
Verdict idle_drain(Link* link, const std::string& trained) {
    Verdict verdict;
    verdict.detail = trained;
    if (!link) return verdict;
    int n = link->slices();
    bool pass = true;
    for (int round = 0; round < 2; ++round) {
        std::vector<long> gate_off(n, -1), odt_off(n, -1), driver_off(n, -1);
        link->write(-1, reg::command, reg::idle);
        for (long word = 0; word < 64; ++word) {
            link->run_words(1);
            for (int i = 0; i < n; ++i) {
                const Pins& pins = link->pins(i);
                if (gate_off[i] < 0 && !pins.gate_en) gate_off[i] = word;
                if (odt_off[i] < 0 && !pins.odt_en) odt_off[i] = word;
                if (driver_off[i] < 0 && !pins.drv_oe) driver_off[i] = word;
            }
        }
        verdict.detail += round == 0 ? "; first idle:" : "; second idle:";
        for (int i = 0; i < n; ++i) {
            bool shut = gate_off[i] >= 0 && odt_off[i] >= 0 && driver_off[i] >= 0;
            verdict.detail += (i ? ", slice " : " slice ") + std::to_string(i);
            if (!shut) {
                verdict.detail += " never parked";
                pass = false;
                continue;
            }
            long drain = odt_off[i] - gate_off[i];
            verdict.detail += " drains " + std::to_string(drain) + " word clocks";
            if (driver_off[i] != odt_off[i])
                verdict.detail += " (driver " + std::to_string(driver_off[i] - gate_off[i]) + ")";
            pass = pass && drain == drain_words && driver_off[i] == odt_off[i];
        }

        link->write(-1, reg::command, reg::wakeup);
        long words = 0;
        bool awake = false;
        for (; words < 256 && !awake; ++words) {
            link->run_words(1);
            awake = true;
            for (int i = 0; i < n; ++i) awake = awake && link->pins(i).state == state_ready && link->pins(i).gate_en;
        }
        verdict.detail += awake ? ", awake after " + std::to_string(words) + " word clocks" : ", not awake";
        pass = pass && awake;
        link->run_words(64);
    }
    verdict.pass = pass && all_locked(*link) && !any_flagged(*link);
    return verdict;
}

// LOCK STEP

uint16_t step_of(uint16_t status) { return (status >> 8) & 7; }

// Every slice either ready or in the failed state, within max_words
bool wait_settled(Link& link, long max_words, long& words) {
    for (words = 0; words < max_words; ++words) {
        bool settled = true;
        for (int i = 0; i < link.slices(); ++i)
            settled = settled && !(link.read(i, reg::status) & status_busy);
        if (settled && words > 0) return true;
        link.run_words(1);
    }
    return false;
}

Verdict lock_retry(Link* link, const std::string& trained) {
    Verdict verdict;
    verdict.detail = trained;
    if (!link) return verdict;

    // A restart with the RX divider one cycle late fails its lock
    for (int i = 0; i < link->slices(); ++i) link->skip_rx_edges(i, 2);
    Training failed = change_rate(*link, full, command_words);
    link->run_words(64);
    verdict.detail += "; late restart: " + describe(failed) + statuses(*link);
    bool every_failed = true;
    for (int i = 0; i < link->slices(); ++i)
        every_failed = every_failed && (link->read(i, reg::status) & status_lock_fail);
    if (!every_failed) return verdict;

    // The retry restarts cleanly, so its lock must be the outcome seen with ready
    link->write(-1, reg::mode, 0);
    link->write(-1, reg::command, reg::rate);
    int n = link->slices();
    std::vector<bool> left(n, false);
    std::vector<int> at_ready(n, -1);
    for (long w = 0; w < command_words; ++w) {
        link->run_words(1);
        bool all_seen = true;
        for (int i = 0; i < n; ++i) {
            if (at_ready[i] >= 0) continue;
            if (!link->pins(i).ready)
                left[i] = true;
            else if (left[i])
                at_ready[i] = link->read(i, reg::status);
            all_seen = all_seen && at_ready[i] >= 0;
        }
        if (all_seen) break;
    }
    link->run_words(64);
    bool outcome = true;
    std::ostringstream out;
    for (int i = 0; i < n; ++i) {
        out << "; slice " << i << " status at ready 0x" << std::hex << at_ready[i] << std::dec;
        outcome = outcome && at_ready[i] >= 0 && (at_ready[i] & (status_locked | status_lock_fail));
    }
    verdict.detail += "; retry" + out.str() + statuses(*link);
    verdict.pass = outcome && all_locked(*link) && !any_flagged(*link);
    return verdict;
}

Verdict lock_mission_seek(Link* link, const std::string& trained) {
    Verdict verdict;
    verdict.detail = trained;
    if (!link) return verdict;

    // The late RX divider keeps the checker seeking, and mission mode is
    // written as soon as the sequencer waits on it
    for (int i = 0; i < link->slices(); ++i) link->skip_rx_edges(i, 2);
    link->write(-1, reg::mode, 0);
    link->write(-1, reg::command, reg::rate);
    int n = link->slices();
    std::vector<long> written(n, -1);
    long word = 0;
    for (; word < command_words; ++word) {
        link->run_words(1);
        bool all_written = true;
        for (int i = 0; i < n; ++i) {
            if (written[i] < 0 && link->pins(i).state == state_lock && !link->pins(i).locked) {
                link->write(i, reg::mode, reg::mode_mission);
                written[i] = word;
            }
            all_written = all_written && written[i] >= 0;
        }
        if (all_written) break;
    }
    for (int i = 0; i < n; ++i)
        if (written[i] < 0) {
            verdict.detail += "; slice " + std::to_string(i) + " never waited on the lock" + statuses(*link);
            return verdict;
        }

    long words = 0;
    bool settled = wait_settled(*link, command_words, words);
    verdict.detail += "; mission mode written in the lock step, " + std::string(settled ? "settled" : "still busy")
                      + " after " + std::to_string(words) + " word clocks" + statuses(*link);
    bool timed_out = settled;
    for (int i = 0; i < n; ++i) {
        uint16_t status = link->read(i, reg::status);
        timed_out = timed_out && (status & status_timeout) && !(status & status_ready) && step_of(status) == step_lock;
    }
    verdict.pass = timed_out;
    return verdict;
}

Verdict rate_from_fail(Link* link, const std::string& trained) {
    Verdict verdict;
    verdict.detail = trained;
    if (!link) return verdict;

    // 100 word clocks without an RX byte clock fail the restart in its first step
    for (int i = 0; i < link->slices(); ++i) link->drop_bclk_rx(i, 200);
    Training failed = change_rate(*link, full, command_words);
    verdict.detail += "; restart without RX clock: " + describe(failed);
    bool every = static_cast<int>(failed.timed_out.size()) == link->slices();
    for (int step : failed.steps) every = every && step == step_start;
    if (!every) return verdict;
    link->run_words(256);

    link->write(-1, reg::mode, 0);
    link->write(-1, reg::command, reg::rate);
    link->run_words(8);
    long words = 0;
    bool settled = wait_settled(*link, command_words, words);
    link->run_words(64);
    verdict.detail += "; rate change from the failed state: " + std::string(settled ? "settled" : "still busy")
                      + " after " + std::to_string(words + 8) + " word clocks" + statuses(*link);
    bool clear = settled;
    for (int i = 0; i < link->slices(); ++i) {
        uint16_t status = link->read(i, reg::status);
        clear = clear && (status & status_ready) && !(status & status_timeout) && step_of(status) == 0;
    }
    verdict.pass = clear && all_locked(*link) && !any_flagged(*link);
    return verdict;
}

void print(const std::string& name, const Verdict& verdict) {
    std::printf("case %s: %s: %s\n", name.c_str(), verdict.pass ? "pass" : "fail", verdict.detail.c_str());
    std::fflush(stdout);
}

}  // namespace

int run_case(const std::string& name, const Values& values) {
    Context context{value(values, "figures"), value(values, "route"),
                    std::stod(value(values, "lossy-pole", "0")), std::stod(value(values, "lossy-flat-db", "0")),
                    std::stoi(value(values, "lossy-de", "1")), value(values, "lossy-variant", "route_dq"),
                    std::stod(value(values, "lossy-skin", "1")), values.count("lossy-skin") == 0};
    std::vector<std::pair<std::string, std::function<void()>>> cases;
    for (int de = 0; de < 4; ++de)
        cases.emplace_back("bringup_de" + std::to_string(de),
                           [&, de] { print("bringup_de" + std::to_string(de), bringup_at(context, de)); });
    cases.emplace_back("lossy_route", [&] { print("lossy_route", lossy_route(context)); });
    cases.emplace_back("phase_sweep", [&] { print("phase_sweep", phase_sweep(context)); });
    cases.emplace_back("two_eyes", [&] { print("two_eyes", two_eyes(context)); });
    cases.emplace_back("rate_change", [&] {
        for (auto& result : rate_cases(context)) print(result.first, result.second);
    });
    cases.emplace_back("rx_late", [&] {
        on_trained(context, "rx_late", [](Link* link, const std::string& trained) {
            print("rx_late", rx_late_case(link, trained));
        });
    });
    cases.emplace_back("bclk_rx_drop", [&] {
        on_trained(context, "bclk_rx_drop", [](Link* link, const std::string& trained) {
            long unused = 0;
            print("bclk_rx_drop", wake_cases(link, trained, true, unused));
        });
    });
    // Duty step sizes of tt, ss and ff as scales of the figures' own step
    const std::pair<const char*, double> corners[] = {{"tt", 1.0}, {"ss", 1.2}, {"ff", 0.85}};
    for (double duty : {0.2, 0.30})
        for (auto corner : corners) {
            std::string label = std::string("duty_") + (duty < 0.25 ? "020" : "030") + "_" + corner.first;
            double scale = corner.second;
            cases.emplace_back(label, [&, label, duty, scale] { print(label, duty_case(context, duty, scale)); });
        }
    for (auto corner : corners) {
        std::string label = std::string("phase_duty_") + corner.first;
        std::string figure = "centring_error_" + std::string(corner.first) + "_ui";
        double scale = corner.second;
        cases.emplace_back(label, [&, label, figure, scale] {
            print(label, phase_sweep(context, 0.2, scale, figure.c_str()));
        });
    }
    cases.emplace_back("tx_duty_3ui", [&] { print("tx_duty_3ui", tx_duty_case(context)); });
    cases.emplace_back("rate_duty", [&] { print("rate_duty", cr3_case(context)); });
    cases.emplace_back("idle_wake", [&] {
        on_trained(context, "idle_wake", [](Link* link, const std::string& trained) {
            long words = 0;
            Verdict verdict = wake_cases(link, trained, false, words);
            std::printf("wake_words = %ld\n", words);
            print("idle_wake", verdict);
        });
    });
    cases.emplace_back("idle_drain", [&] {
        on_trained(context, "idle_drain", [](Link* link, const std::string& trained) {
            print("idle_drain", idle_drain(link, trained));
        });
    });

    using LockCase = Verdict (*)(Link*, const std::string&);
    const std::pair<const char*, LockCase> lock_cases[] = {
        {"lock_retry", lock_retry}, {"lock_mission_seek", lock_mission_seek}, {"rate_from_fail", rate_from_fail}};
    for (auto lock_case : lock_cases)
        cases.emplace_back(lock_case.first, [&, lock_case] {
            on_trained(context, lock_case.first, [lock_case](Link* link, const std::string& trained) {
                print(lock_case.first, lock_case.second(link, trained));
            });
        });

    // Known answers of the lossy case's eye, kept out of "all"
    if (name == "lossy_eye_check") {
        print(name, lossy_eye_check(context));
        return 0;
    }

    struct Release {
        ~Release() { shared_link.reset(); }
    } release;
    bool found = false;
    for (auto& entry : cases) {
        if (name != "all" && name != entry.first) continue;
        found = true;
        try {
            entry.second();
        } catch (const std::exception& error) {
            std::printf("case %s: fail: could not run: %s\n", entry.first.c_str(), error.what());
            std::fflush(stdout);
        }
    }
    if (!found) throw std::runtime_error("no case named " + name);
    return 0;
}

// WAVEFORM FOR THE LANE COMPARISON

namespace {

std::vector<int> bit_list(const std::string& text, const std::string& what) {
    std::vector<int> bits;
    for (char c : text) {
        if (c == '0' || c == '1')
            bits.push_back(c - '0');
        else
            throw std::runtime_error(what + ": '" + std::string(1, c) + "' is not a bit");
    }
    if (bits.empty()) throw std::runtime_error(what + ": no bits");
    return bits;
}

}  // namespace

int waveform_mode(const Values& values) {
    Setup setup = load_setup(value(values, "figures"), value(values, "route"), value(values, "variant", "route_dq"),
                             0.0);
    const Figures& figures = setup.figures;
    Json codes = Json::parse(value(values, "codes"), "--codes");
    int de = static_cast<int>(codes.at("de").as_number());
    int ref_even = static_cast<int>(codes.at("ref_even").as_number());
    int ref_odd = static_cast<int>(codes.at("ref_odd").as_number());
    if (de < 0 || de > 3 || ref_even < 0 || ref_even > 63 || ref_odd < 0 || ref_odd > 63)
        throw std::runtime_error("--codes: a code is out of range");
    bool half_rate = codes.has("rate_half") && codes.at("rate_half").as_number() != 0;
    double ui = half_rate ? 2 * Link::tick : Link::tick;

    std::vector<int> victim = bit_list(value(values, "victim"), "--victim");
    std::vector<std::vector<int>> neighbours = {bit_list(value(values, "n1"), "--n1"),
                                                bit_list(value(values, "n2"), "--n2")};
    // Neighbour sources swing between two pad levels with a linear edge of their own
    double n_high = std::stod(value(values, "neighbour-high", std::to_string(figures.vddq)));
    double n_low = std::stod(value(values, "neighbour-low", std::to_string(0.5 * figures.vddq)));
    double n_edge = std::stod(value(values, "neighbour-edge", "50e-12"));
    double dt = std::stod(value(values, "dt", "1e-12"));
    std::string shifts = value(values, "shifts", "0:0");
    std::string out_pattern = value(values, "out");

    const Responses& responses = setup.responses;
    EdgeTable fext = make_edge_table(responses.fext, responses.dt, responses.delay, 0.6 * n_edge, 0.6 * n_edge);
    // A bench source behind z0 into z0 puts half of its emf on the pad
    auto source = [&](double pad) { return 2.0 * (pad - figures.vddq); };

    // Each shift pair is "n1:n2" in bits, the neighbours' first bit against the victim's
    std::vector<std::pair<double, double>> pairs;
    std::stringstream list(shifts);
    std::string item;
    while (std::getline(list, item, ',')) {
        auto colon = item.find(':');
        if (colon == std::string::npos) throw std::runtime_error("--shifts: '" + item + "' is not n1:n2");
        pairs.emplace_back(std::stod(item.substr(0, colon)), std::stod(item.substr(colon + 1)));
    }

    // The victim is parked high before its first bit, and bit n's source
    // edge is centred on n UI.
    SwitchedSource victim_source;
    victim_source.reset(setup.channel.tables, figures.end(de, state_high));
    int previous = 1;
    for (std::size_t n = 0; n < victim.size(); ++n) {
        int bit = victim[n];
        End end = figures.end(de, driver_state(bit, previous));
        bool rising = victim_source.rising(end);
        LaunchEdge sender = half_rate ? after_rise : sending_edge(static_cast<int>(n % 8));
        double half = 0.5 * figures.edge(de, rising) / 0.6;
        double skew = figures.launch_edge[sender][rising]
                      - 0.5 * (figures.launch_data[after_rise] + figures.launch_data[after_fall]);
        victim_source.schedule(n * ui + skew - half, end);
        previous = bit;
    }
    // The source commits its updates as it goes, so it is read forward once
    double stop = victim.size() * ui + 2e-9;
    std::vector<double> victim_wave;
    for (long i = 0; i * dt <= stop; ++i) {
        victim_source.advance(i * dt);
        victim_wave.push_back(victim_source.through(i * dt));
    }

    for (std::size_t p = 0; p < pairs.size(); ++p) {
        std::vector<Track> tracks(2);
        for (int k = 0; k < 2; ++k) {
            double shift = k == 0 ? pairs[p].first : pairs[p].second;
            tracks[k].set(-1e-6, source(n_high));
            tracks[k].reset_history();
            for (std::size_t n = 0; n < neighbours[k].size(); ++n)
                tracks[k].set((n + shift) * ui - 0.5 * n_edge, source(neighbours[k][n] ? n_high : n_low));
        }
        std::string path = out_pattern;
        auto mark = path.find("{}");
        if (mark != std::string::npos) path.replace(mark, 2, std::to_string(p));
        std::ofstream out(path);
        if (!out) throw std::runtime_error(path + ": cannot write");
        out << "time v(dq_rx) v(vref_e) v(vref_o)\n";
        char line[160];
        double vref_even = figures.reference(even, ref_even), vref_odd = figures.reference(odd, ref_odd);
        for (long i = 0; i * dt <= stop; ++i) {
            double t = i * dt;
            double v = figures.vddq + victim_wave[static_cast<std::size_t>(i)]
                       + tracks[0].evaluate(fext, t) + tracks[1].evaluate(fext, t);
            std::snprintf(line, sizeof line, "%.6e %.6e %.6e %.6e\n", t, v, vref_even, vref_odd);
            out << line;
        }
        if (!out) throw std::runtime_error(path + ": write failed");
    }

    // Where each slicer samples for these codes, from bit n's source edge
    if (values.count("timing")) {
        Rate rate = half_rate ? half : full;
        int delay = static_cast<int>(codes.at("delay").as_number());
        int range = static_cast<int>(codes.at("range").as_number());
        int duty = static_cast<int>(codes.at("duty").as_number()) & 63;
        std::ofstream out(value(values, "timing"));
        out << "{\"ui_s\": " << ui << ", \"bits\": " << victim.size() << ", \"dt_s\": " << dt;
        for (int s = 0; s < 2; ++s) {
            int edge = half_rate ? 0 : s;
            double sample = clock_arrival(figures, setup.channel, edge) - figures.launch_data[s]
                            + figures.insertion(rate, range, static_cast<Slicer>(s), delay, duty);
            out << ", \"sample_" << (s == even ? "even" : "odd") << "_s\": " << sample;
        }
        out << "}\n";
    }
    return 0;
}

int ends_mode(const Values& values) {
    double grid = std::stod(value(values, "grid", "125e-12"));
    Setup setup = load_setup(value(values, "figures"), value(values, "route"), value(values, "variant", "route"), 0.0,
                             0.0, 1.0, grid);
    const Figures& figures = setup.figures;
    int code = std::stoi(value(values, "code"));
    if (code < 0 || code > 3) throw std::runtime_error("--code: " + std::to_string(code) + " is not 0 to 3");
    std::vector<int> bits = bit_list(value(values, "bits"), "--bits");
    double ui = std::stod(value(values, "ui", "625e-12"));
    double lead = std::stod(value(values, "lead", "2e-9"));
    double dt = std::stod(value(values, "dt", "5e-12"));
    if (!(ui > 0) || !(lead >= 0) || !(dt > 0)) throw std::runtime_error("--ui, --lead and --dt must be positive");

    // Parked high before the first bit
    SwitchedSource source;
    source.reset(setup.channel.tables, figures.end(code, state_high));
    int previous = 1;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        source.schedule(lead + n * ui, figures.end(code, driver_state(bits[n], previous)));
        previous = bits[n];
    }
    double stop = lead + bits.size() * ui + 2e-9;

    std::ofstream out(value(values, "out"));
    if (!out) throw std::runtime_error(value(values, "out") + ": cannot write");
    out << "time v(far)\n";
    char line[80];
    for (long i = 0; i * dt <= stop; ++i) {
        source.advance(i * dt);
        std::snprintf(line, sizeof line, "%.6e %.6e\n", i * dt, figures.vddq + source.through(i * dt));
        out << line;
    }
    if (!out) throw std::runtime_error(value(values, "out") + ": write failed");
    return 0;
}

}  // namespace ulldq
