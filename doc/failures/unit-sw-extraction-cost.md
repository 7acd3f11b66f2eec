# The extracted switch cell does not fit the two-core CI budget

## Seen
With the drawn unit switch cell as a leaf with its layout key in signoff/savtx.toml, all 127
instances in the dac, static, ripple and model benches are Magic's extraction of the cell (24
devices and 133 capacitors, 125 of them between two nets). Run by run against the schematic cell
(signoff sim, no mismatch):

| Run | Schematic cell | Extracted cell, first cut | Extracted cell, QB stack widened |
|---|---|---|---|
| static, tt | 122 s | 153 s | 144 s |
| static, ss_cold | 130 s | 148 s | |
| dac, tt | 315 s | 378 s | 366 s |

The two-core CI run of d220ccc took 90 minutes, and its run folders add up to 10510 s of one core,
5449 s of them in the 43 static runs, 1646 s in the nine model runs, 1194 s in the three dac runs,
757 s in the three ripple runs and 316 s in the pair's transient. A fifth more on those runs is
about 1900 s of one core, or 16 minutes on two cores, before the power-down benches, the hold bench
and the cell's own configuration (about 750 s more). That is about 113 minutes against the budget
of 100.

## Cause
ngspice's accounting of the static run at ss_cold seed 1 (run by hand with signoff's flags, one
core): 5289 transient iterations and 82 s of device loading on the schematic cell, 5685 iterations
and 107 s on the extracted cell. The 17,000 capacitors cost about 4 ms of loading an iteration, and
the slower cell needs 7 % more iterations. Device evaluation and factoring are otherwise the same.

## Tried
- Couplings under 0.3 fF grounded on both nets (49 capacitors a cell in place of 133, the node
  totals kept), substituted by hand into the same run: 145 s against 153 s, codes within
  0.009 LSB. Five per cent is not enough.
- A step cap of 1.5 ns instead of 1 ns in the static deck, extracted cell, ss_cold seeds 1 and 2:
  DNL 0.091 and 0.063 LSB against 0.052 and 0.062, INL 0.291 and 0.206 against 0.231 and 0.154.
  The codes move by up to 0.06 LSB, so the step cap stays.
- The QB stack widened from 0.42 to 0.84 um for the cell's delay row (unit_sw_delay): 144 s against
  153 s at tt, still 18 % over the schematic cell.

The first cut of the cell (1.45 ns from CLKL to the switches at ss_cold) also left the static bench
short of settling in its 6 ns codes: at ss_cold without mismatch every code in a 6 ns slot read
0.02 to 0.025 LSB low and every row's first code, which has 10 ns, read 0.002 to 0.026 LSB high,
so DNL read 0.042 LSB where the schematic cell reads 0.002.

## Fix
The benches of the whole DAC keep the schematic cell, and spice/gen_swarray.tcl adds to each row,
column, clock, S and output line the capacitance that the drawn cell puts on its ports in its
extraction, beside the wiring outside the cells. The drawn cell is judged alone by
signoff/savtx_unit_sw.toml: DRC, LVS, its delay, crossing and S step rows, and the hold bench on
one row of extracted cells. signoff/pending keeps unit_sw_extracted open until a cheaper static
bench makes room for the extraction in every whole-DAC bench.
