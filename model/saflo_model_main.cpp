// ============================================================================
// saflo_model_main.cpp    Clock and time loop of the Verilator model
// ============================================================================

#include <algorithm>
#include <cstdint>
#include <limits>
#include <memory>

#include "verilated.h"
#include "Vsaflo_model_tb.h"

// HALF_PERIOD of saflo_model_tb.sv, 48.828125 ns, at its 1 ps precision
constexpr uint64_t HALF_PERIOD_PS = 48828;

int main(int argc, char** argv) {
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->threads(1);
    context->commandArgs(argc, argv);
    const std::unique_ptr<Vsaflo_model_tb> top{new Vsaflo_model_tb{context.get(), ""}};

    // An edge that falls in the same time slot as a delayed statement is
    // applied in the same evaluation, as the scheduler would do.
    uint64_t edge = HALF_PERIOD_PS;
    top->clk = 0;
    top->eval();
    while (!context->gotFinish()) {
        const uint64_t delayed = top->eventsPending() ? top->nextTimeSlot()
                                                      : std::numeric_limits<uint64_t>::max();
        context->time(std::min(delayed, edge));
        if (edge <= delayed) {
            top->clk = !top->clk;
            edge += HALF_PERIOD_PS;
        }
        top->eval();
    }

    top->final();
    context->statsPrintSummary();
    return 0;
}
