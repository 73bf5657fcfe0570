Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only
the requirements and the plan. The landed design was read again after each stage, and every change
that the plan took from those readings was reviewed the same way. Each finding below was shown with a
failing case, worked by hand or with a small numpy model, or with short runs of the project's decks
where a section says so. The plan carries every fix. Each table gives the test or run that covers a
finding and where it stands in the present design.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - With everything on end A of the Colpitts coil and only the PMOS gate and NMOS drain on end B,
       a 1 nH coil resonates near 17 GHz, the bank barely moves the frequency and end A swings an
       eighth of end B.
     - serious
     - 2 nH coil with about 620 fF at each end, ends equal within 2 %, bank and varactors across the
       coil or split evenly, every tap on end A.
     - ``blocks`` prints ``swing_ratio_min`` and ``swing_ratio_max`` (project goal 0.9 to 1.1).
     - Met at every corner: 0.946 to 1.066 (blocks bench, schematic).
   * - R2
     - A dummy divider input on tanks 1 and 3 a third the size of the real divider's clock gates leaves
       15 to 20 fF more on the I tanks; the degenerate ±90° modes then give 4° to 16° of quadrature
       error without any mismatch.
     - serious
     - A second identical ``cml_div2`` on tanks 1 and 3, same current, outputs loaded alike.
     - ``blocks`` prints ``tank_cap_ff_min`` and ``tank_cap_ff_max`` (equal within 1 fF); the
       quadrature rows.
     - Twin built; the four tanks agree within 0.12 fF at every corner with the twins and buffers attached (blocks bench, schematic).
   * - R3
     - The first filter (C3 equal to C2) gave 2.24 MHz and 38°; a band step granted at 0.80 V
       undershot to 0.25 V and held below 0.35 V longer than the debounce.
     - serious
     - R1 18 kΩ, C1 14 pF, C2 0.7 pF, R3 4 kΩ, C3 0.2 pF with the varactors' load; debounce frozen
       while ``step_busy``.
     - The model's drift run and the blocks bench's bandwidth, phase margin and least vtune after a
       step.
     - Replaced by the four-times pump and filter of Q3. The model's drift run keeps vtune within 0.653 to 0.739 V at typical (blocks bench, model).
   * - R4
     - A band span of 1.4 S left an overlap of 0.22 S at the slow corner, and two opposite
       comparator offsets left frequencies that no code brings into the window.
     - serious
     - Span at least 1.8 S at typical, a third comparator at 0.575 V decides the search, offset
       budget ±15 mV (3σ).
     - ``band_overlap`` at every corner; the model's search run at the overlap limit.
     - The model's search at the overlap limit, with the thresholds moved by ±15 mV, sets no ``cal_fail`` in 16 trials at typical (blocks bench, model).
   * - R5
     - 128-cycle counts accept 0.78 % of frequency error, so a search that cannot succeed or a relock
       into a gap is declared locked while the detector slips cycles.
     - serious
     - Lock also needs 64 clean lock-sampler results and both window comparators clear; count windows
       restart on a grant.
     - The logic bench's failing-search case; the model's relock run.
     - The logic bench's failed-search cases end in ``cal_fail`` with no lock; the model's relock run declares lock 3.81 µs after a step with vtune at its final value (blocks bench, model).
   * - R6
     - At small signal the +90° and −90° modes grow alike, and a supply ramp settles the same way on
       every run, so a ring that holds −90° once started would pass every row.
     - serious
     - Four starts at every corner (supply ramp, tail enable, −90° pattern, antiphase pattern), each
       reaching +90° within 200 ns.
     - ``quadrature`` prints the worst of the four starts as ``error_deg``.
     - Superseded by the six starts of Q1.
   * - R7
     - The whole transistor loop at 200 steps a cycle is about 1.5 million points for some 300
       devices, likely 60 to 100 CPU minutes a corner.
     - serious
     - Whole transistor deck only if it settles within 30 CPU minutes; otherwise the settling run
       uses a behavioural oscillator and divider fitted at the corner, and ten reference cycles run on
       transistors alone.
     - ``make loop-full`` and the CPU time recorded in the README; CI's total time.
     - The whole deck now runs at about 6.6 CPU seconds a simulated nanosecond (Q9), still far over 30 CPU minutes for the settling run, so the two-run form stays (README).
   * - R8
     - Three fit points a band put a quadratic's zero slope near 0.80 V and let a linear fit invent
       reach at the rails.
     - moderate
     - Seven points on bands 0, 5, 10 and 15, three temperatures on bands 0, 8 and 15, a monotone fit,
       and a model assertion that the gain stays positive.
     - The model's assertion and its drift and search runs.
     - Built: seven points on bands 0, 5, 10 and 15, five temperatures on bands 0, 8 and 15 (at 0.3, 0.575 and 0.85 V), a monotone fit and the model's gain assertion.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - One code moves vtune by about 0.31 V at typical. A binary search against the single 0.575 V
       threshold ends anywhere from 0.575 to 0.88 V, not within half a step of 0.575 V, so a die whose
       last kept code lands above 0.80 V raises ``cal_fail`` although the next code up is good.
     - serious
     - After the last bit, if ``vt_hi`` is set and the code is below 15, move up one code, settle
       and check again; set ``cal_fail`` only if that check fails.
     - The logic bench with starting frequencies across a whole band step.
     - The logic bench's step-up case (code 7 placed at 0.83 V) keeps code 7, steps up to 8 and locks.
   * - S2
     - A step request raised at 0.80 V is not withdrawn when the die cools before the grant; the late
       grant moves the band the wrong way, ``vt_lo`` blocks lock, ``step_busy`` never clears and no
       reverse request can be raised.
     - serious
     - Withdraw ``step_req`` when its comparator clears, ignore a grant with no request, end
       ``step_busy`` and unfreeze the debounce 10 µs after a grant even without lock.
     - A heat-then-cool case with a late grant in the logic bench and the model's drift run.
     - The logic bench's withdrawal, grant-without-request and 10 µs busy cases pass; the model's drift run includes heat then cool with a grant 40 µs late.
   * - S3
     - Fit points at only the two end temperatures miss drift curvature: with equal frequency at both
       ends and a 60 MHz dip near 40 °C the model sees no drift while the circuit needs two band steps.
     - serious
     - Measure bands 0, 8 and 15 at about 0, 42 and 85 °C too at every corner, fit the curvature and
       judge the drift budget over the whole curve.
     - The blocks bench's temperature points and the model's drift run.
     - Built: bands 0, 8 and 15 at −40, 0, 42, 85 and 125 °C at every corner, fitted over the whole curve (blocks bench).
   * - S4
     - A tail restart cannot cure a die that starts at −90° every time, and the quadrature bench has no
       sequencer, so the fallback neither ends nor passes its own row.
     - serious
     - A CML polarity swap in the 90/270° output path set by a direction sampler, with a matching dummy
       in the 0/180° path, both in the quadrature bench.
     - ``quadrature``, the −90° start.
     - Not needed: the coupler of Q1 picks +90° at small signal, and the −90° and antiphase starts reach +90° within 15 ns at every corner (quadrature bench, schematic).

