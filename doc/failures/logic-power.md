# Controller power over its 1 mA budget

The flow bench reads the controller's power from OpenSTA's `report_power` on the routed block at the kit's slow and fast corners, and reports the larger one, which is always the fast corner (1.32 V, −40 °C). It uses the flow's default activity: every input port and every tie cell makes 0.1 transitions per `clk_fbd` period at a duty of 0.5, clock pins toggle at their clock's rate, and each register output takes the activity of its data function. The plan allows 1.2 mW (1 mA at 1.2 V).

## Cause

In the sign-off run on e2d0923 the controller read 3.93 mW (flow bench, fast corner, routed controller). Every one of its 285 `sg13g2_dfrbpq_1` registers was clocked on every edge, and the stock clock tree was built of 64 `sg13g2_buf_16`, one for each cluster of eight sinks. The registers' clock pins took 1.90 mW, the tree 1.91 mW and the logic 0.12 mW. Much of that state was idle for most of the time or wider than its range: the APB configuration, a 64-bit shift register of lock-sampler results, a binary copy of the feedback Gray count, and two timers that run only during the search or after a band step.

## Fix

Groups of registers that hold their value for many cycles are clocked through `quadclock_clock_gate`, which is the kit's `sg13g2_lgcp_1` in synthesis and a latch with an AND gate in simulation. Each enable is true in every cycle in which a register of its group can change, so the gated design gives exactly the same outputs as before. In the logic bench every check of the testbench, the reset test and the bring-up run passes, and the testbench's log matches that of the ungated controller line for line, the times of every event included.

| Clock gate | Registers | Enable |
|---|---|---|
| `u_apb.u_config_gate` | CTRL, BAND, IRQ_MASK, TIMING (36) | any accepted write, or a `start` or `grant` pulse to clear |
| `u_apb.u_irq_gate` | IRQ flags and `irq` (6) | an event, a write to IRQ, or `irq` about to change |
| `u_fbd_sync_gate` | feedback count synchroniser (20) | the two cycles before a window end |
| `u_lock_detect.u_window_gate` | baseline, COUNT, good and bad runs (25) | a window end, or a clear with a baseline held |
| `u_lock_detect.u_samples_gate` | lock-sampler ages (29) | an unclean sample, an age still in the window, or a clear |
| `u_lock_detect.u_window_high_gate` | window cycle counter, bits 7 to 3 (5) | those bits about to change |
| `u_lock_detect.u_held_gate` | comparator hold timer, bits 2 to 0 (3) | the timer counting or returning to zero |
| `u_lock_detect.u_held_high_gate` | comparator hold timer, bits 10 to 3 (8) | those bits about to change |
| `u_sequencer.u_timer_gate` | search and step timer (12) | BIAS, SEARCH or CHECK, or a band step being timed |
| `u_sequencer.u_decide_gate` | state, band, flags and event pulses (16) | a decision, a band step, or an event pulse to clear |
| `u_drift.u_debounce_gate` | debounce count and direction (7) | a comparator set while tracking, or a count to clear |

The two counters of the detector are split. Their low three bits keep the clock they had, and the high bits are clocked only in a cycle in which their next value differs from the present one, which is once in eight cycles at most while the counter runs and never while it holds. The enable compares the counter's own next value with its present one and is therefore exact.

The count synchroniser is clocked only when window cycle mod 32 is 29 or 30. Every window is a multiple of 32 cycles long, so the two stages are loaded in the two cycles before each window end, even just after a TIMING write changes the window. In simulation the gate also passes the clock while reset is held, because the bring-up run in Verilator starts every signal at zero and sees no falling edge on the internal reset. The cell has no such term, since every register has an asynchronous reset.

Registers that were not needed are removed, and the reason for each width is given beside it in the RTL.

| Registers | Before | After | Reason |
|---|---|---|---|
| Feedback counter | 20 | 10 | Only the Gray register is kept, and the binary count is decoded from it. |
| Lock-sampler history, its count and the clean count | 78 | 29 | The ages of the last four unclean samples give the same count within 64 samples. After a clear the newest age counts from the clear, which gives the clean run. |
| Drift step timer | 11 | 1 | The sequencer's timer is idle once the search has handed over, so it times the step, and one flag marks the step. |
| Sequencer timer, TIMING settle field | 16 each | 12 each | Settle is refused above 4095, and the bias wait is 1000 cycles. |
| TIMING debounce field, debounce count | 8 each | 6 each | Debounce is refused above 63. |
| Comparator hold timer | 12 | 11 | The grant timeout is 2000 cycles. |
| Window cycle counter | 9 | 8 | The longest window is 2^8 cycles. |

The baseline count is no longer loaded on a clear, because the first window after a clear only sets it. The controller now has 203 registers, and 167 of them sit behind the eleven gates. The stock flow's clock tree is built of `sg13g2_buf_2` (`CTS_BUF_LIST` in `flow/config.mk`), since no buffer drives more than eight sinks.

