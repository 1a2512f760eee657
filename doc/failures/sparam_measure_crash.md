# S-parameter measures crashed ngspice

`meas sp ...` lines after an `sp` analysis made ngspice 45 exit with a
segmentation fault before printing anything. Without the measures the same
deck ran.

Fix: the sparam bench writes the four S-parameters with `wrdata`, and
`umbgate.post_sparam` takes S21, the worst S11, K and delta from that file.
The post script fails on a missing or short file, so a crash can't pass.
