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

The pump bench (`signoff sim signoff/quadclock.toml pump --corner C --samples 0 -j 1`, schematic, on 2bc0800, still with the detector of kit cells) reads `dump_offset_mv` of 0.71, 0.53 and 1.28 mV at slow, typical and fast, the UP source 37.2, 147.6 and 245.4 mV over Vdsat at 0.85 V, and UP within 0.22 % of DN. At slow the static phase error is 1.59, 1.05 and -5.12 ps at 0.3, 0.575 and 0.85 V, within 1.4 ps of the same deck with the follower and the null amplifier replaced by 1 S (throwaway deck). Ten mismatch samples read 26.2 ps worst at typical and 23.8 ps at slow, where the old pump read 41.9 ps.

With one pump side held on alone at DC, `dump` still moves by up to -189 mV with UP on and +63 mV with DN on, against -689 and +724 mV with the follower before (throwaway DC deck of the pump on 2bc0800, schematic), so the follower sources the DN current less well than it sinks the UP current.

The null amplifier's slow pole leaves the loop's rows in place: the loop bench on 2bc0800 (schematic settling runs) reads overshoots of 18.5 % and 14.5 % at slow on the 500 ps and 50 ps steps, `model_error_pct` 18.7 %, 12.9 % and 9.4 % at slow, typical and fast, `correction_sign` 1 and a settled phase margin of at least 59.2° at every corner.

The wider UP source raised the error at typical and fast by 5 to 10 ps at 0.3 and 0.575 V against the old source with a 1 S follower (5.1, 3.1, -1.3 ps at typical), and the error grows with the source's width, about 0.7 ps for each 100 µm at 0.3 V. Its lower overdrive also spreads UP against DN more under mismatch, up to 2.7 % at typical against 1.5 % before (`pump-mismatch-four-times.md`).
