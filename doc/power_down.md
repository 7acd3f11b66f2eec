# Power-down

PD is an input of savtx_core and savtx_iq at VDDL's level, and high is off. In power-down the
reference, the trim legs, the manifold and the switch bias carry no current, the clock tree and
the decoder's clock stop, and no current reaches the outputs. Leaving power-down is a start-up of
the whole bias, and the wake row times it up to the channel's full scale.

## What PD does

| Block | In power-down | Devices |
|---|---|---|
| op-amp bias core | VPB to VDDA, VNB to VSSA | MPDB, MPDN |
| op-amp start-up | XS held at VSSA, released when PD falls | MPDS |
| op-amp output | XO1 to VSSA (MN3 off), VBPREF to VDDA | MPDO, MPDU |
| reference devices, copy legs, MTB, MBP | off with VBPREF at VDDA | none added |
| trim leg | VBN and VBNC to VSSA | MPDN, MPDC |
| manifold rows | VBP and VBC to VDDA, so the unit sources are off | MPDP, MPDC |
| switch bias | VPD to VDDA, so MPA and MPU are off | MPDG |
| clock | kit clock gate at the root, enable from PD on VDDL | xclockgate, xclockenable |

The clock gate (sky130_fd_sc_hd__sdlclkp_1 with its scan enable low) drives both the row clock
tree and the DCLK delay chain. Its latch takes the enable only while CLK is low, so the gated
clock stops after a whole high phase and never leaves a runt edge. In power-down CLKL and DCLK
stay low, so the latches are transparent on the decoder's held outputs and the decoder keeps its
registers. The gate adds 0.07 to 0.20 ns to CLKL and DCLK alike, and the distance between their
rising edges moved by at most 3 ps (design runs of savtx_clkdata alone at the three corners), so
the hold margin at the latches is unchanged. The scan version is used because with
sky130_fd_sc_hd__dlclkp_1 the whole DAC's operating point at ss_cold went to gmin stepping.

MS1 pulls the start-up node XS up whenever the bias stops (review finding 15), so inside
power-down MS3 would pull VPB low against MPDB. MPDS holds XS at VSSA instead. When PD falls MPDS
lets go, MS1 pulls XS up, MS3 kicks VPB, and MS2 releases XS once VNB is up. MPDN empties VNB in
power-down, so even after a 0.1 us pulse MS2 cannot hold XS low and the kick fires on every exit.
MS1's 0.5 to 0.9 uA through MPDS is most of the current in power-down.

savtx_refdev is unchanged. With VBPREF at VDDA its devices carry no current, and VBCREF rests
near VDDA less a threshold.

## How PD reaches the analog blocks

savtx_core and savtx_iq pass PD through two kit inverters (sky130_fd_sc_hd__inv_1) on VDDA and
VSSA, which give the analog blocks PD and PDB at VDDA's level. We took kit cells rather than a
buffer of our own because:

- the PMOS pull-ups need PDB at VDDA's level to be fully off while the DAC runs, and a VDDL-level
  PDB would leave them leaking whenever VDDL sits below VDDA.
- PD is static, so the cells never switch while the DAC runs and put no edge on VDDA.
- the kit's cells come drawn and characterised, where a buffer of our own would be one more leaf
  cell to draw.

The first inverter's input is at VDDL's level. Every corner holds VDDL equal to VDDA. With VDDL
lower than VDDA by more than the hvt PMOS threshold that inverter would draw current, and this
was not simulated. The clock gate's enable is made on VDDL by its own inverter in savtx_clkdata.

| Cell | New ports, after the old ones | Level |
|---|---|---|
| savtx_core, savtx_iq | PD | VDDL |
| savtx_channel | PD, PDB | VDDL, VDDA |
| savtx_clkdata | PD | VDDL |
| savtx_ref, savtx_opamp | PD, PDB | VDDA |
| savtx_trimleg | PD | VDDA |
| savtx_manifold_row, savtx_swbias | PDB | VDDA |

Every bench ties PD to ground and PDB to its supply.

