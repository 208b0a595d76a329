#include "route.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>

namespace ulldq {

namespace {

using Complex = std::complex<double>;
using Matrix = std::array<Complex, 9>;  // 3x3, row major

constexpr double pi = 3.14159265358979323846;

// ELEMENT LIST PARSING
struct Reader {
    std::string path;
    int line = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
    }

    double number(const std::string& token, bool positive) const {
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(token, &used);
        } catch (const std::exception&) {
            fail("not a number: '" + token + "'");
        }
        if (used != token.size() || !std::isfinite(value))
            fail("not a number: '" + token + "'");
        if (value < 0 || (positive && value == 0))
            fail("value out of range: '" + token + "'");
        return value;
    }

    int index(const std::string& token) const {
        double value = number(token, false);
        if (value != std::floor(value) || value > 1e6)
            fail("not an index: '" + token + "'");
        return static_cast<int>(value);
    }

    void expect(const std::vector<std::string>& tokens, std::size_t count) const {
        if (tokens.size() != count)
            fail("expected " + std::to_string(count) + " fields, found " + std::to_string(tokens.size()));
    }
};

bool same(const Element& a, const Element& b) {
    return a.kind == b.kind && a.value == b.value && a.mutual == b.mutual && a.section == b.section;
}

// MATRIX ALGEBRA
// a times [s m m; m o 0; m 0 o], the pattern of every coupled element. The
// zero terms are left out and the rest summed in the order of a full product,
// so the result does not change in the last bit.
Matrix product_coupled(const Matrix& a, Complex self, Complex mutual, Complex other) {
    Matrix out;
    for (int r = 0; r < 3; ++r) {
        const Complex x0 = a[3 * r], x1 = a[3 * r + 1], x2 = a[3 * r + 2];
        out[3 * r] = x0 * self + x1 * mutual + x2 * mutual;
        out[3 * r + 1] = x0 * mutual + x1 * other;
        out[3 * r + 2] = x0 * mutual + x2 * other;
    }
    return out;
}

Matrix inverse(const Matrix& m) {
    Matrix out;
    out[0] = m[4] * m[8] - m[5] * m[7];
    out[1] = m[2] * m[7] - m[1] * m[8];
    out[2] = m[1] * m[5] - m[2] * m[4];
    out[3] = m[5] * m[6] - m[3] * m[8];
    out[4] = m[0] * m[8] - m[2] * m[6];
    out[5] = m[2] * m[3] - m[0] * m[5];
    out[6] = m[3] * m[7] - m[4] * m[6];
    out[7] = m[1] * m[6] - m[0] * m[7];
    out[8] = m[0] * m[4] - m[1] * m[3];
    const Complex det = m[0] * out[0] + m[1] * out[3] + m[2] * out[6];
    if (det == Complex(0))
        throw std::runtime_error("route: singular termination matrix");
    for (auto& x : out)
        x /= det;
    return out;
}

// Chain matrix [A B; C D] of the three conductors, [V1; I1] = T [V2; I2].
// Entries grow along a lossy line far above its cut-off, so the cascade is
// rescaled now and then and the scale kept as a logarithm.
struct Chain {
    Matrix a{}, b{}, c{}, d{};
    double log_scale = 0;

    Chain() {
        for (int i = 0; i < 3; ++i)
            a[4 * i] = d[4 * i] = 1.0;
    }

    void series_coupled(Complex self, Complex mutual, Complex other) {
        const Matrix az = product_coupled(a, self, mutual, other), cz = product_coupled(c, self, mutual, other);
        for (int i = 0; i < 9; ++i) {
            b[i] += az[i];
            d[i] += cz[i];
        }
    }

    void series_diagonal(const std::array<Complex, 3>& z) {
        for (int r = 0; r < 3; ++r)
            for (int k = 0; k < 3; ++k) {
                b[3 * r + k] += a[3 * r + k] * z[k];
                d[3 * r + k] += c[3 * r + k] * z[k];
            }
    }

