#include "scenario.hpp"

#include <algorithm>
#include <cmath>
#include <ostream>
#include <sstream>
#include <stdexcept>

namespace ulldq {

std::string Codes::json() const {
    std::ostringstream out;
    out << "{\"de\": " << de << ", \"ref_even\": " << ref_even << ", \"ref_odd\": " << ref_odd
        << ", \"delay\": " << delay << ", \"range\": " << range << ", \"duty\": " << duty
        << ", \"rate_half\": " << rate_half << "}";
    return out.str();
}

Codes applied_codes(const Link& link, int slice) {
    const Pins& pins = link.pins(slice);
    Codes codes;
    codes.de = pins.de;
    codes.ref_even = pins.ref_even;
    codes.ref_odd = pins.ref_odd;
    codes.delay = pins.delay;
    codes.range = pins.range;
    codes.duty = pins.duty >= 32 ? pins.duty - 64 : pins.duty;
    codes.rate_half = pins.rate_half;
    return codes;
}

// TRAINING

Training wait_trained(Link& link, long max_words, const WordHook& each_word) {
    Training out;
    long start = link.now_tick();
    while ((link.now_tick() - start) / Link::ticks_per_word < max_words) {
        if (each_word) {
            link.run_words(1);
            each_word((link.now_tick() - start) / Link::ticks_per_word);
        } else {
            link.run_words(16);
        }
        bool settled = true;
        for (int i = 0; i < link.slices(); ++i)
            settled = settled && (link.pins(i).ready || link.pins(i).timeout);
        if (settled) break;
    }
    out.words = (link.now_tick() - start) / Link::ticks_per_word;
    out.all_ready = true;
    for (int i = 0; i < link.slices(); ++i) {
        if (!link.pins(i).ready) out.all_ready = false;
        if (link.pins(i).timeout) {
            out.timed_out.push_back(i);
            out.steps.push_back(link.pins(i).timeout_step);
        }
    }
    return out;
}

Training bring_up(Link& link, long max_words) {
    link.set_reset(true);
    link.run_words(4);
    link.set_reset(false);
    link.run_words(4);
    link.write(-1, reg::command, reg::bringup);
    return wait_trained(link, max_words);
}

// MISSION DATA

void start_mission(Link& link, uint64_t seed) {
    link.set_tx_word([seed](int slice, long word) {
        uint64_t x = seed + 0x9e3779b97f4a7c15ull * (static_cast<uint64_t>(slice) * 1000003ull + word + 1);
        x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ull;
        x = (x ^ (x >> 27)) * 0x94d049bb133111ebull;
        return static_cast<uint16_t>((x ^ (x >> 31)) & 0xffff);
    });
    for (int i = 0; i < link.slices(); ++i)
        link.write(i, reg::mode, (link.pins(i).rate_half ? reg::mode_half : 0) | reg::mode_mission);
    link.run_words(16);
}

// WORD LOG

void WordLog::record(Link& link) {
    int n = link.slices();
    if (tx_.empty()) {
        tx_.resize(n);
        rx_.resize(n);
    }
    for (int i = 0; i < n; ++i) {
        tx_[i].push_back(link.word_byte(i, 0));
        tx_[i].push_back(link.word_byte(i, 1));
        const Pins& pins = link.pins(i);
        rx_[i].push_back(pins.rx_valid ? pins.rx_word : -1);
    }
}

namespace {

long tx_word(const std::vector<long>& bytes, long word, int pairing) {
    long first = 2 * word + pairing;
    if (word < 0 || first + 1 >= static_cast<long>(bytes.size())) return -1;
    if (bytes[first] < 0 || bytes[first + 1] < 0) return -1;
    return bytes[first] | (bytes[first + 1] << 8);
}

}  // namespace

int WordLog::latency(int slice, int span) const {
    const std::vector<long>& rx = rx_.at(slice);
    long last = static_cast<long>(rx.size()) - 1;
    for (int pairing = 0; pairing < 2; ++pairing)
        for (int lag = 0; lag < 32; ++lag) {
            int compared = 0;
            bool equal = true;
            for (long w = last - span + 1; w <= last && equal; ++w) {
                if (w < 0 || rx[w] < 0) continue;
                long sent = tx_word(tx_.at(slice), w - lag, pairing);
                if (sent < 0) continue;
                ++compared;
                equal = sent == rx[w];
            }
            if (equal && compared >= span / 2) return 100 * pairing + lag;
        }
    return -1;
}

bool WordLog::matches(int slice, long word, int latency) const {
    if (latency < 0) return false;
    const std::vector<long>& rx = rx_.at(slice);
    if (word < 0 || word >= static_cast<long>(rx.size()) || rx[word] < 0) return false;
    long sent = tx_word(tx_.at(slice), word - latency % 100, latency / 100);
    return sent >= 0 && sent == rx[word];
}

}  // namespace ulldq

