// =============================================================================
// harness.cpp    drives the model and the engines in Verilator
// =============================================================================

#include "Vmodel_top.h"
#include "verilated.h"

#include "linear_solve.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

std::map<std::string, double> parameters;

[[noreturn]] void fail(const std::string &message) {
    std::fprintf(stderr, "harness: %s\n", message.c_str());
    std::exit(1);
}

// -----------------------------------------------------------------------------
// Parameters
// -----------------------------------------------------------------------------
void read_parameters(const std::string &path) {
    std::ifstream stream(path);
    if (!stream) {
        fail("cannot read " + path);
    }
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::istringstream words(line);
        std::string name, value, rest;
        if (!(words >> name)) {
            continue;
        }
        if (!(words >> value) || (words >> rest)) {
            fail(path + " line " + std::to_string(number) + " is not 'name value'");
        }
        char *end = nullptr;
        double number_value = std::strtod(value.c_str(), &end);
        if (*end != '\0' || !std::isfinite(number_value)) {
            fail(path + " line " + std::to_string(number) + ": '" + value + "' is not a number");
        }
        parameters[name] = number_value;
    }
}

double parameter(const std::string &name) {
    auto found = parameters.find(name);
    if (found == parameters.end()) {
        fail("no value for " + name);
    }
    return found->second;
}

// -----------------------------------------------------------------------------
// Clock
// -----------------------------------------------------------------------------
struct Bench {
    Vmodel_top top;

    void cycle(double input) {
        double value = input;
        std::uint64_t bits;
        std::memcpy(&bits, &value, sizeof bits);
        top.vin_bits = bits;
        top.clk = 1;
        top.eval();
        top.clk = 0;
        top.eval();
    }

    // Reset, then idle past the engine's settling count, so that cal starts
    // the schedule at once
    void reset() {
        top.rst_n = 0;
        top.cal = 0;
        for (int k = 0; k < 4; ++k) {
            cycle(0.0);
        }
        top.rst_n = 1;
        for (int k = 0; k < 64; ++k) {
            cycle(0.0);
        }
    }
};

double word_value(std::uint16_t word) {
    return static_cast<std::int16_t>(word) / 4096.0;
}

// Verilator packs the eight 16-bit taps into 32-bit words
template <typename Wide> double tap_value(const Wide &taps, int k) {
    std::uint32_t word = taps[k / 2];
    return word_value(static_cast<std::uint16_t>(word >> (16 * (k % 2))));
}

// -----------------------------------------------------------------------------
// Response of the bits and the word to t
// -----------------------------------------------------------------------------
// With the input on zero and t on, h[j] = E[b[n] t[n-j]] for the bits y1, y2
// and the nominal word. The first lag that carries t is the pipeline lag, and
// the taps that leave least t in D are the exact W.
constexpr int RESPONSE = 40;
constexpr int TAPS = 8;

struct Response {
    std::vector<double> y1 = std::vector<double>(RESPONSE, 0.0);
    std::vector<double> y2 = std::vector<double>(RESPONSE, 0.0);
    std::vector<double> word = std::vector<double>(RESPONSE, 0.0);
    std::vector<double> exact = std::vector<double>(TAPS, 0.0);
    int lag_y2 = -1;
    int lag_word = -1;
};

int first_lag(const std::vector<double> &h) {
    double largest = 0.0;
    for (double value : h) {
        largest = std::max(largest, std::fabs(value));
    }
    for (int j = 0; j < static_cast<int>(h.size()); ++j) {
        if (std::fabs(h[j]) > 0.2 * largest) {
            return j;
        }
    }
    return -1;
}

// The taps where the engine's update stops: for each tap k the low-passed D
// holds no t delayed by the engine's lag, sum_j C(8, j) h_D(5 + k - j) = 0,
// with h_D(i) = h_y1(i - 1) + sum_m w_m h_y2(i - m) over decisions. The
// binomial order 8 and the offset 5 (LAG + 1 + ORDER + ORDER/2 less the 10
// edges from a decision to the filter's oldest term) are rtl/lms_engine.sv's.
std::vector<double> exact_taps(const Response &r) {
    constexpr int ORDER = 8;
    constexpr int OFFSET = 5;
    double binomial[ORDER + 1] = {1, 8, 28, 56, 70, 56, 28, 8, 1};
    auto at = [](const std::vector<double> &h, int i) { return i >= 0 && i < RESPONSE ? h[i] : 0.0; };
    double a[TAPS][TAPS + 1] = {};
    for (int k = 0; k < TAPS; ++k) {
        for (int j = 0; j <= ORDER; ++j) {
            int i = OFFSET + k - j;
            for (int m = 0; m < TAPS; ++m) {
                a[k][m] += binomial[j] * at(r.y2, i - m);
            }
            a[k][TAPS] -= binomial[j] * at(r.y1, i - 1);
        }
    }
    std::vector<double> w;
    if (!linear_solve<TAPS>(a, w)) {
        fail("the response of y2 to t is singular, so no exact W");
    }
    return w;
}

