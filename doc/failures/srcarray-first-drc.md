# Source array: first drawing failed DRC

## Seen
The first run of `signoff run signoff/savtx_array.toml --only drc,lvs` on the drawn array matched
in LVS but failed DRC. Magic reported 5400 li.3 and 2520 li.c2 spacing errors and 104 met1.1 width
errors, and the kit's KLayout deck 180 li.3 and 208 m1.1 errors. They sat beside the cascode's
guard ring in every site and at the gate ties of every dummy site.

## Cause
- The local interconnect tie between the two guard rings stopped 0.085 um short of the cascode's
  ring. The generator draws the ring's contact from 0.88 to 1.05 um beside the cascode's centre,
  and the tie had been drawn to 1.135 um, as if 1.05 um were the contact's centre.
- The metal 1 ties from the dummies' gate pads to their stripes overlapped the pad by about
  0.06 um and ended 0.135 um short of its far edge. The corner where tie and pad meet left a
  diagonal neck of 0.11 um, under the 0.14 um width of metal 1. A tie could not be wider,
  because the pad's contact begins 0.06 um inside its end.

## Fix
The ring tie now runs to the cascode ring's outer edge, 1.05 um from the cascode's centre. Both
gate ties now cover the full height of the gate pad, so tie and pad share a 0.23 um edge. The next
run was free of DRC errors in both decks, with LVS still matching.
