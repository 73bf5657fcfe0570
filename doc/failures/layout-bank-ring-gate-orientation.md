# bank_ring: gate orientation differs between cell pairs (open)

Every quarter of `bank_ring` is the same cell turned by 90° about the block's centre, so the 115
gates of cells 0 and 2 have vertical poly and those of cells 1 and 3 horizontal poly. Switches and
varactors in the two pairs therefore see different lithography, implant shadowing and stress, which
neither the extraction nor the models show. A systematic difference between the pairs appears
directly as quadrature error.

This is not fixed yet. Turning the devices back in cells 1 and 3 needs a second quarter cell, because
the four placements share one drawing. The bit-3 switch is a row of 54 fingers 28 µm long in a
slot about 10 µm high, so a turned copy does not fit in the same wiring. It would have to be split
into several rows, and the drain to source coupling of the split switch (21.6 fF in the present
row) would then differ between the two quarter cells by more than the 1 fF allowed for the spread
among the cells. A mirror arrangement keeps the poly direction but puts two coils on the same side
of the block and reverses the direction of the ring in two of the four links.

Until the devices are drawn alike in every cell, the quadrature error budget must carry an
orientation term for the switches and varactors.

## Sensitivity

An orientation difference was not simulated as such, because the kit's models have no orientation term. As a stand-in, the drawn width of the devices on tanks 1 and 3 (the eight band switches between a1, b1, a3 and b3, and the coupling varactors on a1 and a3) was scaled in a copy of the merged extraction, and the quadrature bench's supply start was run at typical with that copy (one-off runs outside the benches, extracted `bank_ring`, the other leaves schematic). The error grows linearly with the width difference, about 0.05° to 0.07° for each percent.

| Devices scaled on tanks 1 and 3 | Width | Band, vtune | Quadrature error |
|---|---|---|---|
| none | | 8, 0.575 V | 0.00° |
| none | | 15, 0.85 V | 0.01° |
| switches and varactors | +1 % | 8, 0.575 V | 0.05° |
| switches only | +1 % | 8, 0.575 V | 0.03° |
| varactors only | +1 % | 8, 0.575 V | 0.02° |
| switches and varactors | +1 % | 0, 0.3 V | 0.03° |
| switches and varactors | +1 % | 15, 0.85 V | 0.08° |
| switches and varactors | +5 % | 8, 0.575 V | 0.28° |

With the worst mismatch sample at 2.40° (sign-off run on 4dcce56), a systematic difference between the pairs of about 8 % in effective width, or its equivalent in threshold or mobility, would use up the rest of the 3° row. A threshold or mobility difference was not run, because the kit's device subcircuit fixes both (`delvto=0`, `factuo=1`).
