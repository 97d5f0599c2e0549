# ebb_pfd: UP and UPB, DN and DNB cross tens of ps apart in the core's load

**Seen.** Scratch deck, schematic: ebb_pfd driving the core's 33 unit pumps (ebb_cp m=1 into
VINT, m=32 into VC, biased by ebb_pump_dac at ICPI = 10, ICPP = 12, VINT held at the 800 MHz point
and VC 55 mV under it), the core's wire loads, REF and FB at 100 MHz through 50 ohm with 80 ps
edges, tt, ss and ff. At VDD/2, UPB crosses 36 ps after UP as UP rises and 44 ps after it as UP
falls at tt (ss 42 and 82 ps, ff 23 and 29 ps); DNB crosses 24 and 35 ps before DN (ss 28 and 34,
ff 33 and 35 ps). The cell's text said that they cross within a few ps. The same runs gave the
reset pulse (UP and DN both above VDD/2 at zero skew) as 488 / 687 / 358 ps at tt / ss / ff,
where the text, from a run with the proportional pump at 8 unit cells, said 515 / 713 / 380.

**Cause.** The true and complement paths end in equal kit inv_4 drivers, matched for equal
loads, but UPB and DN drive the full-size switches of the pumps and UP and DNB their half-size
dummies: small-signal at tt with the wire loads, UPB 43 to 60 fF against UP 25 to 41 fF, DN 25 to
33 fF against DNB 21 to 22 fF. With 33 unit pumps rather than 9 the difference is large enough
to show. A switch and its dummy that do not turn together leave part of the channel charge
uncancelled, and the UPB-low and DN-high times (506 and 498 ps at tt) differ from each other.

**Fix.** Not made: the cell's sizes were left as they are. Each complement path's driver
(or the true path's) would need sizing to its own load so that the pairs cross together, and the
static charge that the loop then settles to would need measuring again (at zero skew the
integral pump now leaves +1.9 fC into VINT at tt, +1.0 at ss, +2.8 at ff, with these skews in it).
The cell's text now gives the measured figures.
