#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace ulldq {

namespace {

// Bits queued in the serialiser ahead of a byte. A byte and one bit put d0
// in an odd slot, after a gclk fall, as the final mux sends it.
constexpr std::size_t serial_depth = 9;
static_assert(sending_edge(0) == (serial_depth % 2 ? after_fall : after_rise), "d0 must leave after a gclk fall");

// The forwarded clock's drivers sit at code 0
double half_ramp(const Figures& figures, bool rising, int code = 0) { return 0.5 * figures.edge(code, rising) / 0.6; }

std::vector<double> with_pole(const std::vector<double>& step, double dt, double pole) {
    if (!(pole > 0)) return step;
    std::vector<double> out(step.size());
    double a = 1.0 - std::exp(-dt / pole);
    double y = 0;
    for (std::size_t i = 0; i < step.size(); ++i) {
        y += a * (step[i] - y);
        out[i] = y;
    }
    return out;
}

std::vector<double> with_flat_loss(const std::vector<double>& step, double loss_db) {
    if (!(loss_db >= 0) || !std::isfinite(loss_db)) throw std::runtime_error("flat loss must be a finite dB figure of 0 or more");
    double gain = std::pow(10.0, -loss_db / 20.0);
    std::vector<double> out(step.size());
    for (std::size_t i = 0; i < step.size(); ++i) out[i] = gain * step[i];
    return out;
}

}  // namespace

// CHANNEL

Channel make_channel(const std::vector<double>& through, const std::vector<double>& fext,
                     const std::vector<double>& current, double dt, double delay, double reference, double z0,
                     const Figures& figures, double extra_pole, double flat_loss_db, double grid) {
    if (current.size() < 16 || !(reference > 0) || !(z0 > 0) || !(grid > 0))
        throw std::runtime_error("route tables without a near-end current, reference or grid");
    Channel channel;
    SwitchedTables& tables = channel.tables;
    tables.reference = reference;
    tables.admittance = 1.0 / (reference + z0);
    tables.settled = current.back();
    tables.grid = grid;
    tables.span = dt * static_cast<double>(through.size()) + delay;
    tables.through = make_edge_table(with_flat_loss(with_pole(through, dt, extra_pole), flat_loss_db), dt, delay,
                                     figures.code_rise, figures.code_fall);
    tables.fext = make_edge_table(with_flat_loss(with_pole(fext, dt, extra_pole), flat_loss_db), dt, delay,
                                  figures.code_rise, figures.code_fall);
    std::vector<double> history(current.size());
    for (std::size_t i = 0; i < current.size(); ++i) history[i] = current[i] - tables.admittance;
    tables.current = make_edge_table(history, dt, 0.0, figures.code_rise, figures.code_fall);
    channel.span = dt * static_cast<double>(through.size()) + delay;

    // Forwarded-clock crossing: a 0 dB driver toggling every tick until the
    // route's tail has settled, then the crossing of the last rising edge
    // through the mean of the received swing.
    End park = figures.end(0, state_high), high = figures.end(0, state_rise), low = figures.end(0, state_fall);
    SwitchedSource clock;
    clock.reset(channel.tables, park);
    int toggles = static_cast<int>(std::ceil(channel.span / Link::tick)) + 8;
    double last_rise = 0;
    for (int k = 0; k < toggles; ++k) {
        bool rising = k % 2 == 1;
        double start = k * Link::tick;
        clock.advance(start);
        clock.schedule(start, rising ? high : low);
        if (rising && k < toggles - 4) last_rise = start;
        if (k % 64 == 0) clock.prune(start - 30e-9, channel.span);
    }
    clock.advance(toggles * Link::tick + 4e-9);
    double top = -1e9, bottom = 1e9;
    for (int i = 0; i < 250; ++i) {
        double v = clock.through(last_rise + i * 10e-12);
        top = std::max(top, v);
        bottom = std::min(bottom, v);
    }
    double middle = 0.5 * (top + bottom);
    double previous = clock.through(last_rise) - middle;
    channel.clock_delay = -1;
    for (double t = 1e-12; t < 2 * Link::tick + delay; t += 1e-12) {
        double v = clock.through(last_rise + t) - middle;
        if (previous < 0 && v >= 0) {
            channel.clock_delay = t - 1e-12 * v / (v - previous);
            break;
        }
        previous = v;
    }
    if (channel.clock_delay < 0) throw std::runtime_error("no rising crossing of the forwarded clock found");

    // Forwarded pair: each leg toggles with its ramps centred on the TX
    // crossings of the launch figures. The route passes each leg's DC level
    // whole and takes 10 dB off the fundamental, so a TX duty error comes out
    // several times larger at the receiver.
    std::array<SwitchedSource, 2> legs;
    for (SwitchedSource& leg : legs) leg.reset(channel.tables, park);
    int cycles = static_cast<int>(std::ceil(channel.span / (2 * Link::tick))) + 4;
    double last_cycle = 0;
    for (int k = 0; k < cycles; ++k) {
        double start = 2 * k * Link::tick;
        double up = start + figures.launch_clock[0];
        double down = start + Link::tick + figures.launch_clock[1];
        for (SwitchedSource& leg : legs) leg.advance(start);
        legs[0].schedule(up - half_ramp(figures, true), high);
        legs[1].schedule(up - half_ramp(figures, false), low);
        legs[0].schedule(down - half_ramp(figures, false), low);
        legs[1].schedule(down - half_ramp(figures, true), high);
        if (k < cycles - 2) last_cycle = start;
        if (k % 32 == 0)
            for (SwitchedSource& leg : legs) leg.prune(start - 30e-9, channel.span);
    }
    for (SwitchedSource& leg : legs) leg.advance(2 * cycles * Link::tick + 4e-9);
    auto difference = [&](double t) { return legs[0].through(t) - legs[1].through(t); };
    // The search starts at the edge's own TX crossing, so that the crossing
    // of an earlier edge still in the route is not taken for it.
    for (int edge = 0; edge < 2; ++edge) {
        double origin = last_cycle + edge * Link::tick;
        double sign = edge == 0 ? 1.0 : -1.0;
        double first = figures.launch_clock[edge];
        double previous = sign * difference(origin + first);
        channel.pair_arrival[edge] = -1;
        for (double t = first + 1e-12; t < first + 2 * Link::tick + delay; t += 1e-12) {
            double v = sign * difference(origin + t);
            if (previous < 0 && v >= 0) {
                channel.pair_arrival[edge] = t - 1e-12 * v / (v - previous);
                break;
            }
            previous = v;
        }
        if (channel.pair_arrival[edge] < 0) throw std::runtime_error("no crossing of the forwarded pair found");
    }
    return channel;
}

