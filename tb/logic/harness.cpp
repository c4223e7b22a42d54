// =============================================================================
// harness.cpp      olomark_logic closed around the fitted loop
// =============================================================================

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <deque>
#include <iostream>
#include <limits>
#include <map>
#include <memory>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "Volomark_logic.h"
#include "verilated.h"

namespace {

// -----------------------------------------------------------------------------
// Constants
// -----------------------------------------------------------------------------
constexpr int    kBands       = 64;
constexpr double kPeriod      = 20e-9;
constexpr double kWindowEdge  = 0.45;
constexpr double kRailMargin  = 0.05;
constexpr double kFloor       = 10e6;
constexpr double kLockLimit   = 100e-12;
constexpr int    kResetCycles = 4;
constexpr int    kSettleTrack = 1000;

constexpr int kAddrN       = 0x00;
constexpr int kAddrControl = 0x01;
constexpr int kAddrStatus  = 0x05;
constexpr int kAddrReading = 0x06;
constexpr int kAddrLoop    = 0x07;
constexpr int kAddrGain    = 0x09;
constexpr int kAddrStep    = 0x0a;
constexpr int kAddrPoint   = 0x0b;

constexpr int kStateCoarse = 4;
constexpr int kStateTrack  = 7;

const std::array<int, 3> kPolled = {kAddrReading, kAddrLoop, kAddrPoint};

const std::vector<std::string> kKeys = {
    "vdd", "tap_low_v", "tap_mid_v", "tap_high_v", "hold_mid_ohm", "hold_tap_ohm",
    "up0_ua", "up1_ua", "up2_ua", "up3_ua", "down0_ua", "down1_ua", "down2_ua", "down3_ua",
    "up_slope", "up_curve", "down_slope", "down_curve", "trim_unit_na",
    "r_kohm", "c1_pf", "c2_pf", "reset_ps", "fine_late_ps", "fine_early_ps",
    "coarse_late_ps", "coarse_early_ps", "divider_delay_ps", "divider_high_cycles",
    "monitor_delay_ns", "monitor_gain", "monitor_offset_ps", "monitor_zero_offset_ps",
    "n", "seed", "offset_ps", "monitor", "ring_scale", "kvco_over_f", "trim_step_scale",
    "action_n", "drift_us", "drift_pct", "stop", "run_us", "action", "action_after_us",
    "jitter_ps"};

const std::vector<std::string> kKnots = {"knot_low", "knot_mid", "knot_high"};

struct CaseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// -----------------------------------------------------------------------------
// Case description
// -----------------------------------------------------------------------------
struct Case {
    std::string name;
    std::map<std::string, std::string> values;
    std::map<std::string, std::vector<double>> knots;

    bool has(const std::string &key) const { return values.count(key) != 0; }

    double number(const std::string &key) const {
        auto it = values.find(key);
        if (it == values.end()) throw CaseError("case " + name + ": missing " + key);
        char *end = nullptr;
        double value = std::strtod(it->second.c_str(), &end);
        if (end == it->second.c_str() || *end != '\0' || !std::isfinite(value))
            throw CaseError("case " + name + ": bad number for " + key + ": " + it->second);
        return value;
    }

    double number(const std::string &key, double fallback) const {
        return has(key) ? number(key) : fallback;
    }

    std::string text(const std::string &key, const std::string &fallback) const {
        auto it = values.find(key);
        return it == values.end() ? fallback : it->second;
    }
};

std::vector<double> parse_list(const std::string &name, const std::string &text) {
    std::istringstream stream(text);
    std::vector<double> values;
    std::string word;
    while (stream >> word) {
        char *end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(value) || value <= 0.0)
            throw CaseError(name + ": bad band frequency " + word);
        values.push_back(value);
    }
    if (values.size() != kBands) throw CaseError(name + ": expected 64 band frequencies");
    return values;
}

// Resistance on each filter node that gives the measured one at vctrl
double node_resistance(double thevenin, double r) {
    double b = r - 2.0 * thevenin;
    return 0.5 * (-b + std::sqrt(b * b + 4.0 * thevenin * r));
}

// -----------------------------------------------------------------------------
// Fitted loop
// -----------------------------------------------------------------------------
struct Loop {
    double vdd = 1.8;
    double window_low = kWindowEdge;
    double window_high = 1.35;

    // Ring knots at the hold taps
    std::array<double, 3> taps = {0.8, 0.9, 1.0};
    std::vector<std::array<double, 3>> knots, knots_base;

