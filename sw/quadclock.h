/* Quadrature clock bring-up */

#ifndef QUADCLOCK_H
#define QUADCLOCK_H

#include <stdint.h>

#include "quadclock_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

/* Results */
#define QC_OK                 0
#define QC_ERR_BUS           -1
#define QC_ERR_LOCK_TIMEOUT  -2
#define QC_ERR_CAL_FAIL      -3
#define QC_ERR_STEP_TIMEOUT  -4
#define QC_ERR_LOCK_LOST     -5
#define QC_ERR_RANGE_END     -6

/* Platform hooks: each access returns 0, or nonzero when it answered PSLVERR */
int apb_read(uint32_t offset, uint32_t *data);
int apb_write(uint32_t offset, uint32_t data);
void qc_delay_us(uint32_t us);

/* Calibration status as read from STATUS and BAND */
struct qc_cal {
    uint32_t status;
    unsigned state;
    unsigned band;
    int locked;
    int cal_fail;
    int vt_lo;
    int vt_hi;
};

int qc_set_timing(unsigned settle_cycles, unsigned debounce_samples, unsigned window_log2);
int qc_cold_start(struct qc_cal *cal);
int qc_cal_status(struct qc_cal *cal);
int qc_track(unsigned *steps);
int qc_park(void);
const char *qc_result_name(int result);

#ifdef __cplusplus
}
#endif

#endif
