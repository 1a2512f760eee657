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
