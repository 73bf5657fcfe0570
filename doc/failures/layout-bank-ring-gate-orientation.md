# bank_ring: gate orientation differs between cell pairs (open)

Every quarter of `bank_ring` is the same cell turned by 90° about the block's centre, so the 115 gates of cells 0 and 2 have vertical poly and those of cells 1 and 3 horizontal poly. Switches and varactors in the two pairs therefore see different lithography, implant shadowing and stress, which neither the extraction nor the models show. A systematic difference between the pairs appears directly as quadrature error.

This is not fixed. Turning the devices back in cells 1 and 3 needs a second quarter cell, because the four placements share one drawing. The bit-3 switch is a row of 54 fingers 28 µm long in a slot about 10 µm high, so a turned copy would have to be split into several rows, and the drain to source coupling of the split switch (21.6 fF in the present row) would then differ between the two quarter cells by more than the 1 fF allowed for the spread among the cells. A mirror arrangement keeps the poly direction but puts two coils on the same side of the block and reverses the ring in two of its four links. Until the devices are drawn alike in every cell, the quadrature budget must carry an orientation term for the switches and varactors.

## Sensitivity

The kit's models have no orientation term, and the device subcircuit fixes threshold and mobility (`delvto=0`, `factuo=1`), so only a width difference was run as a stand-in. The drawn width of the eight band switches and the coupling varactors on tanks 1 and 3 was scaled in a copy of the merged extraction, and the quadrature bench's supply start was run with it at typical (one-off runs outside the benches, extracted `bank_ring`, other leaves schematic). Without scaling it reads 0.00° at band 8 and 0.575 V and 0.01° at band 15 and 0.85 V. With +1 % on switches and varactors it reads 0.05° at band 8 and 0.575 V (0.03° from the switches alone and 0.02° from the varactors alone), 0.03° at band 0 and 0.3 V and 0.08° at band 15 and 0.85 V, and with +5 % it reads 0.28°. The error grows linearly, about 0.05° to 0.07° for each percent. With the worst mismatch sample at 2.40° (sign-off run on 4dcce56), a difference of about 8 % in effective width, or its equivalent in threshold or mobility, would use up the rest of the 3° row.