// clock_delay runs from the start of a rising ramp to the received crossing.
// The legs of the pair cross at launch_clock on both edges and the route
// delays both crossings alike, so the rising ramp is taken out on either edge.
double clock_arrival(const Figures& figures, const Channel& channel, int edge) {
    if (channel.pair_arrival[0] > 0) return channel.pair_arrival.at(edge) + channel.arrival_error.at(edge);
    return figures.launch_clock.at(edge) - half_ramp(figures, true) + channel.clock_delay;
}

std::array<double, 2> arrival_errors(const Figures& figures, const Channel& nominal, double max_error) {
    if (!figures.pair_present) throw std::runtime_error(figures.source + ": no pair figures");
    constexpr double period = 2 * Link::tick;
    auto wrap = [&](double t) { return t - period * std::floor(t / period + 0.5); };
    double even = nominal.pair_arrival[0] + figures.mux_delay[0];
    double odd = nominal.pair_arrival[1] + figures.mux_delay[1];
    double error = wrap(figures.pair_phase - (even + 0.5 * wrap(odd - even)));
    if (!(std::fabs(error) <= max_error))
        throw std::runtime_error(figures.source + ": the pair deck's phase lies " + std::to_string(error * 1e12)
                                 + " ps from the model's, more than the clock figures can be off");
    return {error, error};
}

