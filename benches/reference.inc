* REFERENCE FEED
* The reference reaches the iref pin through a cascoded PMOS mirror on the chip's rail,
* so an open pin stops the feed as it would on the chip. The input branch belongs to the
* reference generator, takes 100 uA from a copy of the pin voltage and is outside i(VDD).
* The cascodes hold both mirror devices at the same source-drain voltage, so the pin
* takes the 100 uA whatever its own voltage, as long as the output cascode stays saturated.
EREF ref_rail 0 vdd_pin 0 1
IREFIN ref_cas 0 100u
RCAS ref_gate ref_cas 2.5k  ; cascode gates 0.25 V under the mirror gates, so the mirror runs at about 0.25 V source-drain
XPRD ref_a ref_gate ref_rail ref_rail sg13_lv_pmos w=128u l=2u ng=16  ; wide for a vsg near 0.6 V, which leaves the cascode its room at 1.08 V
XPRDC ref_gate ref_cas ref_a ref_a sg13_lv_pmos w=128u l=2u ng=16  ; well on its source, as the output cascode's
XPRO feed_a ref_gate vdd_pin vdd_pin sg13_lv_pmos w=128u l=2u ng=16  ; 256 um2 a device, for a current mismatch near 0.15 % at tt
XPROC iref_feed ref_cas feed_a feed_a sg13_lv_pmos w=128u l=2u ng=16  ; holds feed_a at ref_a over the pin's range
VFEED iref_feed iref 0  ; senses the current into the pin
.nodeset v(iref)=0.45 v(xdut.vn)=0.45
