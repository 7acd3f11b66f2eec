# Corner crossings

The locked corners tie process, supply, temperature and the passives together. The slow corner
ss_cold is ss at 1.62 V and -40 C with res and cap high, and the fast corner ff_hot is ff at 1.98 V
and 85 C with res and cap low. The specification's ranges (1.62 to 1.98 V, -40 to 85 C, ss, tt
and ff, res and cap low to high) also allow crossings that CI never runs. We run the benches at
four of them, outside CI.

The figures come from two designs, and every table says which:

- The loop, refstep and startup benches, and the pair benches loop_iq and refstep_iq, were run on
  the schematics of commit 8faa190. There the reference is split into savtx_refdev (the reference
  PMOS and its cascode bias) and savtx_trimleg (the PMOS copy, the cascoded NMOS diode and its
  6-bit trim). The trim units mirror a bias diode of nine units of their own, fed by MTB (0.95/20
  lvt on VBPREF), and the MSD switches hold the drains of switched-off units at VSSA.
  The single-DAC benches hold the trim at mid code 32 (TRIM5 high).
- The dac, ripple and static benches were not rerun. Their figures, and the sections on static
  linearity, mismatch, the worst corner and the 1 ms ramp, are still those of the schematic of
  commit 3a9597b, which predates the extracted source array, the later unit sources and the trim
  leg.

All figures are from schematics with the kit's models and the estimated wire loads of their
design. None is from the model or from an extracted layout.

## Crossings

| Name | Process | VDDA, VDDL, VCCD | Temperature | res, cap | Set by |
|---|---|---|---|---|---|
| X1 | ss | 1.62 V | 85 C | high | signoff, ss_cold with `--at temp=85` |
| X2 | ff | 1.62 V | -40 C | low | signoff, ff_hot with `--at` for vdd, vddl and temp |
| X3 | ss | 1.62 V | -40 C | low | hand-edited deck |
| X4 | ff | 1.98 V | 85 C | high | hand-edited deck |

X1 is slow and hot, X2 is fast and cold at the low supply, and X3 and X4 put the passives of one
extreme against the transistors of the other. We checked the first line of every run's `run.sp`
("run at ss, 1.62 V, 85 C, res high, cap high" and so on), the `.temp` line and the `.param vdd`
lines.

## Commands

The runs at X1 and X2 are signoff runs from the project root, one `--out` folder a run. The five
bias decks do not use `vddl`, and signoff refuses a parameter that a deck never reads, so they
take `--at vdd` and `--at temp` only. Their trim legs run their logic from VDDA. At X2 signoff
still writes ff_hot's `.param vddl=1.98` into the deck, where nothing reads it.

```
signoff sim signoff/savtx.toml BENCH --corner ss_cold --at temp=85 --out FOLDER
signoff sim signoff/savtx.toml BENCH --corner ff_hot --at vdd=1.62 --at temp=-40 --out FOLDER
```

BENCH is loop, refstep, startup, loop_iq and refstep_iq.

signoff fixes res and cap with each corner, so X3 and X4 were run by hand. For each bench we
copied `run.sp` and `cells.spice` from the signoff run folder of X1 (for X3) or X2 (for X4), and
`spice/.spiceinit` from its out folder, into a folder of our own, edited the header lines below
and ran

```
SPICE_USERINIT_DIR=FOLDER/spice ngspice -b run.sp > run.log
cd PROJECT_ROOT && SIGNOFF_DIR=FOLDER tclsh bench/measure/refstep.tcl
cd PROJECT_ROOT && SIGNOFF_DIR=FOLDER tclsh bench/measure/startup.tcl
```

with the post script of the bench (refstep and refstep_iq both use the first). The loop and
loop_iq benches have no post script, and their figure is the line that the deck prints. The decks
of one bench differ between X1 and X2 only in these header lines.

