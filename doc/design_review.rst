Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only
the requirements and the plan. Each finding below was shown with a failing case worked by hand or with
a linear model; no circuit was run for the review itself. The plan carries every fix. The table gives
the test or run that covers each finding and where it stands in the present design.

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
     - Met at typical: 0.959 from the blocks bench (schematic).
   * - R2
     - A dummy divider input on tanks 1 and 3 a third the size of the real divider's clock gates leaves
       15 to 20 fF more on the I tanks; the degenerate ±90° modes then give 4° to 16° of quadrature
       error without any mismatch.
     - serious
     - A second identical ``cml_div2`` on tanks 1 and 3, same current, outputs loaded alike.
     - ``blocks`` prints ``tank_cap_ff_min`` and ``tank_cap_ff_max`` (equal within 1 fF); the
       quadrature rows.
     - Twin built; the four tanks agree within 0.03 fF at typical with the twins and buffers attached (blocks bench, schematic).
   * - R3
     - The first filter (C3 equal to C2) gave 2.24 MHz and 38°; a band step granted at 0.80 V
       undershot to 0.25 V and held below 0.35 V longer than the debounce.
     - serious
     - R1 18 kΩ, C1 14 pF, C2 0.7 pF, R3 4 kΩ, C3 0.2 pF with the varactors' load; debounce frozen
       while ``step_busy``.
     - The model's drift run and the blocks bench's bandwidth, phase margin and least vtune after a
       step.
     - Filter built to these values; the model's runs are not built yet (pending).
   * - R4
     - A band span of 1.4 S left an overlap of 0.22 S at the slow corner, and two opposite
       comparator offsets left frequencies that no code brings into the window.
     - serious
     - Span at least 1.8 S at typical, a third comparator at 0.575 V decides the search, offset
       budget ±15 mV (3σ).
     - ``band_overlap`` at every corner; the model's search run at the overlap limit.
     - Overlap 0.86 S at typical (blocks bench, schematic); the search run is not built yet (pending).
   * - R5
     - 128-cycle counts accept 0.78 % of frequency error, so a search that cannot succeed or a relock
       into a gap is declared locked while the detector slips cycles.
     - serious
     - Lock also needs 64 clean lock-sampler results and both window comparators clear; count windows
       restart on a grant.
     - The logic bench's failing-search case; the model's relock run.
     - Lock sampler built in ``pfd``; the controller and model are not built yet (pending).
   * - R6
     - At small signal the +90° and −90° modes grow alike, and a supply ramp settles the same way on
       every run, so a ring that holds −90° once started would pass every row.
     - serious
     - Four starts at every corner (supply ramp, tail enable, −90° pattern, antiphase pattern), each
       reaching +90° within 200 ns.
     - ``quadrature`` prints the worst of the four starts as ``error_deg``.
     - Fails: the supply start reaches +90° after about 70 ns, the −90° start drifts off it slowly and the antiphase start holds (pending).
   * - R7
     - The whole transistor loop at 200 steps a cycle is about 1.5 million points for some 300
       devices, likely 60 to 100 CPU minutes a corner.
     - serious
     - Whole transistor deck only if it settles within 30 CPU minutes; otherwise the settling run
       uses a behavioural oscillator and divider fitted at the corner, and ten reference cycles run on
       transistors alone.
     - ``make loop-full`` and the CPU time recorded in the README; CI's total time.
     - The whole deck runs at about 27 CPU seconds a simulated nanosecond, so the settling run uses the fitted behavioural oscillator and divider (README).
   * - R8
     - Three fit points a band put a quadratic's zero slope near 0.80 V and let a linear fit invent
       reach at the rails.
     - moderate
     - Seven points on bands 0, 5, 10 and 15, three temperatures on bands 0, 8 and 15, a monotone fit,
       and a model assertion that the gain stays positive.
     - The model's assertion and its drift and search runs.
     - Not built yet (pending).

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
     - Controller not built yet (pending).
   * - S2
     - A step request raised at 0.80 V is not withdrawn when the die cools before the grant; the late
       grant moves the band the wrong way, ``vt_lo`` blocks lock, ``step_busy`` never clears and no
       reverse request can be raised.
     - serious
     - Withdraw ``step_req`` when its comparator clears, ignore a grant with no request, end
       ``step_busy`` and unfreeze the debounce 10 µs after a grant even without lock.
     - A heat-then-cool case with a late grant in the logic bench and the model's drift run.
     - Controller not built yet (pending).
   * - S3
     - Fit points at only the two end temperatures miss drift curvature: with equal frequency at both
       ends and a 60 MHz dip near 40 °C the model sees no drift while the circuit needs two band steps.
     - serious
     - Measure bands 0, 8 and 15 at about 0, 42 and 85 °C too at every corner, fit the curvature and
       judge the drift budget over the whole curve.
     - The blocks bench's temperature points and the model's drift run.
     - Temperature points not built yet (pending).
   * - S4
     - A tail restart cannot cure a die that starts at −90° every time, and the quadrature bench has no
       sequencer, so the fallback neither ends nor passes its own row.
     - serious
     - A CML polarity swap in the 90/270° output path set by a direction sampler, with a matching dummy
       in the 0/180° path, both in the quadrature bench.
     - ``quadrature``, the −90° start.
     - Holds: see R6. The sampler and swap are not built yet, and they would not cure the antiphase start (pending).
