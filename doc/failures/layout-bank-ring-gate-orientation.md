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
