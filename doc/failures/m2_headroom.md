# M2 out of saturation at 1.08 V

The first full run showed the least vds - vdsat at -39 mV at ss_hot and -18 mV at ss_cold, both on M2.

- Cause: the cascode gate sits at vddf, and at 1.08 V minus the load rail drop there was not room for VGS of an 80 um M3 above M2's vdsat at 4 mA in slow silicon.
- Fix: M3 is 160 um (lower VGS), M2 is 120 um at the same current (lower vdsat), and the load rail resistor is 5 ohm instead of 10 ohm. At ss_hot the margin became +103 mV in a function run, and IIP3 at tt improved by 2 dB because M2 now runs at a lower overdrive.