Findings on the first transistor cut
------------------------------------

A reviewer read the landed netlists, benches, failure notes and results of the first loop, and an
oscillator analysis worked the ring's mode equations with a small numpy model. Neither ran a circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - Q1
     - In every mix of the ±90° modes of a four-cell ring, tanks K+1 and K−1 are in antiphase, so
       their currents into tank K through the varactor ring cancel. The phase between the two pairs is
       neutrally stable, the shared node is a virtual ground for the antiphase mode as well, and a
       passive ring keeps ±90° degenerate. A −90° start held 80 ns and drifted to 0/0/180/180°.
     - serious
     - A first-order, non-reciprocal coupling mechanism around the ring, a way to take the gain away
       from the antiphase mode, and the diagnostic run (10 pF on the shared node) first.
     - ``quadrature``: six starts at every corner, each until two 5 ns windows agree within 0.5°;
       ``settle_ns`` at most 20 ns (project row); ``quadrature_mismatch``.
     - Built: a complementary coupler in each cell from the previous cell's ends through about 60° of lag, split source nodes s02 and s13, and a common-mode damper in ``bank_ring``. The −90°, antiphase, 0/0/180/180 and 30°-late starts settle within 0.2° by 15 ns at every corner, and ``settle_ns`` is about 1.6 ns. The supply-ramp start (bands 0, 8 and 15 at vtune 0.3 and 0.85 V) and the enable start settle by 20 to 35 ns at every corner, after a faster bias start, a separate oscillator enable and 10 kΩ gate resistors in the cells (doc/failures/vco-bias-start.md). Worst start 0.94° at typical, 1.02° at slow and 0.87° at fast (the loads start), and the worst of 16 mismatch samples 2.79°, 2.28° and 2.97° with the coupler at 0.4 of the core devices (quadrature bench, schematic; doc/failures/vco-quadrature-mismatch.md). With the amplitude loop the worst sample at typical reads 1.53°.
   * - Q2
     - The constant-gm bias moved each cell's current from 3.5 mA at slow to 6.0 mA at fast, and the
       swing from 0.28 to 0.49 V. The fast corner nears the clipping that gave standing waves.
     - serious
     - Amplitude regulation that holds the swing at 0.35 to 0.45 V on every tank.
     - ``blocks`` prints ``tank_amplitude_min_v`` and ``tank_amplitude_max_v`` (project rows).
     - Built: a proportional peak-detector loop (``amp_detector``) takes the tails' excess current from ``vtail``, and ``vvar`` is set again for the flat swing. 0.377 to 0.403 V at typical, 0.369 to 0.420 V at slow and 0.383 to 0.405 V at fast, with the loop bandwidth rows still met (blocks bench, extracted ``bank_ring``, sign-off run on e2d0923). These are read 6 to 10 ns after the start; the settled swing runs 30 to 40 mV higher (doc/failures/vco-amplitude.md).
   * - Q3
     - The varactors put 0.9 to 1.06 pF on vtune beside a 0.70 pF C2, which leaves 47° of margin at
       277 MHz/V and gives the 40 % overshoot of the lock transient.
     - serious
     - The four-times pump and filter (600 µA, R1 4.6 kΩ, C1 56 pF, C2 2.8 pF, R3 2 kΩ, the
       varactors as C3).
     - ``blocks`` prints the bandwidth and phase margin from the measured K, pump current and filter
       (project rows 2.2 to 4.1 MHz and at least 55°); the model's drift run.
     - Built, with the varactor bias from a regulator and the pump reference set by an rppd resistor (doc/failures/loop-gain-slow.md). Bandwidth 3.00 to 3.64 MHz and least margin 58.2° at typical, 2.75 to 3.53 MHz and 55.3° at slow, 3.28 to 3.76 MHz and 58.5° at fast (blocks bench, schematic).
   * - Q4
     - The quadrature bench read each start over 7 to 12 ns, while a pattern held 80 ns before it
       drifted, so a start read as +90° could end at 0/0/180/180°. Only band 8 at 0.575 V was run.
     - serious
     - Each start runs until two 5 ns windows agree within 0.5°, or reads 180°; bands 0, 8 and 15 at
       0.3 and 0.85 V.
     - ``quadrature`` itself and ``settle_ns``; ``make quadrature-full`` runs the starts to 100 ns.
     - Built, with 4 ns windows checked every 2 ns in place of 5 ns windows, so that the bench fits its CPU
       budget; each start compares two windows that do not overlap. The corners run band 0 at 0.3 V and band
       15 at 0.85 V, and ``make quadrature-full`` the other ends. ``make quadrature-full`` was not run to the
       end on the final design.
   * - Q5
     - UP and DN overlapped by about 450 ps, and the worst of 10 mismatch samples used 20.9 of the
       30 ps static phase error, with no samples at the slow corner.
     - serious
     - The four-times pump and a reset delay of 80 to 150 ps beyond the flip-flops' own.
     - ``pump``'s mismatch samples at typical and at slow (project row).
     - Built: reset delay 124 ps at typical, UP pulse 370 ps (was 457 ps). Worst of 10 samples 18.8 ps at typical and 41.9 ps at slow with the dump follower at four times its current (pump bench, schematic; pending at slow after eight recorded attempts, doc/failures/pump-mismatch-four-times.md).
   * - Q6
     - The divider chain worked only to 7.0 GHz at slow, the oscillator's own top, so a loop railed
       high loses its feedback and runs away.
     - serious
     - Resize the second stage and the first stage's load for the slow corner.
     - ``blocks`` prints ``divider_range_ratio`` (project row, at least 1).
     - Built: the second stage is a half-scale leaf cell of its own (``cml_div2_half``), and the dummy loads on the first stage and its twin match its 17 fF input. The chain's highest input is 1.103 times the oscillator's highest at slow (it divides at 8.843 GHz) and at least 1.216 at typical and fast (blocks bench, schematic, doc/failures/div-slow-range.md).
   * - Q7
     - The output buffer's load pole near 3.2 GHz makes a 5 % difference between the PHY loads of
       clk0 and clk90 cost about 1° of quadrature.
     - moderate
     - A replica bias and a pole above 10 GHz.
     - ``quadrature`` once with the loads 5 % apart.
     - Built: one stage with 75 Ω loads, a tail of 80 short units and a replica with a 7 kΩ drop. The buffer alone puts the pole at 12.56, 11.42 and 13.82 GHz at typical, slow and fast and 11.41 GHz at ss, 1.14 V and −40 °C, with the tail's drain 183, 51, 246 and 171 mV above its Vdsat (``make buffer``, schematic). The loads start reads 0.88° at typical and 0.94° at slow, the worst of 16 mismatch samples at typical 2.40°, and the supply power in lock 29.1 mW at typical (``quadrature`` and ``loop``, extracted). A two-stage buffer with a 20 GHz pole read 0.45° in the loads start but 3.13° in the worst mismatch sample and cost 15 mW, so it was not kept (doc/failures/buffer-load-pole.md).
   * - Q8
     - ``vvar`` and ``vring`` follow the supply, about 230 MHz/V of pushing.
     - moderate
     - Derive both from a supply-independent reference.
     - ``blocks`` prints the pushing in MHz/V (project row at most 50 MHz/V).
     - Partly built: ``vvar`` comes from a regulator on a diode reference (1.052 V at typical, 1.069 V at slow, 1.008 V at fast, and a 50 mV supply step moves it by 4.3, 9.3 and 4.5 mV, DC runs of the bias cell). ``vring`` stays on its divider, because the coupling varactors sit on the tanks' DC level and a ``vring`` held against the supply adds 46 to 50 MHz/V (oscillator deck, schematic). ``blocks`` reads 61.0, 130.0 and 40.7 MHz/V at typical, slow and fast (extracted), pending at typical and slow after nine recorded attempts. An amplitude loop that holds the swing against the supply raised it to 74.0 MHz/V at typical, because a larger swing lowers the frequency, so the rest lies in the tanks' DC level and the cells' junction capacitances, which only a regulated oscillator supply would hold (doc/failures/supply-pushing.md).
   * - Q9
     - rfmode=1 on the 12 varactors forced reltol to 5e-4, and the whole deck ran at 12 CPU s a
       simulated ns; CI took 32 minutes on a quiet machine before the model and the new starts.
     - moderate
     - rfmode=0 with an explicit rppd gate resistor where it matches within 0.5 % in frequency and
       10 % in Q; one ngspice process per bench job.
     - The README's CPU table; CI time.
     - Built: rfmode=0 with a gate rppd agrees within 0.31 % in frequency and 4.1 to 6.6 % in Q at band 8, and the whole deck runs at 6.6 instead of 17.7 CPU seconds a simulated nanosecond (doc/failures/vco-rfmode.md). CI time and CPU minutes are in the README.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - With m = 0.5 the antiphase mode keeps 0.67 of the wanted mode's excess gain and takes 50 to
       80 ns to leave an antiphase start; a zero-crossing reading of the 0/180° pair's residue in
       antiphase gives 42 to 45°.
     - serious
     - Antiphase excess gain at most 0.4 of the wanted mode's; a window whose differential amplitude
       is below half the tank swing reads as not settled.
     - ``quadrature``'s antiphase start at every corner; a measurement test with a 1e-4 residue.
     - Built: the antiphase mode's excess gain is 0.21 of the wanted mode's at typical, 0.09 at slow and 0.31 at fast with the amplitude loop's start current (``antiphase_gain_ratio``, blocks bench, schematic), and the quadrature bench's amplitude floor has a test with a 1e-4 residue.
   * - P2
     - A coupler into end A alone loses half its current in common mode, so 1 mA gives m of about 0.5
       and the worst of 16 samples uses about 2.5° of the 3°.
     - moderate
     - A complementary coupler (PMOS into end A, NMOS out of end B); check the sign and the wrap in
       the first run.
     - ``quadrature_mismatch``; the −90° and antiphase starts.
     - Built: the coupler is complementary. ``quadrature_mismatch`` is met, worst of 16 samples 2.59° at typical (quadrature bench, schematic).
   * - P3
     - A damper on end A alone needs about 112 fF a tank, 18 % of end A, and a swing ratio near 0.85.
     - moderate
     - The same damper on the B ends, counted in the frequency plan.
     - The swing-ratio and range rows.
     - Built: the damper acts on both coil ends in ``bank_ring`` in place of the cells' end-balance capacitors, and the swing ratio stays within 0.942 to 1.056.
   * - P4
     - The four-times pump puts 1,920 µm² of gate on vbp, and the first cut's replica amplifier then
       takes about 40 ns to recover after one-sided pumping.
     - moderate
     - Scale the replica amplifier and its Miller capacitor with the pump.
     - ``model_agreement``; the phase-margin rows.
     - Built: the replica amplifier and its 12 pF Miller capacitor are four times the first cut's. The dump follower runs at four times its first current, so that dump holds to the pump node during one-sided pumping. The settling run overshoots by 29 % at typical, and ``model_agreement`` reads 16.8 % at typical and 15.4 % at fast (loop bench, sign-off run on e2d0923) and 18.3 % at slow (run on 1162c52, before the settling deck's integration changed; doc/failures/loop-settle-timestep.md).
   * - P5
     - The new quadrature starts and temperature points would take CI from 32 to between 50 and 230
       minutes.
     - serious
     - Every start stops at 40 ns in CI; the 100 ns starts are a make target; short temperature-point
       runs started near steady state.
     - CI time and the README's CPU table.
     - Built: every start stops at 40 ns in CI, and the temperature points are 5 ns runs started from kicks. CI time and CPU minutes are in the README.