## Attempts

All figures are from the flow bench on the routed controller, with the flow's default activity. Each run is a `signoff sim signoff/quadclock.toml flow` on the working tree of its attempt, named by its output folder.

| Attempt | Change | Fast (mW) | Slow (mW) | Hold slack, fast (ns) | Run |
|---|---|---|---|---|---|
| None | 285 registers, `sg13g2_buf_16` tree | 3.93 | 2.48 | 0.06 | sign-off run on e2d0923 |
| 1 | Ten clock gates with the reset term in the cell's enable, 218 registers | 2.61 | 1.67 | 0.057 | `pow1` |
| 2 | Reset term in simulation only, step timed by the sequencer's timer, 29 sample registers, `sg13g2_buf_2` tree, 203 registers | 1.44 | 0.92 | 0.044 | `pow2` |
| 3 | Attempt 2, with the detector and the feedback counter clocked only while the detector runs, and an `sg13g2_buf_1` tree | 2.23 | 1.41 | −0.010 | `pow3` |
| 4 | Attempt 2, with the high bits of the window cycle counter and of the comparator hold timer behind gates of their own, 167 of 203 registers gated | 0.99 | 0.63 | 0.037 | `pow4` |
| 5 | Attempt 4, with the sequencer's timer and the feedback counter split in the same way | 1.79 | 1.13 | 0.039 | `pow5` |

Attempt 4 is kept, and it meets the row. Its run gave 0.993 mW at fast and 0.631 mW at slow, setup slack 1.81 and 2.99 ns and hold slack 0.38 and 0.037 ns at slow and fast, and no violations left by the router. On the same tree the logic bench (`logic4`) reports 0 failed checks, 0 unknown outputs after reset and 0 failed bring-up cases, and the testbench's log matches that of attempt 2 line for line. Both benches were run again on the committed tree (`pow4b` and `logic4b`) and gave the same figures.

Attempt 2 was run again on its committed tree (`pow2b`) and gave the same figures, with setup slack 1.17 and 2.70 ns and hold slack 0.38 and 0.044 ns at slow and fast. Attempt 3 failed hold at the fast corner, and it read higher because the report's own estimate of the sequencer's state moved to a transition on almost every cycle. Attempt 5 read higher for a similar reason. Its splits are exact like those of attempt 4, but the report holds the feedback counter's new gate open on every edge and puts the enables of the lock-sampler ages and the hold timer at duties of 0.78 and 0.63.

Attempt 1 saved little because the reset synchroniser's tie cell takes the default activity, so the report holds reset asserted half the time, and every gate that passed the clock during reset stayed half open. In attempt 2 the default activity keeps the detector busy: it has the lock sampler unclean half the time and a window comparator set three quarters of the time. The gates whose enables come from counters and state therefore open on a third to a half of the cycles, and the report also charges each gated register's data and output pins at their propagated activity. Where the enable comes from a bus write, a register costs 0.4 µW against 6.7 µW before.

Only a small part of the saving of attempt 4 is in the 13 registers that it gates. The report propagates activity around the register loops of the detector and the sequencer until it settles, and with the two split counters it settles on lower duties for the enables of most of the other gates as well. The duties below are those that OpenSTA propagates on the routed block of `pow2b` and `pow4`.

| Gate enable | Duty, attempt 2 | Duty, attempt 4 |
|---|---|---|
| `u_sequencer.u_decide_gate` | 0.37 | 0.15 |
| `u_sequencer.u_timer_gate` | 0.54 | 0.41 |
| `u_lock_detect.u_samples_gate` | 0.48 | 0.38 |
| `u_lock_detect.u_held_gate` | 0.37 | 0.29 |
| `u_apb.u_irq_gate` | 0.29 | 0.12 |
| `u_drift.u_debounce_gate` | 0.19 | 0.17 |

The reported power therefore depends on how the counters are built, in a way that is hard to predict, and attempt 5 shows that the same kind of change can raise it by 0.8 mW. Any change to the detector, the sequencer or the counters must be checked with the flow bench, and not judged by the number of registers it gates.

The power of the routed block at the fast corner is listed below by part, from OpenSTA's report for each instance on the results of `pow2b` and `pow4`.

| Part | Attempt 2 (µW) | Attempt 4 (µW) |
|---|---|---|
| Ungated registers and the ungated part of the clock tree | 442 | 412 |
| Lock-sampler ages (29 registers), their gate and tree | 235 | 140 |
| Sequencer state and timer (28 registers), their gates and tree | 207 | 107 |
| Placement and hold buffers | 122 | 77 |
| Other logic, registers, gates and tree | 437 | 258 |
| Total | 1444 | 993 |

The ungated registers are the reset and flag synchronisers, the low bits of the window cycle counter, the step handshake and the feedback counter (24 on `clk_ctl` and 12 on `clk_fbd` in attempt 4, against 29 and 12 in attempt 2). The synchronisers must see every edge, and the counters count on every cycle while the loop is in lock.
