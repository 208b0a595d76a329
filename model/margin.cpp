#include "margin.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace ulldq {

namespace {

double q_function(double z) { return 0.5 * std::erfc(z / std::sqrt(2.0)); }

double normal_cdf(double z) { return 0.5 * std::erfc(-z / std::sqrt(2.0)); }

struct Kernel {
    double h = 0;
    std::vector<double> offsets;
    std::vector<double> weights;
};

Kernel jitter_kernel(double step, double jitter_rms) {
    Kernel kernel;
    kernel.h = step / 4;
    if (!(jitter_rms > 0)) {
        kernel.offsets = {0.0};
        kernel.weights = {1.0};
        return kernel;
    }
    int reach = static_cast<int>(std::ceil(8.5 * jitter_rms / kernel.h));
    for (int j = -reach; j <= reach; ++j) {
        double x = j * kernel.h;
        double low = j == -reach ? 0.0 : normal_cdf((x - 0.5 * kernel.h) / jitter_rms);
        double high = j == reach ? 1.0 : normal_cdf((x + 0.5 * kernel.h) / jitter_rms);
        kernel.offsets.push_back(x);
        kernel.weights.push_back(high - low);
    }
    return kernel;
}

double interpolate(const std::vector<double>& values, double position) {
    if (position < 0 || position > static_cast<double>(values.size() - 1)) return -INFINITY;
    std::size_t index = static_cast<std::size_t>(position);
    if (index + 1 >= values.size()) return values.back();
    double frac = position - static_cast<double>(index);
    return values[index] + frac * (values[index + 1] - values[index]);
}

double rate_with(const Sampled& sampled, const Kernel& kernel, double offset, double noise_rms,
                 double sensitivity) {
    double total = 0;
    for (const std::vector<double>& bit : sampled.samples) {
        double rate = 0;
        for (std::size_t j = 0; j < kernel.offsets.size(); ++j) {
            double position = sampled.centre + (offset + kernel.offsets[j]) / sampled.step;
            double over = interpolate(bit, position) - sensitivity;
            double miss;
            if (noise_rms > 0) {
                double z = over / noise_rms;
                miss = z > 9.5 ? 0.0 : q_function(z);
            } else {
                miss = over > 0 ? 0.0 : (over < 0 ? 1.0 : 0.5);
            }
            rate += kernel.weights[j] * miss;
        }
        total += rate;
    }
    return total / static_cast<double>(sampled.samples.size());
}

void check(const Sampled& sampled) {
    if (sampled.samples.empty()) throw std::runtime_error("bathtub: no sampled bits");
    if (!(sampled.step > 0)) throw std::runtime_error("bathtub: phase step is not positive");
    for (const auto& bit : sampled.samples)
        if (bit.size() != sampled.samples[0].size() || sampled.centre < 0
            || sampled.centre >= static_cast<int>(bit.size()))
            throw std::runtime_error("bathtub: sampled bits differ in length or miss the trained phase");
}

}  // namespace

double error_rate(const Sampled& sampled, double offset, double jitter_rms, double noise_rms,
                  double sensitivity) {
    check(sampled);
    Kernel kernel = jitter_kernel(sampled.step, jitter_rms);
    return rate_with(sampled, kernel, offset, noise_rms, sensitivity);
}

Bathtub bathtub(const Sampled& sampled, double jitter_rms, double noise_rms, double sensitivity,
                double target) {
    check(sampled);
    Kernel kernel = jitter_kernel(sampled.step, jitter_rms);
    Bathtub out;
    out.rate_at_centre = rate_with(sampled, kernel, 0.0, noise_rms, sensitivity);
    if (out.rate_at_centre >= target) return out;

    // Walk out from the trained phase on each side to the first point at or
    // above the target, and place the edge by interpolating log rate.
    double floor_rate = 1e-300;
    int points = static_cast<int>(sampled.samples[0].size());
    double limit[2] = {sampled.centre * sampled.step, (points - 1 - sampled.centre) * sampled.step};
    double edge[2];
    for (int side = 0; side < 2; ++side) {
        double sign = side == 0 ? -1.0 : 1.0;
        double last_distance = 0, last_rate = out.rate_at_centre;
        edge[side] = limit[side];
        for (int k = 1; k * kernel.h <= limit[side] + 1e-18; ++k) {
            double distance = k * kernel.h;
            double rate = rate_with(sampled, kernel, sign * distance, noise_rms, sensitivity);
            if (rate >= target) {
                double a = std::log(std::max(last_rate, floor_rate));
                double b = std::log(std::max(rate, floor_rate));
                double frac = (std::log(target) - a) / (b - a);
                edge[side] = last_distance + std::clamp(frac, 0.0, 1.0) * kernel.h;
                break;
            }
            last_distance = distance;
            last_rate = rate;
        }
    }
    out.early = edge[0];
    out.late = edge[1];
    out.margin = 2 * std::min(out.early, out.late);
    return out;
}

double worst_trim(const std::vector<Threshold>& nominal, const std::vector<Threshold>& trimmed) {
    if (nominal.empty() || trimmed.empty()) throw std::runtime_error("no thresholds to compare");
    double sum[2] = {0, 0};
    int count[2] = {0, 0};
    for (const Threshold& t : nominal) {
        if (t.phase != 0 && t.phase != 1) throw std::runtime_error("a nominal threshold has no phase 0 or 1");
        if (!std::isfinite(t.volts)) throw std::runtime_error("a nominal threshold is not finite");
        sum[t.phase] += t.volts;
        ++count[t.phase];
    }
    double worst = 0;
    for (const Threshold& t : trimmed) {
        if (t.phase != 0 && t.phase != 1) throw std::runtime_error("a trimmed threshold has no phase 0 or 1");
        if (!std::isfinite(t.volts)) throw std::runtime_error("a trimmed threshold is not finite");
        if (count[t.phase] == 0)
            throw std::runtime_error("no nominal threshold samples phase " + std::to_string(t.phase));
        worst = std::max(worst, std::fabs(t.volts - sum[t.phase] / count[t.phase]));
    }
    return worst;
}

double worst_margin(const std::vector<double>& margins) {
    if (margins.empty()) throw std::runtime_error("no margins to take the worst of");
    double worst = margins[0];
    for (double margin : margins) worst = std::min(worst, margin);
    return worst;
}

}  // namespace ulldq
