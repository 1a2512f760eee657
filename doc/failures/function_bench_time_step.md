# Function bench tone undersampled

The first function bench saved data from 2.99 us (`tran` with a start time)
and forced fine steps with a breakpoint pulse of zero width. ngspice took only
581 points over the last 40 ns, about 70 ps apart, and `linearize` then
interpolated from the unsaved ramp, so the source read -0.97 V before the tone
began and the tone amplitude read 5 % low.

Fix: the breakpoint pulse has a 3 ps flat top, which ngspice does honour (a
point every 2 to 3 ps once the tone starts, coarse steps during the ramp), the
run saves only five nodes from zero, and `umbgate.post_tone` resamples the
window of 61 whole periods itself. The whole bench took about 9 s at tt on
the schematic.

On the extracted core the same bench took about 10 minutes a corner, most of
it in the 12,000 points of the last 30 ns. The pulse train now has a 40 ps
period, which forces a point every 10 ps (41 a period of the tone). Against
the 2.5 ps points the gain reads 0.03 dB lower on the schematic (14.351
against 14.383 dB at tt, 12.854 against 12.888 dB at ss_hot), and the
extracted core at tt reads 13.162 against 13.196 dB in 1.8 minutes instead of
10 (`signoff sim signoff/umbgate.toml function --corner tt --samples 0`).
The coarser steps damp the tone a little, so the figure errs low.
