// -----------------------------------------------------------------------------
// kfc_bringup_main.cpp   bring-up cases on the Verilator model
// -----------------------------------------------------------------------------

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>

#include "Vkfc_bringup_harness.h"
#include "Vkfc_bringup_harness__Dpi.h"
#include "svdpi.h"
#include "verilated.h"

#include "kfc_bringup.h"

// -----------------------------------------------------------------------------
// Simulation time
// -----------------------------------------------------------------------------

static VerilatedContext     *context;
static Vkfc_bringup_harness *model;
static uint64_t              units_per_ns;

static void advance_to(uint64_t target)
{
    while (!context->gotFinish() && context->time() < target) {
        model->eval();
        if (!model->eventsPending() || model->nextTimeSlot() > target) {
            context->time(target);
            break;
        }
        context->time(model->nextTimeSlot());
    }
    model->eval();
}

// -----------------------------------------------------------------------------
// Platform calls of kfc_bringup.c
// -----------------------------------------------------------------------------

// A write waits for at most 25 reference periods, so a stopped reference
// turns into an error rather than a hang.
static const unsigned WRITE_WAIT_NS = 100;

extern "C" int kfc_bus_write(unsigned address, unsigned data)
{
    harness_write(static_cast<int>(address), static_cast<int>(data));
    for (unsigned waited = 0; waited < WRITE_WAIT_NS; waited += 4) {
        advance_to(context->time() + 4 * units_per_ns);
        if (!harness_write_pending())
            return 0;
    }
    harness_write_cancel();
    model->eval();
    return -1;
}

extern "C" unsigned kfc_bus_read(unsigned address)
{
    unsigned data;

    harness_address(static_cast<int>(address));
    model->eval();
    data = static_cast<unsigned>(harness_data()) & 0xffffu;
    harness_address(KFC_STATUS);
    model->eval();
    return data;
}

extern "C" void kfc_wait_ns(unsigned nanoseconds)
{
    advance_to(context->time() + nanoseconds * units_per_ns);
}

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

static int cases;
static int failures;

static void verdict(bool passed, const char *name, const char *detail)
{
    cases++;
    if (!passed)
        failures++;
    std::printf("%s %s: %s\n", passed ? "PASS" : "FAIL", name, detail);
}

static void power_on()
{
    harness_reference(1);
    harness_reset(0);
    kfc_wait_ns(20);
    harness_reset(1);
    kfc_wait_ns(20);
}

static void expect_code(const char *name, unsigned fcw, int expected)
{
    char     detail[160];
    double   started;
    int      code;

    power_on();
    started = static_cast<double>(context->time()) / units_per_ns;
    code    = kfc_bringup(fcw);
    std::snprintf(detail, sizeof detail, "kfc_bringup(%u) gave %d (%s) after %.0f ns, expected %d (%s)", fcw, code,
                  kfc_error_name(code), static_cast<double>(context->time()) / units_per_ns - started, expected,
                  kfc_error_name(expected));
    verdict(code == expected, name, detail);
}

// Both faults are set before the reset and cleared after the case
static void calibration_failure(const char *name, unsigned fcw, int dead_fine, int wobble_ps)
{
    harness_fine_dead(dead_fine);
    harness_wobble(wobble_ps);
    expect_code(name, fcw, KFC_ERR_CALIBRATION);
    harness_fine_dead(0);
    harness_wobble(0);
}

static void stopped_reference()
{
    char     detail[200];
    int      locked;
    int      code;
    unsigned status;
    unsigned error;

    power_on();
    locked = kfc_bringup(16);
    kfc_wait_ns(200);
    harness_reference(0);
    kfc_wait_ns(400);
    status = kfc_bus_read(KFC_STATUS);
    error  = kfc_bus_read(KFC_ERROR);
    code   = kfc_check();
    std::snprintf(detail, sizeof detail, "lock gave %d, 400 ns after the stop STATUS %04x, ERROR %04x, kfc_check %d (%s)",
                  locked, status, error, code, kfc_error_name(code));
    verdict(locked == KFC_OK && code == KFC_ERR_REF_LOST && (status & KFC_STATUS_LOSS_OF_LOCK) &&
                (status & KFC_STATUS_REF_LOST) && !(status & KFC_STATUS_LOCK),
            "stopped reference raises loss of lock and reference lost", detail);
    harness_reference(1);
}

int main(int argc, char **argv)
{
    context = new VerilatedContext;
    context->commandArgs(argc, argv);
    context->quiet(true);
    model = new Vkfc_bringup_harness{context, "TOP"};

    units_per_ns = static_cast<uint64_t>(std::llround(std::pow(10.0, -9 - context->timeprecision())));
    svSetScope(svGetScopeFromName("TOP.kfc_bringup_harness"));
    model->eval();

    // A fit whose ring cannot reach the target is run on its own with +reach
    if (context->commandArgsPlusMatch("reach")[0] != '\0') {
        expect_code("ring too slow, FCW 14 ends its band search in band above", 14, KFC_ERR_BAND_ABOVE);
        expect_code("ring too slow, FCW 18 ends its band search in band above", 18, KFC_ERR_BAND_ABOVE);
    } else {
        expect_code("lock at FCW 16", 16, KFC_OK);
        expect_code("lock at FCW 14", 14, KFC_OK);
        expect_code("lock at FCW 18", 18, KFC_OK);
        expect_code("FCW 13 ends in band below", 13, KFC_ERR_BAND_BELOW);
        expect_code("FCW 19 ends in band above", 19, KFC_ERR_BAND_ABOVE);
        calibration_failure("dead fine bank ends in calibration failed", 14, 1, 0);
        calibration_failure("three acquisition time-outs end in calibration failed", 16, 0, 160);
        stopped_reference();
    }

    std::printf("bringup_failures = %d\n", failures);
    std::printf("bringup_cases = %d\n", cases);

    model->final();
    delete model;
    delete context;
    return 0;
}
