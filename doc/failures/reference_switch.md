# Reference switch at ss and -20 C

The first power-down switch in the reference path was an NMOS in series between the iref pin and the reference diode, with its gate on `en`. At ss, -20 C and 1.08 V it left the whole LNA's high-gain S21 at 2.9 dB (10.5 dB expected) and the least in-band S21 at 8.4 dB at ss_hot.

- Cause: the switch passes the diode's 0.49 V with its gate at 1.08 V and its body at vss, so at ss and -20 C it is near threshold. The pin rose to 0.98 V, which put the feed's output PMOS in triode, and the reference fell from 100 to 41 uA, so every bias current fell with it.
- Fix: a transmission gate (NMOS 20 um, PMOS 60 um). The PMOS conducts as the pin rises, so the pin settles at 0.63 V at ss_cold. The plain PMOS mirror that fed the pin in these runs gave 96.9 uA there, which `reference_feed.md` mends.

The runs were operating points of the whole LNA in a scratch bench at ss_cold, ss_hot, ff_cold and tt, and S-parameters at the five corners, made with `signoff sim` on the working tree.
