/* Quadrature clock bring-up */

#include "quadclock.h"

#define QC_POLL_US 1u

/* The controller ends step_busy by itself after 10 us, and a relock can follow up to two
 * 2.56 us lock windows later, so a step gets twice the busy time before it counts as lost. */
#define QC_STEP_BOUND_US (2u * QC_STEP_BUSY_US)

/* Lock follows the search within two lock windows and the loop settling, well inside the
 * 20 us grant timeout, which is the allowance used here. */
#define QC_LOCK_ALLOWANCE_US QC_GRANT_TIMEOUT_US

static int read_reg(uint32_t offset, uint32_t *data)
{
    return apb_read(offset, data) ? QC_ERR_BUS : QC_OK;
}

static int write_reg(uint32_t offset, uint32_t data)
{
    return apb_write(offset, data) ? QC_ERR_BUS : QC_OK;
}

/* Bias wait, four search bits, the check and one check after a step up, then lock */
static uint32_t start_bound_us(uint32_t timing)
{
    uint32_t settle = (timing & QC_TIMING_SETTLE_MASK) >> QC_TIMING_SETTLE_SHIFT;
    uint32_t settle_us = (settle + QC_CLK_CTL_MHZ - 1u) / QC_CLK_CTL_MHZ;

    return QC_BIAS_US + 6u * settle_us + QC_LOCK_ALLOWANCE_US;
}

int qc_set_timing(unsigned settle_cycles, unsigned debounce_samples, unsigned window_log2)
{
    uint32_t timing = ((uint32_t)settle_cycles << QC_TIMING_SETTLE_SHIFT)
                    | ((uint32_t)debounce_samples << QC_TIMING_DEBOUNCE_SHIFT)
                    | ((uint32_t)window_log2 << QC_TIMING_WINDOW_SHIFT);

    return write_reg(QC_TIMING, timing);
}

int qc_cal_status(struct qc_cal *cal)
{
    uint32_t status, band;
    int result;

    result = read_reg(QC_STATUS, &status);
    if (result == QC_OK)
        result = read_reg(QC_BAND, &band);
    if (result != QC_OK)
        return result;

    cal->status = status;
    cal->state = status & QC_STATUS_STATE_MASK;
    cal->band = band & QC_BAND_CODE_MASK;
    cal->locked = (status & QC_STATUS_LOCKED) != 0;
    cal->cal_fail = (status & QC_STATUS_CAL_FAIL) != 0;
    cal->vt_lo = (status & QC_STATUS_VT_LO) != 0;
    cal->vt_hi = (status & QC_STATUS_VT_HI) != 0;
    return QC_OK;
}

/* A parked part keeps enable, so the bias and the oscillator stay up on the code where the
 * search stopped and STATUS still shows which comparator failed. Tracking is cleared so that
 * no step request follows, and nothing restarts the search until qc_cold_start is called. */
int qc_park(void)
{
    uint32_t ctrl;
    int result;

    result = read_reg(QC_CTRL, &ctrl);
    if (result != QC_OK)
        return result;
    ctrl = (ctrl | QC_CTRL_ENABLE) & ~(QC_CTRL_TRACK_EN | QC_CTRL_START | QC_CTRL_GRANT);
    return write_reg(QC_CTRL, ctrl);
}

int qc_cold_start(struct qc_cal *cal)
{
    uint32_t timing, bound_us, waited_us;
    int result;

    /* Bound the wait by the programmed settle time */
    result = read_reg(QC_TIMING, &timing);
    if (result != QC_OK)
        return result;
    bound_us = start_bound_us(timing);

    /* Clear old events and restart from the bias wait */
    result = write_reg(QC_IRQ, QC_IRQ_ALL);
    if (result == QC_OK)
        result = write_reg(QC_CTRL, QC_CTRL_ENABLE | QC_CTRL_TRACK_EN | QC_CTRL_START);
    if (result != QC_OK)
        return result;

    /* Wait for lock or a failed search */
    for (waited_us = 0; waited_us <= bound_us; waited_us += QC_POLL_US) {
        result = qc_cal_status(cal);
        if (result != QC_OK)
            return result;
        if (cal->locked)
            return QC_OK;
        if (cal->cal_fail) {
            result = qc_park();
            return result != QC_OK ? result : QC_ERR_CAL_FAIL;
        }
        qc_delay_us(QC_POLL_US);
    }
    return QC_ERR_LOCK_TIMEOUT;
}

/* Grant a pending step request and wait for the relock. Call it at least every few
 * microseconds, because lock is lost when a request waits past the 20 us grant timeout. */
int qc_track(unsigned *steps)
{
    uint32_t status, ctrl, band_before, band_after, waited_us;
    int result;

    /* Look for a request */
    result = read_reg(QC_STATUS, &status);
    if (result != QC_OK)
        return result;
    if (status & QC_STATUS_RANGE_END)
        return QC_ERR_RANGE_END;
    if (!(status & QC_STATUS_STEP_REQ) || (status & QC_STATUS_STEP_BUSY))
        return (status & QC_STATUS_LOL) ? QC_ERR_LOCK_LOST : QC_OK;

    /* Grant it */
    result = read_reg(QC_BAND, &band_before);
    if (result == QC_OK)
        result = read_reg(QC_CTRL, &ctrl);
    if (result == QC_OK)
        result = write_reg(QC_CTRL, ctrl | QC_CTRL_GRANT);
    if (result == QC_OK)
        result = read_reg(QC_BAND, &band_after);
    if (result != QC_OK)
        return result;

    /* A request withdrawn before the grant arrived leaves the code alone */
    if ((band_after & QC_BAND_CODE_MASK) == (band_before & QC_BAND_CODE_MASK))
        return QC_OK;
    (*steps)++;

    /* Wait for step_busy to end with lock */
    for (waited_us = 0; waited_us <= QC_STEP_BOUND_US; waited_us += QC_POLL_US) {
        result = read_reg(QC_STATUS, &status);
        if (result != QC_OK)
            return result;
        if (!(status & QC_STATUS_STEP_BUSY) && (status & QC_STATUS_LOCKED))
            return write_reg(QC_IRQ, QC_IRQ_STEP_DONE);
        qc_delay_us(QC_POLL_US);
    }
    return QC_ERR_STEP_TIMEOUT;
}

const char *qc_result_name(int result)
{
    switch (result) {
    case QC_OK:               return "ok";
    case QC_ERR_BUS:          return "bus error";
    case QC_ERR_LOCK_TIMEOUT: return "lock timeout";
    case QC_ERR_CAL_FAIL:     return "calibration failed";
    case QC_ERR_STEP_TIMEOUT: return "step timeout";
    case QC_ERR_LOCK_LOST:    return "lock lost";
    case QC_ERR_RANGE_END:    return "range end";
    default:                  return "unknown";
    }
}
