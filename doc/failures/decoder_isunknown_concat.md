# Decoder bench counted every output as unknown

The first run of the decoder bench counted 55,357 unknown outputs after reset
in 55,427 checks, while every comparison with the model passed. The bench
tested both outputs at once with `$isunknown({REPLICA_EN, LNA_OFF})`. Icarus
Verilog 13 returns 1 for `$isunknown` of a concatenation of nets even when
both nets are known: in a scratch module, two wires driven with 0 and 1 gave 1
together and 0 each on their own.

Fix: each output is tested with its own `$isunknown`. The count then read 0.
With the reset taken out of the output flops in a scratch copy of the RTL it
read 65, so the check still catches a real unknown.