    void shunt_coupled(Complex self, Complex mutual, Complex other) {
        const Matrix by = product_coupled(b, self, mutual, other), dy = product_coupled(d, self, mutual, other);
        for (int i = 0; i < 9; ++i) {
            a[i] += by[i];
            c[i] += dy[i];
        }
    }

    void shunt_diagonal(const std::array<Complex, 3>& y) {
        for (int r = 0; r < 3; ++r)
            for (int k = 0; k < 3; ++k) {
                a[3 * r + k] += b[3 * r + k] * y[k];
                c[3 * r + k] += d[3 * r + k] * y[k];
            }
    }

    void rescale() {
        double largest = 0;
        for (const Matrix* m : {&a, &b, &c, &d})
            for (const auto& x : *m)
                largest = std::max(largest, std::abs(x.real()) + std::abs(x.imag()));
        if (largest < 1e64)
            return;
        for (Matrix* m : {&a, &b, &c, &d})
            for (auto& x : *m)
                x /= largest;
        log_scale += std::log(largest);
    }
};

Complex series_impedance(const LossSection& section, double w) {
    Complex total = section.rdc;
    for (const auto& [r, l] : section.skin) {
        const Complex jwl(0, w * l);
        total += r * jwl / (r + jwl);
    }
    return total;
}

Complex shunt_admittance(const LossSection& section, double w) {
    Complex total = 0;
    for (const auto& [r, c] : section.dielectric) {
        const Complex jwc(0, w * c);
        total += jwc / (1.0 + r * jwc);
    }
    return total;
}

// FFT
void fft(std::vector<Complex>& x, bool inverse_transform) {
    const std::size_t n = x.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(x[i], x[j]);
    }
    const double sign = inverse_transform ? 1.0 : -1.0;
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::size_t half = length / 2;
        std::vector<Complex> twiddle(half);
        for (std::size_t k = 0; k < half; ++k)
            twiddle[k] = std::polar(1.0, sign * 2 * pi * static_cast<double>(k) / static_cast<double>(length));
        for (std::size_t start = 0; start < n; start += length)
            for (std::size_t k = 0; k < half; ++k) {
                const Complex u = x[start + k];
                const Complex v = x[start + k + half] * twiddle[k];
                x[start + k] = u + v;
                x[start + k + half] = u - v;
            }
    }
    if (inverse_transform)
        for (auto& value : x)
            value /= static_cast<double>(n);
}

// Step response from one period of a sampled spectrum (bins 0 to n/2), by
// an inverse FFT of the impulse response and a trapezoid running sum
std::vector<double> step_from_spectrum(const std::vector<Complex>& half_spectrum, std::size_t n) {
    std::vector<Complex> x(n);
    for (std::size_t k = 0; k <= n / 2; ++k)
        x[k] = half_spectrum[k];
    x[n / 2] = x[n / 2].real();
    for (std::size_t k = 1; k < n / 2; ++k)
        x[n - k] = std::conj(x[k]);
    fft(x, true);

    std::vector<double> step(n);
    double sum = 0;
    for (std::size_t i = 0; i < n; ++i) {
        sum += x[i].real();
        step[i] = sum - 0.5 * (x[0].real() + x[i].real());
    }
    return step;
}

double lossless_delay(const Route& route) {
    double inductance = 0, capacitance = 0;
    for (const auto& element : route.victim) {
        if (element.kind == Element::inductor)
            inductance += element.value;
        else if (element.kind == Element::capacitor)
            capacitance += element.value + 2 * element.mutual;
    }
    return std::sqrt(inductance * (capacitance + 2 * route.cpad));
}

double slowest_time_constant(const Route& route) {
    double slowest = 0;
    for (const auto& section : route.sections) {
        for (const auto& [r, l] : section.skin)
            slowest = std::max(slowest, l / r);
        for (const auto& [r, c] : section.dielectric)
            slowest = std::max(slowest, r * c);
    }
    return slowest;
}

}  // namespace

