# bank_ring: one-sided substrate ties and no guard ring

The first layout tied each switch with a single 0.5 µm p+ strip along one long side and the varactor
with one strip on one short side, so the far varactor fingers sat about 7 µm from a tie. Each tie
left through one Via1 onto a 0.4 µm vss track, which gave about 35 Ω from the bit-3 tie to the hub.
There was no guard ring round the block.

Every switch now sits in a closed p+ ring. Its bottom side lies on the unit's 1 µm Metal2 vss track
with a row of Via1, and its left side carries contacts only between the source bar and the gate
row, which cross the ring on Metal1. The varactor is tied at both ends. Each quarter draws its
share of a p+ guard ring along its two outer edges, so the four turned copies close one ring round
the block, and every vss line of the bus drops onto it. The guard ring shares vss with the ties,
because the block has no separate quiet ground pin.

The first guard ring lay 0.35 µm from the pSD of the lowest bias resistors. `layout/extblock.py`
then merged the ring into the resistors' EXTBlock, which left 26 rppd in LVS where the schematic has
42, and the kit deck reported Rppd.c at every ring contact and Sal.d along the ring. The units now
start 0.8 µm higher.

| Layout | DRC | LVS | Run |
|---|---|---|---|
| guard ring 0.35 µm from the bias resistors | Sal.d 4, Rppd.c 2,328 among 7 rules | 26 rppd in the layout, 42 in the schematic | `signoff run --only drc,lvs signoff/bank_ring.toml` |
| units raised 0.8 µm, metal1 margin round every tie | no violation | match | `signoff run signoff/bank_ring.toml` |
