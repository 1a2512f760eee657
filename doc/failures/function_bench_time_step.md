# Function bench tone undersampled

The first function bench saved data from 2.99 us (`tran` with a start time)
and forced fine steps with a breakpoint pulse of zero width. ngspice took only
581 points over the last 40 ns, about 70 ps apart, and `linearize` then
interpolated from the unsaved ramp, so the source read -0.97 V before the tone
began and the tone amplitude read 5 % low.

Fix: the breakpoint pulse has a 3 ps flat top, which ngspice does honour (a
point every 2 to 3 ps once the tone starts, coarse steps during the ramp), the
run saves only five nodes from zero, and `umbgate.post_tone` resamples the
window of 61 whole periods itself. The whole bench takes about 9 s at tt.
