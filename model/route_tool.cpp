#include "route.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: route_tool step|pulse ELEMENTS VARIANT [--rs R] [--rl R] [--dt S] [--span S] [--width S] [--edge S] [--cpad F]\n"
    "       route_tool loss ELEMENTS VARIANT [--rs R] [--rl R] [--freq HZ] [--cpad F]\n"
    "       route_tool pulse-error ELEMENTS VARIANT WAVES [--start S] [--rs R] [--rl R] [--dt S] [--width S] [--edge S]\n"
    "       route_tool rc-check [--cells N] [--dt S] [--span S]\n";

// RC check line, 1 cm of the distributed RC line of "Driver Pre-emphasis
// Techniques for On-Chip Global Buses", section 2 (240 ohm/cm, 2.5 pF/cm)
constexpr double rc_ohm = 240.0;
constexpr double rc_farad = 2.5e-12;

struct Options {
    std::vector<std::string> positional;
    std::map<std::string, double> values{{"rs", 40.0}, {"rl", 40.0}, {"dt", 1e-12}, {"span", 20e-9},
                                         {"width", 625e-12}, {"edge", 50e-12}, {"freq", 800e6},
                                         {"start", 100e-12}, {"cells", 400}};
    std::set<std::string> given;
    bool cpad_given = false;
    double cpad = 0;

    double operator[](const std::string& key) const { return values.at(key); }
};

double parse_number(const std::string& text) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size())
        throw std::runtime_error("not a number: '" + text + "'");
    return value;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 2; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg.rfind("--", 0) != 0) {
            options.positional.push_back(arg);
            continue;
        }
        if (i + 1 >= argc)
            throw std::runtime_error("option " + arg + " needs a value");
        const std::string key = arg.substr(2);
        const double value = parse_number(argv[++i]);
        options.given.insert(key);
        if (key == "cpad") {
            options.cpad_given = true;
            options.cpad = value;
        } else if (options.values.count(key)) {
            options.values[key] = value;
        } else {
            throw std::runtime_error("unknown option " + arg);
        }
    }
    return options;
}

ulldq::Route load(const Options& options) {
    if (options.positional.size() < 2)
        throw std::runtime_error("expected ELEMENTS and VARIANT");
    ulldq::Route route = ulldq::read_route(options.positional[0], options.positional[1]);
    if (options.cpad_given)
        route.cpad = options.cpad;
    return route;
}

std::size_t samples_of(double time, double dt) {
    return static_cast<std::size_t>(std::llround(time / dt));
}

// Response to a pulse with linear edges. Each edge is the running mean of
// the step response over the edge, and the width runs from edge start to
// edge start.
std::vector<double> trapezoid_response(const std::vector<double>& step, std::size_t edge, std::size_t width) {
    std::vector<double> ramp(step.size());
    auto at = [&](std::ptrdiff_t i) { return i < 0 ? 0.0 : step[static_cast<std::size_t>(i)]; };
    for (std::size_t i = 0; i < step.size(); ++i) {
        if (edge == 0) {
            ramp[i] = step[i];
            continue;
        }
        const auto n = static_cast<std::ptrdiff_t>(i), m = static_cast<std::ptrdiff_t>(edge);
        double sum = 0;
        for (std::ptrdiff_t j = 0; j <= m; ++j)
            sum += at(n - j);
        ramp[i] = (sum - 0.5 * (at(n) + at(n - m))) / static_cast<double>(m);
    }
    return ulldq::pulse_response(ramp, width);
}

// COMMANDS
int run_step(const Options& options, bool pulse) {
    const ulldq::Route route = load(options);
    const double dt = options["dt"];
    const ulldq::Responses responses = ulldq::step_responses(route, options["rs"], options["rl"], dt, options["span"]);
    std::vector<double> through = responses.through, fext = responses.fext;
    if (pulse) {
        const std::size_t edge = samples_of(options["edge"], dt), width = samples_of(options["width"], dt);
        through = trapezoid_response(through, edge, width);
        fext = trapezoid_response(fext, edge, width);
    }
    std::printf("# %s %s response of %s, delay taken out %.6g s\n", route.variant.c_str(),
                pulse ? "pulse" : "step", options.positional[0].c_str(), responses.delay);
    std::printf("# time_s through_v fext_v\n");
    for (std::size_t i = 0; i < through.size(); ++i)
        std::printf("%.6e %.9e %.9e\n", static_cast<double>(i) * dt, through[i], fext[i]);
    return 0;
}

int run_loss(const Options& options) {
    const ulldq::Route route = load(options);
    const double rs = options["rs"], rl = options["rl"];
    const ulldq::Transfer h = ulldq::transfer(route, rs, rl, options["freq"]);
    const double divider = std::isinf(rl) ? 1.0 : rl / (rs + rl);
    std::printf("loss_db = %.6f\n", ulldq::loss_db(route, rs, rl, options["freq"]));
    std::printf("fext_db = %.6f\n", 20 * std::log10(std::abs(h.fext) / divider));
    return 0;
}