std::vector<std::array<double, 2>> seed_pairs(const std::vector<double>& seeds, int slices, int nominal_slice,
                                              double nominal_offset) {
    if (seeds.size() < 2) throw std::runtime_error("the figures hold no slicer offsets of mismatch seeds");
    std::vector<std::array<double, 2>> out(slices, {nominal_offset, nominal_offset});
    std::size_t k = 0;
    for (int i = 0; i < slices; ++i) {
        if (i == nominal_slice) continue;
        out[i] = {seeds[k % seeds.size()], seeds[(k + 1) % seeds.size()]};
        ++k;
    }
    return out;
}

// LINK

Link::Link(const Figures& figures, const Channel& channel, const LinkOptions& options, LogicFactory factory)
    : figures_(figures), channel_(channel), options_(options) {
    if (options.slices < 1) throw std::runtime_error("link needs at least one slice");
    if (!options.offsets.empty() && static_cast<int>(options.offsets.size()) != options.slices)
        throw std::runtime_error("link has " + std::to_string(options.offsets.size()) + " slicer offset pairs for "
                                 + std::to_string(options.slices) + " slices");
    slices_.resize(options.slices);
    writes_.resize(options.slices);
    std::mt19937_64 offsets(options.offset_seed);
    std::normal_distribution<double> normal(0.0, 1.0);
    for (int i = 0; i < options.slices; ++i) {
        Slice& slice = slices_[i];
        slice.logic = factory(i);
        slice.random.seed(options.seed + 7919 * static_cast<uint64_t>(i));
        for (int s = 0; s < 2; ++s) {
            double draw = normal(offsets);
            if (i == options.nominal_slice)
                slice.offset[s] = figures_.offset;
            else if (!options.offsets.empty())
                slice.offset[s] = options.offsets[i][s];
            else
                slice.offset[s] = figures_.offset + figures_.offset_sigma * draw;
            slice.ref[s].from = slice.ref[s].to = figures_.vddq;
        }
        slice.source.reset(channel_.tables, figures_.end(0, state_high));
        slice.sent_bits.fill(1);
        eval(slice);
    }
}

double Link::gauss(Slice& slice, double rms) {
    if (!options_.impairments || rms <= 0) return 0.0;
    std::normal_distribution<double> normal(0.0, rms);
    return normal(slice.random);
}

void Link::eval(Slice& slice) { slice.logic->eval(slice.pins); }

void Link::set_reset(bool asserted) {
    for (Slice& slice : slices_) {
        slice.pins.rst_n = !asserted;
        eval(slice);
        follow_codes(slice, now());
    }
}

void Link::write(int slice, int address, int data) {
    for (int i = 0; i < slices(); ++i)
        if (slice < 0 || slice == i) writes_[i].emplace_back(address, data);
}

uint16_t Link::read(int slice, int address) {
    Slice& s = slices_[slice];
    s.pins.reg_addr = static_cast<uint8_t>(address);
    eval(s);
    return s.pins.reg_rdata;
}

End Link::end(const Slice& slice, int bit, int previous) const {
    return figures_.end(slice.pins.de & 3, driver_state(bit, previous));
}

double Link::insertion(int index, Slicer slicer) const {
    const Slice& slice = slices_[index];
    Rate rate = slice.pins.rate_half ? half : full;
    const ClockUnits& units = figures_.units[rate][slice.pins.range ? 1 : 0][slicer];
    if (!units.present) throw std::runtime_error(figures_.source + ": no clock figures for 0.8 Gb/s");
    double total = units.base;
    for (int bit = 0; bit < 7; ++bit)
        if ((slice.pins.delay >> bit) & 1) total += options_.delay_scale * units.delay_step[bit];
    for (int bit = 0; bit < 6; ++bit)
        if ((slice.pins.duty >> bit) & 1) total += options_.duty_scale * units.duty_step[bit];
    // The RX duty error comes before div2, which takes rising edges only at 0.8 Gb/s
    if (slicer == odd && rate == full) total += options_.rx_duty_error;
    total += figures_.aperture + options_.clock_phase;
    return total;
}

double Link::reference(int index, Slicer slicer, double t) const {
    const Ref& ref = slices_[index].ref[slicer];
    if (t <= ref.start) return ref.from;
    return ref.to + (ref.from - ref.to) * std::exp(-(t - ref.start) / figures_.settle_tau());
}

