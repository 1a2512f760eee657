# Powered pulse run on past its falling edge stalled

The tlp_powered bench used to stop at 125 ns, before the pulse's falling
edge. Run on to 3.13 us for the release rows, it failed or stalled on that
edge (120 to 130 ns), where the diodes let go and M1's gate is kicked through
the DC block to about 2.9 V:
- one run of 3.13 us with a 0.2 ns maximum step stopped at ff_hot with
  "timestep too small" at 129.6 ns (abstol 1e-7);
- with a 0.5 or 1 ns maximum step the negative run at ss_hot and tt went on
  for more than ten minutes on the schematic, where 0.2 ns takes seconds;
- Gear integration at 0.5 ns failed at ff_cold.

The node named at every failure was the branch of the 0 V source on the
LNA_OFF pin's inverters in benches/mode_pins.sp, a PWL that stepped to the
pin's level at 1 ns. No bench drives that pin high through mode_pins, and
with a DC source the stall and the failure went away, where `rshunt=1e12`
and `gmin=1e-10` each cured one corner and broke another.

Fix: the LNA_OFF input of mode_pins is a DC source, like the replica input.
Each polarity of the powered bench runs twice from the operating point: the
first run stops at 125 ns with the 0.2 ns step and gives the peak and drive
figures, the second runs to 3.13 us with the same step and gives the release
rows. On the schematic every run then finishes at the five corners. The
positive peak moved by up to 17 mV with the source change (3.754 to 3.771 V
at tt, 4.064 to 4.080 V at ff_cold), which is how far the edge's peak moves
with the time points; the same size of shift came with abstol 1e-6.