    // Pump
    std::array<double, 4> up_bits{}, down_bits{};
    double up_slope = 0.0, up_curve = 0.0, down_slope = 0.0, down_curve = 0.0;
    double trim_unit = 0.0;
    double offset = 0.0;

    // Filter and hold
    double r = 14e3, c1 = 24e-12, c2 = 1e-12;
    double hold_mid = 1e3, hold_tap = 1e3;

    double reset_width = 250e-12;

    double v1 = 0.0, v2 = 0.0;
    double phase = 0.0;
    int divide = 24;

    bool up = false, down = false;
    double reset_at = std::numeric_limits<double>::infinity();

    // Logic outputs as the analog side sees them
    bool en = false, hold = true, hold_up = false, hold_down = false, pfd_en = false;
    int band = 32, icp = 9, trim = 0;

    // Tuning curve of a band
    double curve(int b, double v) const {
        const auto &f = knots[b];
        double v_low = taps[0], v_mid = taps[1], v_high = taps[2];
        double d_lm = (f[1] - f[0]) / (v_mid - v_low);
        double d_mh = (f[2] - f[1]) / (v_high - v_mid);
        double d_lh = (f[2] - f[0]) / (v_high - v_low);
        if (v < v_low) return f[0] + (d_lm + d_lh - d_mh) * (v - v_low);
        if (v > v_high) return f[2] + (d_mh + d_lh - d_lm) * (v - v_high);
        return f[0] * (v - v_mid) * (v - v_high) / ((v_low - v_mid) * (v_low - v_high))
             + f[1] * (v - v_low) * (v - v_high) / ((v_mid - v_low) * (v_mid - v_high))
             + f[2] * (v - v_low) * (v - v_mid) / ((v_high - v_low) * (v_high - v_mid));
    }

    // Soft floor of the model's ring
    double frequency(double v) const {
        double f = curve(band, v) - kFloor;
        return kFloor + 0.5 * (f + std::sqrt(f * f + kFloor * kFloor));
    }

    double tap_gain(int b) const { return (knots[b][2] - knots[b][0]) / (taps[2] - taps[0]); }

    // Outside the control window, where the pump was not measured, the shape
    // keeps its value at the window's end.
    double side(const std::array<double, 4> &bits, double slope, double bend, int code, double v) const {
        double total = 0.0;
        for (int k = 0; k < 4; ++k)
            if (code >> k & 1) total += bits[k];
        double dv = std::clamp(v, window_low, window_high) - taps[1];
        return total * (1.0 + slope * dv + bend * dv * dv);
    }

    double up_amps(double v) const { return side(up_bits, up_slope, up_curve, icp, v); }
    double down_amps(double v) const { return side(down_bits, down_slope, down_curve, icp, v); }

    double current() const {
        double up_now = up_amps(v2), down_now = down_amps(v2);
        double total = trim * trim_unit * icp - offset * 0.5 * (up_now + down_now) / kPeriod;
        if (up)   total += up_now;
        if (down) total -= down_now;
        return total;
    }

    double trim_step() const {
        return trim_unit * icp * kPeriod / (0.5 * (up_amps(v2) + down_amps(v2)));
    }

    double hold_target() const {
        if (hold_up) return taps[2];
        if (hold_down) return taps[0];
        return taps[1];
    }

    // Held filter
    void advance_held(double h, double &v1_out, double &v2_out, double &area) const {
        double target = hold_target();
        double g = 1.0 / ((hold_up || hold_down) ? hold_tap : hold_mid);
        double a = -(1.0 / r + g) / c2, b = 1.0 / (r * c2);
        double c = 1.0 / (r * c1), d = -(1.0 / r + g) / c1;
        double trace = a + d, det = a * d - b * c;
        double root = std::sqrt(std::max(trace * trace - 4.0 * det, 0.0));
        double l1 = 0.5 * (trace + root), l2 = 0.5 * (trace - root);
        double e1 = std::exp(l1 * h), e2 = std::exp(l2 * h);
        double p1 = std::expm1(l1 * h) / l1, p2 = std::expm1(l2 * h) / l2;
        double u2 = v2 - target, u1 = v1 - target;

        // exp(A h) and its integral from the two eigenvalues
        auto apply = [&](double x1, double x2, double &out2, double &out1) {
            double s = 1.0 / (l1 - l2);
            out2 = s * (x1 * ((a - l2) * u2 + b * u1) - x2 * ((a - l1) * u2 + b * u1));
            out1 = s * (x1 * (c * u2 + (d - l2) * u1) - x2 * (c * u2 + (d - l1) * u1));
        };
        double end2, end1, sum2, sum1;
        apply(e1, e2, end2, end1);
        apply(p1, p2, sum2, sum1);
        v2_out = target + end2;
        v1_out = target + end1;
        area = target * h + sum2;
    }