Findings on the drawn bank_ring
-------------------------------

A reviewer read the first drawing of ``bank_ring`` (``layout/bank_ring.tcl``) with KLayout's Python
module on its GDS, Magic's extraction through ``signoff extract``, the ``bank`` bench at typical and
small AC and DC decks of its own. Wire resistance was estimated by hand from the kit's sheet values,
because the extraction holds capacitance only. The second drawing carries the fixes marked built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - The switches' drains and sources were gathered on 0.25 to 0.3 µm bars into distant via stacks,
       8 to 11 Ω a unit, more than the bit-3 switch's own 6.2 Ω. Added to the schematic, they took the
       bank's Q at code 0 from about 26 to 19 and the tank's parallel resistance down by 8 %.
     - must fix
     - 1 µm bars on two metals into stacks at the switch ends, drain to CA on Metal5, source to CB on
       TopMetal1.
     - Hand estimate from sheet resistance; the amplitude rows with the extracted block.
     - Built: 0.65 to 1.1 Ω a unit (hand estimate). The extraction is still capacitance only.
   * - L2
     - No fill blocking: chip fill on a fixed grid would land differently in each turned quarter and
       break the symmetry on the tank nodes.
     - must fix
     - Block fill over the whole block (NoMetFiller on Metal1 to Metal5 and TopMetal2, nofill on
       Activ, GatPoly and TopMetal1 kept off the drawn shapes).
     - ``layout/extblock.py``; DRC in ``signoff/bank_ring.toml``.
     - Built. The block's own densities stay below the kit's minima, so the chip must make them up
       outside it.
   * - L3
     - Every quarter is the same cell turned, so the gates of cells 1 and 3 run at 90° to those of
       cells 0 and 2. A systematic difference between orientations appears as quadrature error, which
       neither the extraction nor the models show.
     - should fix
     - A second quarter cell with the devices turned back, or a mirror arrangement.
     - ``quadrature_mismatch`` cannot see it.
     - Open: a second quarter cell splits the 54-finger switch into rows whose coupling would differ
       between the two cells. A width difference on tanks 1 and 3 costs about 0.05° to 0.07° of
       quadrature for each percent (supply start at typical, extracted;
       ``doc/failures/layout-bank-ring-gate-orientation.md``).
   * - L4
     - End A carried 35.5 fF more than end B at code 0 (extracted), against 11.2 fF in the schematic,
       and the swing ratio at the fast corner was 0.933 against its 0.9 limit.
     - should fix
     - Re-run the blocks bench on the extracted block before resizing the B damper.
     - ``swing_ratio_low`` and ``swing_ratio_high`` at every corner, extracted.
     - Met without resizing: the swing ratio reads 0.962, 1.085 and 0.933 at typical, slow and fast
       (blocks bench, extracted, sign-off run on 1162c52).
   * - L5
     - The hub's bus lines at 0.9 µm pitch coupled ma to mb by 47.6 fF, ma to vring by 35.8 fF and mb
       to a band line by 37.1 fF.
     - should fix
     - vss lines between ma, mb, vring and the band group.
     - Coupling read from the extraction.
     - Built: 5.8, 0.5 and 0.5 fF. The on and off lines of one bit still couple by about 44 fF.
   * - L6
     - No guard ring, one tie strip per switch, the varactor tied at one end, and about 35 Ω of vss
       return on 0.4 µm lines.
     - should fix
     - A p+ ring round each switch, ties at both ends of the varactor, a guard ring round the block,
       a 2 µm vss line in the bus.
     - DRC and LVS.
     - Built. The guard ring shares vss, because the block has no quiet-ground pin.
   * - L7
     - Ends A and B of one coil land 54.5 µm apart with B at the block corner, enclosing about 0.1 nH
       that the coil model does not hold, and coils over about 220 µm run beside the next cell's B
       trunk.
     - should fix
     - CA and CB columns side by side at the coil edge; trunks and coil leads in the coil's EM model.
     - None in CI; the coil is a pi model outside the block.
     - Open.
   * - L8
     - The band, vdd, vss and vring pins sit in the hub, so every route to them crosses a quarter.
     - should fix
     - Pin routes out to the block edge along the bus column on Metal4, shielded.
     - None in CI.
     - Open.
   * - L9
     - About 2 mA rms at 6.4 GHz ran through the 0.25 µm source lead of bit 3.
     - should fix
     - As L1.
     - Hand estimate.
     - Built with L1.
   * - L10
     - Symmetry and ring wiring: every link, including the one from cell 3 to cell 0, is 71 µm of
       2 µm TopMetal1, and each varactor sits on the right neighbour.
     - note
     - None.
     - LVS; ``tank_cap_spread``.
     - Met: spread 0.001 fF at every corner (``bank``, extracted).
   * - L11
     - Metal2 gate and bias tracks ran under the CA plates.
     - note
     - Move them out from under CA.
     - Extraction.
     - Built with L1.
   * - L12
     - Each bias resistor is ten rppd bodies in series, which at 6.4 GHz look three times lossier
       than the schematic's single body.
     - note
     - rhigh, if the bias loss must shrink.
     - The extracted block in every bench.
     - Open; the extracted netlist carries the ten bodies.
   * - L13
     - The band lines shared by the four cells couple the tanks in the in-phase mode.
     - note
     - A local decoupling capacitor per cell, if needed.
     - ``antiphase_gain`` and the quadrature starts, extracted.
     - Open.
   * - L14
     - Drain to source coupling of 20 fF on the 54-finger switch shrinks the bank's step from 128 fF
       to 105 fF.
     - note
     - Refit the band plan on the extracted netlist.
     - ``band_overlap``, ``range_low`` and ``range_high``, extracted.
     - Met: the top of the range fell to 6.75, 6.62 and 6.84 GHz at typical, slow and fast, 1 %
       above its row at slow (blocks bench, extracted, sign-off run on 1162c52,
       ``doc/failures/layout-bank-ring-loop-rows.md``).
   * - L15
     - The kit's antenna deck passes on the block, but the varactor gates hang on vring with no diode
       inside the block.
     - note
     - Check at chip level.
     - None in CI.
     - Open.
   * - L16
     - The resistor bodies extract as floating nets.
     - note
     - None; they carry only their own capacitance.
     - LVS.
     - Noted.

