#pragma once

#include <array>
#include <string>
#include <vector>

#include "channel.hpp"

namespace ulldq {

enum Rate { full = 0, half = 1 };
enum Slicer { even = 0, odd = 1 };
// A 1 after a 1, a 1 after a 0, a 0 after a 1, a 0 after a 0
enum DriverState { state_high = 0, state_rise = 1, state_fall = 2, state_held = 3 };
// The gated-clock edge that sends a bit through the serialiser's final mux
enum LaunchEdge { after_rise = 0, after_fall = 1 };

DriverState driver_state(int bit, int previous);

// The final mux passes d0, d2, d4 and d6 while gclk is low and d1, d3, d5
// and d7 while it is high, so the even bits of a byte leave after a fall.
constexpr LaunchEdge sending_edge(int bit_in_byte) { return bit_in_byte % 2 ? after_rise : after_fall; }

struct ClockUnits {
    bool present = false;
    double base = 0;                  // s, code 0, duty 0
    std::array<double, 7> delay{};    // s, delay code 1 << bit, duty 0
    std::array<double, 6> duty{};     // s, duty code with only that bit set, delay 0

    // Composition weights on base, set by read_figures
    std::array<double, 7> delay_step{};
    std::array<double, 6> duty_step{};
};

struct Figures {
    std::string source;               // file it came from
    std::string corner;
    double vddq = 0;                  // V

    // DRIVER, pad levels into exactly 40 ohm, per de-emphasis code
    std::array<double, 4> high{};     // V
    std::array<double, 4> first_zero{};
    std::array<double, 4> held_zero{};
    double rise = 0;                  // s, 20 to 80 %, code 3
    double fall = 0;
    std::array<double, 4> code_rise{};   // s, 20 to 80 %, per de-emphasis code
    std::array<double, 4> code_fall{};
    bool edges_by_code = false;       // false where the file gives code 3's edges alone

    // DRIVER AND ODT ENDS
    std::array<std::array<double, 4>, 4> pull_up{};    // ohm, [code][state]
    std::array<std::array<double, 4>, 4> pull_down{};  // ohm, [code][state]
    double driver_cap = 0;            // F, device capacitance at the pad
    double odt = 0;                   // ohm
    double odt_cap = 0;               // F

    // LAUNCH AT 1.6 GB/S, gated clock edge to the TX pad
    std::array<double, 2> launch_data{};   // s, [LaunchEdge], mean of the pad's two edges
    std::array<std::array<double, 2>, 2> launch_edge{};  // s, [LaunchEdge][rising], pad crossing of each edge
    std::array<double, 2> launch_clock{};  // s, rising and falling forwarded-clock edge

    // SLICER
    double offset = 0;                // V, nominal device, before trim
    double offset_sigma = 0;          // V, mismatch before trim
    std::vector<double> seed_offsets; // V, before trim, one a mismatch seed of the slicer bench; may be empty
    double sensitivity = 0;           // V
    double aperture = 0;              // s, clock edge to the instant sampled

    // LADDER
    std::array<std::vector<double>, 2> taps;   // V, 64 a selector
    double settle_full = 0;           // s, full-scale change to 1 mV

    // CLOCK PATH, RX pad to each slicer's clock edge: [rate][range][slicer]
    ClockUnits units[2][2][2];
    // Behind the idealised pads and behind the whole forwarded pair, at
    // 1.6 Gb/s, duty 0, [slicer]; pair_present is false where the file has neither
    bool pair_present = false;
    std::array<double, 2> mux_delay{};    // s, RX pad crossing to the rate mux output
    double pair_phase = 0;                // s, gated-clock edge to the rate mux output within one clock period, mean of both slicers

    bool has_rate(Rate rate) const;
    End end(int code, DriverState state) const;
    double edge(int code, bool rising) const { return rising ? code_rise.at(code & 3) : code_fall.at(code & 3); }
    // RX pad to the instant the slicer samples, composed from the unit weights
    double insertion(Rate rate, int range, Slicer slicer, int delay, int duty) const;
    double reference(Slicer slicer, int code) const;
    double settle_tau() const;
};

// Throws std::runtime_error naming the file and key for anything missing,
// garbled or out of range.
Figures read_figures(const std::string& path);

}  // namespace ulldq