    // State after h seconds, and the integral of vctrl over them
    void advance_filter(double h, double &v1_out, double &v2_out, double &area) const {
        if (!en) {
            v1_out = v1;
            v2_out = v2;
            area = v2 * h;
            return;
        }
        if (hold) {
            advance_held(h, v1_out, v2_out, area);
            return;
        }
        double i = current();
        double tau = r * c1 * c2 / (c1 + c2);
        double charge = c1 * v1 + c2 * v2;
        double diff = v2 - v1;
        double diff_end = i * tau / c2;
        double decay = std::exp(-h / tau);
        double diff_h = diff_end + (diff - diff_end) * decay;
        double charge_h = charge + i * h;
        v2_out = (charge_h + c1 * diff_h) / (c1 + c2);
        v1_out = v2_out - diff_h;
        area = (charge * h + 0.5 * i * h * h
                + c1 * (diff_end * h + (diff - diff_end) * tau * (1.0 - decay))) / (c1 + c2);
    }

    // Ring cycles over h. The tangent at the start is integrated exactly and
    // the rest by Simpson's rule.
    double advance(double h, double &v1_out, double &v2_out) const {
        double area;
        advance_filter(h, v1_out, v2_out, area);
        if (!en || h <= 0.0) return 0.0;
        double f0 = frequency(v2);
        double slope = (frequency(v2 + 1e-4) - frequency(v2 - 1e-4)) / 2e-4;
        double v1_half, v2_half, area_half;
        advance_filter(0.5 * h, v1_half, v2_half, area_half);
        auto rest = [&](double v) { return frequency(v) - f0 - slope * (v - v2); };
        return (f0 - slope * v2) * h + slope * area + h / 6.0 * (4.0 * rest(v2_half) + rest(v2_out));
    }

    // Pump compliance
    void commit(double new_v1, double new_v2) {
        double lowest = kRailMargin, highest = vdd - kRailMargin;
        v1 = std::clamp(new_v1, lowest, highest);
        v2 = std::clamp(new_v2, lowest, highest);
    }

    // Time within h at which the ring has run need cycles, or a negative value
    double crossing(double h, double need) const {
        double v1h, v2h;
        if (advance(h, v1h, v2h) < need) return -1.0;
        double a = 0.0, b = h;
        double t = std::clamp(need / std::max(frequency(v2), 1e6), 0.0, h);
        for (int iteration = 0; iteration < 60; ++iteration) {
            double error = advance(t, v1h, v2h) - need;
            if (std::fabs(error) < 1e-9) break;
            if (error > 0) b = t; else a = t;
            double rate = std::max(frequency(v2h), 1e6);
            double next = t - error / rate;
            t = (next > a && next < b) ? next : 0.5 * (a + b);
        }
        return t;
    }

    void set_drift(double fraction, double percent) {
        double scale = 1.0 + 0.01 * percent * fraction;
        for (int b = 0; b < kBands; ++b)
            for (int k = 0; k < 3; ++k) knots[b][k] = knots_base[b][k] * scale;
    }
};

// -----------------------------------------------------------------------------
// Behavioural monitor
// -----------------------------------------------------------------------------
// State in seconds of charge at the monitor's pump current
struct Monitor {
    double delay = 5e-9;
    double gain = 1.0;
    double offset = 0.0;
    double zero_offset = 0.0;
    double discharge = 10e-9;
    double preset_state = -5e-9;
    std::string mode = "normal";

    double state = -5e-9;
    bool zero = false, swap = false, preset = true;
    bool bit = false;
    std::mt19937_64 random;

    bool step(double interval) {
        if (preset) {
            state = preset_state;
            bit = false;
            return bit;
        }
        if (mode == "garbled") {
            bit = (random() & 1u) != 0;
            return bit;
        }
        if (mode == "stuck") {
            bit = true;
            return bit;
        }
        if (mode == "stuck_split") {
            bit = !zero;
            return bit;
        }
        double charge = zero ? delay + zero_offset : delay + gain * interval + offset;
        state += charge;
        bit = state > 0.0;
        if (bit) state -= discharge;
        return bit;
    }
};

