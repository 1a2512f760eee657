# Bias switch too slow at ss_cold

At ss_cold the pfet threshold is 1.0 to 1.13 V, so the pfet half of the bias
transmission gate is off at the 0.85 V bias and only the nfet conducts, near
its own threshold. With an nfet of 8 um M1's gate was still 6 mV short after
1.5 us, and the LNA current 8 % low.

Fix: the nfet of the bias switch is 64 um (32 fingers). The gate is within
1 mV by 800 ns. The pfet mirror feeding VCAS was widened from 16 to 32 um at
the same time, which raised its output margin at ss_cold from 80 to 120 mV.
