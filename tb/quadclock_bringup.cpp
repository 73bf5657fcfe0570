// Bring-up code against the controller and the model

#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <string>

#include "Vquadclock_bringup_top.h"
#include "verilated.h"

#include "quadclock.h"

namespace {

const double DIVIDE_RATIO = 32.0;

// Straight-line ramp of one stimulus over simulated time
struct Ramp {
    double start_ns = 0.0;
    double end_ns = 0.0;
    double from = 0.0;
    double to = 0.0;

    double at(double now_ns) const
    {
        if (now_ns <= start_ns) return from;
        if (now_ns >= end_ns) return to;
        return from + (to - from) * (now_ns - start_ns) / (end_ns - start_ns);
    }
};

// One powered part: controller and model, driven one clk_ctl cycle at a time
class Part {
public:
    Part(double ref_mhz, double celsius)
        : context(new VerilatedContext), top(new Vquadclock_bringup_top(context.get()))
    {
        // Count model assertions instead of stopping at the first
        context->errorLimit(1000000);
        Verilated::threadContextp(context.get());
        ns_per_unit = std::pow(10.0, context->timeprecision() + 9);

        reference = Ramp{0.0, 0.0, ref_mhz, ref_mhz};
        temperature = Ramp{0.0, 0.0, celsius, celsius};
        top->ref_half_ns = 500.0 / ref_mhz;
        top->temp_c = celsius;
        top->psel = top->penable = top->pwrite = 0;
        top->paddr = 0;
        top->pwdata = 0;

        // Reset with a falling edge, so the feedback counter starts known
        top->rst_n = 1;
        top->eval();
        top->rst_n = 0;
        top->eval();
        for (int i = 0; i < 10; i++) tick();
        top->rst_n = 1;
        top->eval();
    }

    ~Part() { top->final(); }

    double now_ns() const { return context->time() * ns_per_unit; }

    // Advance to the next rising edge of clk_ctl
    void tick()
    {
        bool last = top->clk_ctl;
        for (;;) {
            if (!top->eventsPending() || context->gotFinish())
                throw std::string("simulation stopped");
            context->time(top->nextTimeSlot());
            top->ref_half_ns = 500.0 / reference.at(now_ns());
            top->temp_c = temperature.at(now_ns());
            top->eval();
            if (!last && top->clk_ctl) break;
            last = top->clk_ctl;
        }
        observe();
    }

    void run_us(double us)
    {
        double end_ns = now_ns() + 1000.0 * us;
        while (now_ns() < end_ns) tick();
    }

    // One APB transfer: setup cycle, then access cycle; the write lands on the access edge
    int transfer(bool write, uint32_t offset, uint32_t wdata, uint32_t *rdata)
    {
        top->paddr = offset & 0x1Fu;
        top->pwrite = write;
        top->pwdata = wdata;
        top->psel = 1;
        top->penable = 0;
        top->eval();
        tick();

        top->penable = 1;
        top->eval();
        int error = top->pslverr;
        if (rdata) *rdata = top->prdata;
        tick();

        top->psel = top->penable = top->pwrite = 0;
        top->eval();
        return error;
    }

    // Watch the pins between transfers
    void observe()
    {
        if (top->lock && !was_locked) lock_time_ns = now_ns();
        if (!top->lock && was_locked) lock_drops++;
        was_locked = top->lock;
        if (top->band != last_band) band_moves++;
        last_band = top->band;
        if (watch_vtune) {
            vtune_min = std::fmin(vtune_min, top->vtune);
            vtune_max = std::fmax(vtune_max, top->vtune);
        }
    }

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vquadclock_bringup_top> top;
    double ns_per_unit = 1e-3;
    Ramp reference;
    Ramp temperature;