// -----------------------------------------------------------------------------
// Bench around the RTL
// -----------------------------------------------------------------------------
struct Result {
    double lock_us = -1.0;
    double relock_us = -1.0;
    long locked_over = 0;
    double locked_error_max = 0.0;
    long lock_cycles = 0;
    int searches = 0;
    int band_first = -1;
    double before_trim = std::numeric_limits<double>::quiet_NaN();
    double after_trim = std::numeric_limits<double>::quiet_NaN();
    double kvco_over_f = 0.0;
    double trim_step = 0.0;
    double vctrl = 0.0;
    std::vector<std::pair<int, int>> points;
    int status = 0, loop = 0, gain = 0, step = 0, reading = 0, trim = 0, n = 0;
    int trim_action = 0;
    double end_us = 0.0;
    bool action_done = false;
};

class Bench {
  public:
    Bench(VerilatedContext *context, const Case &item)
        : top_(context), item_(item) {
        loop_.vdd = item.number("vdd");
        loop_.window_high = loop_.vdd - kWindowEdge;
        loop_.taps = {item.number("tap_low_v"), item.number("tap_mid_v"), item.number("tap_high_v")};
        if (!(loop_.taps[0] < loop_.taps[1] && loop_.taps[1] < loop_.taps[2]))
            throw CaseError("case " + item.name + ": hold taps out of order");

        // Ring, scaled or made linear by the case
        double scale = item.number("ring_scale", 1.0);
        double ratio = item.number("kvco_over_f", 0.0);
        loop_.knots_base.resize(kBands);
        for (int b = 0; b < kBands; ++b) {
            for (int k = 0; k < 3; ++k) loop_.knots_base[b][k] = item.knots.at(kKnots[k])[b] * 1e6 * scale;
            if (ratio > 0.0) {
                double middle = loop_.knots_base[b][1];
                for (int k = 0; k < 3; ++k)
                    loop_.knots_base[b][k] = middle * (1.0 + ratio * (loop_.taps[k] - loop_.taps[1]));
            }
        }
        loop_.knots = loop_.knots_base;

        // Pump, filter and detector
        for (int k = 0; k < 4; ++k) {
            loop_.up_bits[k] = item.number("up" + std::to_string(k) + "_ua") * 1e-6;
            loop_.down_bits[k] = item.number("down" + std::to_string(k) + "_ua") * 1e-6;
        }
        loop_.up_slope = item.number("up_slope");
        loop_.up_curve = item.number("up_curve");
        loop_.down_slope = item.number("down_slope");
        loop_.down_curve = item.number("down_curve");
        loop_.trim_unit = item.number("trim_unit_na") * 1e-9 * item.number("trim_step_scale", 1.0);
        loop_.offset = item.number("offset_ps", 0.0) * 1e-12;
        loop_.r = item.number("r_kohm") * 1e3;
        loop_.c1 = item.number("c1_pf") * 1e-12;
        loop_.c2 = item.number("c2_pf") * 1e-12;
        loop_.hold_mid = node_resistance(item.number("hold_mid_ohm"), loop_.r);
        loop_.hold_tap = node_resistance(item.number("hold_tap_ohm"), loop_.r);
        loop_.reset_width = item.number("reset_ps") * 1e-12;
        fine_late_ = item.number("fine_late_ps") * 1e-12;
        fine_early_ = item.number("fine_early_ps") * 1e-12;
        coarse_late_ = item.number("coarse_late_ps") * 1e-12;
        coarse_early_ = item.number("coarse_early_ps") * 1e-12;
        divider_delay_ = item.number("divider_delay_ps") * 1e-12;
        divider_high_ = static_cast<int>(item.number("divider_high_cycles"));
        if (divider_high_ < 1) throw CaseError("case " + item.name + ": divider_high_cycles under 1");
        jitter_ = item.number("jitter_ps", 0.0) * 1e-12;

        monitor_.delay = item.number("monitor_delay_ns") * 1e-9;
        monitor_.gain = item.number("monitor_gain");
        monitor_.offset = item.number("monitor_offset_ps") * 1e-12;
        monitor_.zero_offset = item.number("monitor_zero_offset_ps", item.number("monitor_offset_ps")) * 1e-12;
        monitor_.mode = item.text("monitor", "normal");
        if (monitor_.mode != "normal" && monitor_.mode != "garbled" && monitor_.mode != "stuck"
                && monitor_.mode != "stuck_split" && monitor_.mode != "nostrobe")
            throw CaseError("case " + item.name + ": unknown monitor mode " + monitor_.mode);

        std::uint64_t seed = static_cast<std::uint64_t>(item.number("seed", 1.0));
        std::mt19937_64 random(seed);
        std::uniform_real_distribution<double> unit(0.0, 1.0);
        monitor_.random.seed(seed ^ 0x5eedULL);
        noise_.seed(seed ^ 0x7177e5ULL);
        monitor_.state = -monitor_.discharge * unit(random);
        monitor_phase_ = static_cast<int>(random() & 1u);
        loop_.phase = unit(random) * 12.0;
        loop_.v1 = loop_.v2 = loop_.vdd * unit(random);

        n_start_ = static_cast<int>(item.number("n"));
        run_cycles_ = static_cast<long>(item.number("run_us") * 1e-6 / kPeriod);
        stop_ = item.text("stop", "time");
        action_ = item.text("action", "none");
        action_after_ = static_cast<long>(item.number("action_after_us", 0.0) * 1e-6 / kPeriod);
        drift_cycles_ = static_cast<long>(item.number("drift_us", 0.0) * 1e-6 / kPeriod);
        drift_pct_ = item.number("drift_pct", 0.0);
        if (stop_ != "time" && stop_ != "coarse" && stop_ != "track")
            throw CaseError("case " + item.name + ": unknown stop " + stop_);
        if (action_ != "none" && action_ != "write_n" && action_ != "sweep" && action_ != "drift")
            throw CaseError("case " + item.name + ": unknown action " + action_);
    }