void Link::follow_codes(Slice& slice, double t) {
    int index = static_cast<int>(&slice - slices_.data());
    for (int s = 0; s < 2; ++s) {
        Ref& ref = slice.ref[s];
        int code = s == even ? slice.pins.ref_even : slice.pins.ref_odd;
        bool enabled = slice.pins.ref_en;
        if (code == ref.code && enabled == ref.enabled) continue;
        double value = reference(index, static_cast<Slicer>(s), t);
        ref.from = value;
        ref.to = enabled ? figures_.reference(static_cast<Slicer>(s), code) : figures_.vddq;
        ref.start = t;
        ref.code = code;
        ref.enabled = enabled;
    }
}

double Link::slicer_input(int index, double t) const {
    int n = slices();
    double v = figures_.vddq + slices_[index].source.through(t);
    if (n >= 2) v += slices_[(index + 1) % n].source.fext(t);
    if (n >= 3) v += slices_[(index + n - 1) % n].source.fext(t);
    return v;
}

void Link::slicer_input(int index, const std::vector<double>& times, std::vector<double>& out) const {
    int n = slices();
    std::vector<double> next, previous;
    slices_[index].source.through(times, out);
    if (n >= 2) slices_[(index + 1) % n].source.fext(times, next);
    if (n >= 3) slices_[(index + n - 1) % n].source.fext(times, previous);
    for (std::size_t i = 0; i < times.size(); ++i) {
        double v = figures_.vddq + out[i];
        if (n >= 2) v += next[i];
        if (n >= 3) v += previous[i];
        out[i] = v;
    }
}

// TIME LOOP

void Link::run_ticks(long count) {
    for (long c = 0; c < count; ++c) {
        double t = now();

        // Driver ends committed up to this tick, then RX edges up to it
        for (Slice& slice : slices_) slice.source.advance(t);
        for (int i = 0; i < slices(); ++i) {
            Slice& slice = slices_[i];
            while (!slice.edges.empty() && slice.edges.front().time < t) {
                RxEdge edge = slice.edges.front();
                slice.edges.pop_front();
                receive(i, slice, edge);
            }
            if (slice.wanted > 0) evaluate_pending(i, slice, t - 4e-9);
        }

        if (tick_ % 8 == 0) word_clock_edge(tick_ % 16 == 0);

        for (int i = 0; i < slices(); ++i) {
            Slice& slice = slices_[i];
            if (slice.gate_open) {
                if (!slice.rate_half || (tick_ - slice.open_tick) % 2 == 0) slot(i, slice);
            } else if (!slice.pins.drv_oe) {
                slice.source.schedule(t, figures_.end(slice.pins.de & 3, state_high));
                slice.last_bit = 1;
            }
        }

        if (tick_ % 8 == 0)
            for (Slice& slice : slices_) slice.source.prune(t - 10e-9, channel_.span);
        ++tick_;
    }
}

void Link::word_clock_edge(bool rising) {
    double t = now();
    for (int i = 0; i < slices(); ++i) {
        Slice& slice = slices_[i];
        Pins& pins = slice.pins;
        if (rising) {
            // The gate takes its enable on the word boundary
            if (pins.gate_en && !slice.gate_open) {
                slice.gate_open = true;
                slice.skip_after_reset = 0;
                slice.open_tick = tick_;
                slice.rate_half = pins.rate_half;
            } else if (!pins.gate_en && slice.gate_open) {
                slice.gate_open = false;
            }
            if (!writes_[i].empty()) {
                pins.reg_write = true;
                pins.reg_addr = static_cast<uint8_t>(writes_[i].front().first);
                pins.reg_wdata = static_cast<uint16_t>(writes_[i].front().second);
                writes_[i].pop_front();
            }
            pins.tx_word = tx_word_ ? tx_word_(i, word_) : 0;
            slice.word_bytes = {-1, -1};
            pins.wclk = true;
            eval(slice);
            pins.reg_write = false;
        } else {
            pins.wclk = false;
            eval(slice);
        }

        // Dividers and FIFO pointers reset while the gate is shut
        if (pins.div_rst && !slice.gate_open) {
            slice.tx_slot = 0;
            slice.serial.assign(serial_depth, 1);
            slice.rx_count = 0;
            slice.rx_phase = 0;
            slice.shift = 0;
            slice.skip = slice.skip_after_reset;
            slice.edges.clear();
            if (pins.bclk_tx || pins.bclk_rx) {
                pins.bclk_tx = false;
                pins.bclk_rx = false;
                eval(slice);
            }
        }
        follow_codes(slice, t);
    }
    if (rising) ++word_;
}

