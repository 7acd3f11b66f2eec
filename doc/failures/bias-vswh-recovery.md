# VSWH recovers slowly after a full-scale step

## Seen
Scratch transient on the savtx_swbias schematic at tt, ss_cold and ff_hot, with 1 pC drawn from
VSWH in 2 ns (the charge of 127 switch gates rising to VSWH). The first cut was a pfet_01v8_lvt
follower (W=1 L=0.35, gate at VSSA) fed by a fixed 40 uA PMOS pull-up, with 15 pF of MIM. VSWH
drooped by 76 to 96 mV and came back within 10 mV only after 275 ns.

## Cause
The pull-up current is fixed, and the small follower runs in strong inversion, so it keeps
sinking most of the 40 uA while VSWH is low. The net recharge current is a fraction of the
pull-up, and the tail decays with C/gm of the follower, about 50 ns.

## Fix
The follower (MF) is now a wide pfet_01v8_lvt (W=80) near weak inversion, so it lets go at a small
droop. Its gate is driven from a level shifter, a switch replica at five times the switch density
in series with a diode of the follower's kind, so VSWH still tracks the switch source. The gate of
the pull-up (MPU) is coupled to VSWH through 5.5 pF of MIM and biased through 100 kohm, so a droop
raises the pull-up current to about 95 uA for the length of the step. VSWH has 11 pF. The same step
now gives 89 to 111 mV of droop and recovery within 10 mV in 28 ns at every corner.

This is still slower than the 10 ns that the settling budget gives VSWH. Replacing 1 pC within
10 ns needs about 100 uA on average, while the 0.11 mW budget allows about 60 uA for the whole
block. The item stays open until the dac bench shows whether the output settles with it.