    Result run();

  private:
    Volomark_logic top_;
    const Case &item_;
    Loop loop_;
    Monitor monitor_;
    Result result_;

    double fine_late_ = 80e-12, fine_early_ = 80e-12;
    double coarse_late_ = 400e-12, coarse_early_ = 400e-12;
    double divider_delay_ = 0.0;
    int divider_high_ = 4;
    double jitter_ = 0.0;
    std::mt19937_64 noise_;
    std::normal_distribution<double> normal_{0.0, 1.0};
    int monitor_phase_ = 0;
    int n_start_ = 24;
    long run_cycles_ = 0;
    std::string stop_, action_;
    long action_after_ = 0;
    long drift_cycles_ = 0;
    double drift_pct_ = 0.0;

    double time_ = 0.0;
    long cycle_ = 0;
    double fb_before_ = -1.0;
    double fb_after_ = -1.0;
    double last_fb_ = -1.0;
    double ref_time_ = 0.0;
    double reset_release_ = 0.0;

    std::deque<std::pair<double, bool>> fb_pending_;
    std::vector<std::pair<int, int>> writes_;
    int polled_ = -1;
    int loop_word_ = 0, point_word_ = -1, reading_word_ = 0;
    bool point_pending_ = false;
    bool sweep_requested_ = false;
    bool left_track_ = false;

    // Per-cycle bookkeeping
    bool fine_next_ = false, coarse_next_ = false;
    bool strobe_ = false;
    double cycle_error_ = 0.0;
    bool cycle_has_edge_ = false;
    long track_since_ = -1;
    long action_cycle_ = -1;
    long drift_start_ = -1;
    bool hold_was_ = true;
    long loss_cycle_ = -1;
    int trim_start_code_ = 0;
    bool trim_moved_ = false;
    std::vector<double> errors_;

    void eval() { top_.eval(); }
    void outputs();
    void rising();
    void falling();
    void fb_edge(bool rising);
    void bus();
    double nearest_error() const;
};

void Bench::outputs() {
    loop_.en = top_.en;
    loop_.hold = top_.hold;
    loop_.hold_up = top_.hold_up;
    loop_.hold_down = top_.hold_down;
    loop_.band = top_.band;
    loop_.icp = top_.icp;
    loop_.trim = static_cast<int>(top_.trim) - ((top_.trim & 0x40) ? 128 : 0);
    if (!loop_.en) loop_.up = loop_.down = false;
}

void Bench::bus() {
    int address = top_.addr;
    if (!top_.we && polled_ >= 0) {
        int value = top_.rdata;
        switch (address) {
            case kAddrLoop: loop_word_ = value; break;
            case kAddrReading:
                reading_word_ = static_cast<int16_t>(value);
                if (point_pending_) {
                    int code = point_word_ & 0x7f;
                    result_.points.emplace_back(code >= 64 ? code - 128 : code, reading_word_);
                    point_pending_ = false;
                }
                break;
            case kAddrPoint:
                if (point_word_ >= 0 && (value >> 8) != (point_word_ >> 8) && sweep_requested_)
                    point_pending_ = true;
                point_word_ = value;
                break;
            default: break;
        }
    }

    top_.we = 0;
    top_.wdata = 0;
    if (!writes_.empty()) {
        top_.addr = writes_.front().first;
        top_.wdata = writes_.front().second;
        top_.we = 1;
        writes_.erase(writes_.begin());
        polled_ = -1;
    } else {
        polled_ = (polled_ + 1) % static_cast<int>(kPolled.size());
        top_.addr = kPolled[polled_];
    }
}

