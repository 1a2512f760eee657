# Trigger leaked 4 uA at ff_hot

The first leakage run at ff_hot read 4.0 uA against the 1 uA limit. The third
inverter's 200 um pfet at L = 0.15 um, off while powered, leaked 5.6 uA on its
own at fast and 85 C.

Fix: every pfet of the trigger that is off when powered has L = 0.25 um or
more. The trigger and clamp now leak 0.041 uA at ff_hot.
