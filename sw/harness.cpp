// The C bring-up against the logic's RTL and the real-number model in Verilator (pinclock:
// architecture, section Model, bring-up). The harness owns time: the routine's port functions
// drive the serial port bit by bit (mode 0, sclk 5 MHz) and let the simulation run.
//
//   bringup +table=FILE +case=NAME
//
// Cases (each prints "case NAME: pass" or "case NAME: FAIL (why)", and the codes it read):
//   lock          the bring-up locks with no failure flag
//   fail_amp      the table has no finger code that clears: fail_amp, no lock
//   no_margin     only code 15 clears: lock at code 15 with no_margin
//   fail_band     3.2 GHz lies beyond the bands: fail_band, no lock
//   lol           locked, then the dividers stop: lol within 200 us
//   reset_search  reset in the middle of the band search: idle, finger 15, hold; then it locks
//   busy_write    a write to BAND while busy is ignored and sets busy_write; the sequence locks
// Every case also fails on a model assertion.
#include <cstdint>
#include <cstdio>
#include <cmath>
#include <cstring>
#include <memory>
#include <string>

#include "Vbringup_top.h"
#include "verilated.h"

#include "pinclock_bringup.h"
#include "pinclock_regs.h"

namespace {

VerilatedContext *context;
Vbringup_top *top;
double fs_per_ns;

// let the simulation run for ns nanoseconds
void run_ns(double ns) {
    const uint64_t target = context->time() + static_cast<uint64_t>(ns * fs_per_ns);
    for (;;) {
        top->eval();
        if (context->gotFinish()) return;
        if (!top->eventsPending()) break;
        const uint64_t next = top->nextTimeSlot();
        if (next > target) break;
        context->time(next);
    }
    context->time(target);
    top->eval();
}

uint8_t frame(uint16_t word) {
    uint8_t data = 0;
    top->csn = 0;
    run_ns(200);
    for (int i = 15; i >= 0; i--) {
        top->sdi = (word >> i) & 1;
        run_ns(100);
        if (i < 8) data |= static_cast<uint8_t>(top->sdo << i);
        top->sclk = 1;
        run_ns(100);
        top->sclk = 0;
    }
    run_ns(200);
    top->csn = 1;
    run_ns(200);
    return data;
}

void port_write(void *, uint8_t addr, uint8_t data) { frame(PINCLOCK_FRAME(0, addr, data)); }
uint8_t port_read(void *, uint8_t addr) { return frame(PINCLOCK_FRAME(1, addr, 0)); }
void port_wait(void *, uint32_t ns) { run_ns(ns); }

const pinclock_port port = {port_write, port_read, port_wait, nullptr};

void show(const char *name, const pinclock_result &r, int outcome) {
    std::printf("case %s: outcome %d, band %u, finger %u, status 0x%02x, status2 0x%02x, tries %d, polls %d, "
                "at %.3f us\n", name, outcome, r.band, r.fing, r.status, r.status2, r.tries, r.polls,
                context->time() / fs_per_ns / 1e3);
}

}  // namespace

