// =============================================================================
// engine_bench.cpp    self-checking bench of the engine around the model
// =============================================================================

#include "Vengine_top.h"
#include "verilated.h"

#include "../../model/linear_solve.h"

#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr int    TAPS         = 8;
constexpr double ONE          = 4096.0;
constexpr double PERIOD_NS    = 12.5;
constexpr int    READY_RISES  = 20;
constexpr int    HOLD_RISES   = 34;
constexpr long   LEVEL_CYCLES = 381297;
constexpr long   SCHEDULE     = 11 * LEVEL_CYCLES;
constexpr int    RESPONSE     = 40;

// Largest in-band distance of the calibrated W from the exact W, and largest
// low-passed t left in D at a tap's lag, both in LSB of 2^-12
constexpr double W_TOLERANCE_LSB        = 8.0;
constexpr double RESIDUAL_TOLERANCE_LSB = 2.0;
constexpr int    OSR                    = 32;

// The engine low-passes D with a binomial of this order before it correlates
constexpr int LOW_PASS_ORDER = 8;

// t first reaches D = z^-1 Y1 + W Y2 this many rises after comparator 1 reads it
constexpr int D_LAG = 2;

using Taps = std::array<int, TAPS>;

std::map<std::string, double> parameters;

[[noreturn]] void stop(const std::string &message) {
    std::fprintf(stderr, "engine_bench: %s\n", message.c_str());
    std::exit(1);
}

void report(const std::string &name, bool ok, const std::string &detail) {
    if (ok) {
        std::printf("pass %s\n", name.c_str());
    } else {
        std::printf("fail %s: %s\n", name.c_str(), detail.c_str());
    }
}

std::string taps_text(const Taps &taps) {
    std::string text;
    for (int k = 0; k < TAPS; ++k) {
        text += (k ? " " : "") + std::to_string(taps[k]);
    }
    return text;
}

// -----------------------------------------------------------------------------
// Model parameters
// -----------------------------------------------------------------------------
void read_parameters(const std::string &path) {
    std::ifstream stream(path);
    if (!stream) {
        stop("cannot read " + path);
    }
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (line.empty() || line[0] == '#') {
            continue;
        }
        std::istringstream words(line);
        std::string name, value, rest;
        if (!(words >> name >> value) || (words >> rest)) {
            stop(path + " line " + std::to_string(number) + " is not 'name value'");
        }
        char *end = nullptr;
        double number_value = std::strtod(value.c_str(), &end);
        if (*end != '\0' || !std::isfinite(number_value)) {
            stop(path + " line " + std::to_string(number) + " holds no number");
        }
        parameters[name] = number_value;
    }
}

// -----------------------------------------------------------------------------
// Clock and monitors
// -----------------------------------------------------------------------------
// Each rise is judged on the values just before it, as the flops see them.
struct Bench {
    Vengine_top top;
    long        rises = 0;
    long        updates = 0;
    std::vector<int> t_seen;    // t as comparator 1 reads it, +1, -1 or 0
    std::vector<int> y1_seen;   // bits as the engine captures them
    std::vector<int> y2_seen;

    void eval() { top.eval(); }

    void rise() {
        if (top.adapt) {
            ++updates;
        }
        t_seen.push_back(top.t_en ? (top.t ? 1 : -1) : 0);
        y1_seen.push_back(top.y1 ? 1 : -1);
        y2_seen.push_back(top.y2 ? 1 : -1);
        top.clk = 1;
        top.eval();
        ++rises;
    }

    void fall() {
        top.clk = 0;
        top.eval();
    }

    void cycle() {
        rise();
        fall();
    }

    void cycles(long count) {
        for (long n = 0; n < count; ++n) {
            cycle();
        }
    }

    Taps taps() const {
        Taps taps;
        for (int k = 0; k < TAPS; ++k) {
            std::uint32_t word = top.taps[k / 2];
            taps[k] = static_cast<std::int16_t>((word >> (16 * (k % 2))) & 0xffff);
        }
        return taps;
    }

