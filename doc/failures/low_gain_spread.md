# Low-gain step spread with silicided resistors

The first low-gain shunts used rsil for their series resistors. The step at 4 GHz then ran from 9.9 dB at ss_hot to 14.8 dB at ff_cold, against a row of 9 to 15 dB, and the low-gain IIP3 at ss_hot was +4.33 dBm against +5 dBm.

- Cause: in low gain the shunt sets the load, while in high gain the coil's loss and the tank resistor share it. rsil moves by about +3100 ppm/K and by 14 % between its process corners, so the shunt was about 33 % higher at ss_hot (85 C, wcs) and 26 % lower at ff_cold (-20 C, bcs) than at tt, and the step moved with it. The switch's on-resistance moves the same way and added to it. Wider switches (40 um) did not narrow the spread and cost 0.5 dB of high-gain S21 from their capacitance.
- Fix: p+ poly (rppd) resistors, whose sheet moves by 170 ppm/K and 10 % between corners. The step runs from 11.0 dB (ss_hot) to 13.5 dB (ff_cold), and the low-gain IIP3 at ss_hot rose to +5.7 dBm. An earlier shunt with a PMOS switch at the drain cost 0.75 dB of high-gain S21 from the switch's capacitance on the tank, so the switch is an NMOS at the vss end.

The runs were S-parameter runs at tt, ss_hot, ff_cold and ss_cold, and low-gain two-tones at -20 dBm a tone with the core extracted, made with `signoff sim` on copies of the working tree.
