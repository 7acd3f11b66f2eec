# Corner crossings

The locked corners tie process, supply, temperature and the passives together. The slow corner
ss_cold is ss at 1.62 V and -40 C with res and cap high, and the fast corner ff_hot is ff at 1.98 V
and 85 C with res and cap low. The specification's ranges (1.62 to 1.98 V, -40 to 85 C, ss, tt
and ff, res and cap low to high) also allow crossings that CI never runs. We ran every bench once
at four of them, outside CI, and the static bench with mismatch at three locked corners.

Every figure in this note is from the schematic of commit 3a9597b, with the kit's models and the
estimated wire loads of that commit. None is from the model or from an extracted layout. Later
commits, which simulate the extracted source array and change the unit sources, are not covered.

## Crossings

| Name | Process | VDDA, VDDL, VCCD | Temperature | res, cap | Set by |
|---|---|---|---|---|---|
| X1 | ss | 1.62 V | 85 C | high | signoff, ss_cold with `--at temp=85` |
| X2 | ff | 1.62 V | -40 C | low | signoff, ff_hot with `--at` for vdd, vddl and temp |
| X3 | ss | 1.62 V | -40 C | low | hand-edited deck |
| X4 | ff | 1.98 V | 85 C | high | hand-edited deck |

X1 is slow and hot, X2 is fast and cold at the low supply, and X3 and X4 put the passives of one
extreme against the transistors of the other. We checked the first line of every run's `run.sp`
("run at ss, 1.62 V, 85 C, res high, cap high" and so on), the `.temp` line and both `.param vdd`
and `.param vddl` lines, and the supply that the runs report (`vdda_end` of the static bench and
the clock amplitude of the dac bench).

## Commands

The runs at X1 and X2 are signoff runs from the project root at commit 3a9597b, one `--out`
folder a run. The loop, refstep and startup decks do not use `vddl`, and signoff refuses a
parameter that a deck never reads, so those three take `--at vdd` and `--at temp` only.

```
signoff sim signoff/savtx.toml BENCH --corner ss_cold --at temp=85 --out /tmp/cross/a_BENCH
signoff sim signoff/savtx.toml static --corner ss_cold --at temp=85 --samples 0 --out /tmp/cross/a_static

signoff sim signoff/savtx.toml loop --corner ff_hot --at vdd=1.62 --at temp=-40 --out /tmp/cross/b_loop
signoff sim signoff/savtx.toml refstep --corner ff_hot --at vdd=1.62 --at temp=-40 --out /tmp/cross/s_b_refstep
signoff sim signoff/savtx.toml startup --corner ff_hot --at vdd=1.62 --at temp=-40 --out /tmp/cross/s_b_startup
signoff sim signoff/savtx.toml dac --corner ff_hot --at vdd=1.62 --at temp=-40 --at vddl=1.62 --out /tmp/cross/b_dac
signoff sim signoff/savtx.toml ripple --corner ff_hot --at vdd=1.62 --at temp=-40 --at vddl=1.62 --out /tmp/cross/s_b_ripple
signoff sim signoff/savtx.toml static --corner ff_hot --at vdd=1.62 --at temp=-40 --at vddl=1.62 --samples 0 --out /tmp/cross/s_b_static
```

At X1, BENCH is dac and loop (out folders `a_dac`, `a_loop`) and refstep, startup and ripple (out
folders `s_a_refstep`, `s_a_startup`, `s_a_ripple`).

signoff fixes res and cap with each corner, so X3 and X4 were run by hand. For each bench we
copied `run.sp` and `cells.spice` from the signoff run folder of X1 (for X3) or X2 (for X4), and
`spice/.spiceinit` from its out folder, into a folder of our own, edited the header lines below
and ran

```
ngspice -b run.sp > run.log
cd PROJECT_ROOT && SIGNOFF_DIR=FOLDER tclsh bench/measure/BENCH.tcl
```

The loop bench has no post script, and its figure is the line that the deck prints. The decks of
one bench differ between corners only in these header lines, which we checked by comparing the
decks of X1 and X2.

