# bank_ring: shared lines coupled in the bus to the hub

The first layout ran the twelve shared lines (vss, vring, ma, mb and the eight band lines) from
each quarter to the hub as 0.4 µm Metal3 at 0.9 µm pitch, for about 100 µm per quarter. The damper
nodes lay side by side, ma lay beside vring, which biases all four varactor gates, and mb lay
beside the bit-0 gate line. The damper nodes carry the in-phase residue of all four tanks, so these
couplings fed it straight into the varactor bias and a band line.

The bus now carries fifteen lines in the order vss, ma, vss, mb, vss, vring, vss and the band lines.
Each line meets its own ring in the hub, and every vss ring is fed from the vss pin. The first vss
line is 2 µm wide. The mb track from the B damper MIM also runs above the A damper MIM rather than
under it. The band lines still lie side by side, because each pair only couples two logic levels.

| Net pair | First layout (fF) | Shielded bus (fF) | Run |
|---|---|---|---|
| ma and mb | 47.6 | 5.8 | `signoff extract signoff/bank_ring.toml`, Cw summed per pair |
| ma and vring | 35.8 | 0.5 | as above |
| mb and on0 | 37.1 | 0.5 | as above |
| mb and vring | 0.5 | 1.9 | as above |
| on(n) and off(n) | 45.3 to 45.4 | 43.4 to 44.1 | as above |
