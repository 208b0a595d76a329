#pragma once

#include <functional>
#include <ostream>
#include <string>
#include <vector>

#include "link.hpp"
#include "route.hpp"

namespace ulldq {

// REGISTER MAP
namespace reg {
constexpr int command = 0x00;
constexpr int mode = 0x01;
constexpr int status = 0x02;
constexpr int settle = 0x03;
constexpr int errors = 0x04;
constexpr int wake = 0x05;
constexpr int seed = 0x06;
constexpr int bringup = 1 << 0;
constexpr int rate = 1 << 1;
constexpr int idle = 1 << 2;
constexpr int wakeup = 1 << 3;
constexpr int clear = 1 << 4;
constexpr int mode_half = 1 << 0;
constexpr int mode_mission = 1 << 1;
enum Field { de = 0, ref = 1, delay = 2, duty = 3, rotation = 4, ui = 5 };
inline int bank(int rate_half, Field field) { return 0x08 + 8 * rate_half + field; }
}  // namespace reg

// ROUTE AND FIGURES OF ONE RUN
struct Setup {
    Figures figures;
    Channel channel;
    Responses responses;  // with z0 at the near end, for bench sources
    double loss_db = 0;   // victim at 800 MHz, 40 ohm at both ends, neighbours terminated alike
};

// Multiplies every skin cell's R and L, and so the skin impedance at every
// frequency, by scale. Throws unless scale is positive and finite.
void scale_skin(Route& route, double scale);

// extra_pole (s), flat_loss_db and skin_scale make a route lossier than the variant, for the logic bench
Setup load_setup(const std::string& figures_path, const std::string& route_path, const std::string& variant,
                 double extra_pole, double flat_loss_db = 0, double skin_scale = 1, double grid = 125e-12);

struct Codes {
    int de = 0, ref_even = 0, ref_odd = 0, delay = 0, range = 0, duty = 0, rate_half = 0;
    std::string json() const;
};

Codes applied_codes(const Link& link, int slice);

struct Training {
    bool all_ready = false;
    long words = 0;
    std::vector<int> timed_out;    // slices that raised timeout
    std::vector<int> steps;        // their timeout_step
};

// Delay codes in one UI of a rate, from the clock figures and the options' scale
int ui_codes(const Link& link, Rate rate);

// PRBS7 state one bit on, as the logic steps it
int prbs_next(int state);

// Called after every word clock of a traced bring-up, with the words since the command
using WordHook = std::function<void(long word)>;

// Reset, set the rate, de-emphasis and UI codes, then bring-up on every
// slice, bounded by max_words. de < 0 keeps the reset value.
Training bring_up(Link& link, Rate rate, long max_words, int de = -1, const WordHook& each_word = {});
// Bring-up at another rate without a reset
Training retrain(Link& link, Rate rate, long max_words);
// Rate change to stored codes; returns once every slice is ready again
Training change_rate(Link& link, Rate rate, long max_words);
// Wait for every slice to be ready or timed out
Training wait_trained(Link& link, long max_words, const WordHook& each_word = {});

// Mission mode with independent random words on every slice, so that the
// neighbours' data is not aligned with the victim's
void start_mission(Link& link, uint64_t seed);

// TX and RX words on the word clock, for whole-word comparison
class WordLog {
public:
    void record(Link& link);   // call once a word, after the word's edges
    // Latency in words that makes every RX word of the last `span` match
    int latency(int slice, int span) const;
    bool matches(int slice, long word, int latency) const;
    long words() const { return static_cast<long>(rx_.empty() ? 0 : rx_[0].size()); }

private:
    std::vector<std::vector<long>> tx_;   // -1 while no word is known
    std::vector<std::vector<long>> rx_;
    std::vector<uint8_t> low_;
    std::vector<long> last_rises_;
};

// Idle, then wake, on a trained link
struct WakeResult {
    bool measured = false;
    long words = 0;          // worst over the slices
    int code_changes = 0;    // codes that differ after wake, over every slice
    bool flagged = false;    // some slice's checker lost its lock or reported a failed wake
};

// drop_in_idle takes one RX byte-clock edge from every slice while it is parked
WakeResult idle_and_wake(Link& link, long idle_words, std::ostream& log, bool drop_in_idle = false);

}  // namespace ulldq