// READ THE ELEMENT LIST
Route read_route(const std::string& path, const std::string& variant) {
    Reader reader{path};
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the route element list");

    Route route;
    route.variant = variant;
    std::map<std::string, int> section_index;
    std::map<std::string, std::vector<Element>> conductors;
    std::vector<std::string> padded;
    bool have_line = false, have_end = false;
    int records = 0;

    std::string text;
    while (std::getline(file, text)) {
        ++reader.line;
        if (text.empty() || text[0] == '#')
            continue;
        std::istringstream stream(text);
        std::vector<std::string> tokens;
        for (std::string token; stream >> token;)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        if (tokens.size() < 2)
            reader.fail("record without a type");
        if (tokens[0] != variant)
            continue;
        if (have_end)
            reader.fail("record after the end of " + variant);

        const std::string& type = tokens[1];
        if (type == "end") {
            reader.expect(tokens, 3);
            if (reader.index(tokens[2]) != records)
                reader.fail("end counts " + tokens[2] + " records, found " + std::to_string(records));
            have_end = true;
            continue;
        }
        ++records;

        if (type == "line") {
            reader.expect(tokens, 10);
            if (have_line || tokens[2] != "z0" || tokens[4] != "cpad" || tokens[6] != "coupling_l" ||
                tokens[8] != "coupling_c")
                reader.fail("garbled line record");
            route.z0 = reader.number(tokens[3], true);
            route.cpad = reader.number(tokens[5], false);
            route.coupling_l = reader.number(tokens[7], false);
            route.coupling_c = reader.number(tokens[9], false);
            if (route.coupling_l >= 0.5 || route.coupling_c >= 0.5)
                reader.fail("coupling out of range");
            have_line = true;
        } else if (type == "section") {
            reader.expect(tokens, 5);
            if (tokens[3] != "rdc" || section_index.count(tokens[2]))
                reader.fail("garbled section record");
            section_index[tokens[2]] = static_cast<int>(route.sections.size());
            route.sections.push_back({tokens[2], reader.number(tokens[4], false), {}, {}});
        } else if (type == "skin" || type == "diel") {
            reader.expect(tokens, 6);
            auto found = section_index.find(tokens[2]);
            if (found == section_index.end())
                reader.fail("branch of an unknown section '" + tokens[2] + "'");
            LossSection& section = route.sections[found->second];
            auto& branches = type == "skin" ? section.skin : section.dielectric;
            if (reader.index(tokens[3]) != static_cast<int>(branches.size()))
                reader.fail("branch out of order");
            branches.emplace_back(reader.number(tokens[4], true), reader.number(tokens[5], true));
        } else if (type == "pad") {
            reader.expect(tokens, 5);
            padded.push_back(tokens[2]);
        } else if (type == "victim" || type == "n1" || type == "n2") {
            if (tokens.size() < 6)
                reader.fail("short element record");
            auto& list = conductors[type];
            if (reader.index(tokens[2]) != static_cast<int>(list.size()))
                reader.fail("element out of order");
            Element element;
            const std::string& kind = tokens[4];
            if (kind == "L") {
                reader.expect(tokens, 6);
                element.kind = Element::inductor;
                element.value = reader.number(tokens[5], true);
            } else if (kind == "C") {
                reader.expect(tokens, 7);
                element.kind = Element::capacitor;
                element.value = reader.number(tokens[5], true);
                element.mutual = reader.number(tokens[6], false);
            } else if (kind == "loss") {
                reader.expect(tokens, 6);
                auto found = section_index.find(tokens[5]);
                if (found == section_index.end())
                    reader.fail("unknown loss section '" + tokens[5] + "'");
                element.kind = Element::loss;
                element.section = found->second;
            } else {
                reader.fail("unknown element kind '" + kind + "'");
            }
            list.push_back(element);
        } else {
            reader.fail("unknown record '" + type + "'");
        }
    }

    // CONSISTENCY
    reader.line = 0;
    if (records == 0)
        reader.fail("no subcircuit '" + variant + "'");
    if (!have_end)
        reader.fail("'" + variant + "' has no end record, the list is cut short");
    if (!have_line)
        reader.fail("'" + variant + "' has no line record");
    route.victim = conductors["victim"];
    if (route.victim.empty())
        reader.fail("'" + variant + "' has no victim elements");

    const bool coupled = conductors.count("n1") || conductors.count("n2");
    if (coupled) {
        const auto& n1 = conductors["n1"];
        const auto& n2 = conductors["n2"];
        if (n1.size() != route.victim.size() || n2.size() != route.victim.size())
            reader.fail("neighbours and victim differ in length");
        for (std::size_t i = 0; i < n1.size(); ++i) {
            if (!same(n1[i], n2[i]))
                reader.fail("the two neighbours differ at element " + std::to_string(i));
            if (n1[i].kind != route.victim[i].kind || n1[i].mutual != route.victim[i].mutual)
                reader.fail("victim and neighbours out of step at element " + std::to_string(i));
        }
        route.neighbour = n1;
        if (padded.size() != 3)
            reader.fail("expected pads on three conductors");
    } else {
        if (route.coupling_l != 0 || route.coupling_c != 0)
            reader.fail("coupling given without neighbours");
        for (const auto& element : route.victim)
            if (element.mutual != 0)
                reader.fail("mutual capacitance given without neighbours");
        route.neighbour = route.victim;
        if (padded.size() != 1)
            reader.fail("expected pads on one conductor");
    }
    return route;
}