double Bench::nearest_error() const {
    double before = fb_before_ >= 0.0 ? ref_time_ - fb_before_ : 1.0;
    double after = fb_after_ >= 0.0 ? fb_after_ - ref_time_ : 1.0;
    return after < before ? after : -before;
}

void Bench::rising() {
    // Monitor controls as they stood before this edge
    bool opens = (cycle_ % 2) == monitor_phase_;
    if (opens) {
        monitor_.zero = top_.zero;
        monitor_.swap = top_.swap;
        monitor_.preset = top_.preset;
    }

    top_.fine_ok = fine_next_;
    top_.coarse_ok = coarse_next_;
    top_.strobe = strobe_;
    top_.stream_bit = monitor_.bit;
    bus();
    top_.clk = 1;
    eval();
    outputs();

    ref_time_ = time_;
    fb_before_ = last_fb_;
    fb_after_ = -1.0;
    if (loop_.pfd_en && loop_.en) {
        loop_.up = true;
        if (loop_.down && !std::isfinite(loop_.reset_at)) loop_.reset_at = time_ + loop_.reset_width;
    }
}

void Bench::falling() {
    top_.clk = 0;
    eval();
    bool enabled = top_.pfd_en;
    if (!enabled) {
        loop_.up = loop_.down = false;
        loop_.reset_at = std::numeric_limits<double>::infinity();
    }
    loop_.pfd_en = enabled;

    // Windows of this cycle, registered on the falling edge
    double error = nearest_error();
    cycle_error_ = error;
    cycle_has_edge_ = std::fabs(error) < 0.5 * kPeriod;
    fine_next_ = cycle_has_edge_ && (error >= 0.0 ? error < fine_late_ : -error < fine_early_);
    coarse_next_ = cycle_has_edge_ && (error >= 0.0 ? error < coarse_late_ : -error < coarse_early_);

    // Monitor bit on the falling edge after the cycle opens
    bool opens = (cycle_ % 2) == monitor_phase_;
    if (opens) {
        double interval = cycle_has_edge_ ? error : (error > 0 ? 0.5 * kPeriod : -0.5 * kPeriod);
        monitor_.step(interval);
        strobe_ = monitor_.mode != "nostrobe";
    } else {
        strobe_ = false;
    }
}

void Bench::fb_edge(bool rising) {
    top_.fb = rising ? 1 : 0;
    eval();
    if (!rising) return;
    last_fb_ = time_;
    if (fb_after_ < 0.0 && time_ >= ref_time_) fb_after_ = time_;
    if (loop_.pfd_en && loop_.en) {
        loop_.down = true;
        if (loop_.up && !std::isfinite(loop_.reset_at)) loop_.reset_at = time_ + loop_.reset_width;
    }
}

