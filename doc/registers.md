# Controller registers

The controller `quadclock_ctrl` runs on `clk_ctl` (100 MHz) and is reached through a 32-bit APB3
port with no wait states. `pready` is always high. The port decodes 32 bytes (`paddr` has five
bits), so the registers repeat every 0x20 bytes in the system's address map, and 0x20 to 0x3F reach
0x00 to 0x1F. An access to an offset that is not in the map below, or that is not a multiple of four,
answers PSLVERR and reads as zero. A write that would put a
field outside its range is refused: the register keeps its old value and the access answers PSLVERR.
Writes to the read-only registers (STATUS, COUNT) are ignored without an error.

After reset the controller starts on its own. `enable` and `track_en` reset to 1, so the sequencer
raises `bias_en` at once, waits 10 µs for the bias, raises `en` (oscillator tails and pump),
searches for a band and waits for lock without any register access. You only need to write registers to restart, force a band, change the timing or take
interrupts.

## Map

| Offset | Name | Access | Reset |
|---|---|---|---|
| 0x00 | CTRL | read, write | 0x0000_0005 |
| 0x04 | STATUS | read | |
| 0x08 | BAND | read, write | 0x0000_0808 |
| 0x0C | IRQ | read, write 1 to clear | 0x0000_0000 |
| 0x10 | IRQ_MASK | read, write | 0x0000_001F |
| 0x14 | TIMING | read, write | 0x0710_012C |
| 0x18 | COUNT | read | 0x0000_0000 |

## CTRL (0x00)

| Bits | Field | Description |
|---|---|---|
| 0 | enable | 1 runs the sequencer and the bias. 0 drops `bias_en` and `en` and holds the sequencer idle. |
| 1 | start | Write 1 to restart the sequence from the bias wait. It clears `cal_fail` and `lol` and reads as 0. |
| 2 | track_en | 1 lets drift tracking raise step requests once the search has finished. |
| 3 | band_force | 1 skips the search. The forced code in BAND is applied when `en` rises. |
| 4 | grant | Write 1 to grant a pending step request, as a rising edge on the `step_grant` pin does. Reads as 0. |

A write sets every field at once, so read CTRL first and write back the value with the bit you want
changed. A grant with no pending request is ignored.

## STATUS (0x04)

| Bits | Field | Description |
|---|---|---|
| 2:0 | state | Sequencer state, see the table below. |
| 4 | locked | Lock is declared (same as the `lock` pin). |
| 5 | cal_fail | The band search ended with `vt_lo` or `vt_hi` set. The controller stays on that code. |
| 6 | lol | Lock was lost and has not been declared again. |
| 7 | step_req | A band step is requested (same as the `step_req` pin). |
| 8 | step_up | Direction of the request, 1 for the next code up. |
| 9 | step_busy | A granted step is settling (same as the `step_busy` pin). |
| 10 | range_end | The comparator asks for a step beyond code 0 or 15. |
| 11 | vt_lo | Window comparator below 0.35 V, after synchronisation. |
| 12 | vt_hi | Window comparator above 0.80 V, after synchronisation. |
| 13 | vt_mid | Comparator above 0.575 V, after synchronisation. |

| state | Name | Meaning |
|---|---|---|
| 0 | IDLE | `enable` is 0, `bias_en` and `en` are low. |
| 1 | BIAS | Bias settling, 10 µs (1000 cycles). |
| 2 | SEARCH | Binary search, one bit per settle time. |
| 3 | CHECK | Final code settling and checked, one code up if `vt_hi` is set. |
| 4 | WAIT_LOCK | Waiting for the lock conditions. |
| 5 | LOCKED | Lock declared. |
| 6 | FAIL | Search failed (`cal_fail`). The code is held and `en` stays high. |

## BAND (0x08)

| Bits | Field | Access | Description |
|---|---|---|---|
| 3:0 | code | read | Present band code on the `band` pins. |
| 3:0 | forced | write | Code used when `band_force` is set. Values 0 to 15. A write with any bit above bit 3 set is refused. |
| 11:8 | forced | read | The forced code last written. |

## IRQ (0x0C) and IRQ_MASK (0x10)

Each event sets its flag in IRQ, which stays set until you write 1 to that bit. The `irq` pin is high
while any flag is set whose bit in IRQ_MASK is 0. IRQ_MASK resets to 0x1F, so every source starts
masked.

| Bit | Event |
|---|---|
| 0 | lock_gained: lock declared |
| 1 | lock_lost: lock lost |
| 2 | cal_fail: the band search failed |
| 3 | step_done: `step_busy` ended after a granted step |
| 4 | range_end: a step was wanted beyond code 0 or 15 |

## TIMING (0x14)

| Bits | Field | Unit | Range | Reset |
|---|---|---|---|---|
| 15:0 | settle | `clk_ctl` cycles | 100 to 4095 | 300 (3 µs) |
| 23:16 | debounce | comparator samples | 4 to 63 | 16 |
| 27:24 | window | log2 of `clk_ctl` cycles | 5 to 8 | 7 (128 cycles) |

`settle` is the wait before each search decision. `debounce` is the number of consecutive
`vt_hi` or `vt_lo` samples that raise a step request. `window` sets the length of the count windows
of the lock detector. A write with any field out of range is refused as a whole. Bits 31:28 are
ignored.

## COUNT (0x18)

| Bits | Field | Description |
|---|---|---|
| 9:0 | count | Edges of `clk_fbd` in the last complete count window. In lock it equals the window length within one count. |

## Lock and drift rules

Lock is declared when two consecutive count windows agree with `clk_ctl` within one count, the last
64 lock-sampler results were clean, and `vt_lo` and `vt_hi` are both clear. Lock is lost on any of
these:

- 4 unclean lock-sampler results within the last 64,
- two consecutive count windows that differ by more than one count,
- `vt_lo` or `vt_hi` held for 2000 cycles (20 µs, the grant timeout).

When `vt_hi` or `vt_lo` has been set for `debounce` samples, `step_req` is raised with `step_up`
giving the direction. At code 15 (upward) or code 0 (downward) `range_end` is set instead. The
request is withdrawn as soon as its comparator clears. On a grant the code moves by one, the count
windows restart and `step_busy` is raised. Loss of lock is ignored for the next 1000 cycles (10 µs).
`step_busy` ends when lock is declared again, or after those 1000 cycles if it is not, and the
debounce count is held at zero while `step_busy` is high.

In simulation, give `rst_n` a falling edge (from 1 or X to 0) rather than starting it at 0. The
feedback counter sees no `clk_fbd` edge while `en` is low, so without that edge it stays unknown.
