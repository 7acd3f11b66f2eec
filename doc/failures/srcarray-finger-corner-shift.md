# Extracted array lost 0.6 % of full scale at ss_cold

## Seen
Static bench at ss_cold on the extracted array: full scale 1.2588 mA against 1.2668 mA on the
schematic array, while tt agreed (1.2703 against 1.2704 mA). Design runs of commit 436c663.

## Cause
Magic extracts each unit source as four devices of W = 4 um, one a finger, while the schematic
and the row replica in savtx_manifold_row had one device of W = 16 um with nf = 4. The kit's
corner shift of Vth is scaled by a factor that depends on the device's own W, so at ss the
extracted units moved away from the replica that sets their gate voltage. At tt that shift is
zero, which hid the difference.

## Fix
The schematic array and the row replica are written finger by finger, four devices of
W = 4 um, L = 4 um a unit, as the layout extracts. Full scale at ss_cold is now 1.2667 mA on the
extracted array and 1.2668 mA on the schematic. LVS still matches, because parallel devices are
merged before sizes are compared.
