# Model bench: G doubled at one seed

## Seen
In the two-core CI run of commit 59c42fa the model bench fitted a unit output conductance G of
27.1 nS at tt seed 2, where seeds 1 and 3 gave 14.1 and 13.6 nS, and its INL agreement was
0.0071 LSB against 0.0036. The off units' currents at that seed rose by 3 nA over the first 40
codes of the staircase and fell back by the end, which the slope against the side voltage read as
conductance.

## Cause
The operating point is only as good as the 2e-3 tolerance of the deck. Started from
bench/core_nodeset.inc, the operating point of tt seed 2 left the reference loop off balance, and
RSET moved by 0.11 mV through the first microsecond of the staircase (0.40100, 0.40110 and
0.40100 V at 0, 300 and 1000 ns). Without the starting values the same seed steps gmin to an
operating point from which RSET stays within 0.1 uV over the whole staircase. We read this from
scratch copies of the model deck with the reference voltages saved, at tt seeds 1 and 2.

## Fix
The model bench runs without the starting values. Design runs of the model bench (schematic with
the extracted array, scratch clone of the fix) then gave

| Corner | G, seeds 1 to 3 | inl_agree_lsb, seeds 1 to 3 |
|---|---|---|
| tt | 14.1, 13.8, 13.5 nS | 0.0036, 0.0036, 0.0037 |
| ss_cold | 10.3, 10.6, 10.9 nS | 0.0026, 0.0025, 0.0031 |
| ff_hot | 28.1, 27.7, 27.3 nS | 0.0078, 0.0080, 0.0076 |

Each run steps gmin for its operating point, which cost 9 and 14 s at tt seeds 1 and 2 with four
runs sharing the machine. At ff_hot the runs stepped gmin before too, and read the same figures.

The static and dac benches keep the starting values, since their two-core time depends on them.
The same drift moved the transistors' INL at tt seed 2 by 0.0034 LSB (0.3079 with the starting
values, 0.3114 without), so the static figures may carry an error of that order. Seeds 1 and 2 of
the static bench at ss_cold read the same DNL, INL and full scale with and without them, to
0.0001 LSB and 0.000003 mA.
