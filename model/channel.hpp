// Driver edges through the route: step tables and the waveform of each source.
#pragma once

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
// older than the table are folded into one settled sum.
class Track {
public:
    static constexpr double exact_window = 80e-9;
    static constexpr double bucket_width = 10e-9;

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
    double level_ = 0;
    double settled_ = 0;
    std::deque<Transition> near_;
    std::deque<Bucket> far_;
};

}  // namespace ulldq
