# Ring does not pick +90 degrees from every start

The oscillator bench's four starts at band 8 and vtune 0.575 V (oscillator alone, 200 ns each) ended as follows: the supply ramp reached 86/180/266 degrees by 70 ns; the tail start ran in phase for 85 ns and then drifted to 122/180/301 degrees; the -90 degree start held for about 80 ns and drifted toward 0/0/180/180; the antiphase start stayed antiphase.
The coupling varactors' large-signal asymmetry is too weak to pull the ring out of the other modes within 200 ns, and the antiphase mode is stable at this drive.
This is not fixed. The direction sampler with a CML polarity swap in the 90/270 degree path, a matching dummy in the 0/180 degree path, and a mechanism that rejects the antiphase mode are still to be designed; the quadrature rows stay pending until then.
