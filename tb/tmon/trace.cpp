// =============================================================================
// trace.cpp      olomark_tmon outputs against monitor cycles
// =============================================================================

#include <cstdio>
#include <memory>

#include "Volomark_tmon.h"
#include "verilated.h"

namespace {

// -----------------------------------------------------------------------------
// Constants
// -----------------------------------------------------------------------------
constexpr long kEdgeLimit = 40000;

void clock_edge(Volomark_tmon &top) {
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
}

}  // namespace

// -----------------------------------------------------------------------------
// Main: one measurement against a monitor that follows the cells' timing
// -----------------------------------------------------------------------------
// The logic runs on the rising reference edge. After preset falls following
// edge p, the monitor opens its cycle k on edge p + 1 + 2k and holds strobe
// high from 10 to 30 ns of the cycle, so the logic samples it on edge
// p + 2 + 2k and finds it low on every other edge. The bits alternate.
// Each line printed names the edge index and, where one is sampled there, the
// monitor cycle: "preset_fall EDGE", "preset_rise EDGE CYCLE",
// "swap_rise EDGE CYCLE", "swap_fall EDGE CYCLE", "zero_fall EDGE CYCLE" and
// finally "valid EDGE READING FLAGS".
int main(int argc, char **argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    Volomark_tmon top{context.get()};

    top.rst_n      = 0;
    top.start      = 0;
    top.strobe     = 0;
    top.stream_bit = 0;
    clock_edge(top);
    top.rst_n = 1;
    clock_edge(top);
    top.start = 1;
    clock_edge(top);
    top.start = 0;

    long release = -1;
    int  last_preset = top.preset;
    int  last_swap   = top.swap;
    int  last_zero   = top.zero;
    for (long edge = 0; edge < kEdgeLimit; ++edge) {
        long since = release >= 0 ? edge - release : -1;
        long cycle = since >= 2 && since % 2 == 0 ? (since - 2) / 2 : -1;
        top.strobe     = cycle >= 0;
        top.stream_bit = cycle >= 0 && cycle % 2 == 0;
        clock_edge(top);

        if (last_preset && !top.preset) {
            release = edge;
            std::printf("preset_fall %ld\n", edge);
        }
        if (!last_preset && top.preset) {
            release = -1;
            std::printf("preset_rise %ld %ld\n", edge, cycle);
        }
        if (!last_swap && top.swap) std::printf("swap_rise %ld %ld\n", edge, cycle);
        if (last_swap && !top.swap) std::printf("swap_fall %ld %ld\n", edge, cycle);
        if (last_zero && !top.zero) std::printf("zero_fall %ld %ld\n", edge, cycle);
        last_preset = top.preset;
        last_swap   = top.swap;
        last_zero   = top.zero;

        if (top.valid) {
            std::printf("valid %ld %d %d\n", edge, static_cast<int16_t>(top.reading),
                        static_cast<int>(top.flags));
            top.final();
            return 0;
        }
    }
    std::fprintf(stderr, "no valid reading within %ld edges\n", kEdgeLimit);
    return 3;
}
