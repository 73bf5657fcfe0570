# Replica amplifier out of headroom with the wider UP source

## Cause

The replica amplifier drives `vbp`, which sits a Vsg of the UP source below vdd. With the source at 1440/1 µm instead of 720/2 µm, `vbp` rose from 0.58 to 0.70 V at slow (ss, 1.14 V, 125 °C) and from 0.75 to 0.83 V at fast. The out-side drain of the PMOS pair sat on `vbp`, only 75 mV under its tail at slow and 14 mV at fast with out at 0.3 V, so that device left saturation. The NMOS half's pair was unbalanced too, since its mirror output on `vbp` sat 0.14 V away from its diode. With out at 0.3 V `rep` then sat 29 mV off out at slow and 95 mV at fast, and because the DN source is in triode there at slow, UP ran 3 % over DN (DC operating point, schematic).

## Attempts

| Attempt | Figure (out at 0.3 V) |
|---|---|
| Source fingers 40 µm wide | `vbp` 0.56 V, but only because the kit's model puts a finger over 20 µm at Vth 0.50 V against 0.36 V at 20 µm (PMOS at slow), so the fingers stay at 20 µm |
| Mirror loads 2 and 4 times longer at the same W/L | `rep` 27.8 mV off out at slow, unchanged |
| PMOS pair with its bulk on vdd, 0.5 to 2 µm long | 13 to 16 mV at slow, 46 to 56 mV at fast |
| NMOS half's load at the UP source's current density, PMOS half with a diode on each drain and its output folded through two mirrors | 1.0 to 3.4 mV at every corner and vtune, UP and DN within 0.23 % |

## Fix

The NMOS half's PMOS mirror (`Mload1p`, `Mout1p`, 12/1 µm four times) runs at the UP source's current density, so `fold1n` sits at `vbp` at every corner. In the PMOS half the out-side drain feeds its own diode (`Mload1q`), which is mirrored by `Mmir1q` into a PMOS mirror (`Mpc1`, `Mpo1`) at the same density onto `vbp`. Both pair drains now sit at diode level, 0.32 V or more under the tail at out 0.3 V. The gate area on `vbp` is unchanged (1,920 µm²), so the 12 pF Miller capacitor and 500 Ω zero are kept. A 50 mV step of out settles without ringing in 100 to 200 ns at every corner (throwaway deck on the schematic).