Findings on the landed loop
---------------------------

A reviewer read the landed netlists, benches, failure notes, model and results of the loop as
signed off at three corners, and ran the bias cell's ``.noise``, one quadrature start with one
mismatch sample, and short checks outside the benches (random start patterns, a 0.2 % error on one
tank, a −90° start with tank mismatch for 150 ns, reference edges of 20 and 150 ps, the model
against the settling run, and controller sequences). The ring took +90° from every pattern and the
controller passed every sequence. A second reviewer then read the plan's repairs (V1 to V7).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The quadrature bench read rising crossings only, and its mismatch samples never ran the loads
       start or the ends of the range. Sample 11 read 2.40° with the supply start and 3.44° with the
       loads start, and its 90° pair's 2.57 mV offset made the falling spacing 92.60° against
       93.44° rising.
     - serious
     - Read all four spacings on both edges with each pair's duty, run the loads start both ways
       in the samples, state the PHY load match, cut the largest mismatch term.
     - ``quadrature_mismatch`` with the enlarged start set; ``make quadrature-samples``.
     - Built and not met. The bench reads the four spacings on both edges and each pair's duty cycle
       (tests with a 3° error on the falling edges alone, swapped pairs, flat and missing outputs), and the
       samples run the supply start at band 8 and the loads start both ways. The worst of 16 samples at
       typical reads 3.57° (sample 7, the 90° pair 5 % heavier; 2.14° with equal loads), so ``quadrature_mismatch`` is pending. The largest terms are the core PMOS's
       length draw, which sets the next cell's PMOS coupler current, and the buffer input pair's offset;
       seven attempts fell short (``doc/failures/quadrature-mismatch-terms.md``). ``make
       quadrature-samples`` was run on samples 3, 6, 7 and 11 only (worst 3.64° at slow, 3.55° at fast).
   * - T2
     - The static phase error missed 30 ps at slow in 3 of 10 samples (worst 41.9 ps). ``ref_in``
       clocked a minimum-size kit flip-flop directly, so 150 ps reference edges moved the static
       phase error by +27 to +30 ps at typical.
     - serious
     - A transistor detector sized for matching, a ``ref_in`` receiver matched to the feedback
       edge's driver, the systematic part at slow under 10 ps.
     - ``static_phase_error_mismatch_slow``; ``ref_edge_shift`` (at most 5 ps); the pulse rows;
       ``make pump-samples``.
     - Met. The mismatch part at slow came from the kit flip-flops (14 to 20 ps) and the clock
       buffers (up to 7 ps), not the pump (``doc/failures/pfd-mismatch-source.md``). The detector is
       now drawn in transistors: differential receivers on one mid-supply reference and one bias,
       TSPC flip-flops with every timing PMOS at 0.26 µm and at least 4 µm², and equal loads on both
       sides. On cb65d7d it reads 3.7, 3.4 and 3.0 ps without mismatch at typical, slow and fast,
       ``ref_edge_shift`` 0.6, 0.6 and 2.2 ps, and 15.7 and 18.2 ps worst of ten samples at typical
       and slow (``doc/failures/pfd-transistor-detector.md``).
   * - T3
     - The jitter estimate left out ``vvar`` (about −330 MHz/V, 115 nV/√Hz at 1 MHz, 0.49 ps
       locked on its own) and the other bias lines, and assumed floors carried 48 % of the variance.
     - serious
     - Filter ``vvar`` to at most 100 kHz, add every bias line and the simulated divider and
       detector noise to the estimate with each source's share.
     - ``jitter_rms_ps`` with its shares; a test with a known bias-line density.
     - Open. The estimate still holds the oscillator, pump, filter, divider and reference only.
   * - T4
     - The model was fitted from rings read before the varactor gates settle: its K was 32 % high at
       0.85 V and 18 % low at 0.3 V at typical, and the varactor load on vtune was one constant.
     - moderate
     - Fit every point from a settled ring, and the load over vtune and temperature.
     - A project row on the model's K against settled runs (at most 10 %).
     - Partly built. Every oscillator point of the ``blocks``, ``loop``, ``relock`` and ``settled``
       benches now comes from a 40 ns run of band 8 at its tuning voltage and temperature, or from a
       short run started from that run's node means, and the ten-cycle run starts its ring from the
       same state (``doc/failures/vco-unsettled-fit.md``), and the loop bench takes the preset band's
       gain from 40 ns runs of that band itself. The model's filter takes the varactor load from a
       table over its vtune knots and temperatures, measured with the bias cell's own ``vvar``. The
       row on the model's K is not built: against the quadratic through settled runs it read 32 to
       34 %, because the quadratic's slope at 0.3 and 0.85 V lies 33 to 50 % above the ring's local
       gain, while settled runs 50 mV either side put the model within 6.2 % of the local gain at
       typical; its nine long runs took the blocks bench to 22.6 to 28.7 CPU minutes a corner
       (``model_gain_error`` in ``signoff/pending``).
   * - T5
     - The phase margin left out the detector's sampling delay, and the settling run overshot 29,
       36 and 22 % where the linear loop gives 17 %.
     - moderate
     - The delay in the margin, a dump follower that does not slew, the pump's response in the
       model if a lag remains.
     - An overshoot row (at most 25 %) at every corner; the model's overshoot beside the settling
       run's.
     - Partly met. Both margin rows include e^(-sT/2) (``loopgain.crossover``, with a test of the delay's
       phase at the crossover). The settling run had been read at a 20 ps step, where it had not
       converged and overshot about 11 points high at typical; at 15 ps it agrees with 5 and 10 ps
       runs within 0.5 points (``doc/failures/loop-settle-step-accuracy.md``). The loop bench prints
       the overshoot on the 500 ps and 50 ps steps past the error each run settles to, under project
       rows of 25 %. In the sign-off run on 473d7c3 they read 11.8, 19.7 and 12.9 % on the
       500 ps step and 7.2, 14.6 and 8.8 % on the 50 ps step at typical, slow and fast. The model's
       overshoot lies 0.4, 9.2 and 1.0 points from the transistors', so the 5-point row is pending at
       slow; a lag fitted to the pump was read at the unconverged step and not taken.
   * - T6
     - The model's grant checker counted every band move after a restart from lock as ungranted,
       the register map claimed PSLVERR for addresses that alias, and ``doc/logic_bench.md`` gave
       figures from an older run.
     - moderate
     - The checker forgets lock on a start, the register map states the 32-byte decode, the figures
       come from the run.
     - A restart-after-lock case in the logic bench.
     - Built. The grant checker waits for the next lock while ``en`` is low, the logic bench restarts
       from CTRL after lock onto another code with no violation (146 checks pass), ``doc/registers.md``
       states the 32-byte decode, and ``doc/logic_bench.md`` takes its figures from the run it names.
   * - T7
     - On an 8-core machine 2.9 times slower per CPU second, a fresh-clone CI took 160 minutes and
       failed: the flow, the slow quadrature bench and the filter fault overran their time-outs.
     - serious
     - CI within 35 minutes and 200 CPU minutes at the table's speed, the filter fault on a short
       bench, time-outs at four times each bench's CPU minutes, a measured reference speed.
     - CI's wall time and CPU minutes and the reference run in the README.
     - Partly met. The filter fault runs the ``relock`` bench (2.2 to 2.5 CPU minutes a corner), every
       time-out is at least four times its bench's CPU minutes, and the oscillator points are short runs
       from settled runs (``doc/failures/vco-unsettled-fit.md``). Two quiet sign-off runs in clean clones
       took 32 minutes and 201.1 CPU minutes (3f42371) and 33 minutes and 214.0 CPU minutes (7db9ca1) at
       the table's speed (reference run 0.6 CPU minutes), so the wall time is met and the 200 CPU minutes
       are not. The loop bench (11.6 to 12.2, with the 50 ps step), the logic bench (3.1 to 3.5) and, in
       the second run, the blocks bench at typical and fast and the quadrature bench read over their
       budgets (README, CPU minutes). In the sign-off run on 473d7c3 the quadrature bench reads 5.8 to
       5.9 a corner and its samples 28.0, but the loop bench, which now holds the settled runs and
       converged settling runs, reads 18.4 to 19.2, and the run took 38 minutes and 206.4 CPU
       minutes, so neither figure is met. On 8f62182 the loop bench runs its step until settled and
       reads 22.5 to 23.9, and the run took 42 minutes and 214.4 CPU minutes (reference run 0.7 CPU
       minutes), still over both.
   * - V1
     - A regulated 1.05 V supply for the cells does not fit at ss and 125 °C, where tail, end B
       swing, NMOS, end A swing and PMOS already need about 1.05 V.
     - serious
     - Refer the tanks' DC level to vss: AC-couple the PMOS gates and bias them from a common-mode
       loop.
     - The oscillator deck at slow and at ss cold prints the tail's least voltage and end B's
       trough.
     - Open.
   * - V2
     - Regulating only the cells and ``vring`` leaves −120 to −140 MHz/V at slow from ``vtail``,
       ``vbn``, ``vvar``'s reference, the band drivers and the detector.
     - serious
     - Every bias line on a reference that does not follow vdd, and a pushing budget for each part.
     - ``supply_pushing`` at every corner and crossing, with the split in
       ``doc/failures/supply-pushing.md``.
     - Open (``supply_pushing`` is pending).
   * - V3
     - A settled fit read naively takes the blocks bench to 42 or 91 CPU minutes a corner, and six
       starts a sample add 7 to 20 minutes.
     - serious
     - Settle once a vtune and temperature point, a short bench for the filter fault, a CPU budget
       for each bench, the supply start at band 8 and the loads start both ways in the samples.
     - Each bench's ``cpu_minutes``, the README's table and CI's time.
     - Partly built. The filter fault has its own short bench, each bench prints its CPU minutes against a
       budget, and the samples run the supply start at band 8 and the loads start both ways. The settled
       fit of the model is open.
   * - V4
     - With the detector's delay the margin falls to 54.9° at typical and 53.1° at slow, and the
       25 % overshoot row fails at 29 and 36 %.
     - serious
     - Re-centre the filter, narrow the gain's spread over vtune, a dump follower that sources and
       sinks 600 µA without slewing.
     - ``phase_margin*`` with the delay; the overshoot row on 500 and 50 ps steps.
     - Built with the filter alone. R1 4.1 kOhm, C1 67 pF and C2 2.0 pF put the zero at 0.57 MHz and
       the C2 pole near 20 MHz, which gives the margin with the delay at every corner without
       narrowing the gain's spread through ``vvar``. In the sign-off run on 473d7c3 the margin with
       the delay reads 59.8, 59.2 and 60.1° (blocks) and 59.9, 59.2 and 60.2° (loop bench, settled
       gain) at typical, slow and fast, with the bandwidth 2.81 to 3.70 MHz. The dump follower is unchanged:
       with converged settling runs the large step overshoots 4 to 5 points more than the small one,
       within the row.
   * - V5
     - The detector's pulse is 1.95 times longer at slow than at fast, so a 100 to 150 ps window at
       every corner cannot hold.
     - moderate
     - At least 100 ps at fast and at most 250 ps at slow.
     - The pump bench prints the pulse at every corner.
     - Met. The transistor detector gives 142, 195 and 106 ps at typical, slow and fast on cb65d7d,
       where the detector of kit cells gave 371, 523 and 269 ps.
   * - V6
     - Four times the flip-flop area halves the mismatch part to 10 to 12 ps, but slow already read
       21.9 ps without mismatch.
     - moderate
     - Six to ten times the area, and the systematic part at slow under 10 ps.
     - The pump samples at slow.
     - Met another way. Larger flip-flops alone read 35.1 ps worst of ten samples at slow. The
       detector now in use puts every timing PMOS at 0.26 µm and at least 4 µm² and reads 18.2 ps
       worst of ten at slow, with 0.4, 3.3 and -3.4 ps at 0.3, 0.575 and 0.85 V without mismatch,
       after the pump's follower repair.
   * - V7
     - With a regulator in the path the ripple error rises above its bandwidth, so an estimate from
       DC pushing reads up to six times low at 10 and 50 MHz.
     - moderate
     - Each part's ``.ac`` transfer from vdd, checked by one run with a 50 MHz sine on vdd.
     - ``ripple_ps`` at 1, 10 and 50 MHz.
     - Open.