int main(int argc, char **argv) {
    const std::unique_ptr<VerilatedContext> owner{new VerilatedContext};
    context = owner.get();
    context->commandArgs(argc, argv);
    context->fatalOnError(false);
    top = new Vbringup_top{context};
    fs_per_ns = 1e-9 / std::pow(10.0, context->timeprecision());
    const char *arg = context->commandArgsPlusMatch("case=");
    const std::string name = (arg && *arg) ? std::string(arg).substr(std::strlen("+case=")) : "";
    top->rst_n = 0;
    top->csn = 1;
    top->sclk = 0;
    top->sdi = 0;
    top->kill_div = 0;
    run_ns(100);
    top->rst_n = 1;
    run_ns(50);

    pinclock_result r{};
    std::string why;
    int outcome;
    if (name == "lock") {
        outcome = pinclock_bringup(&port, 0, &r);
        if (outcome != PINCLOCK_LOCKED) why = "no lock";
    } else if (name == "fail_amp") {
        outcome = pinclock_bringup(&port, 0, &r);
        if (!(r.status & PINCLOCK_STATUS_FAIL_AMP) || r.locked) why = "fail_amp not set, or locked";
    } else if (name == "no_margin") {
        outcome = pinclock_bringup(&port, 0, &r);
        if (outcome != PINCLOCK_LOCKED || !(r.status & PINCLOCK_STATUS_NO_MARGIN) || r.fing != 15)
            why = "not locked at code 15 with no_margin";
    } else if (name == "fail_band") {
        outcome = pinclock_bringup(&port, 0, &r);
        if (!(r.status & PINCLOCK_STATUS_FAIL_BAND) || r.locked) why = "fail_band not set, or locked";
    } else if (name == "lol") {
        outcome = pinclock_bringup(&port, 0, &r);
        if (outcome != PINCLOCK_LOCKED) {
            why = "no lock before the dividers stop";
        } else {
            top->kill_div = 1;
            if (!pinclock_watch_lol(&port, 200, &r)) why = "no lol within 200 us of the dividers stopping";
            else if (r.status & PINCLOCK_STATUS_LOCK) why = "lol set but lock still high";
        }
    } else if (name == "reset_search") {
        // start, wait for the band search, reset for 100 ns in its middle
        port_write(nullptr, PINCLOCK_CTRL, PINCLOCK_CTRL_START | PINCLOCK_CTRL_PLL_EN);
        int waited = 0;
        while (top->step != PINCLOCK_STEP_SEARCH && waited < 400000) {
            run_ns(10);
            waited++;
            if (top->step == PINCLOCK_STEP_FAIL_OFF)   // the references not ready yet: start again
                port_write(nullptr, PINCLOCK_CTRL, PINCLOCK_CTRL_START | PINCLOCK_CTRL_PLL_EN);
        }
        if (top->step != PINCLOCK_STEP_SEARCH) {
            why = "the band search never started";
            outcome = -1;
        } else {
            run_ns(300);
            top->rst_n = 0;
            run_ns(100);
            top->rst_n = 1;
            run_ns(100);
            if (top->step != PINCLOCK_STEP_IDLE || !top->hold || top->fing != 15) why = "not idle, finger 15, hold after reset";
            outcome = pinclock_bringup(&port, 0, &r);
            if (why.empty() && outcome != PINCLOCK_LOCKED) why = "no lock after the reset";
        }
    } else if (name == "busy_write") {
        port_write(nullptr, PINCLOCK_CTRL, PINCLOCK_CTRL_START | PINCLOCK_CTRL_PLL_EN);
        int waited = 0;
        while (top->step != PINCLOCK_STEP_SEARCH && waited < 400000) {
            run_ns(10);
            waited++;
            if (top->step == PINCLOCK_STEP_FAIL_OFF)
                port_write(nullptr, PINCLOCK_CTRL, PINCLOCK_CTRL_START | PINCLOCK_CTRL_PLL_EN);
        }
        const uint8_t other = static_cast<uint8_t>((top->band + 5) & 15);
        port_write(nullptr, PINCLOCK_BAND, other);
        const uint8_t s2 = port_read(nullptr, PINCLOCK_STATUS2);
        // let the sequence end, then read as the routine does
        int polls = 0;
        while ((port_read(nullptr, PINCLOCK_STATUS2) & PINCLOCK_STATUS2_BUSY) && polls++ < 200) run_ns(1000);
        r.status = port_read(nullptr, PINCLOCK_STATUS);
        r.band = port_read(nullptr, PINCLOCK_BAND);
        r.fing = port_read(nullptr, PINCLOCK_FING);
        r.locked = (r.status & PINCLOCK_STATUS_LOCK) != 0;
        outcome = r.locked ? PINCLOCK_LOCKED : PINCLOCK_FAILED;
        if (!(s2 & PINCLOCK_STATUS2_BUSY_WRITE)) why = "busy_write not set";
        else if (!r.locked) why = "no lock after the ignored write";
        else if (top->step != PINCLOCK_STEP_LOCKED) why = "not in the locked step";
    } else {
        std::fprintf(stderr, "bringup: unknown case '%s'\n", name.c_str());
        return 2;
    }
    run_ns(1000);
    if (top->assertions) why += (why.empty() ? "" : "; ") + std::to_string(top->assertions) + " model assertions";
    if (context->gotFinish()) why += (why.empty() ? "" : "; ") + std::string("the simulation stopped");
    show(name.c_str(), r, outcome);
    std::printf("case %s: %s%s\n", name.c_str(), why.empty() ? "pass" : "FAIL (", why.empty() ? "" : (why + ")").c_str());
    top->final();
    delete top;
    return why.empty() ? 0 : 1;
}
