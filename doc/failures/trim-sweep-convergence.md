# The trim search stalled at the fast corner

## Seen
After the trim units moved to a bias diode of their own, the trim search's sweeps at ff started
dynamic gmin stepping at many points: 18 to 20 times in a run where the first version needed 5,
and one condition's sweep took up to 5.7 minutes where it had taken 24 s. Two changes meant to
help made it worse: feeding an off bit's units from VDDA through a switch, and switching the units'
gates between XT and VSSA instead of their drains. Both stepped gmin at points of the 27 C sweep
too, and a run did not finish in 10 minutes.

## Cause
A point that starts from its neighbour must converge in the iterations that the sweep allows, and
three things defeated it. The bias device split into two lvt devices in series (to reach L = 21.5
um, past the kit's 20 um) left a node between them that converged badly at 85 C. An off bit's
drains floated on leakage alone. The VDDA feed and the gate switching moved a node by a volt or
more when a bit changed. In addition, the starting values, linear in the supply through tt and
ss_cold, were extrapolated to 1.98 V at ff_hot.

## Fix
The bias device is one lvt device of W/L 0.95/20. An off bit's drains are held at VSSA by a switch
(MSD), a step of about 0.3 V from XN. The trim slice takes the tt starting values above 1.8 V
(`min(vdd, 1.8)` in bench/trim_nodeset.inc). The held codes are no longer swept: the search sweeps
the 64 codes at 27 C in one ngspice run, and a second run solves each held condition once at the
codes found. A run takes about 50 s at tt and 80 s at ff_hot (signoff sim, no mismatch).