    // Histories grow with every rise; the bench keeps only what it needs
    void forget() {
        t_seen.clear();
        y1_seen.clear();
        y2_seen.clear();
    }
};

// -----------------------------------------------------------------------------
// Exact W
// -----------------------------------------------------------------------------
// With the input on zero, h[j] = E[b[n] t[n-j]] for each bit, and the t left
// in D = z^-1 Y1 + W Y2 at lag j is r(j) = h_y1(j - 1) + sum_m w_m h_y2(j - m).
// Tap k correlates D low-passed by the binomial, centred on lag D_LAG + k.
// The exact W, as the model bench defines it, makes each of those eight
// low-passed correlations zero.
std::vector<double> response(const std::vector<int> &bits, const std::vector<int> &t, long first,
                             long last) {
    std::vector<double> h(RESPONSE, 0.0);
    for (long n = first; n < last; ++n) {
        for (int j = 0; j < RESPONSE && j <= n; ++j) {
            h[j] += bits[n] * t[n - j];
        }
    }
    for (double &value : h) {
        value /= static_cast<double>(last - first);
    }
    return h;
}

std::vector<double> binomial() {
    std::vector<double> weights(LOW_PASS_ORDER + 1, 1.0);
    for (int i = 1; i <= LOW_PASS_ORDER; ++i) {
        weights[i] = weights[i - 1] * (LOW_PASS_ORDER - i + 1) / i;
    }
    for (double &weight : weights) {
        weight /= std::ldexp(1.0, LOW_PASS_ORDER);
    }
    return weights;
}

// Lag of D that weight i of tap k's low-pass reads
int kernel_lag(int k, int i) {
    return D_LAG + k + LOW_PASS_ORDER / 2 - i;
}

double at(const std::vector<double> &h, int j) {
    return j >= 0 && j < RESPONSE ? h[j] : 0.0;
}

std::vector<double> exact_w(const std::vector<double> &h1, const std::vector<double> &h2) {
    std::vector<double> weights = binomial();
    double a[TAPS][TAPS + 1] = {};
    for (int k = 0; k < TAPS; ++k) {
        for (int i = 0; i <= LOW_PASS_ORDER; ++i) {
            int j = kernel_lag(k, i);
            for (int m = 0; m < TAPS; ++m) {
                a[k][m] += weights[i] * at(h2, j - m);
            }
            a[k][TAPS] -= weights[i] * at(h1, j - 1);
        }
    }
    std::vector<double> w;
    if (!linear_solve<TAPS>(a, w)) {
        stop("the response of y2 to t is singular");
    }
    return w;
}

// Largest low-passed t left in D over the taps' lags, in LSB
double low_passed_residual(const std::vector<double> &h1, const std::vector<double> &h2,
                           const Taps &taps) {
    std::vector<double> weights = binomial();
    double worst = 0.0;
    for (int k = 0; k < TAPS; ++k) {
        double sum = 0.0;
        for (int i = 0; i <= LOW_PASS_ORDER; ++i) {
            int j = kernel_lag(k, i);
            double r = at(h1, j - 1);
            for (int m = 0; m < TAPS; ++m) {
                r += taps[m] / ONE * at(h2, j - m);
            }
            sum += weights[i] * r;
        }
        worst = std::max(worst, std::fabs(sum) * ONE);
    }
    return worst;
}

// Largest |W(e^jw) - exact| over the band, 0 to fs / (2 OSR), in LSB. The
// binomial has its zeros at fs/2, so the taps' alternating part is barely
// corrected and only the band is compared.
double in_band_distance(const Taps &taps, const std::vector<double> &w) {
    constexpr int POINTS = 64;
    double worst = 0.0;
    for (int n = 0; n <= POINTS; ++n) {
        double omega = M_PI / OSR * n / POINTS;
        double real = 0.0, imaginary = 0.0;
        for (int k = 0; k < TAPS; ++k) {
            double difference = taps[k] - w[k] * ONE;
            real += difference * std::cos(omega * k);
            imaginary -= difference * std::sin(omega * k);
        }
        worst = std::max(worst, std::hypot(real, imaginary));
    }
    return worst;
}