    bool was_locked = false;
    double lock_time_ns = 0.0;
    int lock_drops = 0;
    int band_moves = 0;
    unsigned last_band = 8;
    bool watch_vtune = false;
    double vtune_min = 10.0;
    double vtune_max = -10.0;
};

Part *part = nullptr;

int failures = 0;

// Print one case's verdict; REASON empty means it passed
void verdict(const char *name, const std::string &reason)
{
    if (reason.empty()) {
        std::printf("CASE %s: pass\n", name);
    } else {
        std::printf("FAIL %s: %s\n", name, reason.c_str());
        failures++;
    }
    std::fflush(stdout);
}

__attribute__((format(printf, 1, 2)))
std::string format(const char *pattern, ...)
{
    char text[256];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

// First failed expectation of a case, with the model's assertions checked last
std::string model_errors()
{
    int errors = part->context->errorCount();
    if (errors) return format("%d assertions of the model fired", errors);
    if (part->top->grant_violations)
        return format("%d band moves without a matching grant", (int)part->top->grant_violations);
    return "";
}

std::string result_error(const char *call, int result)
{
    return std::string(call) + " returned " + qc_result_name(result);
}

// Cases

std::string case_cold_start()
{
    Part here(200.0, 25.0);
    part = &here;
    struct qc_cal cal = {};
    double start_ns = here.now_ns();

    int result = qc_cold_start(&cal);
    if (result != QC_OK) return result_error("qc_cold_start", result);
    std::printf("INFO cold start: lock on code %u %.2f us after the restart, vtune %.3f V\n",
                cal.band, (here.lock_time_ns - start_ns) / 1000.0, here.top->vtune);

    if (!here.top->lock) return "lock pin low when qc_cold_start reports lock";
    if (cal.band != here.top->band)
        return format("reported code %u, band pins %u", cal.band, (unsigned)here.top->band);
    if (here.top->vtune < 0.35 || here.top->vtune > 0.80)
        return format("vtune %.3f V at lock outside 0.35 to 0.80 V", here.top->vtune);

    // Lock must hold while the part sits idle
    here.run_us(10.0);
    result = qc_cal_status(&cal);
    if (result != QC_OK) return result_error("qc_cal_status", result);
    if (!cal.locked || cal.state != QC_STATE_LOCKED || here.lock_drops)
        return format("STATUS 0x%08x and %d lock drops 10 us after lock", (unsigned)cal.status,
                      here.lock_drops);
    return model_errors();
}

// Temperature ramp as in the testbench, then a 3 % reference ramp that takes several steps
std::string case_drift_ramp()
{
    Part here(200.0, -40.0);
    part = &here;
    struct qc_cal cal = {};
    unsigned steps = 0;
    int first_error = QC_OK;

    int result = qc_set_timing(200, 16, 7);
    if (result == QC_OK) result = qc_cold_start(&cal);
    if (result != QC_OK) return result_error("cold start at -40 C", result);

    // Ramp while the code services requests
    double t0 = here.now_ns();
    here.temperature = Ramp{t0, t0 + 60000.0, -40.0, 125.0};
    here.reference = Ramp{t0 + 60000.0, t0 + 150000.0, 200.0, 206.0};
    here.watch_vtune = true;
    here.lock_drops = 0;
    here.band_moves = 0;
    while (here.now_ns() < t0 + 160000.0) {
        result = qc_track(&steps);
        if (result != QC_OK && first_error == QC_OK) first_error = result;
        qc_delay_us(1);
    }
    here.watch_vtune = false;
    std::printf("INFO drift ramp: %u granted steps, vtune %.3f to %.3f V, final code %u\n", steps,
                here.vtune_min, here.vtune_max, (unsigned)here.top->band);

    if (first_error != QC_OK) return result_error("qc_track", first_error);
    if (steps < 2) return format("%u granted steps over the ramps, at least 2 expected", steps);
    if ((int)steps != here.band_moves)
        return format("%u granted steps but the band moved %d times", steps, here.band_moves);
    if (here.lock_drops || !here.top->lock)
        return format("%d lock drops over the ramps", here.lock_drops);
    if (here.vtune_min < 0.3 || here.vtune_max > 0.85)
        return format("vtune %.3f to %.3f V, outside 0.3 to 0.85 V", here.vtune_min,
                      here.vtune_max);
    result = qc_cal_status(&cal);
    if (result != QC_OK) return result_error("qc_cal_status", result);
    if (cal.status & (QC_STATUS_STEP_REQ | QC_STATUS_STEP_BUSY))
        return format("step still pending at the end (STATUS 0x%08x)", (unsigned)cal.status);
    return model_errors();
}

// Reference 3 % above the top of code 15, as in the testbench
std::string case_failed_search()
{
    Part here(200.0, 25.0);
    part = &here;
    struct qc_cal cal = {};
    uint32_t ctrl = 0;

    // Move the reference before the code restarts the search
    double high_mhz = here.top->band_top_hz * 1.03 / DIVIDE_RATIO / 1e6;
    here.reference = Ramp{0.0, 0.0, high_mhz, high_mhz};

    int result = qc_set_timing(200, 16, 7);
    if (result != QC_OK) return result_error("qc_set_timing", result);
    result = qc_cold_start(&cal);
    std::printf("INFO failed search at %.1f MHz: %s on code %u, vtune %.3f V\n", high_mhz,
                qc_result_name(result), cal.band, here.top->vtune);
    if (result != QC_ERR_CAL_FAIL) return result_error("qc_cold_start", result);
    if (cal.band != 15 || !cal.vt_hi)
        return format("search stopped on code %u, vt_hi %d", cal.band, cal.vt_hi);

    // Parked: enable kept, tracking off, code held
    here.run_us(15.0);
    result = qc_cal_status(&cal);
    if (result == QC_OK) result = apb_read(QC_CTRL, &ctrl) ? QC_ERR_BUS : QC_OK;
    if (result != QC_OK) return result_error("status read", result);
    if (ctrl != QC_CTRL_ENABLE)
        return format("CTRL 0x%08x when parked, 0x00000001 expected", (unsigned)ctrl);
    if (cal.state != QC_STATE_FAIL || cal.band != 15 || !here.top->en)
        return format("state %u, code %u, en %d 15 us after the failure", cal.state, cal.band,
                      (int)here.top->en);
    if (here.top->lock || here.lock_drops) return "lock declared on a failed search";
    return model_errors();
}

// A refused TIMING write answers PSLVERR, which the code must report
std::string case_bus_error()
{
    Part here(200.0, 25.0);
    part = &here;
    uint32_t timing = 0;

    int result = qc_set_timing(99, 16, 7);
    if (result != QC_ERR_BUS) return result_error("qc_set_timing with settle 99", result);
    if (apb_read(QC_TIMING, &timing) || timing != QC_TIMING_RESET)
        return format("TIMING reads 0x%08x after the refused write", (unsigned)timing);
    return model_errors();
}

void run_case(const char *name, std::string (*body)())
{
    try {
        verdict(name, body());
    } catch (const std::string &error) {
        verdict(name, error);
    }
    part = nullptr;
}

}  // namespace

// Platform hooks for the bring-up code

extern "C" int apb_read(uint32_t offset, uint32_t *data)
{
    return part->transfer(false, offset, 0, data);
}

extern "C" int apb_write(uint32_t offset, uint32_t data)
{
    return part->transfer(true, offset, data, nullptr);
}

extern "C" void qc_delay_us(uint32_t us)
{
    part->run_us(us);
}

int main(int argc, char **argv)
{
    Verilated::commandArgs(argc, argv);

    run_case("cold start", case_cold_start);
    run_case("drift ramp", case_drift_ramp);
    run_case("failed search", case_failed_search);
    run_case("bus error", case_bus_error);

    std::printf("bringup_failures = %d\n", failures);
    return 0;
}