void Link::slot(int index, Slice& slice) {
    Pins& pins = slice.pins;
    double t = now();
    long k = slice.tx_slot++;
    if (slice.serial.size() < serial_depth) slice.serial.resize(serial_depth, 1);

    // TX byte clock
    if (k % 8 == 0) {
        pins.bclk_tx = true;
        eval(slice);
        for (int bit = 0; bit < 8; ++bit) slice.serial.push_back((pins.tx_byte >> bit) & 1);
        slice.word_bytes[(tick_ % 16) / 8] = pins.tx_byte;
        follow_codes(slice, t);
    } else if (k % 8 == 4) {
        pins.bclk_tx = false;
        eval(slice);
        follow_codes(slice, t);
    }

    // Data bit
    int bit = slice.serial.front();
    slice.serial.pop_front();
    End target = pins.drv_oe ? end(slice, bit, slice.last_bit) : figures_.end(pins.de & 3, state_high);
    bool rising = slice.source.rising(target);
    int phase = static_cast<int>(k % 2);
    // Slots start on a gclk rise. At 0.8 Gb/s both edges of the divided
    // select follow a gclk rise, so every bit takes the after-rise delays
    // until the launch deck measures that rate.
    LaunchEdge sender = phase == 0 || slice.rate_half ? after_rise : after_fall;
    double launch = t + figures_.launch_edge[sender][rising] + (sender == after_fall ? options_.tx_duty_error : 0.0)
                    - half_ramp(figures_, rising, target.code) + gauss(slice, options_.data_jitter);
    slice.source.schedule(launch, target);
    slice.last_bit = pins.drv_oe ? bit : 1;
    slice.sent_bits[k % 1024] = bit;

    // Forwarded-clock edge to its slicer
    if (!pins.ck_en) return;
    Slicer slicer = static_cast<Slicer>(k % 2);
    int edge_kind = slice.rate_half ? 0 : phase;
    double nominal = t + clock_arrival(figures_, channel_, edge_kind) + insertion(index, slicer);
    RxEdge edge{nominal + gauss(slice, options_.clock_jitter), nominal, k, slicer, t};
    auto position = slice.edges.end();
    while (position != slice.edges.begin() && std::prev(position)->time > edge.time) --position;
    slice.edges.insert(position, edge);
}

void Link::receive(int index, Slice& slice, const RxEdge& edge) {
    Pins& pins = slice.pins;
    double v = slicer_input(index, edge.time);
    double difference = v - reference(index, static_cast<Slicer>(edge.slicer), edge.time)
                        - slice.offset[edge.slicer] + gauss(slice, options_.noise);
    int bit;
    if (std::fabs(difference) < 0.5 * figures_.sensitivity)
        bit = static_cast<int>(slice.random() & 1);
    else
        bit = difference > 0;

    if (slice.wanted > 0) {
        int queued = 0;
        for (const Pending& p : slice.pending) queued += p.slicer == edge.slicer;
        if (static_cast<int>(slice.sampled[edge.slicer].samples.size()) + queued < slice.wanted) {
            double unit = ui(slice);
            long shift = std::lround((edge.nominal - edge.launch - data_lag(slice)) / unit);
            long sent = edge.slot + shift;
            if (sent >= 0 && sent < slice.tx_slot && slice.tx_slot - sent < 1000)
                slice.pending.push_back(Pending{edge.nominal, edge.slicer, slice.sent_bits[sent % 1024]});
        }
    }

    if (slice.skip > 0) {
        --slice.skip;
        return;
    }

    // Deserialiser: the word register loads with the byte's last bit and
    // bclk_rx (its inverse) rises half a byte later. A slicer's samples keep
    // their parity in the byte whatever edge comes first after reset.
    if (slice.rx_count == 0) slice.rx_phase = edge.slicer == byte_first_slicer ? 0 : 1;
    int position = static_cast<int>((slice.rx_count + slice.rx_phase) % 8);
    slice.shift = static_cast<uint8_t>(slice.shift | (bit << position));
    if (position == 7) {
        pins.rx_byte = slice.shift;
        slice.shift = 0;
        pins.bclk_rx = false;
        eval(slice);
        follow_codes(slice, edge.time);
    } else if (position == 3) {
        if (slice.drop_rises > 0) {
            --slice.drop_rises;
        } else {
            pins.bclk_rx = true;
            eval(slice);
            follow_codes(slice, edge.time);
        }
    }
    ++slice.rx_count;
}

