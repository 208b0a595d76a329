#include "channel.hpp"

#include <cmath>
#include <stdexcept>

namespace ulldq {

namespace {

double read_curve(const EdgeTable& owner, const std::vector<double>& table, double lag) {
    double x = (lag - owner.delay) / owner.dt;
    if (x <= 0) return 0.0;
    std::size_t index = static_cast<std::size_t>(x);
    if (index + 1 >= table.size()) return owner.final;
    double frac = x - static_cast<double>(index);
    return table[index] + frac * (table[index + 1] - table[index]);
}

}  // namespace

double EdgeTable::at(double lag, bool rising, int code) const { return read_curve(*this, curve(code, rising), lag); }

EdgeTable::Coarse EdgeTable::coarse_before(long m) const {
    double lag = (static_cast<double>(m) - 0.5) * coarse_step;
    return Coarse{at(lag, true), (at(lag + slope_step, true) - at(lag - slope_step, true)) / (2 * slope_step)};
}

namespace {

std::vector<double> ramped(const std::vector<double>& step, double dt, double duration) {
    // Moving average of the step over the ramp, from its running integral
    std::size_t n = step.size();
    std::vector<double> integral(n + 1, 0.0);
    for (std::size_t i = 0; i < n; ++i) integral[i + 1] = integral[i] + step[i] * dt;
    double width = duration / dt;
    std::vector<double> out(n);
    for (std::size_t i = 0; i < n; ++i) {
        double back = static_cast<double>(i + 1) - width;
        double before = 0.0;
        if (back > 0) {
            std::size_t j = static_cast<std::size_t>(back);
            double frac = back - static_cast<double>(j);
            before = integral[j] + frac * (integral[j + 1] - integral[j]);
        }
        out[i] = (integral[i + 1] - before) / duration;
    }
    return out;
}

}  // namespace

EdgeTable make_edge_table(const std::vector<double>& step, double dt, double delay, double rise, double fall) {
    return make_edge_table(step, dt, delay, {rise, rise, rise, rise}, {fall, fall, fall, fall});
}

EdgeTable make_edge_table(const std::vector<double>& step, double dt, double delay, const std::array<double, 4>& rise,
                          const std::array<double, 4>& fall) {
    if (step.size() < 16 || !(dt > 0)) throw std::runtime_error("step response is empty or has no time step");
    for (double value : step)
        if (!std::isfinite(value)) throw std::runtime_error("step response holds a value that is not finite");
    EdgeTable table;
    table.dt = dt;
    table.delay = delay;
    table.final = step.back();

    // Codes with the same edges share their curves, to keep long tables small
    for (int code = 0; code < 4; ++code) {
        int pair = code;
        for (int earlier = 0; earlier < code; ++earlier)
            if (rise[earlier] == rise[code] && fall[earlier] == fall[code]) {
                pair = table.pair_of_code[earlier];
                break;
            }
        if (pair == code) {
            pair = static_cast<int>(table.curves.size() / 2);
            table.curves.push_back(ramped(step, dt, std::max(fall[code] / 0.6, dt)));
            table.curves.push_back(ramped(step, dt, std::max(rise[code] / 0.6, dt)));
        }
        table.pair_of_code[code] = pair;
    }

    // Coarse lags up to the first whose slope reaches past the table, where
    // the value is final and the slope 0. The tail is far slower than any
    // edge, so it is read through code 0's rising one.
    double end = table.delay + static_cast<double>(table.size()) * dt + EdgeTable::slope_step;
    long count = static_cast<long>(std::ceil(end / EdgeTable::coarse_step + 0.5)) + 1;
    table.coarse.reserve(static_cast<std::size_t>(count));
    for (long m = 0; m < count; ++m) {
        double lag = (static_cast<double>(m) - 0.5) * EdgeTable::coarse_step;
        double slope = (table.at(lag + EdgeTable::slope_step, true) - table.at(lag - EdgeTable::slope_step, true))
                       / (2 * EdgeTable::slope_step);
        table.coarse.push_back({table.at(lag, true), slope});
    }
    return table;
}

void Track::set(double time, double level, bool allow_equal) {
    double delta = level - level_;
    if (delta == 0.0 && !allow_equal) return;
    level_ = level;
    Transition change{time, delta, delta > 0 ? 1 : 0};
    // Jitter can swap two close changes; keep the list in time order
    auto position = near_.end();
    auto first = near_.begin() + static_cast<std::ptrdiff_t>(first_);
    while (position != first && std::prev(position)->time > time) --position;
    near_.insert(position, change);
}

GridCurve make_grid_curve(const EdgeTable& table, double grid, double span) {
    if (!(grid > 0) || !(span >= 0)) throw std::runtime_error("grid curve without a grid step or span");
    GridCurve curve;
    curve.grid = grid;
    curve.pair_of_code = table.pair_of_code;
    std::size_t count = static_cast<std::size_t>(std::ceil(span / grid)) + 1;
    for (const std::vector<double>& own : table.curves) {
        std::vector<double> read;
        for (std::size_t m = 0; m < count; ++m) read.push_back(read_curve(table, own, static_cast<double>(m) * grid));
        curve.curves.push_back(std::move(read));
    }
    return curve;
}

void Track::add(double time, double delta, long step, int code) {
    if (delta == 0.0) return;
    level_ += delta;
    Transition change{time, delta, 2 * (code & 3) + (delta > 0 ? 1 : 0), step};
    auto position = near_.end();
    auto first = near_.begin() + static_cast<std::ptrdiff_t>(first_);
    while (position != first && std::prev(position)->time > time) --position;
    near_.insert(position, change);
}

double Track::tail_sum(const EdgeTable& table, long quantum) const {
    // Each bucket acts through its sum and its first moment about its
    // middle, a first-order expansion of the slow tail. Buckets and quanta
    // share one grid, so the lags come from the table's coarse entries.
    static_assert(bucket_width == tail_step, "buckets and tail quanta must share a grid");
    double sum = settled_ * table.final;
    for (const Bucket& bucket : far_) {
        EdgeTable::Coarse lag = table.coarse_at(quantum - bucket.index);
        sum += bucket.sum * lag.value - bucket.moment * lag.slope;
    }
    return sum;
}

double Track::tail(const EdgeTable& table, long quantum) const {
    // A slot for each table the track is read through, the last one shared
    std::size_t which = 0;
    while (which + 1 < tables_.size() && tables_[which] != &table && tables_[which] != nullptr) ++which;
    tables_[which] = &table;
    Cached& entry = cache_[8 * which + static_cast<std::size_t>(quantum & 7)];
    if (entry.table == &table && entry.quantum == quantum && entry.version == version_) return entry.value;
    entry.table = &table;
    entry.quantum = quantum;
    entry.version = version_;
    entry.value = tail_sum(table, quantum);
    return entry.value;
}

double Track::tail_at(const EdgeTable& table, double t) const {
    double position = t / tail_step;
    long quantum = static_cast<long>(std::floor(position));
    double frac = position - static_cast<double>(quantum);
    double low = tail(table, quantum);
    double high = tail(table, quantum + 1);
    return low + frac * (high - low);
}

double Track::evaluate(const EdgeTable& table, const GridCurve& curve, long step, double t) const {
    // A change on the grid at lag m grid takes entry m, which is the table at
    // that lag but for the rounding of the grid's running time. Changes off
    // the grid or past the curve are read from the table.
    double sum = tail_at(table, t);
    const Transition* first = near_.data() + first_;
    for (const Transition* it = near_.data() + near_.size(); it != first;) {
        --it;
        int code = it->curve / 2;
        bool rising = it->curve % 2;
        const std::vector<double>& own = curve.curves[2 * static_cast<std::size_t>(curve.pair_of_code[code]) + rising];
        long m = step - it->step;
        if (it->step >= 0 && m >= 0 && static_cast<std::size_t>(m) < own.size()) {
            sum += it->delta * own[static_cast<std::size_t>(m)];
            continue;
        }
        double lag = t - it->time;
        if (lag <= table.delay) continue;
        sum += it->delta * table.at(lag, rising, code);
    }
    return sum;
}

namespace {

// EdgeTable::at inline for one change, with a multiply for its divide and
// the curve picked by index rather than by a branch, which random data
// mispredicts half of the time
struct TableReader {
    const double* curves[8];
    std::size_t size;
    double inverse, delay, final;

