# Controller power over its 1 mA budget

The flow bench reads the controller's power from OpenSTA's `report_power` on the routed block at the kit's slow and fast corners and reports the larger, which is always fast (1.32 V, −40 °C). It uses the flow's default activity (every input port and tie cell makes 0.1 transitions per `clk_fbd` period at a duty of 0.5, and each register output takes the activity of its data function). The plan allows 1.2 mW (1 mA at 1.2 V).

In the sign-off run on e2d0923 the controller read 3.93 mW at fast and 2.48 mW at slow, with a hold slack of 0.06 ns at fast. Every one of its 285 `sg13g2_dfrbpq_1` registers was clocked on every edge by a stock tree of 64 `sg13g2_buf_16`, and the clock pins took 1.90 mW, the tree 1.91 mW and the logic 0.12 mW. Much of that state was idle most of the time or wider than its range: the APB configuration, a 64-bit shift register of lock-sampler results, a binary copy of the feedback Gray count and two timers that run only during the search or after a band step.

## Attempts

Each run is `signoff sim signoff/quadclock.toml flow` on the working tree of its attempt, named by its output folder (routed controller, default activity).

1. Ten clock gates with the reset term in the cell's enable, 218 registers, 2.61 mW at fast and 1.67 mW at slow (`pow1`). The reset synchroniser's tie cell takes the default activity, so the report holds reset asserted half the time and every gate that passed the clock during reset stayed half open.
2. The reset term in simulation only, the band step timed by the sequencer's timer, 29 sample registers, a `sg13g2_buf_2` tree and 203 registers, 1.44 and 0.92 mW, hold slack 0.044 ns (`pow2`, again as `pow2b`).
3. Attempt 2 with the detector and the feedback counter clocked only while the detector runs and a `sg13g2_buf_1` tree, 2.23 and 1.41 mW, because the report's own estimate of the sequencer's state moved to a transition on almost every cycle, and a hold slack of −0.010 ns at fast (`pow3`).
4. Attempt 2 with the high bits of the window cycle counter and the comparator hold timer behind gates of their own, 167 of 203 registers gated, 0.99 and 0.63 mW, hold slack 0.037 ns (`pow4`). Kept.
5. Attempt 4 with the sequencer's timer and the feedback counter split the same way, 1.79 and 1.13 mW (`pow5`), because the report holds the feedback counter's new gate open on every edge and puts the enables of the lock-sampler ages and the hold timer at duties of 0.78 and 0.63.

## Fix

Groups of registers that hold their value for many cycles are clocked through `quadclock_clock_gate`, the kit's `sg13g2_lgcp_1` in synthesis and a latch with an AND gate in simulation. Eleven gates cover the APB configuration and IRQ flags, the feedback count synchroniser, the lock detector's window, sample ages and counters, the sequencer's timer and decision state, and the drift debounce. Each enable is true in every cycle in which a register of its group can change, so the outputs are exactly those of the ungated design. A register behind a gate that opens on a bus write costs 0.4 µW against 6.7 µW ungated. The counters of the detector keep their clock on their low three bits, and their high bits are clocked only when their next value differs from the present one. The count synchroniser is clocked only when the window cycle mod 32 is 29 or 30, which still loads it in the two cycles before every window end, because every window is a multiple of 32 cycles. In simulation the gate also passes the clock while reset is held, because Verilator starts every signal at zero and sees no falling edge on the internal reset.

Registers that were not needed are removed (the feedback counter from 20 to 10, the lock-sampler history and its counts from 78 to 29, the drift step timer from 11 to 1, and narrower timers and TIMING fields), and the RTL gives the reason for each width. The stock clock tree is built of `sg13g2_buf_2` (`CTS_BUF_LIST` in `flow/config.mk`), since no buffer drives more than eight sinks.

Attempt 4 gives 0.993 mW at fast and 0.631 mW at slow, setup slack 1.81 and 2.99 ns and hold slack 0.38 and 0.037 ns at slow and fast, and no violations after routing. The logic bench on the same tree (`logic4`) reports 0 failed checks, 0 unknown outputs after reset and 0 failed bring-up cases, and its log matches that of attempt 2 line for line. Both benches gave the same figures again on the committed tree (`pow4b`, `logic4b`).

Only a small part of attempt 4's saving is in the 13 registers that it gates. The report propagates activity around the register loops of the detector and the sequencer, and with the two split counters it settles on lower duties for most other enables (from attempt 2 to attempt 4 the sequencer's decision gate falls from a duty of 0.37 to 0.15, the lock-sampler ages from 235 to 140 µW and the sequencer from 207 to 107 µW). Attempt 5 shows that the same kind of change can raise the power by 0.8 mW, so you must check any change to the detector, the sequencer or the counters with the flow bench, and not judge it by the number of registers it gates.