| Line | X3 (from X1) | X4 (from X2) |
|---|---|---|
| `continuous/parameters_res_*.spice` | high to low | low to high |
| `continuous/parameters_cap_*.spice` | high to low | low to high |
| `rescap/res_*__cap_*.spice` and `rescap/res_*__cap_*__lin.spice` | high to low | low to high |
| `.temp` | 85.0 to -40.0 | -40.0 to 85.0 |
| `.param vdd` (twice) | 1.62, unchanged | 1.62 to 1.98 |
| `.param vddl` (twice, dac and static) | 1.62, unchanged | 1.62 to 1.98 |

The hand method was checked by running the X1 loop deck unedited in the same way. It gave the
phase margin of the signoff run exactly (83.7623 degrees).

## Results at the crossings

All rows are met at every crossing. Figures are from the schematic of 3a9597b, from the runs
above. The power limit applies at tt only and is shown for comparison. The DNL and INL limits
belong to the mismatch rows, and these runs have no mismatch.

| Bench | Figure | Limit | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|
| loop | `pm_deg` | at least 55 deg | 83.8 | 74.2 | 71.0 | 86.1 |
| refstep | `overshoot_pct` | at most 5 % | 0.023 | 0 | 0.000 | 0.048 |
| startup | `ready_us` | at most 20 us | 2.198 | 1.018 | 1.086 | 2.729 |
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
and the static bench's operating point at code 127 follow.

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

The lowest phase margin is at X3 (71.0 degrees), and the slowest settling, largest VSWH droop and
smallest hold margin are at X4. The on switch has its least VSD at X4 (0.19 V), where full scale
and linearity are still well inside their limits. Full scale at the crossings lies between the
nominal figures of ss_cold (1.2668 mA) and ff_hot (1.2775 mA) below.

## Static linearity at the row boundaries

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

## Mismatch, seeds 1 to 10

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

## Worst corner

ss_cold is the worst corner for DNL and INL. The same seed is worst at each corner, and ss_cold
reads about 20 % above tt and 40 % above ff_hot in INL.

For full scale ss_cold is not the worst corner. The nominal full scale is 0.3 % low at ss_cold
and 0.6 % high at ff_hot, so the margin on the upper side at ff_hot (0.0202 mA, seed 3) is smaller
than the margin on the lower side at ss_cold (0.0229 mA, seed 7) over the same ten seeds. The
fullscale_mc row runs its 40 seeds at ss_cold only, so the upper side of the limit at ff_hot is
judged on the nominal run alone. If the 40 seeds at ff_hot spread as far as the slice's 40 seeds
do at ss_cold, the highest would be near 1.289 mA, still about 0.02 mA inside the limit.

## Start-up from a 1 ms ramp

The start-up bench of commit 3a9597b was run once at tt, 27 C, with the slow copy's ramp set to
1 ms and the run to 1.05 ms (`.tran 50n 1.05m uic`, the deck of `signoff sim signoff/savtx.toml
startup --corner tt` edited by hand, then `bench/measure/startup.tcl`). The reference current was
within 1 % of 40 uA from 666 us on, at 1.20 V of VDDA, so `ready_slow_us` read 0.000 after the
end of the ramp. The 100 ns copy in the same run read 1.500 us.

## Not run

- The ripple bench at X3 and X4.
- The model, decoder and flow benches, at any crossing.
- Crossings with tt process or nominal passives, the sf and fs processes, and the other
  supply and temperature pairs (for example ss at 1.98 V or ff at 1.98 V and -40 C).
- Mismatch at the crossings, and more than ten seeds at tt and ff_hot.
- The extracted source array, at any crossing.

## Run times

Wall-clock times of one run, with other work sharing the 8 cores.

| Bench | Time a run |
|---|---|
| loop | 1 to 3 s |
| refstep | 5 to 8 s |
| startup | 23 to 28 s |
| static | 2.2 to 2.7 min |
| static, tight tolerances | 8.6 to 9.4 min |
| dac | 6.3 to 7.0 min |
| ripple | 5.5 to 5.6 min |
| static, 10 seeds and nominal, 3 at a time | 9.9 to 10.3 min |