namespace ulldq {

// SET-UP

void scale_skin(Route& route, double scale) {
    if (!(scale > 0) || !std::isfinite(scale)) throw std::runtime_error("skin scale must be a positive number");
    for (LossSection& section : route.sections)
        for (auto& [r, l] : section.skin) {
            r *= scale;
            l *= scale;
        }
}

Setup load_setup(const std::string& figures_path, const std::string& route_path, const std::string& variant,
                 double extra_pole, double flat_loss_db, double skin_scale, double grid) {
    Setup setup;
    setup.figures = read_figures(figures_path);
    Route route = read_route(route_path, variant);
    scale_skin(route, skin_scale);
    double z0 = route.z0;
    double w = 2 * 3.14159265358979323846 * 800e6;
    setup.loss_db = loss_db(route, z0, z0, 800e6) + flat_loss_db
                    + 10 * std::log10(1 + w * w * extra_pole * extra_pole);

    // The route ends in the ODT, both ends carry the die's own pad capacitance,
    // and every driver end is solved through one table set behind z0
    route.die_near = setup.figures.driver_cap;
    route.die_far = setup.figures.odt_cap;
    setup.responses = step_responses(route, z0, setup.figures.odt, 2e-12, 1.2e-6);
    const Responses& responses = setup.responses;
    setup.channel = make_channel(responses.through, responses.fext, responses.current, responses.dt,
                                 responses.delay, z0, z0, setup.figures, extra_pole, flat_loss_db, grid);

    // The pair deck runs on the nominal route, so a lossier route keeps the
    // nominal route's error and adds its own change of arrival.
    if (setup.figures.pair_present) {
        bool nominal = variant == "route_dq" && extra_pole == 0 && flat_loss_db == 0 && skin_scale == 1;
        const Channel& reference =
            nominal ? setup.channel : load_setup(figures_path, route_path, "route_dq", 0.0, 0.0, 1.0, grid).channel;
        setup.channel.arrival_error = arrival_errors(setup.figures, reference);
    }
    return setup;
}

int ui_codes(const Link& link, Rate rate) {
    const ClockUnits& units = link.figures().units[rate][rate == half ? 1 : 0][even];
    double full_scale = 0;
    for (int bit = 0; bit < 7; ++bit) full_scale += units.delay_step[bit];
    double step = link.options().delay_scale * full_scale / 127.0;
    double ui = rate == half ? 2 * Link::tick : Link::tick;
    return std::clamp(static_cast<int>(std::lround(ui / step)), 1, 255);
}

int prbs_next(int state) {
    return (((state >> 1) ^ state) & 1) << 6 | state >> 1;
}

namespace {

// PRBS7 state after `steps` bits from the reset state
int prbs_state(int steps) {
    int state = 0x7f;
    for (int k = 0; k < steps; ++k) state = prbs_next(state);
    return state;
}

void configure(Link& link, Rate rate, int de) {
    // Neighbours train 48 bits apart in the sequence, as far as 16 slices allow
    for (int i = 0; i < link.slices(); ++i) link.write(i, reg::seed, prbs_state((48 * i) % 127));
    link.write(-1, reg::bank(0, reg::ui), ui_codes(link, full));
    if (link.figures().has_rate(half)) link.write(-1, reg::bank(1, reg::ui), ui_codes(link, half));
    if (de >= 0) link.write(-1, reg::bank(rate, reg::de), de);
    link.write(-1, reg::mode, rate == half ? reg::mode_half : 0);
}

}  // namespace

Training bring_up(Link& link, Rate rate, long max_words, int de, const WordHook& each_word) {
    link.set_reset(true);
    link.run_words(4);
    link.set_reset(false);
    link.run_words(4);
    configure(link, rate, de);
    link.write(-1, reg::command, reg::bringup);
    if (!each_word) {
        link.run_words(8);
        return wait_trained(link, max_words);
    }
    for (long word = 1; word <= 8; ++word) {
        link.run_words(1);
        each_word(word);
    }
    return wait_trained(link, max_words, [&](long word) { each_word(word + 8); });
}

Training retrain(Link& link, Rate rate, long max_words) {
    link.write(-1, reg::mode, rate == half ? reg::mode_half : 0);
    link.write(-1, reg::command, reg::bringup);
    link.run_words(8);
    return wait_trained(link, max_words);
}

Training change_rate(Link& link, Rate rate, long max_words) {
    link.write(-1, reg::mode, rate == half ? reg::mode_half : 0);
    link.write(-1, reg::command, reg::rate);
    link.run_words(8);
    return wait_trained(link, max_words);
}

// IDLE AND WAKE

WakeResult idle_and_wake(Link& link, long idle_words, std::ostream& log, bool drop_in_idle) {
    WakeResult out;
    int n = link.slices();
    WordLog words;
    for (int w = 0; w < 64; ++w) {
        link.run_words(1);
        words.record(link);
    }
    std::vector<int> latency(n);
    std::vector<Codes> before(n);
    std::vector<uint16_t> rotation(n);
    for (int i = 0; i < n; ++i) {
        latency[i] = words.latency(i, 48);
        before[i] = applied_codes(link, i);
        rotation[i] = link.read(i, reg::bank(link.pins(i).rate_half, reg::rotation));
        if (latency[i] < 0) log << "wake: slice " << i << " shows no steady latency before idle\n";
    }

    link.write(-1, reg::command, reg::idle);
    for (long w = 0; w < idle_words; ++w) {
        link.run_words(1);
        words.record(link);
    }
    if (drop_in_idle)
        for (int i = 0; i < n; ++i) link.drop_bclk_rx(i, 1);
    link.write(-1, reg::command, reg::wakeup);
    long exit_word = words.words();   // the write lands on this word clock
    std::vector<long> first(n, -1);
    for (int w = 0; w < 256; ++w) {
        link.run_words(1);
        words.record(link);
        for (int i = 0; i < n; ++i)
            if (first[i] < 0 && words.matches(i, words.words() - 1, latency[i])) first[i] = words.words() - 1;
    }

    out.measured = true;
    for (int i = 0; i < n; ++i) {
        if (first[i] < 0 || latency[i] < 0) {
            out.measured = false;
            log << "wake: slice " << i << " never showed a correct word\n";
            continue;
        }
        out.words = std::max(out.words, first[i] - exit_word + 1);
        Codes after = applied_codes(link, i);
        uint16_t rotation_after = link.read(i, reg::bank(link.pins(i).rate_half, reg::rotation));
        int changes = (after.de != before[i].de) + (after.ref_even != before[i].ref_even)
                      + (after.ref_odd != before[i].ref_odd) + (after.delay != before[i].delay)
                      + (after.range != before[i].range) + (after.duty != before[i].duty)
                      + (after.rate_half != before[i].rate_half) + (rotation_after != rotation[i]);
        out.code_changes += changes;
        if (!link.pins(i).locked) out.flagged = true;
        log << "wake: slice " << i << " first correct word " << first[i] - exit_word + 1 << " word clocks after exit, "
            << changes << " codes changed, locked " << link.pins(i).locked << "\n";
    }
    return out;
}

}  // namespace ulldq
