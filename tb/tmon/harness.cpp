// =============================================================================
// harness.cpp      Verilator harness for olomark_tmon readings
// =============================================================================

#include <cstdio>
#include <iostream>
#include <memory>
#include <string>

#include "Volomark_tmon.h"
#include "verilated.h"

namespace {

// -----------------------------------------------------------------------------
// Constants
// -----------------------------------------------------------------------------
constexpr std::size_t kCycles      = 4096;
constexpr int         kSettleSlots = 2;
constexpr long        kEdgeLimit   = 40000;

bool valid_stream(const std::string &stream) {
    if (stream.size() != kCycles) return false;
    for (char c : stream)
        if (c != '0' && c != '1' && c != '-') return false;
    return true;
}

void clock_edge(Volomark_tmon &top) {
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
}

// -----------------------------------------------------------------------------
// One reading
// -----------------------------------------------------------------------------
// The monitor is played as one strobe per two-clock slot, on the first clock
// of the slot. The first two strobes after preset falls are settling bits,
// which the RTL drops, so the stream starts at the third.
bool run_reading(Volomark_tmon &top, const std::string &zero_stream,
                 const std::string &stream, int &reading, int &flags) {
    top.rst_n      = 0;
    top.start      = 0;
    top.strobe     = 0;
    top.stream_bit = 0;
    clock_edge(top);
    clock_edge(top);
    top.rst_n = 1;
    clock_edge(top);

    top.start = 1;
    clock_edge(top);
    top.start = 0;

    const std::string *source = &zero_stream;
    std::size_t index   = 0;
    int         pending = kSettleSlots;
    bool        filler  = false;

    for (long edge = 1; edge <= kEdgeLimit; ++edge) {
        if (top.preset) {
            source  = top.zero ? &zero_stream : &stream;
            index   = 0;
            pending = kSettleSlots;
        }

        top.strobe     = 0;
        top.stream_bit = 0;
        if (edge % 2 == 1) {
            if (pending > 0) {
                filler         = !filler;
                top.strobe     = 1;
                top.stream_bit = filler;
                --pending;
            } else if (index < kCycles) {
                // Swap must already be up when the first swapped bit comes
                if (top.swap != (index >= kCycles / 2) || top.preset) {
                    std::fprintf(stderr, "swap or preset out of step at bit %zu\n", index);
                    return false;
                }
                char c = (*source)[index++];
                top.strobe     = c != '-';
                top.stream_bit = c == '1';
            } else {
                top.strobe = 1;
            }
        }
        clock_edge(top);

        if (top.valid) {
            reading = static_cast<int16_t>(top.reading);
            flags   = top.flags;
            return true;
        }
    }
    return false;
}

}  // namespace

// -----------------------------------------------------------------------------
// Main: one "zero_stream stream" pair a line
// -----------------------------------------------------------------------------
int main(int argc, char **argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    Volomark_tmon top{context.get()};

    std::string zero_stream;
    std::string stream;
    int count = 0;
    while (std::cin >> zero_stream >> stream) {
        if (!valid_stream(zero_stream) || !valid_stream(stream)) {
            std::fprintf(stderr, "malformed stream on line %d\n", count + 1);
            return 2;
        }
        int reading = 0;
        int flags   = 0;
        if (!run_reading(top, zero_stream, stream, reading, flags)) {
            std::fprintf(stderr, "no valid reading on line %d\n", count + 1);
            return 3;
        }
        std::printf("%d %d\n", reading, flags);
        ++count;
    }
    if (count == 0 || !std::cin.eof()) {
        std::fprintf(stderr, "no complete input line\n");
        return 4;
    }
    top.final();
    return 0;
}
