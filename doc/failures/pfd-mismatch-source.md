# Source of the static phase error under mismatch at the slow corner

The detector of kit cells missed the 30 ps static phase error in three of ten mismatch samples at the slow corner (`signoff sim signoff/quadclock.toml pump --corner slow --samples 10`, schematic, on 3e22a96). The worst sample was sample 1 at vtune 0.85 V (41.9 ps, 21.9 ps without mismatch), and sample 4 at 0.3 V read -36.9 ps (-11.7 ps without mismatch). The mismatch part of both came from the detector's flip-flops and the buffers in front of them, not from the pump.

## Method

Each sample's deck from that run was rerun with the mismatch of one group of devices taken out, in the chain of the worst vtune only. You can do the same with a copy of the kit's `sg13g2_moslv_mod_mismatch.lib` in which every drawn deviation (`w`, `l`, `delvto`, `factuo`) is multiplied by an instance parameter `mm_scale` (default 1), and with copies of the kit gates and of the `pfd` and `cp` subcircuits that pass `mm_scale=0` to the devices of one group.

Note two hazards of this method:

- Setting the kit's own `mm_ok=0`, or a zero deviation inside `agauss`, skips the random draw. Every later device then takes its neighbour's draw, so the sample is no longer the same sample. Multiplying the drawn value by zero keeps the sequence, and the deck with every group at `mm_scale=1` reproduces the sign-off figures exactly (41.91 and -36.88 ps).
- With the kit's bondpad library included in the header (as signoff writes it), the instance parameter did not reach the device and `mm_scale=0` changed nothing. The copy's header leaves that include out, since the bench has no bond pads.

With every MOS group of the chain at `mm_scale=0`, the chain reads its figure without mismatch (21.88 and -11.68 ps), so the resistors and capacitors of the filter carry no share.

## Results

Static phase error with one group's mismatch removed (slow corner, schematic, ps).

| Group removed | Sample 1 at 0.85 V | Change | Sample 4 at 0.3 V | Change |
|---|---|---|---|---|
| none | 41.91 | | -36.88 | |
| all MOS devices of the chain | 21.88 | -20.0 | -11.68 | +25.2 |
| UP flip-flop (`xup`) | 33.35 | -8.6 | -22.50 | +14.4 |
| DN flip-flop (`xdn`) | 36.75 | -5.2 | -31.53 | +5.4 |
| both flip-flops | 28.24 | -13.7 | -17.00 | +19.9 |
| reference and feedback buffers | 34.65 | -7.3 | -37.02 | -0.1 |
| UP and DN drivers | 46.46 | +4.6 | -35.29 | +1.6 |
| reset gate | 41.60 | -0.3 | -36.50 | +0.4 |
| lock sampler and its delay | 42.05 | +0.1 | -36.93 | 0.0 |
| pump sources | 40.39 | -1.5 | -35.43 | +1.5 |
| pump replicas | 42.03 | +0.1 | -35.02 | +1.9 |
| pump switches | 42.24 | +0.3 | -35.94 | +0.9 |
| replica amplifier | 39.93 | -2.0 | -37.42 | -0.5 |
| dump follower | 41.16 | -0.8 | -36.96 | -0.1 |
| pump bias | 41.92 | 0.0 | -36.92 | 0.0 |

The two flip-flops carry 14 to 20 ps of the 20 to 25 ps due to mismatch, the buffers in front of their clocks up to 7 ps, and no group of the pump more than 2 ps. The shares do not add exactly, because the timing of each edge depends on the slew that the previous stage hands on.

## Fix

The detector is now drawn in transistors with differential receivers on one reference and one bias, 0.26 µm timing PMOS of at least 4 µm² and equal loads on both inputs and outputs (`pfd-transistor-detector.md`). Its ten samples at slow read 18.2 ps in the worst sample, and the row is met. Over seeds 1 to 30 (`make pump-samples` on c279533, schematic) the worst sample reads 15.7 ps at typical and 18.2 ps at slow, with a standard deviation of 6.1 and 8.1 ps at the widest vtune point.

## Thirty samples

`make pump-samples` on c663a75 (detector of kit cells, schematic, seeds 1 to 30, 15.7 CPU minutes for the 60 runs) gave the following. Samples 1 to 10 repeat the sign-off samples exactly.

| Corner | Worst | Mean | Over 30 ps |
|---|---|---|---|
| typical | 29.2 ps (sample 21, 0.575 V) | 13.6 ps | 0 of 30 |
| slow | 45.0 ps (sample 26, 0.3 V) | 24.9 ps | 9 of 30 (samples 1, 2, 4, 11, 14, 25, 26, 27, 28) |

The whole table is written to `build/pump_samples/table.md`.