## Switch sizes

The switches are standard-Vt devices 0.42 or 1 um wide and 0.5 um long. In power-down MPDS holds
XS at 1.3 mV against MS1's 0.54 uA at tt, and at 2.1 mV against 0.85 uA at ff, 85 C. The largest
leakage that another switch holds its node against is 1.9 nA (MPDO at ff, 85 C). While the DAC
runs each switch leaks at most 4.5 pA at ff, 85 C (MPDN on VBN) into a node that carries
microamperes, and together they moved the loop's phase margin by 0.002 deg.

## Wake

Two additions keep the wake inside its limit.

Slew boost. In power-down CC holds the whole supply, and leaving it the op-amp must slew VBPREF
down by about 1.1 V through CC on a tail of 4 uA (2.4 uA at ss). With only the switches, the
reference current alone took 8.7 us to come within 1 % at ss_cold, -40 C. MBD, 0.42/1 lvt on
VBPREF, and MBN on VNB detect a reference far from its current. XB then falls and MBS joins MBT
(about 6 uA, on VPB) to the tail. Once settled MBD could carry three to seven times MBN's current,
so XB sits 40 to 150 mV below VDDA and the boost is off (operating points at tt, ss_cold and
ff_hot, -40 and 85 C). Every gate of the boost is small, because in design runs a detector of
1/10 on VBPREF cost 0.17 deg of phase margin and a 30/4 boost device on VPB delayed the start-up
after a supply ramp by 0.4 us.

XT start-up (review row 44). MTB's 0.47 uA charges the gates of 72 trim units. After 20 us in
power-down XT had sagged by 0.16 V, and at trim code 0 a row's current then took more than 15 us
to come within 1 % (design run at tt with the switches alone). MKN, 1/3.5 on VBN, feeds about
0.5 uA through the mirror MKM and MKP into XK against MKD, 1/2 on XT. While XT is low MKF charges
it. At XT's final value MKD would carry 1.5 to 1.9 times MKP's current, so the kick stops some
tens of millivolts short and MTB settles the rest. MKP takes its current from VBN, because a copy
of MTB on VBPREF cost 0.23 deg of phase margin, and a fixed pull-up in its place carried 95 % of
MKD's current at ff, -40 C. The remaining tens of millivolts, charged by MTB alone, set the
wake at code 0. MPDK keeps the kick off in power-down.

## Results

The pd bench (bench/pd.sp, bench/measure/pd.tcl) holds the bias section as the start-up bench
does, with the trim at code 0, the two PD inverters, and savtx_clkdata with its tree and buffers
unloaded. The operating point is taken in power-down. PD falls, the bias runs for 15 us, and
pulses of 20, 1 and 0.1 us follow, each with 15 us awake. A 20 MHz clock runs over the last 2 us
of the 20 us pulse, and the current is averaged over its last microsecond, 19 to 20 us after PD
rises. The wake is read on row 0's cascodes, which carry the current of its replica units and so
follow the channel's full scale, against the row current before the first pulse.

Design runs on the schematic (`signoff sim signoff/savtx.toml pd --samples 0`, eight runs of
about 37 s each on one core):

| Corner | Temperature | Current in power-down (uA) | VDDA / VDDL / VCCD (uA) | Wake after 20 / 1 / 0.1 us (us) |
|---|---|---|---|---|
| tt | 27 C | 0.713 | 0.590 / 0.122 / 0.000 | 5.75 / 4.70 / 1.39 |
| tt | -40 C | 0.709 | 0.591 / 0.118 / 0.000 | 4.87 / 4.68 / 1.28 |
| tt | 85 C | 0.696 | 0.570 / 0.126 / 0.001 | 6.68 / 5.03 / 1.62 |
| ss_cold | -40 C | 0.425 | 0.328 / 0.096 / 0.000 | 6.40 / 5.55 / 1.71 |
| ss_cold | 85 C | 0.466 | 0.364 / 0.101 / 0.000 | 7.77 / 5.25 / 1.93 |
| ff_hot | -40 C | 1.134 | 0.985 / 0.149 / 0.001 | 3.72 / 3.69 / 0.95 |
| ff_hot | 85 C | 1.168 | 0.968 / 0.193 / 0.008 | 5.82 / 4.33 / 1.37 |

