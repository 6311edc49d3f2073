# Tap contacts too close where a bus meets the ring

The first DRC run of the core found 68 Cnt.b errors (contact space under 0.18 um), all where a vss bus joins the substrate ring.

- Cause: the tap strip under each bus was stretched 0.5 um into the ring so that its active would merge with the ring's, and its contacts were spread over the stretched length. They then fell on a different pitch from the ring's own contacts in the same active.
- Fix: the tap's active and pSD still run into the ring, but its contacts stop inside the bus's own length. The next run was clean.