// FREQUENCY RESPONSE
double loss_db(const Route& route, double r_source, double r_load, double freq) {
    double divider = std::isinf(r_load) ? 1.0 : r_load / (r_source + r_load);
    return -20 * std::log10(std::abs(transfer(route, r_source, r_load, freq).through) / divider);
}

Transfer transfer(const Route& route, double r_source, double r_load, double freq) {
    return transfers(route, {r_source}, r_load, freq).front();
}

std::vector<Transfer> transfers(const Route& route, const std::vector<double>& r_sources, double r_load,
                                double freq) {
    if (route.victim.empty() || route.victim.size() != route.neighbour.size())
        throw std::runtime_error("route: victim and neighbours differ in length");
    if (r_sources.empty() || !(r_load > 0) || !(freq >= 0))
        throw std::runtime_error("route: bad termination or frequency");
    for (double r_source : r_sources)
        if (!(r_source >= 0))
            throw std::runtime_error("route: bad source resistance");
    if (!(route.die_near >= 0) || !(route.die_far >= 0))
        throw std::runtime_error("route: bad die capacitance");

    const double w = 2 * pi * freq;
    const Complex jw(0, w);
    Chain chain;
    const Complex near = jw * (route.cpad + route.die_near), far = jw * (route.cpad + route.die_far);
    chain.shunt_diagonal({near, near, near});

    for (std::size_t i = 0; i < route.victim.size(); ++i) {
        const Element& mine = route.victim[i];
        const Element& theirs = route.neighbour[i];
        if (mine.kind != theirs.kind)
            throw std::runtime_error("route: victim and neighbours out of step");
        if (mine.kind == Element::inductor) {
            const Complex self = jw * mine.value, other = jw * theirs.value;
            const Complex mutual = jw * route.coupling_l * std::sqrt(mine.value * theirs.value);
            chain.series_coupled(self, mutual, other);
        } else if (mine.kind == Element::capacitor) {
            const Complex cm = jw * mine.mutual;
            const Complex self = jw * mine.value + 2.0 * cm, other = jw * theirs.value + cm;
            chain.shunt_coupled(self, -cm, other);
        } else {
            const LossSection& own = route.sections.at(mine.section);
            const LossSection& next = route.sections.at(theirs.section);
            const Complex zv = series_impedance(own, w), zn = series_impedance(next, w);
            const Complex yv = shunt_admittance(own, w), yn = shunt_admittance(next, w);
            chain.series_diagonal({zv, zn, zn});
            chain.shunt_diagonal({yv, yn, yn});
        }
        if (i % 8 == 7)
            chain.rescale();
    }
    chain.shunt_diagonal({far, far, far});
    chain.rescale();

    // Source V = V1 + Rs I1 and load I2 = V2 / RL give V = M V2
    const double g_load = std::isinf(r_load) ? 0.0 : 1.0 / r_load;
    const double shrink = std::exp(-chain.log_scale);
    std::vector<Transfer> out;
    for (double r_source : r_sources) {
        Matrix m;
        for (int i = 0; i < 9; ++i)
            m[i] = chain.a[i] + chain.b[i] * g_load + r_source * (chain.c[i] + chain.d[i] * g_load);
        const Matrix solved = inverse(m);
        // V1 = (A + B / RL) V2, and the scale of the chain cancels
        Complex near = 0;
        for (int k = 0; k < 3; ++k)
            near += (chain.a[k] + chain.b[k] * g_load) * solved[3 * k];
        out.push_back({solved[0] * shrink, solved[1] * shrink, near});
    }
    return out;
}

