# Trim leg

Each channel of the I/Q pair takes its bias from its own trim leg (xschem/savtx_trimleg.sch). The
leg holds the PMOS copy of the reference and the cascoded NMOS diode that makes VBN and VBNC for
that channel's manifold, and its 6-bit trim sets the share of the copy current that reaches the
diode. The reference PMOS, its cascode bias and the op-amp stay in savtx_refdev and savtx_ref and
are shared by both channels. The single DAC is the same circuit with one leg at mid code.

## How the trim works

The copy leg (four 10/10 lvt devices on VBPREF, cascoded from VBCREF) delivers 40 uA into node
VBN. Below it the diode (four 8/1 cascodes on VBNC over four 15.28/4 devices) takes what the trim
units leave. The 63 trim units, each two nfet_01v8 of W = 1 um and L = 17.5 um in series, sit beside
the diode's lower devices. Bit k joins its 2^k units to node XN through one NMOS switch (MSW) while
TRIM k is low, so a higher code takes less current away from the diode and full scale rises with the
code. While TRIM k is high a second switch (MSD) holds the bit's drains at VSSA, so no node floats.
Mid code 32 joins 31 units.

The units are not gated from VBN. They mirror a small diode of nine identical units (MTR and MTRL)
that carries 0.47 uA from one lvt device of W/L 0.95/20 on VBPREF. A unit then carries a fixed
fraction of the copy current whatever the code, so the diode current falls by the same amount at
every step and the transfer is straight. The first version gated the units from VBN. Its steps
grew by 15 % across the code range, because the diode's share follows 1 / (diode plus units), and
the unit's share of the diode moved by 21 % from ss to ff with the two devices' lengths
(failures/trim-span-slow.md). With the bias diode the step still moves by about 12 % from ss to
ff, with the lvt bias device against the copy.

| Block | Devices | Reason |
|---|---|---|
| copy | MCOPY1 to 4, 10/10 lvt; MCOPYC1 to 4, 4/0.5 lvt | as the reference, so the channel's current follows IREF |
| diode | MNC1 to 4, 8/1; MND1 to 4, 15.28/4 nf=2 | a row device's density less the 31 units of mid code |
| trim units | MTU, MTL: 63 x 2 in series, 1/17.5 | 0.134 % of full scale a unit at ss, 0.13 % +- 0.05 % at every corner |
| trim bias | MTB 0.95/20 lvt; MTR, MTRL: 9 units | sets the unit current from VBPREF |
| switches | MSW and MSD, 1/0.5 nfet, two a bit | the bit's drains to XN, or to VSSA |
| inverters | MIP 1/0.15, MIN 0.5/0.15 | the bit's level on VDDL, inverted for MSW |
| VBNC bias | MBP 5/10 lvt, RN, MNY 8/4 | as the single DAC had it |

## Sizing from the kit's mismatch

A step must stay within 0.13 % +- 0.05 % of full scale in every seed, so the bit-5 transition,
where 32 units replace 31, is the one to size for. Its error is the sum of 63 independent unit
errors, sqrt(63) = 7.9 times one unit's. With sigma(Vth) = 3.356 mV um / sqrt(W L) for nfet_01v8,
a unit of 1 x 35 um reads 0.57 mV. The units run in moderate inversion, and a mismatch run at ss,
27 C (seed 3, all 63 units on, scratch deck of the slice) read a one-sigma spread of 0.84 % between
units. The bit-5 step then carries 6.6 % of a step at one sigma, 0.009 % of full scale, against a
tolerance of 0.05 %. Units at the copy leg's current density would carry about 0.4 step at one
sigma there (design review, finding 16).

The NMOS side was chosen because nfet_01v8 matches 3.2 times better than pfet_01v8_lvt per square
root of area, and because the op-amp then sees the same gate load at every code.

## Results

Figures from the trim search (bench/trim.sp, bench/measure/trim.tcl) on the pair's DC slice with
the extracted source arrays and the other blocks from their schematics, searched at 27 C and 1.8 V
on each corner's process. The CI figures are in the datasheet.

The search aims both channels at the mean of their untrimmed full scales. Of the five codes of each
channel nearest that target it sets the pair that keeps the larger of two ratios smallest: the
full-scale voltage difference over 0.1 % and the difference of the gain that a full-scale tone sees
over 0.2 % (60 dB of image). The tone's gain weighs each unit by sqrt(1 - x^2), where x is the sine's
value at which the unit switches. The two gains differ by each channel's own linearity, and at ss
seed 8 they differed by 0.17 %: a search on the full scale alone left 0.04 % of full scale and an
image of 59.5 dB, while this search leaves 0.09 % and 0.08 % and an image near 67 dB.

Design runs of the committed trim leg (`signoff sim signoff/savtx.toml trim --corner C --samples N`,
extracted source arrays, other blocks schematic, at the design of commit 2bda8e6):

| Figure | Limit | ss_cold, 10 seeds | ff_hot, 3 seeds |
|---|---|---|---|
| Difference before trim | printed | 0.30 to 1.97 % | 0.35 to 2.02 % |
| Difference after trim, 27 C | 0.1 % | 0.010 to 0.061 % | 0.001 to 0.067 % |
| Difference with the codes held, worst of two ends | 0.3 % | 0.035 to 0.171 % | 0.042 to 0.101 % |
| Largest step | 0.18 % | 0.138 to 0.159 % | 0.155 to 0.177 % |
| Smallest step | 0.08 % | 0.112 to 0.128 % | 0.125 to 0.143 % |
| Smaller half span | 4 % | 4.09 to 4.18 % | 4.60 to 4.68 % |
| Image at the corner's temperature | 50 dB | 57.7 to 79.2 dB | 64.0 to 70.7 dB |
| Image at 27 C | 60 dB | 63.8 to 91.5 dB | 64.8 to 81.0 dB |

The span at ss is the tightest margin (2 %), and the largest step at ff the next (1.7 %). Both
move with the step size, which MTB sets, so a larger span costs step margin at ff and the
reverse.
