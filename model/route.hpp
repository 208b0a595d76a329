#pragma once

#include <complex>
#include <string>
#include <vector>

namespace ulldq {

// ELEMENT LIST
struct LossSection {
    std::string name;
    double rdc = 0;                                     // ohm
    std::vector<std::pair<double, double>> skin;        // parallel R (ohm) and L (H), cells in series
    std::vector<std::pair<double, double>> dielectric;  // series R (ohm) and C (F), branches to ground
};

struct Element {
    enum Kind { inductor, capacitor, loss };
    Kind kind = inductor;
    double value = 0;   // H in series, or F to ground
    double mutual = 0;  // F to each neighbour, capacitors only
    int section = -1;   // index into Route::sections, loss only
};

// Victim and neighbours run element by element in step. The i-th inductor
// of the victim couples to the i-th inductor of each neighbour with
// coupling_l, and the two neighbours do not couple to each other.
struct Route {
    std::string variant;
    double z0 = 0;                   // ohm
    double cpad = 0;                 // F, at each end of every conductor
    double die_near = 0;             // F, device capacitance beside the near pads
    double die_far = 0;              // F, beside the far pads
    double coupling_l = 0;           // Lm / L
    double coupling_c = 0;           // Cm / C
    std::vector<LossSection> sections;
    std::vector<Element> victim;     // near end first
    std::vector<Element> neighbour;  // both neighbours alike
};

// The variant is a subcircuit of the route netlists: route_dq and
// route_dq_13db are the data line with its two neighbours, route and
// route_13db the single lines (their neighbours are uncoupled, so fext is 0).
// Throws std::runtime_error on a missing or garbled file.
Route read_route(const std::string& path, const std::string& variant);

// RESPONSES
struct Responses {
    double dt;                    // s, grid step
    double delay;                 // s, bulk delay taken out
    std::vector<double> through;  // victim far-end step response to a 1 V source step, from t = 0
    std::vector<double> fext;     // victim far-end step response to a 1 V step on one neighbour's source
    std::vector<double> current;  // A, victim near-end current for a 1 V source step, from t = 0, no delay out,
                                  // empty for a source of 0 ohm
};

// Every conductor has r_source at its near end and r_load at its far end
// (r_load may be infinite), with the pads inside both.
Responses step_responses(const Route& route, double r_source, double r_load, double dt, double span);

// One set of responses for each source resistance, on one time grid with one
// delay taken out, for a driver that switches its resistance
std::vector<Responses> step_responses(const Route& route, const std::vector<double>& r_sources, double r_load,
                                      double dt, double span);

struct Transfer {
    std::complex<double> through;  // victim far end over the victim's source voltage
    std::complex<double> fext;     // victim far end over one neighbour's source voltage
    std::complex<double> near;     // victim near end over the victim's source voltage
};

Transfer transfer(const Route& route, double r_source, double r_load, double freq);
std::vector<Transfer> transfers(const Route& route, const std::vector<double>& r_sources, double r_load, double freq);

// Insertion loss at freq, in dB, against the resistive divider of the two ends
double loss_db(const Route& route, double r_source, double r_load, double freq);

// Response to a 1 V pulse of the given number of samples, from a step response
std::vector<double> pulse_response(const std::vector<double>& step, std::size_t width);

// Uncoupled line of equal series R and shunt C cells (R/2, C, R/2), for the RC check
Route rc_line(double r_total, double c_total, int cells);

}  // namespace ulldq