// -----------------------------------------------------------------------------
// Steps
// -----------------------------------------------------------------------------
// Rises after pd falls, or after reset ends, until ready is high
int rises_to_ready(Bench &bench) {
    for (int count = 1; count <= 200; ++count) {
        bench.cycle();
        if (bench.top.ready) {
            return count;
        }
    }
    return -1;
}

struct Freeze {
    bool async_ok = true;   // adapt and ready low as soon as pd rises
    bool held = true;       // taps, mu_shift and t_en unchanged up to HOLD_RISES
    int  ready_rise = -1;
    std::string detail;
};

// pd rises 3 ns after a rise. A pulse of zero periods falls 3 ns later, before
// the next fall; a longer one falls with the clock low after that many rises.
// Up to HOLD_RISES rises after pd falls, the values just before each rise must
// be those at pd, with adapt low, and the taps must still be so after them.
Freeze pd_pulse(Bench &bench, int periods) {
    Freeze freeze;
    bench.rise();
    Taps before = bench.taps();
    int mu = bench.top.mu_shift;
    int t_en = bench.top.t_en;

    bench.top.pd = 1;
    bench.eval();
    if (bench.top.adapt || bench.top.ready) {
        freeze.async_ok = false;
    }
    if (periods == 0) {
        bench.top.pd = 0;
        bench.eval();
        bench.fall();
    } else {
        bench.fall();
        for (int n = 0; n < periods; ++n) {
            bench.cycle();
        }
        bench.top.pd = 0;
        bench.eval();
    }

    for (int count = 1; count <= HOLD_RISES + 1; ++count) {
        bool moved = bench.top.adapt || bench.top.mu_shift != mu || bench.top.t_en != t_en;
        if (bench.taps() != before || (count <= HOLD_RISES && moved)) {
            if (freeze.held) {
                freeze.detail = "before rise " + std::to_string(count) + " after pd fell, taps "
                                + taps_text(bench.taps()) + " against " + taps_text(before)
                                + ", mu_shift " + std::to_string(bench.top.mu_shift) + " against "
                                + std::to_string(mu) + ", adapt " + std::to_string(bench.top.adapt);
            }
            freeze.held = false;
        }
        if (count > HOLD_RISES) {
            break;
        }
        bench.cycle();
        if (bench.top.ready && freeze.ready_rise < 0) {
            freeze.ready_rise = count;
        }
    }
    return freeze;
}

void report_freeze(const std::string &name, const Freeze &freeze) {
    report(name + "_holds", freeze.held, freeze.detail);
    report(name + "_at_once", freeze.async_ok, "adapt or ready still high as pd rose");
    report(name + "_ready", freeze.ready_rise == READY_RISES,
           "ready at rise " + std::to_string(freeze.ready_rise) + " after pd fell, expected "
               + std::to_string(READY_RISES));
}

// Runs until the calibration has ended, at most limit rises
bool run_to_end(Bench &bench, long limit) {
    for (long n = 0; n < limit; ++n) {
        bench.cycle();
        if (!bench.top.t_en && !bench.top.adapt) {
            return true;
        }
    }
    return false;
}

// The bench drives y1 with the t that comparator 1 read ALIGN_TAP + D_LAG - 1
// rises earlier, so that t reaches D at the lag of tap ALIGN_TAP, and y2 with
// bits of its own. Nothing in y2 can cancel that t, so the taps drift, each
// as the binomial weight of its lag: largest on ALIGN_TAP and equal on its two
// neighbours. They drift upwards: y2 carries t with the sign opposite to y1's
// (the model's h_y2(2) is about -0.48), so raising a tap takes t out of D.
constexpr int  ALIGN_TAP     = 3;
constexpr long ALIGN_UPDATES = 4000;

