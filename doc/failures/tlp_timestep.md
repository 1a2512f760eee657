# Pulse runs stopped on a time step too small

Once the core had one VSS and the pad diodes grew to 14 and 10 stripes, the
unpowered pulse run stopped with "timestep too small" at every corner. The
node named first was M1's source, then, with the source coil returned to the
core's VSS, the replica gate (MRG), and with a looser voltage tolerance alone,
the Dp group's node at the start of the edge. MRG and the other mode nodes
are held only by 1 Mohm and by junctions to a VSS that now sits 0.1 V above
the chip ground during the pulse, so they carry femtoamps on tiny capacitance.

Fixes:
- The source coil returns to the core's VSS, where the LNA's ground really
  is, so M1's source and body no longer differ by the rail drop.
- The tlp bench runs with `vntol=1e-4` and `reltol=3e-3`. At tt the run with
  `vntol=1e-4` alone converged and read 3.1096 V and 3.0547 V for the two
  peaks, against 3.1095 V and 3.0545 V with both options, so the looser
  relative tolerance moves the peaks by less than 1 mV.

Gear integration converged neither faster nor at all within ten minutes at
ss_cold, and `rshunt`, `gmin`, `abstol` and a shorter maximum step did not
help.

## Newton iterations on the flat top

On the extracted core the tlp bench took 22.7 minutes at tt
(`signoff sim signoff/umbgate.toml tlp --corner tt --samples 0`), and the
clean-clone sign-off needed a 110-minute limit for it. ngspice's `rusage`
on the schematic deck, stopped at 30 ns, showed the cause: 31,296 Newton
iterations for 672 accepted time points, about 45 a point once the pulse
reaches its flat top (108 iterations up to 9 ns, 950 up to 20 ns, 11,136 up
to 25 ns). The iteration count did not move with `itl4`, with any one block
taken out, or with `rshunt` or `vntol`; it fell with the absolute current
tolerance, which by default asks every node for a picoamp of balance:

| abstol | iterations to 30 ns | vpad_pos_peak_v |
|---|---|---|
| 1e-12 (default) | 31,296 | 3.10965 V |
| 1e-9 | 16,205 | 3.10962 V |
| 1e-8 | | 3.10961 V (whole bench) |
| 1e-7 | 1,686 | 3.10971 V |
| 1e-6 | 673 | 3.10960 V |

Fix: the tlp and tlp_long benches run with `abstol=1e-7`, a tenth of a
microamp against the 0.5 A pulse. The whole tlp bench on the schematic at tt
went from 47 s to 1.5 s, with both peaks within 0.2 mV (3.10965 and 3.05469 V
before, 3.10971 and 3.05452 V after). On the extracted core at tt it went from
22.7 minutes to 48 s, with 3.1101 and 3.0546 V before and 3.1102 and
3.0545 V after. The review figure vdd_peak_v is not steady under any of these
settings: it read 1.44 to 1.54 V with abstol from 1e-9 to 1e-7 and with other
step options, so it is a rough figure only.