// SAMPLING

double Link::data_lag(const Slice& slice) const {
    return 0.5 * (figures_.launch_data[0] + figures_.launch_data[1]) - half_ramp(figures_, true)
           + channel_.clock_delay + 0.5 * ui(slice);
}

int Link::sampled_phase(int index, Slicer slicer) const {
    const Slice& slice = slices_[index];
    double lag = clock_arrival(figures_, channel_, slice.rate_half ? 0 : slicer) + insertion(index, slicer);
    long shift = std::lround((lag - data_lag(slice)) / ui(slice));
    return static_cast<int>(((slicer + shift) % 2 + 2) % 2);
}

void Link::start_sampling(const SamplingPlan& plan) {
    plan_ = plan;
    for (Slice& slice : slices_) {
        slice.wanted = plan.bits;
        slice.pending.clear();
        for (int s = 0; s < 2; ++s) {
            slice.sampled[s] = Sampled{};
            slice.sampled[s].step = ui(slice) / plan.points_per_ui;
            slice.sampled[s].centre = plan.half_points;
        }
    }
}

bool Link::sampling_done() const {
    for (const Slice& slice : slices_)
        for (int s = 0; s < 2; ++s)
            if (static_cast<int>(slice.sampled[s].samples.size()) < slice.wanted) return false;
    return true;
}

void Link::evaluate_pending(int index, Slice& slice, double before) {
    while (!slice.pending.empty() && slice.pending.front().time < before) {
        Pending p = slice.pending.front();
        slice.pending.pop_front();
        Sampled& sampled = slice.sampled[p.slicer];
        double vref = reference(index, static_cast<Slicer>(p.slicer), p.time) + slice.offset[p.slicer];
        double sign = p.bit ? 1.0 : -1.0;
        std::vector<double> times(2 * plan_.half_points + 1), row;
        for (int g = -plan_.half_points; g <= plan_.half_points; ++g)
            times[g + plan_.half_points] = p.time + g * sampled.step;
        slicer_input(index, times, row);
        for (double& value : row) value = sign * (value - vref);
        sampled.samples.push_back(std::move(row));
    }
}

// MARGINS

std::vector<SlicerMargin> measure_margins(Link& link, int bits, long max_words) {
    bool impairments = link.options().impairments;
    link.set_impairments(false);
    SamplingPlan plan;
    plan.bits = bits;
    link.start_sampling(plan);
    long start = link.now_tick();
    while (!link.sampling_done()) {
        if ((link.now_tick() - start) / Link::ticks_per_word > max_words)
            throw std::runtime_error("margin sampling did not collect its bits in time");
        link.run_words(8);
    }
    link.set_impairments(impairments);

    const LinkOptions& options = link.options();
    double jitter = std::hypot(options.data_jitter, options.clock_jitter);
    std::vector<SlicerMargin> out;
    for (int i = 0; i < link.slices(); ++i)
        for (int s = 0; s < 2; ++s) {
            const Sampled& sampled = link.sampled(i, static_cast<Slicer>(s));
            SlicerMargin margin;
            margin.slice = i;
            margin.slicer = static_cast<Slicer>(s);
            margin.ui = sampled.step * link.plan().points_per_ui;
            margin.tub = bathtub(sampled, jitter, options.noise, link.figures().sensitivity);
            out.push_back(margin);
        }
    return out;
}

double worst_ui(const std::vector<SlicerMargin>& margins) {
    std::vector<double> values;
    for (const SlicerMargin& m : margins) values.push_back(m.tub.margin / m.ui);
    return worst_margin(values);
}

}  // namespace ulldq