void report_alignment(Bench &bench) {
    bench.top.cal = 1;
    std::vector<int> t_read;
    std::uint32_t state = 12345;
    Taps first = bench.taps();
    long updates = bench.updates;
    bench.top.drive = 1;
    for (long n = 0; n < 200000 && bench.updates - updates < ALIGN_UPDATES; ++n) {
        long back = ALIGN_TAP + D_LAG - 1;
        long now = static_cast<long>(t_read.size());
        bench.top.y1_drive = now >= back ? t_read[now - back] > 0 : 0;
        state = state * 1664525u + 1013904223u;
        bench.top.y2_drive = state >> 31;
        bench.eval();
        t_read.push_back(bench.top.t ? 1 : -1);
        bench.cycle();
    }
    Taps last = bench.taps();

    std::array<int, TAPS> drift;
    int largest = 0;
    for (int k = 0; k < TAPS; ++k) {
        drift[k] = last[k] - first[k];
        if (std::abs(drift[k]) > std::abs(drift[largest])) {
            largest = k;
        }
    }
    double balance = static_cast<double>(std::abs(drift[ALIGN_TAP - 1]))
                     / std::max(1, std::abs(drift[ALIGN_TAP + 1]));
    std::string detail = "drifts";
    for (int value : drift) {
        detail += " " + std::to_string(value);
    }
    report("engine_tap_alignment", largest == ALIGN_TAP && balance > 0.8 && balance < 1.25,
           detail + ", largest on tap " + std::to_string(largest));
    report("engine_tap_sign", drift[ALIGN_TAP] > 0, detail);
}

} // namespace

