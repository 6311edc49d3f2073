# Noise source above 290 K

The noise bench's source resistor was written as `temp=16.85`, meant as 290 K. On this ngspice a resistor's `temp` acts as an offset from 27 C at every corner, so the source ran at 317 K. Every NF figure then read high by the source's extra 27 K, which is 0.39 dB for a noiseless amplifier and about 0.16 dB at an NF of 3.9 dB.

- Cause: the instance temperature is not taken as an absolute temperature in Celsius. A bare 50 ohm resistor into a noiseless 50 ohm load gave an output density of 4.678e-10 V/rtHz at .temp -20, 27 and 85 C alike, which is 317 K.
- Fix: `temp=-10.15`, which gives 290 K at every corner. `tests/test_noise_source.py` reads the source line from `benches/noise.sp` and checks 290 K within 0.1 % on a bare resistor at -20, 27 and 85 C, so a change of ngspice that reads the parameter otherwise fails the tests.

Every NF row was pessimistic before, never optimistic, so no row that was met is affected. The model bench scales the model's noise against the same deck and is corrected with it.
