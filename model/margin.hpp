#pragma once

#include <vector>

namespace ulldq {

// Noise-free slicer input less reference and offset, signed so that a
// positive value decides the bit right, on a phase grid about the trained
// phase. samples[bit][k] belongs to phase (k - centre) * step.
struct Sampled {
    double step = 0;   // s
    int centre = 0;
    std::vector<std::vector<double>> samples;
};

struct Bathtub {
    double early = 0;  // s, trained phase to the early edge
    double late = 0;   // s, trained phase to the late edge
    double margin = 0; // s, twice the smaller of the two
    double rate_at_centre = 0;
};

// Error rate at a phase offset, averaged over the bits, with Gaussian
// timing jitter and voltage noise added analytically. An input within the
// slicer's sensitivity counts as an error.
double error_rate(const Sampled& sampled, double offset, double jitter_rms, double noise_rms,
                  double sensitivity);

Bathtub bathtub(const Sampled& sampled, double jitter_rms, double noise_rms, double sensitivity,
                double target = 1e-12);

// Smallest of several margins; throws on an empty list.
double worst_margin(const std::vector<double>& margins);

// A slicer's threshold (reference tap plus offset) and the final-mux phase of
// the TX bits that it samples
struct Threshold {
    double volts = 0;
    int phase = 0;
};

// Largest distance of a trimmed threshold from the mean of the nominal ones
// of its phase. Throws on an empty list, a phase other than 0 or 1, or a
// phase that no nominal threshold samples.
double worst_trim(const std::vector<Threshold>& nominal, const std::vector<Threshold>& trimmed);

}  // namespace ulldq