The limits are 5 uA at tt, printed at ff_hot, and a wake of 10 us. The same runs print the
decoder's leakage from the kit's Liberty beside the simulated current: 0.48 uA at ff_hot and
0.0002 uA at tt. The 20 us pulse sets the wake everywhere, 7.77 us at ss_cold, 85 C at the
worst. With the trim at code 63 the same deck read 3.16 us at tt and 4.74 us at ss_cold, 85 C,
so code 0 starts slowest. With tests/faults/pd_startup_free.patch applied to a copy of the tree
the current in power-down read 126.6 uA at tt.

The bias benches on the schematic of this change, against the CI run of d220ccc:

| Row | CI of d220ccc | This change |
|---|---|---|
| Phase margin, tt / ss_cold / ff_hot | 78.8 / 82.3 / 74.2 deg | 78.817 / 82.265 / 74.206 deg |
| Step overshoot, tt / ss_cold / ff_hot | 0.003 / 0.021 / 0.000 % | 0.003 / 0.021 / 0.000 % |
| Start-up, tt / ss_cold / ff_hot | 1.58 / 2.37 / 1.50 us | 1.668 / 2.152 / 1.507 us |
| Pair's phase margin, ff_hot | 68.8 deg | 68.829 deg |
| Pair's step overshoot, ff_hot | 0.755 % | 0.763 % |

The boost also fires after a fast supply ramp, while the bias core starts, and the reference
then overshoots a little further. The start-up row's worst figure fell, while tt and ff_hot rose
by 0.09 and 0.01 us. The pair's step overshoot at ff_hot, -40 C moved with MBD's gate: a 4 fF
capacitor on VBPREF alone moved it from 0.756 to 0.764 % in a design run.

A static run at tt on the schematic read the same full scale as the same tree without this
change (1.274568 against 1.274576 mA, 1.27478 against 1.274797 mA at code 0) and a DNL of 0.00439
against 0.00397 LSB.

## Not run or open

- The current in power-down leaves out the switch array (127 latches and drivers on VDDL and
  VSWH) and the decoder, which is co-simulated and draws nothing. The decoder's leakage is only
  printed beside it.
- VSWH comes back within 10 mV of its final value 9.5 to 12.6 us after PD falls from a 20 us
  pulse (design runs at tt 27 and 85 C and ss_cold -40 and 85 C), later than the full scale,
  because RPU and CPU filter VPU. Until then the off switches' gates sit low. The wake row reads
  the full scale only.
- The bench holds no source array, as the start-up bench, so the row lines' gate load is missing.
- The goal of half the wake limit is met at -40 C on tt and ff_hot only.
- Mismatch was not run on either detector. MKD against MKP is about 5 % (one sigma, from the
  kit's coefficients), against a ratio of at most 0.67.
- The trim search and its rows, the dac, ripple and model benches and the pair's transient were
  not run again. While the DAC runs the kick draws about 1 uA and the boost's detector 0.6 to
  2.3 uA from VDDA, and MKF leaks under 1 fA into XT.
- The start-up after a supply ramp gains the XT kick too, but row 44's figure was not run again.
- The whole DAC's operating point became harder to find. No single addition causes it: in
  operating-point decks at ss_cold each of the PD switches, the PD inverters, the boost with the
  kick, and the scan clock gate converged alone, while all of them together needed gmin stepping
  until bench/gen_core_nodeset.tcl typed nodesets for the PD nets and the stopped clock tree.
  With them the static bench at ss_cold converged directly without mismatch and at seeds 1 to 6
  (three runs in 382 s against 375 s before this change), but at tt it still takes gmin stepping
  (159 s against 128 s), and dropping the PD nets' nodesets cures tt and breaks ss_cold.
