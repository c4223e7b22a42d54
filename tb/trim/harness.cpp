// =============================================================================
// harness.cpp      Verilator harness for the olomark_trim sequence
// =============================================================================

#include <cstdio>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Volomark_trim.h"
#include "verilated.h"

namespace {

// -----------------------------------------------------------------------------
// Constants
// -----------------------------------------------------------------------------
// olomark_tmon takes a zero reading and a reading, each of 4 preset, 2 settle
// and 4096 counted slots of two clocks, and one clock to present the result.
constexpr long kSlots         = 4 + 2 + 4096;
constexpr long kReadingClocks = 2 * 2 * kSlots + 1;
constexpr long kClockLimit    = 400000;

struct Reading {
    int quarter_ps;
    int flags;
};

int signed_code(unsigned code) { return code & 0x40 ? int(code) - 128 : int(code); }

// -----------------------------------------------------------------------------
// Monitor stand-in
// -----------------------------------------------------------------------------
// Answers tmon_start the way olomark_tmon does: busy and valid low from the
// next clock, then valid with the given reading after a whole reading's time.
struct Monitor {
    bool  busy      = false;
    bool  valid     = false;
    int   reading   = 0;
    int   flags     = 0;
    long  remaining = 0;
    std::size_t next = 0;
};

void drive(Volomark_trim &top, const Monitor &monitor) {
    top.tmon_busy    = monitor.busy;
    top.tmon_valid   = monitor.valid;
    top.tmon_reading = static_cast<uint16_t>(monitor.reading);
    top.tmon_flags   = monitor.flags;
}

}  // namespace

// -----------------------------------------------------------------------------
// Main
// -----------------------------------------------------------------------------
// stdin holds one reading a line, "quarter_ps flags". The trim runs from reset
// and start. When it asks for a reading beyond those given, the harness prints
// "request CODE" with the trim code it has set. When it ends, it prints
// "done CODE CAL_DONE CAL_FAIL MONITOR_FLAGS MONITOR_TIMEOUT READINGS STEP".
int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);

    std::vector<Reading> readings;
    std::string line;
    while (std::getline(std::cin, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        Reading reading{};
        std::string rest;
        if (!(fields >> reading.quarter_ps >> reading.flags) || (fields >> rest) ||
            reading.quarter_ps < -32768 || reading.quarter_ps > 32767 ||
            reading.flags < 0 || reading.flags > 15) {
            std::fprintf(stderr, "bad reading line: %s\n", line.c_str());
            return 1;
        }
        readings.push_back(reading);
    }

    auto top = std::make_unique<Volomark_trim>();
    Monitor monitor;
    top->rst_n         = 0;
    top->clear         = 0;
    top->start         = 0;
    top->sweep_start   = 0;
    top->cancel        = 0;
    top->override_en   = 0;
    top->override_code = 0;
    drive(*top, monitor);

    for (long clock = 0; clock < kClockLimit; ++clock) {
        top->rst_n = clock >= 2;
        top->start = clock == 4;

        // Monitor state for this edge, from the values before it
        Monitor after = monitor;
        if (monitor.remaining > 0) {
            if (--after.remaining == 0) {
                const Reading &reading = readings[monitor.next];
                after.busy    = false;
                after.valid   = true;
                after.reading = reading.quarter_ps;
                after.flags   = reading.flags;
                after.next    = monitor.next + 1;
            }
        } else if (top->tmon_start && !monitor.busy) {
            if (monitor.next >= readings.size()) {
                std::printf("request %d\n", signed_code(top->trim));
                return 0;
            }
            after.busy      = true;
            after.valid     = false;
            after.remaining = kReadingClocks;
        }

        top->clk = 0;
        top->eval();
        const bool done = top->done;
        top->clk = 1;
        top->eval();
        monitor = after;
        drive(*top, monitor);
        top->eval();

        if (done) {
            std::printf("done %d %d %d %d %d %d %d\n", signed_code(top->trim), int(top->cal_done),
                        int(top->cal_fail), int(top->monitor_flags), int(top->monitor_timeout),
                        int(top->reading_count), int(top->step_used));
            return 0;
        }
    }
    std::fprintf(stderr, "trim did not finish within %ld clocks\n", kClockLimit);
    return 2;
}