// Largest difference between ngspice's pulse and ours as a share of the
// ngspice peak. The wave file holds wrdata columns: time, victim far end,
// and optionally time and a second wave for the crosstalk.
int run_pulse_error(const Options& options) {
    if (options.positional.size() != 3)
        throw std::runtime_error("expected ELEMENTS, VARIANT and WAVES");
    const ulldq::Route route = load(options);
    std::ifstream file(options.positional[2]);
    if (!file)
        throw std::runtime_error(options.positional[2] + ": cannot open");

    std::vector<std::vector<double>> rows;
    std::string text;
    std::size_t columns = 0;
    for (int line = 1; std::getline(file, text); ++line) {
        std::istringstream stream(text);
        std::vector<double> row;
        for (std::string token; stream >> token;)
            row.push_back(parse_number(token));
        if (row.empty())
            continue;
        if (columns == 0)
            columns = row.size();
        if (row.size() != columns || (columns != 2 && columns != 4))
            throw std::runtime_error(options.positional[2] + ":" + std::to_string(line) + ": garbled row");
        rows.push_back(row);
    }
    if (rows.size() < 100)
        throw std::runtime_error(options.positional[2] + ": too few samples");

    const double dt = options["dt"], start = options["start"];
    const double span = rows.back()[0] - start;
    if (!(span > 1e-9))
        throw std::runtime_error("wave ends before the pulse");
    const ulldq::Responses responses = ulldq::step_responses(route, options["rs"], options["rl"], dt, span);
    const std::size_t edge = samples_of(options["edge"], dt), width = samples_of(options["width"], dt);
    const std::vector<std::vector<double>> ours = {trapezoid_response(responses.through, edge, width),
                                                   trapezoid_response(responses.fext, edge, width)};

    auto model_at = [&](const std::vector<double>& wave, double time) {
        const double position = (time - start - responses.delay) / dt;
        if (position <= 0)
            return 0.0;
        const auto i = static_cast<std::size_t>(position);
        if (i + 1 >= wave.size())
            return wave.back();
        const double fraction = position - static_cast<double>(i);
        return wave[i] * (1 - fraction) + wave[i + 1] * fraction;
    };

    const char* names[] = {"pulse_error_pct", "fext_pulse_error_pct"};
    for (std::size_t wave = 0; wave < columns / 2; ++wave) {
        double peak = 0, error = 0, peak_time = 0;
        for (const auto& row : rows) {
            const double spice = row[2 * wave + 1];
            if (std::abs(spice) > peak) {
                peak = std::abs(spice);
                peak_time = row[0];
            }
            error = std::max(error, std::abs(spice - model_at(ours[wave], row[0])));
        }
        if (!(peak > 0))
            throw std::runtime_error("ngspice pulse has no peak");
        std::printf("# %s peak %.6g V at %.6g s, largest difference %.6g V\n", names[wave], peak, peak_time, error);
        std::printf("%s = %.4f\n", names[wave], 100 * error / peak);
    }
    return 0;
}

// Open far end, ideal source. The far-end voltage of a distributed RC line
// is 1 - (4/pi) sum (-1)^n / (2n+1) exp(-(2n+1)^2 pi^2 t / (4 R C)).
double rc_analytic(double time, double rc) {
    const double pi = 3.14159265358979323846;
    if (time <= 0)
        return 0;
    double sum = 0;
    for (int n = 0; n < 100000; ++n) {
        const double odd = 2.0 * n + 1;
        const double term = std::exp(-odd * odd * pi * pi * time / (4 * rc)) / odd;
        sum += (n % 2 ? -term : term);
        if (term < 1e-17)
            break;
    }
    return 1 - 4 / pi * sum;
}

int run_rc_check(const Options& options) {
    const int cells = static_cast<int>(options["cells"]);
    const double dt = options["dt"], span = options.given.count("span") ? options["span"] : 5e-9;
    const ulldq::Route line = ulldq::rc_line(rc_ohm, rc_farad, cells);
    const ulldq::Responses responses =
        ulldq::step_responses(line, 0.0, std::numeric_limits<double>::infinity(), dt, span);

    double error = 0, worst_time = 0;
    for (std::size_t i = 0; i < responses.through.size(); ++i) {
        const double time = static_cast<double>(i) * dt + responses.delay;
        const double difference = std::abs(responses.through[i] - rc_analytic(time, rc_ohm * rc_farad));
        if (difference > error) {
            error = difference;
            worst_time = time;
        }
    }
    std::printf("# RC line %.0f ohm, %.3g F in %d cells, ideal source, open end, dt %.3g s, final value %.6f\n",
                rc_ohm, rc_farad, cells, dt, responses.through.back());
    std::printf("# largest error at %.6g s\n", worst_time);
    std::printf("rc_step_error_pct = %.4f\n", 100 * error);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }
    try {
        const std::string command = argv[1];
        const Options options = parse(argc, argv);
        if (command == "step")
            return run_step(options, false);
        if (command == "pulse")
            return run_step(options, true);
        if (command == "loss")
            return run_loss(options);
        if (command == "pulse-error")
            return run_pulse_error(options);
        if (command == "rc-check")
            return run_rc_check(options);
        std::fputs(usage, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "route_tool: %s\n", error.what());
        return 1;
    }
}
