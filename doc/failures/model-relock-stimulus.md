# No band-step request from the temperature ramp at typical

The relock case first heated the part until the controller requested a band step. With the first typical parameters (blocks bench, schematic), the oscillator moved by at most 0.17 % over -40 to 125 °C, so vtune stayed between 0.723 and 0.741 V on the band chosen at -40 °C and no request was ever raised. The case waited for a request and never ended.

The relock case now holds the corner temperature and pulls the reference up by 4 ppm every 100 ns until a request is raised. It then pulls on in 30 ppm steps until vtune is 30 mV above the `vt_hi` threshold, because a request raised right at the threshold was withdrawn during the 2 µs grant latency when the tuning varactors were at half width. Only then is the step granted. With the present typical parameters the reference was 6680 ppm fast at the grant, and lock was declared 3.81 µs after the band moved. The relock time is measured from the band change to the controller's lock qualification.

The heat-then-cool case with a late grant sees no request at typical either. Its late grant arrives with no request pending and is ignored, so it reads the same vtune range as the plain ramp. A corner or a fault with more drift exercises the withdrawal.
