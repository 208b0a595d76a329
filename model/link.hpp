#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <vector>

#include "channel.hpp"
#include "figures.hpp"
#include "margin.hpp"

namespace ulldq {

// PORTS OF ONE LOGIC COPY
struct Pins {
    // inputs
    bool wclk = false;
    bool rst_n = false;
    bool bclk_tx = false;
    bool bclk_rx = false;
    bool reg_write = false;
    uint8_t reg_addr = 0;
    uint16_t reg_wdata = 0;
    uint16_t tx_word = 0;
    uint8_t rx_byte = 0;

    // outputs
    uint16_t reg_rdata = 0;
    uint16_t rx_word = 0;
    bool rx_valid = false;
    bool gate_en = false;
    bool div_rst = false;
    bool rate_half = false;
    bool odt_en = false;
    bool drv_oe = false;
    bool ref_en = false;
    bool ck_en = false;
    uint8_t de = 0;
    uint8_t ref_even = 0;
    uint8_t ref_odd = 0;
    uint8_t delay = 0;
    bool range = false;
    uint8_t duty = 0;
    uint8_t tx_byte = 0;
    bool ready = false;
    bool locked = false;
    bool timeout = false;
    uint8_t timeout_step = 0;
    uint8_t state = 0;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(Pins& pins) = 0;
};

using LogicFactory = std::function<std::unique_ptr<Logic>(int slice)>;

// ROUTE AND DRIVER EDGES
struct Channel {
    SwitchedTables tables;    // one pair of tables for each driver resistance
    double span = 0;          // s, length of the tables
    double clock_delay = 0;   // s, forwarded-clock source edge to its crossing at the RX pad
    // s, gated-clock edge to the pair's crossing at the RX pad, rising and
    // falling, with the TX pair's duty passed through the route
    std::array<double, 2> pair_arrival{};
    // s, added to pair_arrival: the pair deck's rate mux edge against the
    // nominal route's arrival and the idealised pads' delay, 0 without it
    std::array<double, 2> arrival_error{};
};

// through, fext and current are the route's step responses behind the
// reference source resistance, current at the near end from t = 0. grid is
// the step of the switched sources' updates. extra_pole adds a single pole
// (s) behind the route and flat_loss_db a loss equal at every frequency, each
// for a route lossier than the real one.
Channel make_channel(const std::vector<double>& through, const std::vector<double>& fext,
                     const std::vector<double>& current, double dt, double delay, double reference, double z0,
                     const Figures& figures, double extra_pole = 0, double flat_loss_db = 0,
                     double grid = 125e-12);

// Gated-clock edge to the forwarded pair's crossing at the RX pad, for a
// rising (edge 0) or falling (edge 1) edge
double clock_arrival(const Figures& figures, const Channel& channel, int edge);

// The pair deck's phase at the rate mux less the model's, pair_arrival plus
// mux_delay, each the mean of both slicers, within half a clock period, for
// both edges alike. Throws where the figures have no pair deck or the two
// differ by more than max_error.
std::array<double, 2> arrival_errors(const Figures& figures, const Channel& nominal, double max_error = 250e-12);

struct LinkOptions {
    int slices = 16;
    bool impairments = true;       // random jitter and slicer noise
    double data_jitter = 4e-12;    // s rms
    double clock_jitter = 4e-12;   // s rms
    double noise = 2e-3;           // V rms at the slicer
    uint64_t seed = 0x5eed;
    uint64_t offset_seed = 0x0ff5e7;
    int nominal_slice = -1;        // slice whose slicers keep the nominal offset, as the lane's do
    // V, each slice's even and odd slicer offset before trim, in place of the
    // random draws; empty for the draws. The nominal slice keeps the nominal offset.
    std::vector<std::array<double, 2>> offsets;

    // Impairments of the logic bench, added to every slice
    double clock_phase = 0;        // s, on both slicers' sampling instants
    double rx_duty_error = 0;      // s, on the odd slicer alone
    double tx_duty_error = 0;      // s, on the data launched after a gclk fall
    double delay_scale = 1;        // on each delay-line step
    double duty_scale = 1;         // on each duty step
    double bclk_tx_lag = 0.5;      // ticks from the gated clock edge to bclk_tx
};

// One slicer's noise-free samples about its sampling instant
struct SamplingPlan {
    int bits = 0;            // per slicer and slice
    int half_points = 48;    // grid points either side
    int points_per_ui = 64;
};

// Even and odd slicer offsets of each slice, taken from the offsets of a
// list of mismatch seeds. Each seed sits on the odd slicer of one slice and
// the even slicer of the next, and the nominal slice keeps the nominal
// offset. Throws with fewer than two seeds.
std::vector<std::array<double, 2>> seed_pairs(const std::vector<double>& seeds, int slices, int nominal_slice,
                                              double nominal_offset);

// The slicer whose sample the deserialiser's word register puts in q0, the
// first bit of a byte. The other slicer's samples fill the odd bits.
constexpr Slicer byte_first_slicer = even;

class Link {
public:
    static constexpr double tick = 625e-12;   // half period of the 800 MHz time base
    static constexpr int ticks_per_word = 16;