Findings on the landed repairs
------------------------------

The loop on f1dfed5 was read again (netlists, benches, failure notes and sign-off logs) for the
quadrature under mismatch and the static phase error at slow. Four runs of the quadrature deck and
one DC deck at typical, seven pump decks at slow, and an open-loop tuning step on the oscillator
deck against a control run were made for it. A fresh-clone ``.ci/run`` on that commit passed in 28
minutes and 154 CPU minutes (SIGNOFF OPEN, 51 of 58 rows met), with the main job at 2.3 CPU
minutes. The plan's repairs for these findings were then read afresh and worked with numpy, with no
circuit run (X1 to X5).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - The buffer's input pair (M1 and M2 at 24/0.13 µm, offset σ about 3.6 mV) sees 0.6 of the
       tank swing, so each millivolt of offset moves its edges by 0.124°. Sample 7's −7.1 and
       +7.5 mV give 1.0° and 1.1°, the whole of its buffer term, and six of 16 samples miss 3°. A
       wider pair loads the tanks past the slow range margin and reached 3.25° at best.
     - serious
     - An offset servo on each buffer that corrects the pair's gates (X1), with a residue under
       0.1° an edge and no code or setting for each part.
     - The quadrature samples at typical with both loads starts, and each pair's duty.
     - Open (buffer servo).
   * - W2
     - A PHY load 5 % heavier on one pair costs 0.88° through the output pole (75 Ω into 169 fF,
       12.7 ps).
     - moderate
     - The loads starts stay. With the servo and the coupler repair the budget is about 2.25°
       against 2.4°, so a pre-stage (measured at +15.4 mW) goes in only if the samples miss (X5).
     - The loads starts in the quadrature samples.
     - Open (servo and coupler repair).
   * - W3
     - The core PMOS's 2 nm length draw moves the next cell's coupler current by about 2 %, and the
       coupler's own draw as much again (σ about 3.1 % a cell, 86 % of it from length), a tank
       term of about 1.3°.
     - serious
     - The coupler's gate AC-coupled and biased from its own diode, the coupler at twice the least
       length, and the lag network redesigned for the antiphase and in-phase rows.
     - The quadrature samples, and the antiphase and in-phase rows at three corners.
     - Open (coupler on its own bias).
   * - W4
     - A kicked start is judged 8 to 10 ns after it begins, once two windows agree within 0.5°,
       and reads about 0.4° above its settled value (sample 7 reads 3.57° when judged and 3.16°
       at 100 ns).
     - moderate
     - A stricter stop rule, with a stated limit that prints a miss (X3).
     - The quadrature bench's stop rule and its CPU minutes.
     - Open (settled reading).
   * - W5
     - At slow without mismatch the dump follower's offset (+9.5, −2.8 and −19.8 mV at 0.3, 0.575
       and 0.85 V) gives −4.2, +0.8 and +24.8 ps of the static phase error (−11.7, −2.7 and
       +21.9 ps). At 0.85 V the follower's PMOS half is off and the UP source is deep in triode, so
       ``srcp`` reaches 1.37 pF and the error grows by 1.25 ps/mV, not the recorded 0.5 ps/mV.
     - serious
     - ``dump`` held within 2 mV of ``out`` from 0.3 to 0.85 V at every corner (a nulling amplifier
       or a second stage), and the UP source kept in saturation at 0.85 V and 1.14 V by a higher
       W/L (X2).
     - The pump bench prints the follower's offset at each vtune, and the static phase error at
       three corners.
     - Met. A slow null amplifier beside the 32-unit follower holds ``dump`` within 0.14 to 1.28 mV
       of ``out`` at every corner and vtune (``dump_offset``, at most 2 mV), and the static phase
       error at slow reads 0.4, 3.3 and −3.4 ps with the transistor detector (pump bench,
       schematic, on e30d005). The recorded 0.5 ps/mV is corrected to about 0.4 ps/mV at 0.3 V and
       1.24 ps/mV at 0.85 V in the notes.
   * - W6
     - At slow the detector's mismatch σ is 10.8 ps, mostly from the flip-flops, because the kit's
       2 nm length draw moves a 0.13 µm PMOS's current by 2.2 % at any width. The reference input
       drives one more gate than the feedback, and UP passes two stages where DN passes one.
     - serious
     - The transistor detector with PMOS timing devices of at least 0.26 µm and 4 µm², equal loads
       and stage counts on both inputs and both outputs, and differential receivers. At slow the
       systematic part is at most 3 ps and σ at most 7 ps.
     - ``static_phase_error_mismatch_slow`` and ``make pump-samples`` (30 samples at typical and
       slow).
     - Met in part. The transistor detector is in use. Without mismatch it reads at most 3.7, 3.4
       and 3.0 ps at typical, slow and fast, 0.4 ps over the 3 ps aimed for at slow, because
       about 7 ps of the change over vtune there is the pump's own. Over 30 samples σ is 6.1 ps at
       typical and 8.1 ps at slow against 7 ps aimed for, and the worst is 15.7 and 18.2 ps, none
       over 30 ps (``make pump-samples``, schematic).
   * - W7
     - The transistor detector's pump charge of the wrong sign came from the ten-cycle run's
       unloaded probe, which delivered its 100 ps lead as 17.8 ps.
     - moderate
     - The ten-cycle run sets and reads its lead at the detector's own inputs.
     - ``correction_sign`` at three corners with the transistor detector.
     - Met. The probe now drives a detector's reference input and the reference divider, as
       ``ref_in`` does, and the lead is read at the detector's pins: 105.9, 107.8 and 109.4 ps
       at the first edge and ``correction_sign`` 1 at typical, slow and fast (loop bench on
       e30d005, extracted).
   * - W8
     - On the 500 ps step at typical the whole transistor deck overshoots 25.7 % and the two-run
       form 14.8 %, and the model misses the whole deck by 26.4 %. The two forms differ only in the
       ring and the divider. At slow the model misses the settling run by 20.2 %, a row once met,
       because it settles at zero where the transistors settle at −21.5 ps. The quadratic through
       three points puts the gain 33 to 50 % high at the ends of the tuning range.
     - serious
     - The ring settled before its points are read, and the rest looked for in the divider (W10).
       The model takes the static phase error from the pump bench, and the tuning curve is an
       S-shape through five settled points.
     - ``model_agreement`` at three corners, the model against ``make loop-full`` at typical
       within 20 %, and ``model_gain_error`` at most 10 %.
     - Open (settled fit, five-point curve).
   * - W9
     - The loop bench's 0.7 µs settling run stops on the filter's slow tail (R1·C1 is 275 ns). At
       typical the error still moves from −21.2 to −10.4 ps over the last 40 edges, and the deck
       settles near −3.2 ps at typical and −8.4 ps at slow, not at the −12.5 and −21.5 ps against
       which ``lock_error_ps`` and both overshoot rows are read. The deck also answers a lead and a
       lag unevenly, where the model does not.
     - serious
     - The settled error read where the deck has settled (for example a short run started in
       lock), the change over the last 20 edges printed, and the step run both ways after the
       follower repair.
     - ``lock_error_ps``, the overshoot rows and ``model_agreement`` at three corners.
     - Met. A run started in lock reads the settled error (8.40, 6.00 and 4.31 ps at typical,
       slow and fast, moving by at most 0.18 ps over its last 20 edges), and the 500 ps step runs
       until its last 20 edges are within 1 ps of it (1.4, 1.5 and 1.1 µs). ``lock_error_ps`` and
       both overshoot rows read against it (loop bench on e30d005). Both ways from the same preset
       (``make settle-both``) the lag overshoots 14.7 % and 20.6 % and the lead 8.7 % and 12.3 % at
       typical and slow, 6.1 and 8.3 points apart, where the model's two directions agree.
       ``model_agreement`` reads 12.8, 16.4 and 10.9 %.
   * - W10
     - A 10 mV vtune step on band 8 at 0.575 V, read against a control run from the same start,
       moves the ring by 280 MHz/V at once and 307 MHz/V after about 30 ns. That costs the loop
       about 1° and does not explain W8. The control run itself drifts +4.4 MHz over 110 ns,
       because a start from the node means leaves the bias cell's internal nodes free. ``vvar``,
       held at 1.050 V by the start, reads 1.071 V at 16 ns and relaxes over about 100 ns, and
       ``vring`` falls 10 mV and still moves at 200 ns. The fit's short runs are read 3 to 4.5 ns
       after such a start, and the whole deck's start shares the drift.
     - serious
     - The ring's slow nodes settled before a point is read (run long enough once a point, or the
       drifting node held for the operating point), each settled run's change over its last 20 ns
       printed, and then the rest of W8 looked for in the divider and a truly settled start.
     - The blocks bench's settled runs and ``make loop-full`` at typical.
     - Open (slow nodes settled before a point).
   * - X1
     - A servo that injects at the loads, after the limiting pair, has a loop gain of gm·R_L,
       about 0.075, so even a perfect null of the output's mean leaves 0.61° an edge from a 7.5 mV
       offset. The kicked starts begin at the operating point, where only the small-signal offset is
       nulled (−0.43°), and a 1.6 µs servo moves 2.5 % in a 40 ns run, so CI would read 0.15 to
       0.43° where silicon settles at 0.61°.
     - serious
     - An integrator of at least 40 dB that senses the output and corrects the pair's gates at the
       bias ends of R1 and R2. The quadrature figures are read in the servo's settled large-signal
       state (a corner of a few MHz, or a buffer run of ten time constants that the quadrature deck
       starts from).
     - Each pair's duty and servo correction, and the quadrature samples.
     - Open (integrating servo at the gates).
   * - X2
     - A longer UP source of the same area raises Vdsat in proportion to L. ``Msrcp`` at 720/2 µm
       already sits in triode at 0.194 V (slow, 0.85 V), with 0.29 V below vdd, so a 4 µm gate
       would need over 0.39 V and raise the error.
     - serious
     - A higher W/L (1440/1 µm at the same area, or four times the W/L at 2 µm with the replica
       amplifier's compensation rescaled). The pump bench prints the source's margin over Vdsat at
       0.85 V.
     - ``static_phase_error`` at slow, and the margin over Vdsat.
     - Met. The UP source is 1440/1 µm with 2.5 µm switches, 37.2, 147.6 and 245.4 mV over Vdsat
       at 0.85 V at slow, typical and fast (pump bench on 2bc0800). Switches of 4 µm gave 65 mV
       but −10.3 ps at slow and 0.85 V against −5.0 ps at 2.5 µm (ideal follower, throwaway
       deck).
   * - X3
     - Windows 5 ns apart that agree within 0.05° still leave 0.13° of a 10 ns mode and 0.32° of a
       30 ns mode unread, and some starts drift upward (sample 3 reads 0.53°, 0.73° and 0.84° at
       20, 22 and 24 ns).
     - moderate
     - The last three windows fitted to x∞ + b·e^(−t/τ), the start judged on the larger of the last
       window and x∞, and a start failed when τ exceeds a stated limit.
     - The quadrature bench's stop rule.
     - Open (extrapolated stop rule).
   * - X4
     - Two more settled points, a 300 ns open-loop step at each corner and a stricter stop rule add
       about 45 CPU minutes, past the budget of 200 CPU minutes.
     - moderate
     - The step continues the blocks bench's band-8 run for 150 ns, the quadrature starts stop by
       the extrapolation of X3, and the slow and fast quadrature sets stay a make target.
     - The CPU table of the final sign-off run.
     - Open (step on the band-8 run).
   * - X5
     - A pre-stage into a 33 Ω output measured +15.4 mW, 46.4 mW in all before the servos, and its
       samples read 3.13° because the second stage adds an offset of its own, while the budget
       without it gives 2.25° (``doc/failures/buffer-load-pole.md``).
     - moderate
     - Keep the one-stage 75 Ω buffer with the servo. A pre-stage inside the servo's loop, budgeted
       at 15.4 mW, is added only if the samples miss 2.4°.
     - The power row and the quadrature samples.
     - Open.
   * - X6
     - Bandwidth, margin, spur, settled-error and model rows read as the running loop's, yet take
       the pump current as gain, omit the oscillator's vtune current, or use behavioural rings.
     - minor
     - A sentence under each results table.
     - README, datasheet.
     - Done.
