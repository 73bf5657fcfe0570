# bank_ring: chip fill and Magic's reading of nofill

The block drew no fill blocking. Fill placed on the chip's grid would land differently relative to each turned quarter, which breaks the four-fold symmetry of the tanks and adds unmodelled capacitance beside the MIMs, trunks and resistor bodies. `layout/extblock.py` now blocks fill over the whole block after Magic has written the GDS. Magic reads every nofill layer (datatype 23) as an obstruction type on the layer's own plane, which is what made the first attempts fail.

## Attempts

- No fill blocking: LVS match, end A / B wire capacitance 25.71 / 19.22 fF (`signoff extract signoff/bank_ring.toml`).
- Nofill over the whole block on all nine filled layers: Magic took the rppd bodies across obsactive for transistors, and LVS found 468 nmos and no rppd (`signoff run --only lvs signoff/bank_ring.toml`).
- Nofill on the same layers but Activ: LVS match, but the metal nofill took every wire's sidewall coupling to its neighbouring obstruction out of the extraction, and the bank deck read 338.1 / 211.9 fF on end A at codes 0 / 15 instead of 372.8 / 268.1 fF (`signoff run signoff/bank_ring.toml`, bank, typical, extracted).
- NoMetFiller for Metal1 to Metal5 with TopMetal1 and TopMetal2 nofill over the block: LVS match, but 10.47 / 10.70 fF (`signoff extract`).
- NoMetFiller and TopMetal2 nofill over the block, the others kept off the drawn shapes: LVS match, 25.67 / 19.22 fF (`signoff extract`). Kept.

## Fix

The block uses the kit's NoMetFiller (160/0) for Metal1 to Metal5, which Magic keeps on a plane of its own, draws TopMetal2 nofill over the whole block, and keeps the Activ, GatPoly and TopMetal1 nofill off the drawn shapes of those layers (0.5 µm for Activ and GatPoly, 5 µm for TopMetal1). These cut-outs follow the flattened shapes of the whole block, including the hub, which is not four-fold symmetric, so the spread among the cells is now 0.001 fF where it was 0 before. The block's own densities stay far below the kit's minima (Metal1 to Metal5 35 %, TopMetal1 and TopMetal2 25 %). These rules are global, so the chip must make up the density outside the block.
