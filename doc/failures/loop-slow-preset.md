# Ten-cycle run cannot be preset at the slow corner

In the CI run at the slow corner the oscillator bench's fit chose band 9 with its lock point at 0.784 V. In the whole transistor deck the ring ran at 6.361 GHz there, 0.6 % low, and the corrections to 0.982 V and then 1.0 V moved it only to 6.368 GHz, because the tuning varactors are nearly flat above 0.85 V. The run stopped after three tries, so the slow corner has no lock, count or correction figure.
Two causes add up. The band is chosen as the first one from band 8 whose fitted curve reaches 6.4 GHz, which puts the lock point near the top of the range, and the whole deck runs slower than the oscillator bench's 49 fF tank loads predict.
The loop bench now chooses the band whose lock point lies nearest 0.575 V, the rule of the band search. It measures band 8 and then steps one band at a time toward mid range until the step would return to a band already measured. The former rule had also put the fast corner's lock point at 0.37 V.
In the next run at the slow corner the bench measured bands 8 to 11 and chose band 10, with its lock point at 0.614 V (typical: band 9 at 0.478 V).
