#include <cstdio>
#include <memory>

#include "Vtb_sairo_seq.h"
#include "Vtb_sairo_seq__Dpi.h"
#include "verilated.h"

static int passed_count = -1;
static int failed_count = -1;

// Built with VL_USER_FINISH so that $finish prints nothing after the summary line.
void vl_finish(const char* filename, int linenum, const char* hier) {
    (void)filename;
    (void)linenum;
    (void)hier;
    Verilated::threadContextp()->gotFinish(true);
}

void tb_report(int passed, int failed) {
    passed_count = passed;
    failed_count = failed;
}

int main(int argc, char** argv) {
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->quiet(true);
    context->commandArgs(argc, argv);
    const std::unique_ptr<Vtb_sairo_seq> top{new Vtb_sairo_seq{context.get()}};

    while (!context->gotFinish()) {
        top->eval();
        if (!top->eventsPending()) break;
        context->time(top->nextTimeSlot());
    }
    top->final();

    // A testbench that stops before its summary is a failure.
    if (failed_count < 0) {
        std::fprintf(stderr, "testbench ended without a result\n");
        return 2;
    }
    return (failed_count == 0 && passed_count > 0) ? 0 : 1;
}