    Link(const Figures& figures, const Channel& channel, const LinkOptions& options, LogicFactory factory);

    int slices() const { return static_cast<int>(slices_.size()); }
    const Figures& figures() const { return figures_; }
    const SamplingPlan& plan() const { return plan_; }
    long now_tick() const { return tick_; }
    double now() const { return tick_ * tick; }

    void run_ticks(long count);
    void run_words(long count) { run_ticks(count * ticks_per_word); }

    // Register writes take effect on the next word clock, one a word for each slice
    void write(int slice, int address, int data);
    // Combinational read of the register port
    uint16_t read(int slice, int address);

    const Pins& pins(int slice) const { return slices_[slice].pins; }
    void set_reset(bool asserted);
    void set_tx_word(std::function<uint16_t(int slice, long word)> source) { tx_word_ = std::move(source); }

    // Faults of the logic bench
    void skip_rx_edges(int slice, int edges) { slices_[slice].skip_after_reset = edges; }
    void drop_bclk_rx(int slice, int edges) { slices_[slice].drop_rises += edges; }
    void set_impairments(bool on) { options_.impairments = on; }
    LinkOptions& options() { return options_; }
    const LinkOptions& options() const { return options_; }

    // Counters kept for checks
    long tx_slots(int slice) const { return slices_[slice].tx_slot; }
    long rx_edges(int slice) const { return slices_[slice].rx_count; }
    // Bytes taken from tx_byte in the present word, by half word (-1 for none)
    int word_byte(int slice, int half) const { return slices_[slice].word_bytes[half]; }
    double reference(int slice, Slicer slicer, double t) const;
    double slicer_offset(int slice, Slicer slicer) const { return slices_[slice].offset[slicer]; }
    // Gated-clock edge (a LaunchEdge) that sent the TX bits that a slicer
    // samples at the present codes
    int sampled_phase(int slice, Slicer slicer) const;

    // Insertion delay of a slicer for the slice's present codes
    double insertion(int slice, Slicer slicer) const;

    // Noise-free distributions about the sampling instants
    void start_sampling(const SamplingPlan& plan);
    bool sampling_done() const;
    const Sampled& sampled(int slice, Slicer slicer) const { return slices_[slice].sampled[slicer]; }

    // Slicer input of a slice at a time, without noise
    double slicer_input(int slice, double t) const;
    void slicer_input(int slice, const std::vector<double>& times, std::vector<double>& out) const;

private:
    struct RxEdge {
        double time;
        double nominal;   // without clock jitter
        long slot;
        int slicer;
        double launch;    // tick time of the slot
    };
    struct Pending {
        double time;
        int slicer;
        int bit;
    };
    struct Ref {
        double from = 0, to = 0, start = 0;
        int code = -1;
        bool enabled = false;
    };
    struct Slice {
        std::unique_ptr<Logic> logic;
        Pins pins;
        SwitchedSource source;

        // TX
        bool gate_open = false;
        bool rate_half = false;
        long open_tick = 0;
        long tx_slot = 0;
        std::deque<int> serial;
        std::array<int, 2> word_bytes{{-1, -1}};
        int last_bit = 1;
        std::array<int, 1024> sent_bits{};

        // RX
        std::deque<RxEdge> edges;
        long rx_count = 0;
        int rx_phase = 0;         // byte position of the first edge after reset
        uint8_t shift = 0;
        int skip = 0;
        int skip_after_reset = 0;
        int drop_rises = 0;

        // SLICERS
        Ref ref[2];
        double offset[2] = {0, 0};
        std::mt19937_64 random;

        // SAMPLING
        std::deque<Pending> pending;
        Sampled sampled[2];
        int wanted = 0;
    };

    void word_clock_edge(bool rising);
    void slot(int index, Slice& slice);
    void receive(int index, Slice& slice, const RxEdge& edge);
    void evaluate_pending(int index, Slice& slice, double before);
    void eval(Slice& slice);
    void follow_codes(Slice& slice, double t);
    End end(const Slice& slice, int bit, int previous) const;
    double ui(const Slice& slice) const { return slice.rate_half ? 2 * tick : tick; }
    double data_lag(const Slice& slice) const;   // s, launch to the middle of a received bit
    double gauss(Slice& slice, double rms);

    Figures figures_;
    Channel channel_;
    LinkOptions options_;
    std::vector<Slice> slices_;
    std::vector<std::deque<std::pair<int, int>>> writes_;
    std::function<uint16_t(int, long)> tx_word_;
    long tick_ = 0;
    long word_ = 0;
    SamplingPlan plan_;
};

// MARGINS

struct SlicerMargin {
    int slice;
    Slicer slicer;
    Bathtub tub;
    double ui;
};

// Noise-free samples of the running data, with the jitter and noise of the
// options added analytically
std::vector<SlicerMargin> measure_margins(Link& link, int bits, long max_words);
double worst_ui(const std::vector<SlicerMargin>& margins);

}  // namespace ulldq