| Line | X3 (from X1) | X4 (from X2) |
|---|---|---|
| first line (a comment) | "run at ss, 1.62 V, -40 C, res low, cap low" | "run at ff, 1.98 V, 85 C, res high, cap high" |
| `continuous/parameters_res_*.spice` | high to low | low to high |
| `continuous/parameters_cap_*.spice` | high to low | low to high |
| `rescap/res_*__cap_*.spice` and `rescap/res_*__cap_*__lin.spice` | high to low | low to high |
| `.temp` | 85.0 to -40.0 | -40.0 to 85.0 |
| `.param vdd` (twice) | 1.62, unchanged | 1.62 to 1.98 |

The hand method was checked by running the X1 loop deck unedited in the same way. It gave the
phase margin of the signoff run exactly (83.626 degrees).

For the trim's end codes we edited a scratch copy of the run folder once more: the TRIM0 to TRIM5
pins of every `xtrim` line (both lines in the startup deck, `xtrim_i` and `xtrim_q` in the
refstep_iq deck) were all tied to 0 for code 0 and all to the deck's VDDA node for code 63. The
copies that read VBN added `print v(vbn)` after the operating point of the loop deck, or saved
`v(vbn_fast)` and `v(vbn_slow)` in the startup deck and wrote them with `wrdata`. The committed
decks were not touched.

## Results at commit 8faa190

All rows are met at every crossing. Figures are from the schematics of commit 8faa190 with the
trim leg at mid code 32, from the runs above.

| Bench | Figure | Limit | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|
| loop | `pm_deg` | at least 55 deg | 83.6 | 74.0 | 70.8 | 86.0 |
| refstep | `overshoot_pct` | at most 5 % | 0.021 | 0 | 0.000 | 0.047 |
| startup | `ready_us` | at most 20 us | 2.367 | 0.601 | 1.058 | 2.620 |

Their other printed figures follow. At every crossing `ready_us` is that of the 100 ns ramp.

| Figure | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| loop `ugf_hz` | 2.79e5 | 6.15e5 | 6.48e5 | 2.54e5 |
| loop `dc_gain_db` | 68.8 | 75.7 | 76.3 | 67.1 |
| refstep `overshoot_up_pct` | 0.015 | -0.001 | -0.001 | 0.031 |
| refstep `overshoot_down_pct` | 0.021 | 0 | 0.000 | 0.047 |
| startup `ready_slow_us` (10 us ramp) | 1.745 | 0.514 | 0.409 | 2.139 |
| startup `opamp_bias_ua` | 1.688 | 1.960 | 1.839 | 1.786 |
| startup `reference_final_fast_ua` | 39.998 | 39.998 | 39.998 | 40.003 |