Result Bench::run() {
    top_.clk = 0;
    top_.fb = 0;
    top_.rst_n = 0;
    top_.fine_ok = 0;
    top_.coarse_ok = 0;
    top_.strobe = 0;
    top_.stream_bit = 0;
    top_.addr = kAddrStatus;
    top_.wdata = 0;
    top_.we = 0;
    eval();
    outputs();
    loop_.divide = n_start_;

    bool ring_high = false;
    bool was_locked = false;
    double clock_next = 0.0;
    bool clock_rising = true;
    long limit = run_cycles_ + kResetCycles;
    const double never = std::numeric_limits<double>::infinity();

    while (cycle_ < limit) {
        // Next event
        double fb_next = fb_pending_.empty() ? never : fb_pending_.front().first;
        double until = std::min({clock_next, loop_.reset_at, fb_next});
        double h = until - time_;
        // The output is high for one clk2 period, 4 + (N mod 4) ring periods.
        // The case gives the count fitted at N = 24.
        int high = std::min(divider_high_ + loop_.divide % 4, loop_.divide - 1);
        double target = ring_high ? high : loop_.divide;
        double need = target - loop_.phase;
        double t_cross = h > 0.0 ? loop_.crossing(h, need) : -1.0;

        double step = t_cross >= 0.0 ? t_cross : std::max(h, 0.0);
        double v1h, v2h;
        loop_.phase += loop_.advance(step, v1h, v2h);
        loop_.commit(v1h, v2h);
        time_ += step;

        // Divider
        if (t_cross >= 0.0) {
            ring_high = !ring_high;
            if (ring_high) {
                loop_.phase = 0.0;
                loop_.divide = top_.n;
            } else {
                loop_.phase = target;
            }
            fb_pending_.emplace_back(time_ + divider_delay_, ring_high);
            continue;
        }

        if (fb_next <= std::min(clock_next, loop_.reset_at)) {
            bool level = fb_pending_.front().second;
            fb_pending_.pop_front();
            fb_edge(level);
            continue;
        }

        if (loop_.reset_at <= clock_next) {
            loop_.up = loop_.down = false;
            loop_.reset_at = never;
            continue;
        }

        // Clock edge
        if (clock_rising) {
            if (cycle_ == kResetCycles) {
                top_.rst_n = 1;
                reset_release_ = time_;
            }
            if (cycle_ == kResetCycles + 4 && n_start_ != 24) writes_.emplace_back(kAddrN, n_start_);
            rising();

            // Ring phase random walk
            if (jitter_ > 0.0 && loop_.en)
                loop_.phase += normal_(noise_) * jitter_ * loop_.frequency(loop_.v2);

            // Drift of every band
            if (drift_start_ >= 0) {
                double fraction = std::min(1.0, double(cycle_ - drift_start_) / std::max(1L, drift_cycles_));
                loop_.set_drift(fraction, drift_pct_);
            }

            clock_next = time_ + 0.5 * kPeriod;
            clock_rising = false;
        } else {
            falling();

            // Lock flag against the error
            bool locked = top_.lock;
            if (locked) {
                double magnitude = cycle_has_edge_ ? std::fabs(cycle_error_) : 1.0;
                ++result_.lock_cycles;
                result_.locked_error_max = std::max(result_.locked_error_max, magnitude);
                if (magnitude >= kLockLimit) ++result_.locked_over;
            }
            if (locked && !was_locked) {
                double now_us = (time_ - 0.5 * kPeriod - reset_release_) * 1e6;
                if (result_.lock_us < 0.0) result_.lock_us = now_us;
                if (loss_cycle_ >= 0 && result_.relock_us < 0.0)
                    result_.relock_us = (cycle_ - loss_cycle_) * kPeriod * 1e6;
            }
            was_locked = locked;

            // Band searches
            if (loop_.hold && !hold_was_) {
                ++result_.searches;
                if (loss_cycle_ < 0 && action_cycle_ >= 0) loss_cycle_ = cycle_;
            }
            if (!loop_.hold && hold_was_ && result_.band_first < 0) {
                result_.band_first = loop_.band;
                result_.kvco_over_f = loop_.tap_gain(loop_.band) / (n_start_ / kPeriod);
            }
            hold_was_ = loop_.hold;

            // Trim movement and static error
            if (cycle_has_edge_ && !loop_.hold && loop_.pfd_en) errors_.push_back(cycle_error_);
            if (errors_.size() > 512) errors_.erase(errors_.begin(), errors_.begin() + 256);
            if (!trim_moved_ && loop_.trim != trim_start_code_) {
                trim_moved_ = true;
                if (errors_.size() >= 256) {
                    double sum = 0.0;
                    for (std::size_t i = errors_.size() - 256; i < errors_.size(); ++i) sum += errors_[i];
                    result_.before_trim = sum / 256.0;
                }
            }

            // Sequencer state and scripted actions
            int state = (loop_word_ >> 10) & 0xf;
            if (state == kStateTrack) {
                if (track_since_ < 0) track_since_ = cycle_;
            } else {
                track_since_ = -1;
                if (result_.action_done) left_track_ = true;
            }
            if (action_ != "none" && !result_.action_done && track_since_ >= 0
                    && cycle_ - track_since_ >= action_after_) {
                result_.action_done = true;
                action_cycle_ = cycle_;
                track_since_ = -1;
                result_.trim_action = loop_.trim;
                if (action_ == "write_n") {
                    int value = static_cast<int>(item_.number("action_n"));
                    writes_.emplace_back(kAddrN, value);
                    loss_cycle_ = cycle_;
                } else if (action_ == "sweep") {
                    writes_.emplace_back(kAddrControl, 0x4);
                    sweep_requested_ = true;
                } else {
                    drift_start_ = cycle_;
                }
            }

            bool finished = false;
            if (stop_ == "coarse" && state >= kStateCoarse) finished = true;
            if (stop_ == "track" && track_since_ >= 0 && cycle_ - track_since_ >= kSettleTrack
                    && (action_ == "none" || left_track_))
                finished = true;
            if (finished) break;

            ++cycle_;
            clock_next = time_ + 0.5 * kPeriod;
            clock_rising = true;
        }
    }

    // Registers at the end, read over the bus
    for (int address : {kAddrStatus, kAddrLoop, kAddrGain, kAddrStep, kAddrReading}) {
        top_.addr = address;
        top_.we = 0;
        top_.clk = 1;
        eval();
        top_.clk = 0;
        eval();
        int value = top_.rdata;
        if (address == kAddrStatus) result_.status = value;
        if (address == kAddrLoop) result_.loop = value;
        if (address == kAddrGain) result_.gain = value;
        if (address == kAddrStep) result_.step = value;
        if (address == kAddrReading) result_.reading = static_cast<int16_t>(value);
    }

    if (errors_.size() >= 256) {
        double sum = 0.0;
        for (std::size_t i = errors_.size() - 256; i < errors_.size(); ++i) sum += errors_[i];
        result_.after_trim = sum / 256.0;
    }
    result_.end_us = (time_ - reset_release_) * 1e6;
    result_.trim = loop_.trim;
    result_.trim_step = loop_.trim_step();
    result_.vctrl = loop_.v2;
    result_.n = top_.n;
    return result_;
}

