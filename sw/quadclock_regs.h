/* Quadrature clock controller registers */

#ifndef QUADCLOCK_REGS_H
#define QUADCLOCK_REGS_H

/* Register offsets */
#define QC_CTRL      0x00u
#define QC_STATUS    0x04u
#define QC_BAND      0x08u
#define QC_IRQ       0x0Cu
#define QC_IRQ_MASK  0x10u
#define QC_TIMING    0x14u
#define QC_COUNT     0x18u

/* CTRL: start and grant read as 0, so a read-modify-write never repeats them */
#define QC_CTRL_ENABLE      (1u << 0)
#define QC_CTRL_START       (1u << 1)
#define QC_CTRL_TRACK_EN    (1u << 2)
#define QC_CTRL_BAND_FORCE  (1u << 3)
#define QC_CTRL_GRANT       (1u << 4)
#define QC_CTRL_RESET       0x00000005u

/* STATUS */
#define QC_STATUS_STATE_MASK  0x7u
#define QC_STATUS_LOCKED      (1u << 4)
#define QC_STATUS_CAL_FAIL    (1u << 5)
#define QC_STATUS_LOL         (1u << 6)
#define QC_STATUS_STEP_REQ    (1u << 7)
#define QC_STATUS_STEP_UP     (1u << 8)
#define QC_STATUS_STEP_BUSY   (1u << 9)
#define QC_STATUS_RANGE_END   (1u << 10)
#define QC_STATUS_VT_LO       (1u << 11)
#define QC_STATUS_VT_HI       (1u << 12)
#define QC_STATUS_VT_MID      (1u << 13)

/* Sequencer states in STATUS.state */
#define QC_STATE_IDLE       0u
#define QC_STATE_BIAS       1u
#define QC_STATE_SEARCH     2u
#define QC_STATE_CHECK      3u
#define QC_STATE_WAIT_LOCK  4u
#define QC_STATE_LOCKED     5u
#define QC_STATE_FAIL       6u

/* BAND: the present code reads in 3:0, the forced code is written to 3:0 and reads in 11:8 */
#define QC_BAND_CODE_MASK     0xFu
#define QC_BAND_FORCED_SHIFT  8u
#define QC_BAND_FORCED_MASK   (0xFu << QC_BAND_FORCED_SHIFT)
#define QC_BAND_RESET         0x00000808u
#define QC_BAND_MAX           15u

/* IRQ and IRQ_MASK, one bit each; write 1 to clear in IRQ */
#define QC_IRQ_LOCK_GAINED  (1u << 0)
#define QC_IRQ_LOCK_LOST    (1u << 1)
#define QC_IRQ_CAL_FAIL     (1u << 2)
#define QC_IRQ_STEP_DONE    (1u << 3)
#define QC_IRQ_RANGE_END    (1u << 4)
#define QC_IRQ_ALL          0x1Fu

/* TIMING: a write with any field out of range is refused as a whole */
#define QC_TIMING_SETTLE_SHIFT    0u
#define QC_TIMING_SETTLE_MASK     (0xFFFFu << QC_TIMING_SETTLE_SHIFT)
#define QC_TIMING_DEBOUNCE_SHIFT  16u
#define QC_TIMING_DEBOUNCE_MASK   (0xFFu << QC_TIMING_DEBOUNCE_SHIFT)
#define QC_TIMING_WINDOW_SHIFT    24u
#define QC_TIMING_WINDOW_MASK     (0xFu << QC_TIMING_WINDOW_SHIFT)
#define QC_TIMING_RESET           0x0710012Cu

#define QC_TIMING_SETTLE_MIN    100u
#define QC_TIMING_SETTLE_MAX    4095u
#define QC_TIMING_DEBOUNCE_MIN  4u
#define QC_TIMING_DEBOUNCE_MAX  63u
#define QC_TIMING_WINDOW_MIN    5u
#define QC_TIMING_WINDOW_MAX    8u

/* COUNT: clk_fbd edges in the last complete lock window */
#define QC_COUNT_MASK  0x3FFu

/* Controller clock and fixed sequencer times */
#define QC_CLK_CTL_MHZ          100u
#define QC_BIAS_US              10u
#define QC_STEP_BUSY_US         10u
#define QC_GRANT_TIMEOUT_US     20u

#endif