Response measure_response(Bench &bench, int cycles) {
    Response r;
    std::vector<double> t_history(RESPONSE, 0.0);
    bench.top.cal = 1;
    for (int n = 0; n < cycles; ++n) {
        // t as comparator 1 reads it at this rising edge
        double t_now = bench.top.t_en ? (bench.top.t ? 1.0 : -1.0) : 0.0;
        t_history.insert(t_history.begin(), t_now);
        t_history.pop_back();
        bench.cycle(0.0);
        double b1 = bench.top.y1 ? 1.0 : -1.0;
        double b2 = bench.top.y2 ? 1.0 : -1.0;
        double d = word_value(bench.top.word_nominal);
        for (int j = 0; j < RESPONSE; ++j) {
            r.y1[j] += b1 * t_history[j] / cycles;
            r.y2[j] += b2 * t_history[j] / cycles;
            r.word[j] += d * t_history[j] / cycles;
        }
    }
    r.lag_y2 = first_lag(r.y2);
    r.lag_word = first_lag(r.word);
    r.exact = exact_taps(r);
    return r;
}

// -----------------------------------------------------------------------------
// Records
// -----------------------------------------------------------------------------
// One line a cycle: calibrated word, nominal word and the exact-W D
void record(Bench &bench, const std::vector<double> &exact, const std::string &path,
            int bin, double level_dbfs, int length, int settle) {
    std::FILE *file = std::fopen(path.c_str(), "w");
    if (!file) {
        fail("cannot write " + path);
    }
    double amplitude = std::pow(10.0, level_dbfs / 20.0);
    std::vector<int> y2_line(TAPS, -1);
    int y1_previous = -1;
    for (int n = -settle; n < length; ++n) {
        double input = amplitude * std::sin(2.0 * M_PI * bin * (n + settle) / length);
        bench.cycle(input);
        int b1 = bench.top.y1 ? 1 : -1;
        int b2 = bench.top.y2 ? 1 : -1;
        y2_line.insert(y2_line.begin(), b2);
        y2_line.pop_back();
        double d = y1_previous;
        for (int k = 0; k < TAPS; ++k) {
            d += exact[k] * y2_line[k];
        }
        y1_previous = b1;
        if (n >= 0) {
            std::fprintf(file, "%.6f %.6f %.6f\n", word_value(bench.top.word_cal),
                         word_value(bench.top.word_nominal), d);
        }
    }
    std::fclose(file);
}

} // namespace

// The harness calls this from the model's initial block
extern "C" double model_parameter(const char *name) {
    return parameter(name);
}

// Every record of both tones at every level, level k read as level_k
void sweep(Bench &bench, const std::vector<double> &taps, const std::string &folder) {
    int length = static_cast<int>(parameter("record_length"));
    int settle = static_cast<int>(parameter("record_settle"));
    int levels = static_cast<int>(parameter("level_count"));
    for (const char *tone : {"bin_high", "bin_low"}) {
        int bin = static_cast<int>(parameter(tone));
        for (int k = 0; k < levels; ++k) {
            double level = parameter("level_" + std::to_string(k));
            char name[128];
            std::snprintf(name, sizeof name, "%s/record_%d_%d.txt", folder.c_str(), bin, k);
            record(bench, taps, name, bin, level, length, settle);
        }
    }
}

// -----------------------------------------------------------------------------
// Runs
// -----------------------------------------------------------------------------
// harness PARAMETERS FOLDER sweep         calibrate, then sweep both tones
// harness PARAMETERS FOLDER uncalibrated  sweep both tones on the nominal taps
// harness PARAMETERS FOLDER dc INPUT      first-stage bits at a DC input
int main(int argc, char **argv) {
    if (argc < 4) {
        fail("usage: harness PARAMETERS FOLDER sweep | uncalibrated | dc INPUT");
    }
    read_parameters(argv[1]);
    std::string folder = argv[2];
    std::string mode = argv[3];

    Verilated::commandArgs(1, argv);
    Bench bench;
    bench.reset();

    if (mode == "dc") {
        if (argc != 5) {
            fail("dc needs an input in FS");
        }
        double input = std::atof(argv[4]);
        int skip = static_cast<int>(parameter("dc_skip"));
        int count = static_cast<int>(parameter("dc_count"));
        std::string path = folder + "/model_bits.txt";
        std::FILE *file = std::fopen(path.c_str(), "w");
        if (!file) {
            fail("cannot write " + path);
        }
        for (int n = 0; n < skip + count; ++n) {
            bench.cycle(input);
            if (n >= skip) {
                std::fprintf(file, "%d\n", bench.top.y1 ? 1 : 0);
            }
        }
        std::fclose(file);
        return 0;
    }
    if (mode == "uncalibrated") {
        std::vector<double> nominal(TAPS, 0.0);
        nominal[0] = 1.0;
        nominal[1] = -1.0;
        sweep(bench, nominal, folder);
        return 0;
    }
    if (mode != "sweep") {
        fail("unknown mode " + mode);
    }

    // Response to t, then the rest of the calibration
    int calibrate = static_cast<int>(parameter("calibrate_cycles"));
    Response response = measure_response(bench, calibrate);
    if (bench.top.t_en) {
        fail("the calibration had not ended when cal fell");
    }
    bench.top.cal = 0;

    std::string summary = folder + "/model_taps.txt";
    std::FILE *file = std::fopen(summary.c_str(), "w");
    if (!file) {
        fail("cannot write " + summary);
    }
    std::fprintf(file, "lag_y2 %d\nlag_word %d\n", response.lag_y2, response.lag_word);
    for (int k = 0; k < TAPS; ++k) {
        std::fprintf(file, "tap%d %.6f\nexact%d %.6f\n", k,
                     tap_value(bench.top.taps, k), k,
                     response.exact[k]);
    }
    for (int j = 0; j < 12; ++j) {
        std::fprintf(file, "response%d %.6f\n", j, response.word[j]);
    }
    std::fclose(file);

    sweep(bench, response.exact, folder);
    return 0;
}