// -----------------------------------------------------------------------------
// Input and output
// -----------------------------------------------------------------------------
bool read_case(std::istream &input, Case &item) {
    std::string line;
    bool started = false;
    while (std::getline(input, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream stream(line);
        std::string key;
        stream >> key;
        std::string rest;
        std::getline(stream, rest);
        rest.erase(0, rest.find_first_not_of(' '));
        if (key == "case") {
            item = Case();
            item.name = rest;
            started = true;
        } else if (!started) {
            throw CaseError("input before the first case line: " + line);
        } else if (key == "run") {
            if (item.knots.size() != kKnots.size())
                throw CaseError("case " + item.name + ": knot tables missing");
            return true;
        } else if (std::find(kKnots.begin(), kKnots.end(), key) != kKnots.end()) {
            item.knots[key] = parse_list(item.name, rest);
        } else {
            if (rest.empty()) throw CaseError("case " + item.name + ": no value for " + key);
            if (std::find(kKeys.begin(), kKeys.end(), key) == kKeys.end())
                throw CaseError("case " + item.name + ": unknown key " + key);
            item.values[key] = rest;
        }
    }
    if (started) throw CaseError("case " + item.name + ": input ends before run");
    return false;
}

void print_result(const Case &item, const Result &result) {
    std::printf("case %s lock_us=%.3f relock_us=%.3f locked_over=%ld locked_error_max_ps=%.2f"
                " lock_cycles=%ld searches=%d band=%d band_first=%d icp=%d trim=%d trim_action=%d"
                " n=%d status=%d state=%d gain=%d"
                " step=%d reading=%d before_trim_ps=%.2f after_trim_ps=%.2f kvco_over_f=%.4f"
                " trim_step_ps=%.3f vctrl_v=%.3f end_us=%.2f action=%d points=",
                item.name.c_str(), result.lock_us, result.relock_us, result.locked_over,
                result.locked_error_max * 1e12, result.lock_cycles, result.searches,
                result.loop & 0x3f, result.band_first, (result.loop >> 6) & 0xf, result.trim,
                result.trim_action, result.n, result.status,
                (result.loop >> 10) & 0xf, result.gain, result.step, result.reading,
                result.before_trim * 1e12, result.after_trim * 1e12, result.kvco_over_f,
                result.trim_step * 1e12, result.vctrl, result.end_us, result.action_done ? 1 : 0);
    for (std::size_t i = 0; i < result.points.size(); ++i)
        std::printf("%s%d:%d", i ? "," : "", result.points[i].first, result.points[i].second);
    if (result.points.empty()) std::printf("none");
    std::printf("\n");
    std::fflush(stdout);
}

}  // namespace

int main(int argc, char **argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);

    int count = 0;
    try {
        Case item;
        while (read_case(std::cin, item)) {
            Bench bench(context.get(), item);
            print_result(item, bench.run());
            ++count;
        }
    } catch (const CaseError &error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 2;
    }
    if (count == 0) {
        std::fprintf(stderr, "no case in the input\n");
        return 4;
    }
    return 0;
}