// STEP RESPONSES
Responses step_responses(const Route& route, double r_source, double r_load, double dt, double span) {
    return step_responses(route, std::vector<double>{r_source}, r_load, dt, span).front();
}

std::vector<Responses> step_responses(const Route& route, const std::vector<double>& r_sources, double r_load,
                                      double dt, double span) {
    if (!(dt > 0) || !(span >= dt) || span / dt > 1e7)
        throw std::runtime_error("route: bad time grid");
    const std::size_t samples = static_cast<std::size_t>(std::llround(span / dt)) + 1;
    const std::size_t count = r_sources.size();

    // The skin tail of the impulse response wraps around the FFT period and
    // adds a ramp to the step, so the period also covers 12 time constants
    // of the slowest loss branch (about 2 us on the route).
    const double onset_bound = 2 * lossless_delay(route) + 1e-9;
    const double period = std::max(2 * (span + onset_bound), 12 * slowest_time_constant(route));
    std::size_t n = 1024;
    while (static_cast<double>(n) * dt < period)
        n <<= 1;

    // Bins above the ladder cut-off are left at zero once every response has
    // fallen under 1e-13 for 32 bins in a row.
    std::vector<std::vector<Complex>> through(count, std::vector<Complex>(n / 2 + 1)),
        fext(count, std::vector<Complex>(n / 2 + 1)), current(count, std::vector<Complex>(n / 2 + 1));
    int quiet = 0;
    std::size_t last = 0;
    for (std::size_t k = 0; k <= n / 2 && quiet < 32; ++k) {
        const std::vector<Transfer> h =
            transfers(route, r_sources, r_load, static_cast<double>(k) / (static_cast<double>(n) * dt));
        bool small = true;
        for (std::size_t s = 0; s < count; ++s) {
            through[s][k] = h[s].through;
            fext[s][k] = h[s].fext;
            current[s][k] = h[s].near;
            small = small && std::abs(h[s].through) < 1e-13 && std::abs(h[s].fext) < 1e-13;
        }
        quiet = small ? quiet + 1 : 0;
        last = k;
    }

    // Nothing returns from the far end above the cut-off, so the line's input
    // impedance stays at its value there and only the pads' capacitance moves
    // the near end on to the last bin. Cutting the near end off there left a
    // ringing spike at t = 0 that biased the whole step.
    const double pad_cap = route.cpad + route.die_near;
    const double w_last = 2 * pi * static_cast<double>(last) / (static_cast<double>(n) * dt);
    for (std::size_t s = 0; s < count; ++s) {
        const double rs = r_sources[s];
        const Complex near = current[s][last];
        if (!(rs > 0) || last == 0 || std::abs(1.0 - near) == 0)
            continue;
        const Complex line = 1.0 / (1.0 / (rs * near / (1.0 - near)) - Complex(0, w_last * pad_cap));
        for (std::size_t k = last + 1; k <= n / 2; ++k) {
            const double w = 2 * pi * static_cast<double>(k) / (static_cast<double>(n) * dt);
            const Complex z = 1.0 / (1.0 / line + Complex(0, w * pad_cap));
            current[s][k] = z / (rs + z);
        }
    }
    std::vector<std::vector<double>> steps, crosstalks, currents;
    std::vector<double> dc(count);
    for (std::size_t s = 0; s < count; ++s) {
        dc[s] = std::abs(through[s][0]);
        steps.push_back(step_from_spectrum(through[s], n));
        crosstalks.push_back(step_from_spectrum(fext[s], n));
        // The near-end current is taken from the pad's voltage, whose
        // spectrum falls with frequency, rather than from its own spectrum,
        // which keeps the pads' charging spike up to the last bin.
        std::vector<double> own;
        if (r_sources[s] > 0) {
            own = step_from_spectrum(current[s], n);
            own.resize(samples);
            for (double& value : own) value = (1.0 - value) / r_sources[s];
        }
        currents.push_back(std::move(own));
        std::vector<Complex>().swap(through[s]);
        std::vector<Complex>().swap(fext[s]);
        std::vector<Complex>().swap(current[s]);
    }

    // Take out the delay up to 20 ps before the first sign of any response
    std::size_t onset = n;
    for (std::size_t s = 0; s < count; ++s) {
        const double threshold = 1e-4 * dc[s];
        std::size_t first = 0;
        while (first < n && std::abs(steps[s][first]) < threshold && std::abs(crosstalks[s][first]) < threshold)
            ++first;
        onset = std::min(onset, first);
    }
    const std::size_t margin = std::max<std::size_t>(2, static_cast<std::size_t>(std::llround(20e-12 / dt)));
    const std::size_t start = onset > margin ? onset - margin : 0;
    if (start + samples > n / 2 || static_cast<double>(start) * dt > onset_bound)
        throw std::runtime_error("route: onset beyond the expected delay");

    std::vector<Responses> out(count);
    for (std::size_t s = 0; s < count; ++s) {
        out[s].dt = dt;
        out[s].delay = static_cast<double>(start) * dt;
        out[s].through.assign(steps[s].begin() + static_cast<std::ptrdiff_t>(start),
                              steps[s].begin() + static_cast<std::ptrdiff_t>(start + samples));
        out[s].fext.assign(crosstalks[s].begin() + static_cast<std::ptrdiff_t>(start),
                           crosstalks[s].begin() + static_cast<std::ptrdiff_t>(start + samples));
        out[s].current = std::move(currents[s]);
    }
    return out;
}

std::vector<double> pulse_response(const std::vector<double>& step, std::size_t width) {
    std::vector<double> out(step.size());
    for (std::size_t i = 0; i < step.size(); ++i)
        out[i] = step[i] - (i >= width ? step[i - width] : 0.0);
    return out;
}

// RC CHECK LINE
Route rc_line(double r_total, double c_total, int cells) {
    if (cells < 1 || !(r_total > 0) || !(c_total > 0))
        throw std::runtime_error("route: bad RC line");
    Route route;
    route.variant = "rc_line";
    route.z0 = std::sqrt(r_total / c_total);
    route.sections.push_back({"half", r_total / cells / 2, {}, {}});
    route.sections.push_back({"whole", r_total / cells, {}, {}});
    Element half{Element::loss, 0, 0, 0}, whole{Element::loss, 0, 0, 1};
    Element shunt{Element::capacitor, c_total / cells, 0, -1};
    route.victim.push_back(half);
    for (int i = 0; i < cells; ++i) {
        route.victim.push_back(shunt);
        route.victim.push_back(i + 1 < cells ? whole : half);
    }
    route.neighbour = route.victim;
    return route;
}

}  // namespace ulldq
