# No band-step request from the temperature ramp at typical

The relock case first heated the part until the controller requested a band step. With the typical parameters (blocks bench, schematic), the oscillator moves by at most 0.17 % over -40 to 125 °C, so vtune stays between 0.723 and 0.741 V on the band chosen at -40 °C and no request is ever raised. The case waited for a request and never ended.

The relock case now holds the corner temperature and pulls the reference up by 4 ppm every 100 ns until a request is raised, adds 300 ppm so that `vt_hi` stays set through the grant latency, and then grants. At typical the request came at 2920 ppm, and the relock time is measured from the band change to the controller's lock qualification.

The heat-then-cool case with a late grant sees no request at typical either. Its late grant arrives with no request pending and is ignored, so it reads the same vtune range as the plain ramp. A corner or a fault with more drift exercises the withdrawal.