// The model reads its parameters through this at its start
extern "C" double model_parameter(const char *name) {
    auto found = parameters.find(name);
    if (found == parameters.end()) {
        stop(std::string("no model parameter ") + name);
    }
    return found->second;
}

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------
int main(int argc, char **argv) {
    if (argc < 2) {
        stop("usage: engine_bench PARAMETERS");
    }
    read_parameters(argv[1]);
    Verilated::commandArgs(argc, argv);
    Bench bench;

    // reset
    bench.top.rst_n = 0;
    bench.top.pd = 0;
    bench.top.cal = 0;
    bench.top.drive = 0;
    bench.cycles(4);
    bench.top.rst_n = 1;
    bench.eval();
    int count = rises_to_ready(bench);
    report("engine_ready_after_reset", count == READY_RISES,
           "ready at rise " + std::to_string(count) + " after reset, expected "
               + std::to_string(READY_RISES));
    Taps nominal = bench.taps();
    report("engine_nominal_taps", nominal == Taps{4096, -4096, 0, 0, 0, 0, 0, 0},
           "taps " + taps_text(nominal) + " after reset");

    // calibration, interrupted early by a short and a long pd
    bench.forget();
    long start = bench.rises;
    bench.top.cal = 1;
    bench.cycles(400000);
    report("engine_second_level", bench.top.mu_shift == 11,
           "mu_shift " + std::to_string(bench.top.mu_shift) + " after 400000 periods");
    report_freeze("engine_short_pd_in_calibration", pd_pulse(bench, 0));
    bench.cycle();
    report("engine_restart_after_short_pd", bench.top.mu_shift == 10 && bench.top.adapt,
           "mu_shift " + std::to_string(bench.top.mu_shift) + " once the freeze ended");
    bench.cycles(30000);
    report_freeze("engine_long_pd_in_calibration", pd_pulse(bench, 40));
    long restart = bench.updates;
    bench.cycle();
    report("engine_restart_after_long_pd", bench.top.mu_shift == 10 && bench.top.adapt,
           "mu_shift " + std::to_string(bench.top.mu_shift) + " once the freeze ended");

    bool ended = run_to_end(bench, SCHEDULE + 1000);
    long last = bench.rises;
    report("engine_schedule", ended && bench.updates - restart == SCHEDULE,
           std::to_string(bench.updates - restart) + " updates after the restart, expected "
               + std::to_string(SCHEDULE));

    // convergence to the exact W, from t over the whole calibration
    std::vector<double> h1 = response(bench.y1_seen, bench.t_seen, RESPONSE, last - start);
    std::vector<double> h2 = response(bench.y2_seen, bench.t_seen, RESPONSE, last - start);
    std::vector<double> w = exact_w(h1, h2);
    Taps converged = bench.taps();
    double distance = in_band_distance(converged, w);
    std::string exact_text;
    for (int k = 0; k < TAPS; ++k) {
        char text[32];
        std::snprintf(text, sizeof text, "%s%.1f", k ? " " : "", w[k] * ONE);
        exact_text += text;
    }
    char text[96];
    std::snprintf(text, sizeof text, "%.1f LSB from the exact W in band, taps ", distance);
    report("engine_taps_converge", distance <= W_TOLERANCE_LSB,
           text + taps_text(converged) + " against " + exact_text);
    std::printf("figure w_error_lsb = %.1f\n", distance);

    double left = low_passed_residual(h1, h2, converged);
    std::snprintf(text, sizeof text, "%.2f LSB of low-passed t left in D", left);
    report("engine_t_removed", left <= RESIDUAL_TOLERANCE_LSB, text);
    std::printf("figure residual_t_lsb = %.2f\n", left);
    bench.forget();

    // operation, with pd pulses that must leave the taps alone
    bench.top.cal = 0;
    bench.cycles(100);
    Taps before = bench.taps();
    Freeze freeze = pd_pulse(bench, 0);
    report_freeze("engine_short_pd_in_operation", freeze);
    freeze = pd_pulse(bench, 40);
    report_freeze("engine_long_pd_in_operation", freeze);
    bench.cycles(200);
    report("engine_taps_kept_in_operation", bench.taps() == before,
           "taps " + taps_text(bench.taps()) + " against " + taps_text(before));

    // ready after a long pd, the figure the datasheet gives
    bench.rise();
    bench.top.pd = 1;
    bench.eval();
    bench.fall();
    bench.cycles(10);
    bench.rise();
    bench.fall();
    bench.top.pd = 0;
    bench.eval();
    count = rises_to_ready(bench);
    std::printf("figure time_to_ready_ns = %.1f\n", (count - 0.5) * PERIOD_NS);

    // output word from the taps and the captured bits
    bench.forget();
    Taps taps = bench.taps();
    long mismatches = 0;
    for (long n = 0; n < 2000; ++n) {
        bench.rise();
        long now = static_cast<long>(bench.y1_seen.size());
        if (now > 10) {
            double sum = ONE * bench.y1_seen[now - 3];
            for (int k = 0; k < TAPS; ++k) {
                sum += taps[k] * bench.y2_seen[now - 2 - k];
            }
            sum = std::min(32767.0, std::max(-32768.0, sum));
            if (static_cast<std::int16_t>(bench.top.word) != static_cast<int>(sum)) {
                ++mismatches;
            }
        }
        bench.fall();
    }
    report("engine_word", mismatches == 0,
           std::to_string(mismatches) + " of 1990 words differ from z^-1 Y1 + W Y2");

    // a calibration that cal abandons leaves the taps it found
    before = bench.taps();
    bench.top.cal = 1;
    bench.cycles(20000);
    bench.top.cal = 0;
    bench.cycles(100);
    report("engine_abandon_keeps_taps", bench.taps() == before,
           "taps " + taps_text(bench.taps()) + " against " + taps_text(before));

    // tap alignment and sign, with t put into D through y1 alone
    report_alignment(bench);

    std::printf("done engine_bench\n");
    return 0;
}