The first trim leg (the working tree after commit b4b001a, without the units' own bias diode)
read a phase margin about 0.2 degrees higher at every crossing, and overshoot and `ready_us`
within 0.001 % and 0.009 us of these.

The schematic of 3a9597b read these three figures at the same crossings:

| Figure | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| loop `pm_deg` | 83.8 | 74.2 | 71.0 | 86.1 |
| refstep `overshoot_pct` | 0.023 | 0 | 0.000 | 0.048 |
| startup `ready_us` | 2.198 | 1.018 | 1.086 | 2.729 |

The loop and the step response are those of 3a9597b to within 0.2 degree and 0.002 %. The lowest
phase margin is still at X3 and the largest overshoot and the slowest start-up at X4. The
start-up time moved by up to 0.42 us (at X2) and stays far inside its 20 us.

## Trim end codes

Each figure was rerun at trim codes 0 and 63 at its worst crossing (the loop at X3, refstep and
startup at X4), from scratch copies of the hand-edited decks above. Schematic, commit 8faa190.

| Bench | Crossing | Figure | Code 0 | Code 32 | Code 63 |
|---|---|---|---|---|---|
| loop | X3 | `pm_deg` | 70.7728 | 70.7728 | 70.7728 |
| refstep | X4 | `overshoot_pct` | 0.047 | 0.047 | 0.047 |
| startup | X4 | `ready_us` | 2.620 | 2.620 | 2.621 |

The loop and the step response do not move in their printed digits, and the start-up time moves
by 1 ns. The code only steers the units' current between the NMOS diode and VSSA, and the gates
on VBPREF and VBCREF are the same at every code. The trim does reach VBN: in the operating point
of the X3 loop deck VBN read 0.7220, 0.7247 and 0.7274 V at codes 0, 32 and 63.

The copies of the start-up deck that also wrote VBN ran at X4, the worst crossing of `ready_us`,
and at X1, with code 0 also at X2 and X3 (the X1 and X2 copies from the signoff run folders).
The table gives VBN's final value and the time after the end of each ramp from which it stays
within 1 % of it, beside the deck's own `ready_us` (the reference current).

| Crossing | Code | VBN final | VBN, 100 ns ramp | VBN, 10 us ramp | `ready_us` |
|---|---|---|---|---|---|
| X4 | 0 | 0.633 V | 8.23 us | 3.85 us | 2.620 |
| X4 | 32 | 0.638 V | 2.00 us | 1.55 us | 2.620 |
| X4 | 63 | 0.641 V | 1.42 us | 0.96 us | 2.621 |
| X1 | 0 | 0.665 V | 9.15 us | 5.98 us | 2.367 |
| X1 | 32 | 0.669 V | 1.08 us | 1.11 us | 2.367 |
| X1 | 63 | 0.673 V | 1.30 us | 0.72 us | 2.359 |
| X2 | 0 | 0.690 V | 0.50 us | 0.49 us | 0.601 |
| X3 | 0 | 0.722 V | 0.74 us | 0.33 us | 1.058 |

At code 0 on the hot crossings VBN now settles well after the reference current. Every unit then
takes current from the NMOS diode, and the units follow their bias diode (node XT in
savtx_trimleg), whose gates (72 units of two 1/17.5 devices) are charged by MTB alone. In a copy at
X4 that also wrote XT, XT stood at 0.30 V 2.5 us into the run and came within 0.1 mV of its final
0.633 V at about 25 us, while VBN fell from 0.643 V to 0.633 V. With the first trim leg, VBN at X4
and code 0 was within 1 % of its final value from 1.43 us after the 100 ns ramp. The longest time
now, 9.2 us at X1, is inside the 20 us of the start-up row, but no bench judges VBN or the settling
of full scale after start-up, and `ready_us` reads only the reference current.

## Pair benches

loop_iq and refstep_iq hang the I and Q trim legs of the pair on one reference. loop_iq holds two
copies of this bias section, one with both trims at code 0 and one with both at code 63, and
prints the worse copy. refstep_iq holds one copy with trim I at code 0 and Q at code 63.
Schematic, commit 8faa190.

| Bench | Figure | Limit | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|
| loop_iq | `pm_deg` | at least 55 deg | 80.1 | 68.7 | 65.2 | 82.9 |
| refstep_iq | `overshoot_pct` | at most 5 % | 0.012 | 0.833 | 4.576 | 0.034 |
| refstep_iq | `overshoot_up_pct` | | 0.008 | 0.005 | 3.138 | 0.021 |
| refstep_iq | `overshoot_down_pct` | | 0.012 | 0.833 | 4.576 | 0.034 |

The two copies of loop_iq gave the same phase margin at every crossing, and at X3 scratch copies
of refstep_iq with both trims at 0 and both at 63 read the same overshoots as the committed deck.
The second trim leg on VBPREF and VBCREF costs 3.1 to 5.6 degrees of phase margin against the
single DAC's loop. At X3 that leaves 65.2 degrees, and the pair's reference current, which settles
without overshoot in the single refstep deck at X3, undershoots after the falling VREF step to
39.815 uA about 0.55 us after the edge: 4.6 % of the 4 uA step, against a limit of 5 %. After the
rising step it peaks at 44.124 uA (3.1 %). No other figure at commit 8faa190 comes as close to
its limit. With the first trim leg, and the deck's two copies at codes 0 and 63, the same crossing
read 4.108 %, and X2, the other crossing with low passives, read 0.442 % against 0.833 % now. The
same deck at the locked corner ss_cold, which differs from X3 only in its high passives, read 0 %
at -40 C (`signoff sim signoff/savtx.toml refstep_iq --corner ss_cold --at temp=-40`). The low
passives make the difference, and CI never runs ss transistors with them.

## Figures from 3a9597b

Not rerun at commit 8faa190. These runs used the commands above with BENCH set to dac, ripple
and static (static with `--samples 0`) at commit 3a9597b, with `--at vddl=1.62` added at X2, and
X4 also set `.param vddl` to 1.98 V by hand. The power limit applies at tt only and is shown for
comparison. The DNL and INL limits belong to the mismatch rows, and these runs have no mismatch.

| Bench | Figure | Limit | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|
| static | `ifs_ma` | 1.2319 to 1.3081 mA | 1.2684 | 1.2689 | 1.2669 | 1.2769 |
| static | `ifs_zero_ma` | 1.2319 to 1.3081 mA | 1.2684 | 1.2689 | 1.2669 | 1.2769 |
| static | `dnl_lsb` | 0.5 LSB (mismatch row) | 0.0461 | 0.0750 | 0.0028 | 0.0012 |
| static | `inl_lsb` | 1.0 LSB (mismatch row) | 0.0442 | 0.0755 | 0.0027 | 0.0049 |
| dac | `error_lsb` | at most 0.5 LSB | 0.0012 | 0.00024 | 0.00036 | 0.0037 |
| dac | `settle_ns` | at most 40 ns | 4.61 | 3.24 | 3.63 | 5.14 |
| dac | `power_mw` | at most 6 mW (tt) | 3.04 | 3.05 | 3.04 | 3.79 |
| ripple | `ripple_mv` | at most 2.5 mV | 0.394 | 0.392 | not run | not run |
| ripple | `rejection10_db` | at least 30 dB (stretch) | 73.9 | 68.1 | not run | not run |

The dac bench converted all 45 codes of its sequence at every crossing. Its other printed figures
and the static bench's operating point at code 127 follow, also from 3a9597b.

| Figure | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| `hold_ns` (budget at least 1 ns) | 3.22 | 2.78 | 3.32 | 2.26 |
| `vswh_droop_mv` | 41.3 | 40.8 | 46.7 | 58.4 |
| `power_vccd_mw` | 0.012 | 0.012 | 0.012 | 0.020 |
| `iref_ua` | 39.998 | 39.998 | 39.998 | 40.003 |
| `vsd_src_v` | 0.527 | 0.457 | 0.408 | 0.589 |
| `vsd_cas_v` | 0.478 | 0.588 | 0.456 | 0.902 |
| `vsd_sw_v` | 0.320 | 0.361 | 0.543 | 0.192 |
| `vswh_v` | 1.016 | 0.854 | 1.078 | 0.795 |

On that design the slowest settling, largest VSWH droop and smallest hold margin were at X4, and
the on switch had its least VSD there (0.19 V), with full scale and linearity still well inside
their limits. Full scale at the crossings lay between the nominal figures of ss_cold (1.2668 mA)
and ff_hot (1.2775 mA) below.

## Static linearity at the row boundaries (3a9597b)

At X1 and X2 the nominal DNL and INL are 20 to 30 times those of the other crossings. The error
sits on the first code of a row (16, 32, ... 112) and is undone on the next code, so it is a
single code off by up to 0.075 LSB. At those codes fifteen column lines fall while a row line
rises, the output swings by about 50 mV and returns, and the bench's loose tolerances
(`reltol=2e-3`, `trtol=30`) leave the time points inside the averaging window scattered by up to
2 mV (half an LSB).
We reran the same decks by hand with `.option klu trtol=7 reltol=1e-4`, as a check of the bench
and not as a figure for any row.

| Run | `dnl_lsb` bench | `dnl_lsb` tight | `inl_lsb` bench | `inl_lsb` tight | `ifs_ma` change |
|---|---|---|---|---|---|
| X1 | 0.0461 | 0.0011 | 0.0442 | 0.0023 | 0.00003 mA |
| X2 | 0.0750 | 0.0049 | 0.0755 | 0.0052 | under 0.00001 mA |
| ss_cold, seed 6 | 0.0320 | 0.0316 | 0.2924 | 0.2923 | under 0.00001 mA |
| ss_cold, seed 7 | 0.0309 | 0.0308 | 0.3406 | 0.3458 | under 0.00001 mA |

The error at X1 and X2 is numerical and small against the limits. At ss_cold the mismatch figures
move by about 0.005 LSB at most, so the 40 seeds of CI are not distorted. A tight run takes about 9
minutes against 2 to 3.

## Mismatch, seeds 1 to 10 (3a9597b)

The static bench ran with mismatch at tt, ff_hot and ss_cold, seeds 1 to 10 at each, from the
project root at commit 3a9597b. Each run also makes the nominal run of its corner.

```
signoff sim signoff/savtx.toml static --corner tt --samples 10 -j 3 --out /tmp/cross/s_mc_tt
signoff sim signoff/savtx.toml static --corner ff_hot --samples 10 -j 3 --out /tmp/cross/s_mc_ff
signoff sim signoff/savtx.toml static --corner ss_cold --samples 10 -j 3 --out /tmp/cross/s_mc_ss
```

Figures from the schematic of 3a9597b. Full scale is in mA, DNL and INL in LSB.

| Seed | `ifs_ma` tt | `ifs_ma` ff_hot | `ifs_ma` ss_cold | `dnl_lsb` tt | `dnl_lsb` ff_hot | `dnl_lsb` ss_cold | `inl_lsb` tt | `inl_lsb` ff_hot | `inl_lsb` ss_cold |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 1.2704 | 1.2775 | 1.2668 | 0.0003 | 0.0002 | 0.0018 | 0.0006 | 0.0015 | 0.0022 |
| 1 | 1.2758 | 1.2816 | 1.2740 | 0.0205 | 0.0175 | 0.0253 | 0.1130 | 0.0986 | 0.1346 |
| 2 | 1.2748 | 1.2820 | 1.2716 | 0.0159 | 0.0136 | 0.0194 | 0.1044 | 0.0873 | 0.1340 |
| 3 | 1.2806 | 1.2879 | 1.2773 | 0.0160 | 0.0135 | 0.0201 | 0.0878 | 0.0734 | 0.1105 |
| 4 | 1.2762 | 1.2827 | 1.2729 | 0.0188 | 0.0161 | 0.0235 | 0.0577 | 0.0527 | 0.0661 |
| 5 | 1.2596 | 1.2671 | 1.2558 | 0.0166 | 0.0139 | 0.0214 | 0.0690 | 0.0628 | 0.0784 |
| 6 | 1.2613 | 1.2685 | 1.2573 | 0.0252 | 0.0213 | 0.0320 | 0.2334 | 0.1979 | 0.2924 |
| 7 | 1.2595 | 1.2668 | 1.2548 | 0.0251 | 0.0216 | 0.0309 | 0.2842 | 0.2469 | 0.3406 |
| 8 | 1.2741 | 1.2805 | 1.2707 | 0.0244 | 0.0208 | 0.0301 | 0.2208 | 0.1877 | 0.2759 |
| 9 | 1.2629 | 1.2699 | 1.2592 | 0.0163 | 0.0138 | 0.0208 | 0.1082 | 0.0907 | 0.1372 |
| 10 | 1.2690 | 1.2775 | 1.2640 | 0.0231 | 0.0194 | 0.0296 | 0.1398 | 0.1150 | 0.1788 |

| Corner | `ifs_ma` range | Closest to a limit | `dnl_lsb` worst | `inl_lsb` worst |
|---|---|---|---|---|
| tt | 1.2595 to 1.2806 | 0.0275 mA below the upper limit (seed 3) | 0.0252 (seed 6) | 0.284 (seed 7) |
| ff_hot | 1.2668 to 1.2879 | 0.0202 mA below the upper limit (seed 3) | 0.0216 (seed 7) | 0.247 (seed 7) |
| ss_cold | 1.2548 to 1.2773 | 0.0229 mA above the lower limit (seed 7) | 0.0320 (seed 6) | 0.341 (seed 7) |

A seed moves full scale by nearly the same amount at every corner, and the corner shifts the
whole set. Against tt, ff_hot reads 0.006 to 0.009 mA higher and ss_cold 0.002 to 0.005 mA lower.
The ss_cold range agrees with the 40 seeds of the full-scale slice in design runs (1.2520 to
1.2775 mA).

## Worst corner (3a9597b)

ss_cold is the worst corner for DNL and INL. The same seed is worst at each corner, and ss_cold
reads about 20 % above tt and 40 % above ff_hot in INL.

For full scale ss_cold is not the worst corner. The nominal full scale is 0.3 % low at ss_cold
and 0.6 % high at ff_hot, so the margin on the upper side at ff_hot (0.0202 mA, seed 3) is smaller
than the margin on the lower side at ss_cold (0.0229 mA, seed 7) over the same ten seeds. The
fullscale_mc row runs its 40 seeds at ss_cold only, so the upper side of the limit at ff_hot is
judged on the nominal run alone. If the 40 seeds at ff_hot spread as far as the slice's 40 seeds
do at ss_cold, the highest would be near 1.289 mA, still about 0.02 mA inside the limit.

## Start-up from a 1 ms ramp (3a9597b)

The start-up bench of commit 3a9597b was run once at tt, 27 C, with the slow copy's ramp set to
1 ms and the run to 1.05 ms (`.tran 50n 1.05m uic`, the deck of `signoff sim signoff/savtx.toml
startup --corner tt` edited by hand, then `bench/measure/startup.tcl`). The reference current was
within 1 % of 40 uA from 666 us on, at 1.20 V of VDDA, so `ready_slow_us` read 0.000 after the
end of the ramp. The 100 ns copy in the same run read 1.500 us.

## Not run

- The dac, ripple and static benches at commit 8faa190, at any crossing. Their figures above are
  from 3a9597b.
- The ripple bench at X3 and X4, on either design.
- The pair's whole-DAC bench (iq), and the model, trim, decoder and flow benches, at any crossing.
- Trim codes other than 0, 32 and 63, the single DAC's end codes at crossings other than the worst
  of each figure, and VBN at codes 32 and 63 at X2 and X3.
- Crossings with tt process or nominal passives, the sf and fs processes, and the other
  supply and temperature pairs (for example ss at 1.98 V or ff at 1.98 V and -40 C).
- Mismatch at the crossings, and more than ten seeds at tt and ff_hot.
- The extracted source array, at any crossing.

## Run times

Wall-clock times of one run, with other work sharing the machine. The first five rows are from
commit 8faa190, the rest from 3a9597b.

| Bench | Time a run |
|---|---|
| loop | 2 to 5 s |
| refstep | 12 to 16 s |
| startup | 51 to 93 s |
| loop_iq | 13 to 19 s |
| refstep_iq | 29 to 43 s |
| static (3a9597b) | 2.2 to 2.7 min |
| static, tight tolerances (3a9597b) | 8.6 to 9.4 min |
| dac (3a9597b) | 6.3 to 7.0 min |
| ripple (3a9597b) | 5.5 to 5.6 min |
| static, 10 seeds and nominal, 3 at a time (3a9597b) | 9.9 to 10.3 min |
