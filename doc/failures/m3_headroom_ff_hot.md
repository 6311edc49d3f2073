# IIP3 below -5 dBm at the fast-hot crossing

The first crossing record of the reworked circuit (schematic, trim code 5) gave -5.76 dBm at ff devices, 85 C and 1.08 V with wcs passives (`ff_hot_wcs`), with IM3 at -48.5 dBc. The function bench there showed M3 with only 55 mV between vds and vdsat.

- Cause: the cascode gate sat at vddf through its rsil, so mid was vddf less VGS3. Fast devices give the lowest VGS3, so mid rose toward M3's drain, while wcs rsil at 85 C gave R2 its largest drop and pulled the drain down. M3 ran at the edge of saturation with the signal on top. The same link between vddf and mid moved M5's drain against the replica's, so the aux current at one code changed with the supply (V2 in the review table).
- Fix: the cascode gate now comes from the bias block (`vb_cas`). A 10 kohm rsil from the bias rail feeds a clamp of a copy of an M3 finger stacked on a narrow diode. At 1.08 V the clamp carries almost nothing and the gate sits near the rail as before, and at tt and above it holds the gate near 1.08 V, so mid no longer rises with vdd. The least vds - vdsat over the locked corners and the crossings became 87 mV (M2 at ss_hot), and `ff_hot_wcs` gave -3.96 dBm.
- A first version stacked the copy of M3 on a full aux unit and fed it from two PMOS mirror units. The stack then needed about 1.1 V, the PMOS units ran in triode at 1.2 V, and M2 had -6 mV at `ff_hot_wcs`. The resistor feed and the narrow diode replaced them.
