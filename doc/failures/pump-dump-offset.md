# Dump follower offset

## Cause

The dump follower is two five-transistor amplifiers in unity gain with their outputs on `dump`: an NMOS-input half with a PMOS mirror and a PMOS-input half with an NMOS mirror. Each half's mirror output sits at `dump` while its diode sits a Vgs from the rail, so each half has a systematic offset, and it is largest at the end of the range where that half works alone. At slow (ss, 1.14 V, 125 °C) with the pump idle, `dump` sat +9.5, -2.8 and -19.8 mV from the pump node at vtune 0.3, 0.575 and 0.85 V. At 0.85 V the PMOS half is off and the NMOS half's mirror output has 0.29 V across it where its diode has 0.575 V. The static phase error read -11.7, -2.7 and +21.9 ps, and -7.8, -4.2 and -2.7 ps with the follower replaced by a 1 S transconductor (pump bench at slow on f1dfed5, schematic, the transconductor in a throwaway deck only). The offset therefore moves the error by about 0.4 ps/mV at 0.3 V and 1.24 ps/mV at 0.85 V.

The UP source (720/2 µm) also sat 54 mV under its Vdsat at slow and 0.85 V, read from the kit model's operating point.

## Attempts

Each figure is from the schematic at slow unless marked. Offsets are `dump` less out with the pump idle (DC operating point), and the static phase error at 0.85 V is compared with the same deck with a 1 S transconductor in place of the follower (throwaway deck).

| Attempt | Figure |
|---|---|
| UP source 1440/1 µm, UP switches 4, 3, 2.5 and 2 µm, 1 S follower | error at 0.85 V -10.3, -6.8, -5.0 and -3.4 ps; source margin over Vdsat 65 mV at 4 µm, 37 mV at 2.5 µm and 19 mV at 2 µm |
| Null amplifier as two halves, each with its own trim on `dump` | 1.6 to 3.2 mV, the two trims fighting at 110 and 120 µA because each integrates to its own offset |
| One integrating node on the two halves' pair drains | node pinned near the NMOS pair's source, `dump` 51 to 87 mV under out at 0.85 V (every corner) |
| Each pair into two diodes, mirrored into one node `nul`, diodes in strong inversion | NMOS pair with 8 mV across it at 0.85 V, `dump` 25 to 30 mV over out |
| PMOS diodes in weak inversion, mirrors 2 to 8 µm long | 4.1 to 7.8 mV, the NMOS diodes at 0.16 V so their mirrors ran 16 % high |
| NMOS diodes 1/8 µm (Vgs near 0.5 V) | 0.8 to 2.0 mV |
| Trim 8/1 µm, so that `nul` sits near the NMOS diodes' level where the mirrors' Vds errors cancel | -0.3 to +0.2 mV at slow, down to -1.2 mV at fast |
| Follower tails of 10 µA, null pairs of 40 µm², 8 pF on `nul` | error at 0.85 V -7.9 ps, against -5.0 ps with a 1 S follower beside the null amplifier |
| NMOS half of the follower at 15 µA a unit | -7.0 ps, against -3.7 ps with the follower and the null amplifier both replaced by 1 S (38352cb) |
| Null pairs of 20 µm², which load out less | -5.9 ps |
| NMOS half at 20 µA with 2 µm mirrors | trim out of range, `dump` 3.6 mV under out at 0.85 V |
| NMOS half at 20 µA with 3 µm mirrors | -5.1 ps, 1.4 ps from the 1 S deck |

## Fix

A slow null amplifier sits beside the follower and keeps the follower's fast path. Its NMOS and PMOS pairs (5/4 µm, 1 µA a side) sense `dump` against out, each pair drain feeds its own diode, and mirrors sum the dump-side currents less the out-side currents into one node, `nul`, with 8 pF of cap_cmim. `nul` drives an NMOS trim (10/1 µm) against 150 µA from `pbias` into `dump`. The PMOS diodes run in weak inversion so that the NMOS pair keeps its headroom at 0.85 V, and the NMOS diodes are 16 µm long so that their Vgs stays near 0.5 V at 125 °C. The follower's NMOS half runs at 20 µA a unit (640 µA) with 3 µm mirrors, because it alone holds `dump` at the top of the range. The UP source is 1440/1 µm with 2.5 µm switches (`pump-up-headroom.md`), and the replica amplifier was reworked for the higher `vbp` (`pump-replica-headroom.md`).

