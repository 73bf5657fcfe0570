# bank_ring: chip fill and Magic's reading of nofill

The block drew no fill blocking. Fill placed on the chip's grid would land differently relative to
each turned quarter, which breaks the four-fold symmetry of the tanks and adds unmodelled
capacitance beside the MIMs, trunks and resistor bodies. `layout/extblock.py` now blocks fill over
the whole block after Magic has written the GDS.

Magic reads every nofill layer (datatype 23) as an obstruction type on the layer's own plane. The
first attempt drew nofill over the whole block on all nine filled layers. Magic then took the rppd
bodies across obsactive for transistors. With Activ left out, LVS matched, but the metal nofill
took the sidewall coupling of every wire to its neighbouring obstruction out of the extraction. The
bank deck then gave 338.1 / 211.9 fF on end A at codes 0 / 15 instead of 372.8 / 268.1 fF
(`signoff run signoff/bank_ring.toml`, bank, typ, extracted). The fix uses the kit's NoMetFiller (160/0) for Metal1 to Metal5,
which Magic keeps on a plane of its own, draws TopMetal2 nofill over the whole block, and keeps
the Activ, GatPoly and TopMetal1 nofill off the drawn shapes of those layers (0.5 µm for Activ and
GatPoly, 5 µm for TopMetal1). These cut-outs follow the flattened shapes of the whole block,
including the hub, which is not four-fold symmetric, and the spread among the cells is now 0.001 fF
where it was 0 before.

| Fill blocking | LVS | End A / B wire capacitance (fF) | Run |
|---|---|---|---|
| none | match | 25.71 / 19.22 | `signoff extract signoff/bank_ring.toml` |
| nofill on all nine layers over the block | 468 nmos, no rppd | not extracted | `signoff run --only lvs signoff/bank_ring.toml` |
| NoMetFiller, TopMetal1 and TopMetal2 nofill over the block | match | 10.47 / 10.70 | `signoff extract signoff/bank_ring.toml` |
| NoMetFiller, TopMetal2 nofill, the others kept off the drawn shapes | match | 25.67 / 19.22 | `signoff extract signoff/bank_ring.toml` |

The block's own densities stay far below the kit's minima (Metal1 to Metal5 35 %, TopMetal1 and
TopMetal2 25 %). These rules are global, so the chip must make up the density outside the block.
