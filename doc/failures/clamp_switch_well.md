# Held cascode line leaking through a switch's well

With its well on the bias rail, the PMOS that opens the cascode clamp's feed in power-down let `vb_cas` fall from 1.11 to 1.00 V in 2 us of power-down at tt, so the line the clamp was opened to hold had to recharge through 10 kohm on wake-up.

- Cause: the bias rail is opened at vdd in power-down and sags as the mirrors drain it. The switch's drain sits on the held line at 1.11 V, so its junction to a well on the rail was forward-biased and discharged the line.
- Fix: the well goes on vdd, which stays up. `vb_cas` then reads 1.115 V at the end of the off time against 1.113 V on, and the aux gate line, not the cascode line, sets the wake time. Every other PMOS switch next to a held line has its well on vdd too.

The runs were `benches/power.sp` at tt on the working tree before and after the change.