A 20 mV step of out from 0.3 or 0.575 V is followed within 2 mV after 10 ns without ringing, and a 20 µA step into `dump` is nulled with a time constant of 3 to 4 µs, also without overshoot (throwaway step decks at slow on 2bc0800, schematic). A step from 0.85 V leaves the range, and the follower's own offset at 0.87 V (-5 mV) shows until the null amplifier takes it out. The pump bench and the loop's runs therefore start the null amplifier at its DC point and it barely moves during them. In lock it nulls the cycle mean of `dump` instead. In the pump bench's transient at slow with the detector of kit cells, the follower's kicks during each pump pulse (up to 11 mV) put that mean 0.4 to 2.2 mV above the idle value, so in lock the idle `dump` will settle about that much under out, which the bench does not show.

The pump bench (`signoff sim signoff/quadclock.toml pump --corner C --samples 0 -j 1`, schematic, on 2bc0800) reads:

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| `dump_offset_mv_0p3`, `_0p575`, `_0p85` | 0.48, 0.14, -0.71 | -0.53, -0.47, -0.39 | -1.28, -1.05, -0.91 |
| `up_source_margin_mv` | 37.2 | 147.6 | 245.4 |
| `spe_ps_0p3`, `_0p575`, `_0p85` | 1.59, 1.05, -5.12 | 12.94, 8.62, -0.43 | 16.91, 7.30, -2.19 |
| The same with follower and null amplifier as 1 S (throwaway deck) | 2.10, 1.29, -3.73 | 12.7, 8.53, 0.72 | 16.6, 6.91, -1.89 |
| `pump_mismatch_pct_0p3`, `_0p575`, `_0p85` | -0.22, -0.02, -0.09 | -0.06, -0.01, -0.04 | -0.03, -0.02, -0.03 |
| `ripple_mv` | 5.02 | 3.97 | 3.45 |
| `cpu_minutes` | 0.86 | 0.78 | 0.91 |

Under mismatch (`--samples 10`, on 2bc0800) the worst static phase error is 26.2 ps at typical (sample 7) and 23.8 ps at slow (sample 4, where the old pump read 41.9 ps worst). The detector's flip-flops still give most of it, but the UP and DN spread of up to 2.7 % over the 370 ps pulse of the kit-cell detector can add about 10 ps at typical. The worst `dump_offset_mv` over the samples is 2.29 mV at typical (sample 5) and 2.56 mV at slow (sample 8), from the null amplifier's own pairs and mirrors.

The null amplifier's slow pole leaves the loop's rows in place. The loop bench (`signoff sim signoff/quadclock.toml loop --corner C --samples 0 -j 1`, schematic settling runs, on 2bc0800) reads:

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| `settle_overshoot_settled_pct` | 18.5 (19.7 on 5296c6f) | 9.6 | 12.7 |
| `settle_overshoot_small_pct` | 14.5 (14.6) | 5.6 | 8.2 |
| `lock_error_ps` | 22.1 | 13.9 | 10.0 |
| `model_error_pct` | 18.7 (20.2) | 12.9 | 9.4 |
| `overshoot_agreement_pts` | 8.0 (9.2) | 1.8 | 1.2 |
| `correction_sign` | 1 | 1 | 1 |
| Phase margin, settled gain | 59.2° | 59.9° | 60.3° |
| Bandwidth, settled gain | 2.83 to 3.12 MHz | 2.93 to 3.42 MHz | 2.88 to 3.59 MHz |
| `cpu_minutes` | 21.0 | 18.6 | 18.6 |

The wider UP source raised the error at typical and fast by 5 to 10 ps at 0.3 and 0.575 V against the old source with a 1 S follower (5.1, 3.1, -1.3 ps at typical), and the error grows with the source's width, about 0.7 ps for each 100 µm at 0.3 V. Its lower overdrive also spreads UP against DN more under mismatch, up to 2.7 % at typical against 1.5 % before (`pump-mismatch-four-times.md`).