    explicit TableReader(const EdgeTable& table)
        : size(table.size()), inverse(1.0 / table.dt), delay(table.delay), final(table.final) {
        for (int index = 0; index < 8; ++index) curves[index] = table.curve(index / 2, index % 2).data();
    }

    // start is the time of the read less the table's delay
    double term(const Transition& change, double start) const {
        double lag = start - change.time;
        if (lag <= 0) return 0.0;
        double x = lag * inverse;
        std::size_t index = static_cast<std::size_t>(x);
        if (index + 1 >= size) return change.delta * final;
        const double* curve = curves[change.curve] + index;
        double frac = x - static_cast<double>(index);
        return change.delta * (curve[0] + frac * (curve[1] - curve[0]));
    }

    // term() of a change whose lag is positive and inside the table. A
    // signed index converts to double without the unsigned fix-up, to the
    // same value.
    double inside(const Transition& change, double start) const {
        double x = (start - change.time) * inverse;
        long index = static_cast<long>(x);
        const double* curve = curves[change.curve] + index;
        double frac = x - static_cast<double>(index);
        return change.delta * (curve[0] + frac * (curve[1] - curve[0]));
    }

    // sum plus the terms of [first, last), newest first, as term() adds them.
    // Lags grow toward the oldest change, so the changes at or after the
    // read are a run at the newest end, whose zeros move the sum once at
    // most, and the table holds every other lag when it holds the oldest.
    double add(const Transition* first, const Transition* last, double start, double sum) const {
        const Transition* it = last;
        if (it != first && !(start - std::prev(it)->time > 0)) {
            while (it != first && !(start - std::prev(it)->time > 0)) --it;
            sum += 0.0;
        }
        if (it == first) return sum;
        double oldest = (start - first->time) * inverse;
        if (oldest >= 9e18 || static_cast<std::size_t>(oldest) + 1 >= size) {
            while (it != first) sum += term(*--it, start);
            return sum;
        }
        while (it != first) sum += inside(*--it, start);
        return sum;
    }
};

}  // namespace

double Track::evaluate(const EdgeTable& table, double t) const {
    double sum = tail_at(table, t);
    TableReader reader(table);
    return reader.add(near_.data() + first_, near_.data() + near_.size(), t - table.delay, sum);
}

void Track::evaluate(const EdgeTable& table, const std::vector<double>& times, std::vector<double>& out) const {
    out.resize(times.size());
    for (std::size_t i = 0; i < times.size(); ++i) out[i] = evaluate(table, times[i]);
}

void Track::shift_tail(long index, double sum, double moment, double settled) {
    // Cached tails take the change of one bucket in place of a new sum over
    // every bucket, which differs from it only by rounding.
    for (Cached& entry : cache_) {
        if (entry.version != version_ || entry.table == nullptr) continue;
        EdgeTable::Coarse lag = entry.table->coarse_at(entry.quantum - index);
        entry.value += settled * entry.table->final + sum * lag.value - moment * lag.slope;
    }
}

void Track::prune(double now, double table_span) {
    double horizon = now - exact_window_;
    Bucket* open = nullptr;
    double added_sum = 0, added_moment = 0;
    while (first_ < near_.size() && near_[first_].time < horizon) {
        const Transition& change = near_[first_];
        long index = static_cast<long>(std::floor(change.time / bucket_width));
        double start = static_cast<double>(index) * bucket_width;
        if (far_.empty() || far_.back().start < start - 0.5 * bucket_width) far_.push_back(Bucket{index, start});
        Bucket& bucket = far_.back();
        if (open != &bucket) {
            if (open) shift_tail(open->index, added_sum, added_moment, 0.0);
            open = &bucket;
            added_sum = added_moment = 0;
        }
        double moment = change.delta * (change.time - bucket.start - 0.5 * bucket_width);
        bucket.sum += change.delta;
        bucket.moment += moment;
        added_sum += change.delta;
        added_moment += moment;
        ++first_;
    }
    if (first_ == near_.size() || first_ >= 256) {
        near_.erase(near_.begin(), near_.begin() + static_cast<std::ptrdiff_t>(first_));
        first_ = 0;
    }
    if (open) shift_tail(open->index, added_sum, added_moment, 0.0);
    while (!far_.empty() && far_.front().start + bucket_width < now - table_span) {
        const Bucket& oldest = far_.front();
        settled_ += oldest.sum;
        shift_tail(oldest.index, -oldest.sum, -oldest.moment, oldest.sum);
        far_.pop_front();
    }
}

void Track::reset_history() {
    near_.clear();
    first_ = 0;
    far_.clear();
    settled_ = level_;
    ++version_;
}

// SWITCHED ENDS

double SwitchedSource::settled_source(const End& end) const {
    return end.emf / (1.0 + (end.resistance - tables_->reference) * tables_->settled);
}

void SwitchedSource::reset(const SwitchedTables& tables, const End& end) {
    if (!(tables.reference > 0) || !(tables.admittance > 0) || !(tables.settled > 0) || !(tables.grid > 0)
        || !(tables.span > 0))
        throw std::runtime_error("switched tables are not set up");
    tables_ = &tables;
    changes_ = Track{};
    corrections_ = Track{correction_window};
    pending_.clear();
    end_ = scheduled_ = end;
    changes_.set(0.0, settled_source(end));
    changes_.reset_history();
    next_grid_ = 0;
    grid_step_ = 0;
    commits_ = 0;
    // A correction leaves the exact list at a prune 1 ns behind a commit,
    // and prunes come every 16 commits, each at most one grid step apart
    grid_current_ = make_grid_curve(tables.current, tables.grid, correction_window + 1e-9 + 20 * tables.grid);
}

void SwitchedSource::schedule(double time, const End& next) {
    if (next == scheduled_) return;
    if (!pending_.empty() && time < pending_.back().first)
        throw std::runtime_error("driver ends scheduled out of time order");
    pending_.emplace_back(time, next);
    scheduled_ = next;
}

bool SwitchedSource::rising(const End& next) const {
    return settled_source(next) > settled_source(scheduled_);
}

void SwitchedSource::commit(double time, bool change) {
    // i = admittance u + current(t), with current(t) from the history of u,
    // and u = e - (R - reference) i, solved for u
    double extra = end_.resistance - tables_->reference;
    double history = changes_.evaluate(tables_->current, time)
                     + (change ? corrections_.evaluate(tables_->current, time)
                               : corrections_.evaluate(tables_->current, grid_current_, grid_step_, time));
    double source = (end_.emf - extra * history) / (1.0 + extra * tables_->admittance);
    double delta = source - level();
    if (change) {
        if (delta != 0.0) changes_.add(time, delta, -1, end_.code);
    } else if (std::fabs(delta) > threshold) {
        corrections_.add(time, delta, grid_step_, end_.code);
    }
    if (++commits_ % 16 == 0) corrections_.prune(time - 1e-9, tables_->span);
}

void SwitchedSource::advance(double until) {
    for (;;) {
        double change = pending_.empty() ? 1e300 : pending_.front().first;
        double time = std::min(change, next_grid_);
        if (time > until) break;
        if (change <= next_grid_) {
            end_ = pending_.front().second;
            pending_.pop_front();
            commit(time, true);
        } else {
            commit(time, false);
            next_grid_ += tables_->grid;
            ++grid_step_;
        }
    }
}

double SwitchedSource::through(double t) const {
    return changes_.evaluate(tables_->through, t) + corrections_.evaluate(tables_->through, t);
}

void SwitchedSource::through(const std::vector<double>& times, std::vector<double>& out) const {
    std::vector<double> corrections;
    changes_.evaluate(tables_->through, times, out);
    corrections_.evaluate(tables_->through, times, corrections);
    for (std::size_t i = 0; i < times.size(); ++i) out[i] += corrections[i];
}

// The corrections are slow and small, and crosstalk passes no DC, so they
// are left out of a neighbour's crosstalk.
double SwitchedSource::fext(double t) const { return changes_.evaluate(tables_->fext, t); }

void SwitchedSource::fext(const std::vector<double>& times, std::vector<double>& out) const {
    changes_.evaluate(tables_->fext, times, out);
}

void SwitchedSource::prune(double now, double table_span) {
    changes_.prune(now, table_span);
    corrections_.prune(now, table_span);
}

}  // namespace ulldq
