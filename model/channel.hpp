#pragma once

#include <array>
#include <deque>
#include <vector>

namespace ulldq {

// Route step response seen through a driver edge of finite rise and fall
// time, with the bulk delay put back in. Lag is counted from the start of
// the source edge.
struct EdgeTable {
    static constexpr double coarse_step = 5e-9;   // s, grid of the merged tail
    static constexpr double slope_step = 0.25e-9; // s, half the span of the tail's slope

    // The rising response and its slope at the middle of a coarse bucket,
    // entry m at lag (m - 0.5) coarse_step
    struct Coarse {
        double value;
        double slope;
    };

    double dt = 0;
    double delay = 0;
    double final = 0;
    // Responses through each distinct edge, falling then rising, and the
    // pair that each de-emphasis code takes
    std::vector<std::vector<double>> curves;
    std::array<int, 4> pair_of_code{};
    std::vector<Coarse> coarse;

    std::size_t size() const { return curves.empty() ? 0 : curves[0].size(); }
    const std::vector<double>& curve(int code, bool rising) const {
        return curves[2 * static_cast<std::size_t>(pair_of_code[code & 3]) + (rising ? 1 : 0)];
    }
    double at(double lag, bool rising, int code = 0) const;
    Coarse coarse_at(long m) const {
        if (m >= 0 && static_cast<std::size_t>(m) < coarse.size()) return coarse[static_cast<std::size_t>(m)];
        return m >= 0 ? Coarse{final, 0.0} : coarse_before(m);
    }
    Coarse coarse_before(long m) const;   // lags before the first entry
};

// rise and fall are 20 to 80 % times of the pad; the source ramp is linear,
// so it lasts rise / 0.6. Every code takes the one pair of edges.
EdgeTable make_edge_table(const std::vector<double>& step, double dt, double delay, double rise, double fall);
// Edges of each de-emphasis code
EdgeTable make_edge_table(const std::vector<double>& step, double dt, double delay, const std::array<double, 4>& rise,
                          const std::array<double, 4>& fall);

struct Transition {
    double time;     // s, start of the source edge
    double delta;    // V, change of the source voltage
    int curve;       // 2 code + rising
    long step = -1;  // index on a source's update grid, or -1 off the grid
};

// An edge table read at whole steps of an update grid, entry m at lag m grid,
// a curve for each of the table's
struct GridCurve {
    double grid = 0;
    std::vector<std::vector<double>> curves;
    std::array<int, 4> pair_of_code{};
};

GridCurve make_grid_curve(const EdgeTable& table, double grid, double span);

// A driver state seen from the route: a Thevenin source, its emf counted
// from vddq, behind its resistance
struct End {
    double emf = 0;          // V
    double resistance = 0;   // ohm
    int code = 0;            // de-emphasis code, whose edges the change takes

    bool operator==(const End& other) const {
        return emf == other.emf && resistance == other.resistance && code == other.code;
    }
};

// The source voltage of one driver as a list of its changes. Changes older
// than the exact window are merged into buckets by launch time, and those
// older than the table are folded into one settled sum. The buckets' slow
// tail is cached on a coarse time grid and interpolated. A prune moves the
// cached tails by the buckets it changes, so every table a track is read
// through must outlive the track.
class Track {
public:
    static constexpr double bucket_width = EdgeTable::coarse_step;
    static constexpr double tail_step = EdgeTable::coarse_step;

    explicit Track(double exact_window = 40e-9) : exact_window_(exact_window) {}

    void set(double time, double level, bool allow_equal = false);
    // A change through the edges of a de-emphasis code
    void add(double time, double delta, long step = -1, int code = 0);
    double level() const { return level_; }
    double evaluate(const EdgeTable& table, double t) const;
    // The same sum at step of the curve's grid (t), with the changes on that
    // grid read from the curve
    double evaluate(const EdgeTable& table, const GridCurve& curve, long step, double t) const;
    // The sum at each of times, into out
    void evaluate(const EdgeTable& table, const std::vector<double>& times, std::vector<double>& out) const;
    void prune(double now, double table_span);
    void reset_history();

private:
    struct Bucket {
        long index;   // start over bucket_width
        double start;
        double sum = 0;
        double moment = 0;  // sum of delta * (time - middle)
    };
    struct Cached {
        const EdgeTable* table = nullptr;
        long quantum = 0;
        long version = -1;
        double value = 0;
    };
    double tail(const EdgeTable& table, long quantum) const;
    void shift_tail(long index, double sum, double moment, double settled);
    double tail_at(const EdgeTable& table, double t) const;
    double tail_sum(const EdgeTable& table, long quantum) const;

    double exact_window_;
    double level_ = 0;
    double settled_ = 0;
    long version_ = 0;
    // Exact changes in time order from first_, in one block so that a sum
    // runs down a plain array
    std::vector<Transition> near_;
    std::size_t first_ = 0;
    std::deque<Bucket> far_;
    mutable std::array<const EdgeTable*, 3> tables_{};
    mutable std::array<Cached, 24> cache_{};
};

// SWITCHED ENDS
// The route's responses through one reference source resistance. current
// holds the near-end current's step response less admittance, the line's
// own admittance on an edge, so it starts near zero.
struct SwitchedTables {
    double reference = 0;    // ohm
    double admittance = 0;   // S, 1 / (reference + z0)
    double settled = 0;      // S, near-end current per volt of source, settled
    double grid = 125e-12;   // s, between updates of the source
    double span = 0;         // s, length of the tables
    EdgeTable through;
    EdgeTable fext;
    EdgeTable current;
};

// One driver whose resistance changes with its state, solved through the
// reference tables. An end (e, R) drives the same current as the reference
// source u = e - (R - reference) i, so u is stepped on a grid as the
// route's current i moves, and through the tables on every change of state.
// Changes are scheduled in time order and committed by advance, and the
// source is read at most a few nanoseconds behind the last advance, because
// older corrections are merged.
class SwitchedSource {
public:
    static constexpr double threshold = 0.5e-3;   // V of u, smaller updates are left out
    static constexpr double correction_window = 15e-9;

    void reset(const SwitchedTables& tables, const End& end);
    void schedule(double time, const End& next);
    void advance(double until);
    // Whether the settled far end of next lies above that of the last end scheduled
    bool rising(const End& next) const;
    const End& scheduled() const { return scheduled_; }

    double through(double t) const;
    double fext(double t) const;
    void through(const std::vector<double>& times, std::vector<double>& out) const;
    void fext(const std::vector<double>& times, std::vector<double>& out) const;
    void prune(double now, double table_span);

private:
    double settled_source(const End& end) const;
    void commit(double time, bool change);

    double level() const { return changes_.level() + corrections_.level(); }

    // Changes of state are kept exact for the usual window. The grid's small
    // corrections go into buckets after a few nanoseconds, to keep the cost
    // of each evaluation down.
    const SwitchedTables* tables_ = nullptr;
    GridCurve grid_current_;
    Track changes_;
    Track corrections_{correction_window};
    long commits_ = 0;
    std::deque<std::pair<double, End>> pending_;
    End end_;
    End scheduled_;
    double next_grid_ = 0;
    long grid_step_ = 0;
};

}  // namespace ulldq
