# Protection estimates below the drawn resistance

The pulse rows passed on the capacitance-only extraction with Rdp 1.5 ohm
and Rdn 4.3 ohm in umbgate_analog, which were the layout script's own sums
of contacts, well gap and wiring. An RC extraction of the same layout found
much more. Figures are the effective resistance from each port to its diode
group with the group's terminals tied together, from
`python3 -m umbgate.rc_paths` (Magic, extresist, the layout of revision
297a39e).

| Path | Nominal figures (ohm) | Kit's high corner, style ngspice(hrhc) (ohm) |
|---|---|---|
| PAD_P to Dp anodes | 0.941 | 1.380 |
| VDD_ESD to Dp cathodes | 1.394 | 2.112 |
| PAD_N to Dn cathodes | 0.548 | 0.854 |
| VSS to Dn anodes | 6.707 | 7.702 |
| VDD to the clamp drains | 0.118 | 0.171 |
| VSS to the clamp sources | 0.076 | 0.118 |

With the level's estimates raised to those figures (Rdp 3.5, Rdn 8.6 ohm),
the tlp bench at tt on the capacitance-only extraction read +4.09 V and
-5.11 V against the 3.6 V rows.

Cause:
- Magic models the well. Each diode's well-side terminal (Dp's n-well, Dn's
  p-well) is joined to the two neighbouring ties by resistors of about the
  well sheet times the 0.52 um centre spacing over the stripe, 93.85 ohm a
  side for a Dn stripe and 23.08 for Dp at nominal. In parallel these are
  4.76 ohm of Dn's 6.7 ohm and 0.84 ohm of Dp's 1.39 ohm (read from the
  unreduced .res.ext). The layout script counted the well across the
  0.27 um gap only, 2.97 and 0.46 ohm.
- The rest of VSS to Dn (1.94 ohm nominal) is the tie side: the tie licons,
  the li and the single-cut via stacks. In the .res.ext each well link ends
  on one node at the top end of its tie, from which resistors of 238 ohm fan
  out to points along the tie 0.68 um apart, so the current also runs along
  the tie before it leaves it.
- The kit's high-corner contact figures are 1.4 to 3.3 times the nominal
  ones (p+ licon 840 against 585 ohm, mcon 23 against 9.3, via1 15 against
  4.5), and the script used the nominal figures at every corner.

Fix: the estimates now stand at or above the high-corner RC extraction, and
tests/test_protection_estimates.py extracts the drawn core in CI and checks
them. Because the extraction already holds a well term, the gap formula is
not added on top of it. On the well side the larger of Magic's own links and
the gap formula at the high corner counts, so a layout on which Magic's links
read below the gap formula still gets the formula. The ladders were then
redrawn to bring the figures down (doc/esd_sizing.md).

Result: with 28 Dp and 21 Dn stripes, two-cut tie stacks every 2 um, five
tie fingers and a 4500 um clamp, the same script reads Rdp 1.987, Rdn 4.333,
Rbus_vdd 0.130 and Rbus_vss 0.090 ohm at the high corner, and the level holds
2.0, 4.35, 0.15 and 0.1 ohm. The clean-clone CI run of revision b343b8d
reads the pulse rows at +3.39 V and -3.26 V worst (ss_cold) on the
capacitance-only extraction with those estimates.
