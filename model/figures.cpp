#include "figures.hpp"

#include <cmath>
#include <stdexcept>

#include "json.hpp"

namespace ulldq {

namespace {

// The figures come from the nominal device, so mismatch enters as the worst
// pre-trim sigma of the slicer bench's 16 seeds over the three corners.
constexpr double slicer_sigma = 8.8e-3;

double number(const Json& parent, const std::string& key, double low, double high) {
    double value = parent.at(key).as_number();
    if (!(value >= low && value <= high))
        throw std::runtime_error(parent.at(key).where + ": " + std::to_string(value) + " is outside "
                                 + std::to_string(low) + " to " + std::to_string(high));
    return value;
}

std::vector<double> numbers(const Json& parent, const std::string& key, std::size_t count, double low,
                            double high) {
    std::vector<double> values = parent.at(key).as_numbers();
    if (values.size() != count)
        throw std::runtime_error(parent.at(key).where + ": " + std::to_string(values.size()) + " values, expected "
                                 + std::to_string(count));
    for (double value : values)
        if (!(value >= low && value <= high))
            throw std::runtime_error(parent.at(key).where + ": value " + std::to_string(value) + " is outside "
                                     + std::to_string(low) + " to " + std::to_string(high));
    return values;
}

const char* rate_name(int rate) { return rate == full ? "full" : "half"; }
const char* slicer_name(int slicer) { return slicer == even ? "even" : "odd"; }

// The line carries one clock and phase_split takes both slicer clocks from
// its output, so every delay bit moves both slicers alike, and the even
// slicer's reading serves both. A single reading after a large code step can
// catch a pulse that was in flight: at tt the odd slicer's bit-6 reading lay
// 59 ps below the even one, while a sweep of every code kept their spacing
// within 13 ps of its code-0 value above code 64.
//
// The duty adjuster moves only the falling edge, so at 1.6 Gb/s the even
// slicer takes no duty weight and each odd duty bit is read against the even
// slicer of the same setting, which also removes the deck's drift between
// settings. At 0.8 Gb/s div2 takes rising edges only and the readings are
// used as they are.
void compose(ClockUnits (&units)[2], int rate) {
    for (int s = 0; s < 2; ++s) {
        for (int bit = 0; bit < 7; ++bit) units[s].delay_step[bit] = units[even].delay[bit] - units[even].base;
        for (int bit = 0; bit < 6; ++bit) {
            if (rate == full && s == even)
                units[s].duty_step[bit] = 0;
            else if (rate == full)
                units[s].duty_step[bit] = (units[odd].duty[bit] - units[even].duty[bit])
                                          - (units[odd].base - units[even].base);
            else
                units[s].duty_step[bit] = units[s].duty[bit] - units[s].base;
        }
    }
}

}  // namespace

Figures read_figures(const std::string& path) {
    Json root = Json::read_file(path);
    Figures out;
    out.source = path;
    out.corner = root.at("corner").as_string();
    out.vddq = number(root, "vddq_v", 1.5, 2.1);

    // DRIVER
    const Json& driver = root.at("driver");
    auto high = numbers(driver, "high_v", 4, 0.5 * out.vddq, 1.1 * out.vddq);
    auto first = numbers(driver, "first_zero_v", 4, 0.0, out.vddq);
    auto held = numbers(driver, "held_zero_v", 4, 0.0, out.vddq);
    for (int code = 0; code < 4; ++code) {
        out.high[code] = high[code];
        out.first_zero[code] = first[code];
        out.held_zero[code] = held[code];
        if (!(first[code] < high[code] && held[code] < high[code]))
            throw std::runtime_error(path + ": driver levels of code " + std::to_string(code)
                                     + " put a 0 above the 1");
    }
    out.rise = 1e-12 * number(driver, "rise_ps", 1, 500);
    out.fall = 1e-12 * number(driver, "fall_ps", 1, 500);
    // Edges of each code go together or not at all. Without them every code
    // takes code 3's edges, as the driver bench gave before it measured each.
    out.edges_by_code = driver.has("rise_by_code_ps") || driver.has("fall_by_code_ps");
    if (out.edges_by_code) {
        auto rises = numbers(driver, "rise_by_code_ps", 4, 1, 500);
        auto falls = numbers(driver, "fall_by_code_ps", 4, 1, 500);
        for (int code = 0; code < 4; ++code) {
            out.code_rise[code] = 1e-12 * rises[code];
            out.code_fall[code] = 1e-12 * falls[code];
        }
        if (!(std::fabs(out.code_rise[3] - out.rise) <= 0.05e-12 && std::fabs(out.code_fall[3] - out.fall) <= 0.05e-12))
            throw std::runtime_error(path + ": code 3's edges differ from rise_ps and fall_ps");
    } else {
        out.code_rise.fill(out.rise);
        out.code_fall.fill(out.fall);
    }

    // LAUNCH
    for (int edge = 0; edge < 2; ++edge) {
        std::string head = edge == after_rise ? "launch_full_after_rise" : "launch_full_after_fall";
        out.launch_data[edge] = 1e-12 * number(driver, head + "_ps", 0, 2000);
        out.launch_edge[edge][1] = 1e-12 * number(driver, head + "_rise_ps", 0, 2000);
        out.launch_edge[edge][0] = 1e-12 * number(driver, head + "_fall_ps", 0, 2000);
    }
    // The side that drives must be far stronger than the side that is off,
    // so a state read with its legs swapped fails here.
    const char* states[] = {"high", "rise", "fall", "held"};
    for (int state = 0; state < 4; ++state) {
        auto up = numbers(driver, std::string("pullup_") + states[state] + "_ohm", 4, 1.0, 1e13);
        auto down = numbers(driver, std::string("pulldown_") + states[state] + "_ohm", 4, 1.0, 1e13);
        for (int code = 0; code < 4; ++code) {
            out.pull_up[code][state] = up[code];
            out.pull_down[code][state] = down[code];
            bool one = state == state_high || state == state_rise;
            double driving = one ? up[code] : down[code], off = one ? down[code] : up[code];
            if (!(driving < 1000 && off > 100 * driving))
                throw std::runtime_error(path + ": the " + states[state] + " state of code " + std::to_string(code)
                                         + " does not drive with its " + (one ? "pull-up" : "pull-down"));
        }
    }
    out.driver_cap = 1e-15 * number(driver, "pad_cap_ff", 0, 2000);
    const Json& odt = root.at("odt");
    out.odt = number(odt, "r_ohm", 10, 200);
    out.odt_cap = 1e-15 * number(odt, "pad_cap_ff", 0, 2000);

    out.launch_clock[0] = 1e-12 * number(driver, "launch_clock_rise_ps", 0, 2000);
    out.launch_clock[1] = 1e-12 * number(driver, "launch_clock_fall_ps", 0, 2000);

    // SLICER
    const Json& slicer = root.at("slicer");
    out.offset = 1e-3 * number(slicer, "offset_mv", -100, 100);
    out.offset_sigma = slicer_sigma;
    if (slicer.has("seed_offsets_mv")) {
        std::vector<double> seeds = slicer.at("seed_offsets_mv").as_numbers();
        if (seeds.empty()) throw std::runtime_error(slicer.at("seed_offsets_mv").where + ": no seed");
        for (double mv : seeds) {
            if (!(mv >= -100 && mv <= 100))
                throw std::runtime_error(slicer.at("seed_offsets_mv").where + ": " + std::to_string(mv)
                                         + " mV is outside -100 to 100");
            out.seed_offsets.push_back(1e-3 * mv);
        }
    }
    out.sensitivity = 1e-3 * number(slicer, "sensitivity_mv", 0, 50);
    out.aperture = 1e-12 * number(slicer, "aperture_ps", -200, 200);

    // LADDER
    const Json& ladder = root.at("ladder");
    out.taps[even] = numbers(ladder, "taps_even_v", 64, 0.0, out.vddq);
    out.taps[odd] = numbers(ladder, "taps_odd_v", 64, 0.0, out.vddq);
    out.settle_full = 1e-9 * number(ladder, "settle_full_ns", 0.1, 1000);

    // CLOCK UNITS
    // The 0.8 Gb/s figures may be absent as a whole; the 1.6 Gb/s ones must be there.
    const Json& clock = root.at("clock");
    for (int rate = 0; rate < 2; ++rate) {
        std::string prefix = std::string("ins_") + rate_name(rate) + "_r";
        bool any = false;
        for (auto& member : clock.members) any = any || member.first.rfind(prefix, 0) == 0;
        if (!any) {
            if (rate == full) throw std::runtime_error(path + ": clock has no ins_full_ figures");
            continue;
        }
        for (int range = 0; range < 2; ++range)
            for (int s = 0; s < 2; ++s) {
                std::string head = prefix + std::to_string(range) + "_";
                std::string tail = std::string("_") + slicer_name(s) + "_ps";
                ClockUnits& units = out.units[rate][range][s];
                units.base = 1e-12 * number(clock, head + "base" + tail, 0, 20000);
                for (int bit = 0; bit < 7; ++bit)
                    units.delay[bit] = 1e-12 * number(clock, head + "dly" + std::to_string(bit) + tail, 0, 20000);
                for (int bit = 0; bit < 6; ++bit)
                    units.duty[bit] = 1e-12 * number(clock, head + "duty" + std::to_string(bit) + tail, 0, 20000);
                units.present = true;
            }
        for (int range = 0; range < 2; ++range) compose(out.units[rate][range], rate);
    }

    // The unit decks drive the RX pads from ideal sources. The pair deck
    // gives where the rate mux output lands behind the whole forwarded pair,
    // and the link takes its difference from the model's own arrival.
    const char* pair_keys[] = {"mux_full_even_ps", "mux_full_odd_ps", "pair_mux_phase_full_ps"};
    int found = 0;
    for (const char* key : pair_keys) found += clock.has(key);
    if (found != 0 && found != 3)
        throw std::runtime_error(path + ": clock has " + std::to_string(found) + " of the three pair figures");
    if (found == 3) {
        out.pair_present = true;
        for (int s = 0; s < 2; ++s)
            out.mux_delay[s] = 1e-12 * number(clock, std::string("mux_full_") + slicer_name(s) + "_ps", 0, 20000);
        out.pair_phase = 1e-12 * number(clock, "pair_mux_phase_full_ps", 0, 1250);
    }
    return out;
}

DriverState driver_state(int bit, int previous) {
    if (bit) return previous ? state_high : state_rise;
    return previous ? state_fall : state_held;
}

End Figures::end(int code, DriverState state) const {
    double up = 1.0 / pull_up.at(code & 3)[state], down = 1.0 / pull_down.at(code & 3)[state];
    return End{vddq * up / (up + down) - vddq, 1.0 / (up + down), code & 3};
}

bool Figures::has_rate(Rate rate) const {
    return units[rate][0][0].present;
}

double Figures::insertion(Rate rate, int range, Slicer slicer, int delay, int duty) const {
    const ClockUnits& units = this->units[rate][range & 1][slicer];
    if (!units.present) throw std::runtime_error(source + ": no clock figures for this rate");

    // The line and the duty adjuster are built of identical units, so each
    // set bit adds its own measured step to the code-0 delay.
    double total = units.base;
    for (int bit = 0; bit < 7; ++bit)
        if ((delay >> bit) & 1) total += units.delay_step[bit];
    for (int bit = 0; bit < 6; ++bit)
        if ((duty >> bit) & 1) total += units.duty_step[bit];
    return total + aperture;
}

double Figures::reference(Slicer slicer, int code) const {
    return taps[slicer].at(static_cast<std::size_t>(code & 63));
}

double Figures::settle_tau() const {
    double span = std::fabs(taps[even][63] - taps[even][0]);
    return settle_full / std::log(std::max(span / 1e-3, 2.0));
}

}  // namespace ulldq
