# Trap integration stalled on the RF varactors

About half of the first ring transients stopped with "Timestep too small" at 1.7 to 8 ns, at nodes next to the varactors (the MIM's inner node, a tank, a coil's substrate node, the vtune source). The same decks ran to the end with gear integration, and the failures went away with rfmode=0 on the varactors.
The kit's RF model of sg13_lv_nmos adds a non-quasi-static channel and a gate resistance, and trap integration at the default reltol of 1e-3 does not converge on it after a large step.
The benches set `.option method=trap reltol=5e-4`. All four decks that had failed then ran to the end, at about twice the CPU time.
