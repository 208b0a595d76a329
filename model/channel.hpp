#pragma once

#include <array>
#include <deque>
#include <vector>

namespace ulldq {

// Route step response seen through a driver edge of finite rise and fall
// time, with the bulk delay put back in. Lag is counted from the start of
// the source edge.
struct EdgeTable {
    double dt = 0;
    double delay = 0;
    double final = 0;
    std::vector<double> rise;
    std::vector<double> fall;

    double at(double lag, bool rising) const;
};

// rise and fall are 20 to 80 % times of the pad; the source ramp is linear,
// so it lasts rise / 0.6.
EdgeTable make_edge_table(const std::vector<double>& step, double dt, double delay, double rise, double fall);

struct Transition {
    double time;   // s, start of the source edge
    double delta;  // V, change of the source voltage
    bool rising;
};

// The source voltage of one driver as a list of its changes. Changes older
// than the exact window are merged into buckets by launch time, and those
// older than the table are folded into one settled sum. The buckets' slow
// tail is cached on a coarse time grid and interpolated.
class Track {
public:
    static constexpr double exact_window = 40e-9;
    static constexpr double bucket_width = 5e-9;
    static constexpr double tail_step = 5e-9;

    void set(double time, double level, bool allow_equal = false);
    double level() const { return level_; }
    double evaluate(const EdgeTable& table, double t) const;
    void prune(double now, double table_span);
    void reset_history();

private:
    struct Bucket {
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
    double tail_sum(const EdgeTable& table, double t) const;

    double level_ = 0;
    double settled_ = 0;
    long version_ = 0;
    std::deque<Transition> near_;
    std::deque<Bucket> far_;
    mutable std::array<const EdgeTable*, 2> tables_{};
    mutable std::array<Cached, 16> cache_{};
};

}  // namespace ulldq
