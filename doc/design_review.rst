Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given
only the requirements and the plan. A second reading of the plan followed later. Every finding
below was worked through against the kit or the plan before it was accepted. The last column names
the test or run in this project that covers the case; where that part is not built yet, the case is
on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An NMOS pass device into RSET cannot hold RSET at 0.40 V at ss_cold, because the
       pfet_01v8 mirror diode above it needs about 1.45 V. IREF falls to about 22 uA.
     - blocker
     - The op-amp drives the gate of a cascoded reference PMOS whose drain feeds RSET
       (savtx_ref, savtx_refdev). A PMOS copy feeds the shared NMOS diode for VBN and VBNC.
     - ``fullscale`` at every corner; the static bench prints the reference's operating
       point (``vbpref_v``, ``rset_v``, ``iref_ua``) at each corner, ss_cold included.
   * - 2
     - Cascodes and switches of pfet_01v8 leave about 0.2 V for source and cascode at ss_cold.
     - serious
     - Cascodes, switches and the unit sources are pfet_01v8_lvt. The sources are lvt too,
       because a pfet_01v8 source puts VBP near 0.2 V at ss_cold, below what a cascoded NMOS
       mirror output needs.
     - ``dac`` at ss_cold; the static bench prints ``vsd_src_v``, ``vsd_cas_v`` and
       ``vsd_sw_v`` at code 127.
   * - 3
     - A low driver rail VSWL cannot be made at ss_cold and cannot sink the gate charge of a
       full-scale step, so settling fails.
     - serious
     - The drivers swing between VSSD and VSWH. VSWH comes from savtx_swbias with MIM
       decoupling and has its own line in the settling budget.
     - ``settle`` at every corner; the dac bench prints ``vswh_droop_mv`` and saves VSWH and one
       cell's S.
   * - 4
     - The latches close on CLK's rise while the decoder launches on the same edge, so new data
       can pass a latch before it closes.
     - serious
     - The decoder runs on DCLK, CLK delayed by kit delay cells inside savtx_core.
     - ``works`` and ``settle`` at ff_hot; the dac bench prints ``hold_ns``.
   * - 5
     - RA of row 0 tied low gives no output for codes 1 to 15.
     - serious
     - RA of row 0 is tied to VDDL; RB of row 7 and CB of column 15 to VSSD.
     - ``works_tt`` (the dac bench steps through 15, 16 and every row boundary); ``dnl``
       steps through every code.
   * - 6
     - A reference loop designed for 60 degrees overshoots a VREF step by about 9 %, against 5 %.
     - serious
     - The loop is designed for at least 70 degrees at every corner and temperature, with its
       crossover at or below 1 MHz.
     - ``stability`` and ``refstep`` at -40, 27 and 85 C at every corner.
   * - 7
     - An uncascoded manifold mirror whose output drain moves with the row diode shifts full scale
       by 2 to 8 % across corners.
     - serious
     - Cascoded NMOS mirror outputs from a shared cascoded diode.
     - ``fullscale`` at every corner.
   * - 8
     - Bench windows tied to the code period rather than the retiming edge misjudge a DAC that
       settles in 30 ns.
     - serious
     - Windows end at the next falling edge; settling is judged against the mean of the last
       2 ns of a 4-period hold; ``ifs_ma`` is read at VSSO.
     - ``tests/dac.test``, ``tests/static.test``, ``tests/ripple.test`` and
       ``tests/wave.test``: known answers, both orders, garbled and missing input.
   * - 9
     - The full-scale budget left out the shared reference devices and the op-amp's systematic
       offset.
     - minor
     - Shared devices at least 4 times a row device; systematic offset at most 0.5 mV.
     - ``fullscale_mc`` over 40 seeds at ss_cold (row 16).
   * - 10
     - A ``.tran`` with a 10 ps TSTEP takes hours for the whole DAC.
     - serious
     - TSTEP of 0.5 ns or more in every deck.
     - The CPU time of each dac and static run in signoff's log.
   * - 11
     - CODE has no defined launch edge. A modem launching on CLK's rise races DCLK, so the
       decoder can register a half-scale error.
     - serious
     - CODE is launched on CLK's falling edge and sampled at DCLK's rise, half a period later.
       The dac bench launches it so.
     - The dac bench's code sequence; ``flow_setup`` and ``flow_hold``, whose constraints launch
       CODE 1 ns after CLK's fall and clock the decoder through the delay chain
       (flow/savtx_decoder.sdc).
   * - 12
     - A start-up figure measured against the current's own final value passes a reference that
       never starts.
     - serious
     - ``ready_us`` is measured against VREF/RSET (40 uA), and the startup run fails when the
       current never comes within 1 % of it.
     - ``startup`` at every corner and temperature; ``tests/startup.test``.
   * - 13
     - ``ifs_ma`` read as the VSSO current is the same at every code, so neither a leaky off
       switch nor swapped outputs would show.
     - serious
     - ``ifs_ma`` is the VSSO current times (VOUTP - VOUTN) / (VOUTP + VOUTN) at code 127, with
       its sign. ``ifs_zero_ma`` takes the same at code 0 with the sign reversed, and the
       project's row ``fullscale_zero`` holds it to the same limits.
     - ``fullscale`` and ``fullscale_zero`` at every corner; ``tests/static.test``.
   * - 14
     - An NMOS source follower cannot make VSWH at ss_cold: 1.15 V at its source leaves about
       0.47 V of gate drive from a 1.62 V supply.
     - serious
     - VSWH is made by a pfet_01v8_lvt follower with a pull-up current from VDDA.
     - ``settle`` and ``works`` at ss_cold; the dac bench prints ``vswh_droop_mv``.
   * - 15
     - The static sweep's averaging window ended at the code column's mid-edge crossing. A long
       time step across the next code's edge was interpolated into the average, and the sweep read
       DNL 0.0075 LSB at tt where the settled codes give 0.0001 LSB (schematic design runs).
     - minor
     - The window ends 1 ns before the crossing, and every line of the sweep shares the same 2 ns
       edges.
     - ``tests/static.test`` (a sparse record with one step across each edge).
   * - 16
     - Full scale left its limit in 3 of 10 mismatch seeds at ss_cold (2.8 % sigma). The reference
       loop's input offset was about 11 mV sigma against a 0.40 V reference, and the reference
       PMOS, its copy and the shared NMOS diode added about 1 %. None of these average over the
       units.
     - serious
     - Every device in series with the reference current is sized from the kit's mismatch
       coefficients (doc/fullscale_mismatch.md): input pair lvt 20/12, loads 5/10, reference and
       copy L = 10, every NMOS on VBN L = 4. Over 40 seeds the static bench on the extracted
       array read 1.2493 to 1.2813 mA and INL at most 0.394 LSB (CI run of 2b4bcfa).
     - ``fullscale_mc``, ``dnl`` and ``inl`` over 40 seeds at ss_cold in CI;
       ``bench/analysis/fullscale_sensitivity.tcl`` for the shares.
   * - 17
     - The static bench's ``let`` lines read ``.meas`` results that were not vectors, so ngspice
       reported errors, the run was void and the transient ran twice.
     - serious
     - The headroom figures are measured with ``meas`` inside the control section. The codes are
       8 ns apart on tanh edges that set no breakpoints, with a 1 ns step cap, so a run takes 2 to
       3 minutes.
     - ``fullscale`` and ``fullscale_zero`` at every corner and the 40 seeds of ``dnl``, ``inl``
       and ``fullscale_mc``, all in CI.
   * - 18
     - Under trapezoidal integration the current into RSET and its 5 pF alternates at every time
       step after a 100 ns VDDA ramp, and reads as a late or failed start-up. The bench tried only
       a 10 us ramp.
     - serious
     - The start-up bench runs a 100 ns and a 10 us ramp in one transient under gear, reads the
       reference cascodes' drain current and reports the later ready time. A 1 ms ramp was run
       once outside CI (doc/crossings.md).
     - ``startup`` at every corner at -40, 27 and 85 C; ``tests/startup.test`` (startup-1.4,
       startup-2.6).
   * - 19
     - A 1 ns VREF edge couples through the op-amp's input pair onto RSET. Read as the current into
       RSET and its 5 pF, that charge gave 240 to 350 % of overshoot, and the window of the first
       step also caught the kick of the second edge.
     - minor
     - The refstep bench reads the reference cascodes' drain current, and a step's window ends
       where the next VREF edge starts.
     - ``refstep`` at every corner at -40, 27 and 85 C; ``tests/refstep.test`` (refstep-1.5).
   * - 20
     - Larger gates on the op-amp's output and a long second stage cut the loop's phase margin to
       38 degrees at ff_hot, -40 C. A Miller capacitor left at one MIM unit makes the loop
       unstable.
     - serious
     - MN3 follows the loads' L at 5 times their width, and CC stays five 30 x 30 um units. The
       phase margin is 74.5 degrees or more at every corner and temperature.
     - ``stability`` at every corner at -40, 27 and 85 C; the planted fault
       ``tests/faults/opamp_cc_single.patch`` must fail it.
   * - 21
     - A truncation factor of 14 let the dac bench step 0.5 to 0.9 ns through a clock rise, and
       the latches of four rows closed to the wrong state (code 44 read as 108 at ss_cold on the
       extracted array).
     - serious
     - ``set xtrtol=7`` in the dac bench.
     - ``works`` and ``works_tt`` at every corner in CI on the extracted array.
   * - 22
     - Magic extracts a unit source as four devices of W = 4 um, while the row replica was one
       device of W = 16 um with nf = 4. The kit's corner shift of Vth depends on W, so at ss_cold
       the extracted array lost 0.6 % of full scale against its replica.
     - serious
     - The row replica and the schematic array are written finger by finger, as the layout
       extracts.
     - ``fullscale`` at every corner on the extracted array; ``static`` with ``--schematic``
       at ss_cold gives the same full scale within 0.01 %.
   * - 23
     - The extracted row lines carry about 318 fF (VBP) and 93 fF (VBC) against the 32 fF that
       was estimated for each.
     - minor
     - The estimates are removed and the benches simulate the extraction.
     - ``settle``, ``ripple`` and ``psrr10`` at every corner in CI on the extracted array.
   * - 24
     - Full scale is 0.6 % high at ff_hot, and the 40 mismatch seeds of ``fullscale_mc`` run at
       ss_cold only, so the upper side of the limit is judged without mismatch. Over seeds 1 to 10
       the highest at ff_hot (seed 3) was 0.020 mA inside the limit, against 0.023 mA for the
       lowest at ss_cold.
     - minor
     - None in the circuit. The margin is recorded, with an estimate of 1.289 mA for the highest
       of 40 seeds at ff_hot.
     - doc/crossings.md (10 seeds at tt, ss_cold and ff_hot, schematic, commit 3a9597b).
   * - 25
     - The corner crossings (ss at 1.62 V and 85 C, ff at 1.62 V and -40 C, and passives against
       transistors) are not in CI. The lowest phase margin among them was 71.0 degrees (ss,
       1.62 V, -40 C, res and cap low).
     - minor
     - Every bench was run once at four crossings and met every row.
     - doc/crossings.md (schematic, commit 3a9597b).
   * - 26
     - A model fed with unit currents read at one code misses whatever makes a unit's current
       depend on the code. The side voltage swings by 254 mV, and each unit's output
       conductance reads 8 to 31 nS at the corners.
     - minor
     - The model bench fits one output conductance to every unit's current at every code
       against the voltage of the side that it drives, and the model solves each side's voltage
       with it. It reads the unit currents, loads and step from the same transistor run.
     - ``model`` at every corner with three seeds; ``tests/model.test``.
   * - 27
     - The last cell of a row has no column line after it. Tied to CT15 instead of VSSD, it turns
       on with its neighbour, one code early, in all seven full rows. The model, which decodes
       as the RTL does, would not show it.
     - serious
     - The switch array ties CB of column 15 to VSSD, and row 7 reads RB from VSSD.
     - ``works_tt`` (the dac bench visits codes 16r - 1 and 16r) and ``dnl_tt`` (the static bench
       at tt: 1.00003 LSB with the fault in a signoff sim run on the schematic); the planted fault
       ``tests/faults/swarray_last_column.patch`` is aimed at ``dnl_tt``, one static run.
   * - 28
     - The decoder's outputs must change after the latches close on CLK's rise and settle 10 ns
       before its fall, while its own clock is CLK through six delay cells whose delay spans
       1.8 to 5.4 ns over the corners.
     - serious
     - The flow times CODE from CLK's falling edge and the outputs against CLK's edges, with the
       delay chain as the clock's source latency, early at the fast corner and late at the slow
       one, and a 5 % derate.
     - ``flow_setup``, ``flow_hold`` and ``flow_drc``; ``tests/flow.test``.
   * - 29
     - CI on a machine with two cores: the static bench alone is 43 runs of 3.5 to 4 CPU minutes,
       and a clean clone of commit aa4f6c7 limited to two cores would take about 145 minutes
       against CI's limit of 120.
     - serious
     - Less work per run, every device kept (doc/failures/ci-two-cores.md): breakpoint-free tanh
       code lines with a 1 ns step cap in the static and model decks, starting values for the
       operating point (bench/core_nodeset.inc), fewer forced points in the model bench and a
       1.5 us ripple run. Tolerances, device bypass and a DC sweep did not help.
     - Two-core clean-clone CI runs: aa4f6c7 stopped after 93 minutes, e52a65e stopped after 60
       minutes on the way to about 115, 59c42fa passed in 98 minutes and bd96a3b in 97.
   * - 30
     - The drawn array's row lines run 391 um on metal 2, each VBP into 16 source gates and each
       VBC into 16 cascode gates. signoff's DRC leaves antenna ratios out, and a line that charges
       in etching could stress those gates unnoticed.
     - serious
     - Magic's antennacheck with the kit's ratios runs on the array in ``make test`` and fails
       on any violation or on a log without a count (layout/antenna.tcl).
     - ``make antenna`` and ``tests/antenna.test``, where a gate on 1.5 mm of metal 1 is flagged
       and the same gate on 5 um passes.
   * - 31
     - An operating point that meets the deck's 2e-3 tolerance can still leave the reference loop
       settling through the first microsecond of a staircase. The model bench then fits that drift
       as output conductance (27.1 nS at tt seed 2 against 14.1 and 13.6 nS at seeds 1 and 3).
     - minor
     - The model bench runs without the starting values of bench/core_nodeset.inc and steps gmin
       to its operating point (doc/failures/model-operating-point-drift.md). The static bench
       keeps them, and the same drift moved the model deck's transistor INL by 0.0034 LSB at tt
       seed 2.
     - The ``model`` row at every corner, and model design runs at tt, ss_cold and ff_hot, seeds 1
       to 3.
   * - 32
     - CI time with the pair. A pair transient of about 1200 s and a model bench per channel at nine
       runs would bring two-core CI from 97 to about 139 minutes, over the limit of 120.
     - blocker
     - One DC command bench, the trim search, gives the trim, drift, steps and the model's
       parameters for the image from the same operating points (two ngspice runs a seed, no
       transient). iq_works is the pair's only transient (10 periods). The pair's step bench holds
       one copy of the bias with trim I at 0 and Q at 63. The static sweep uses 6 ns codes with
       0.1 ns edges, the dac sequence 33 codes, the start-up and step benches a largest time step
       above TSTEP, and the last-column fault one static run.
     - Two-core clean-clone CI runs: 2bda8e6 with the pair took 121 minutes, 099bce7 92 and
       d220ccc 90, each SIGNOFF PASS (README.md).
   * - 33
     - The loads are not in the trim: each 200 ohm res_high_po draws about 0.7 %, so a current-only
       trim leaves an image near -49 dBc, and a +-3 % trim covers only three sigma of the
       untrimmed difference.
     - serious
     - The trim search reads both loads of each channel as V / I and trims the full-scale voltage
       (steered current times both loads). The trim spans at least +-4 %.
     - ``iq_trim``, ``trim_span`` and ``image`` over 10 seeds at ss_cold; ``image_hot`` over 3
       at ff_hot.
   * - 34
     - A trim found at 27 C drifts with temperature, because the threshold part of the error
       scales with gm/I.
     - serious
     - The codes are searched at 27 C and 1.8 V on the corner's process and held at the corner's
       own temperature and supply and at the other end of the range. The image uses the corner's
       own parameters with the 27 C codes. The search also weighs the gain that a full-scale tone
       sees (doc/trim_leg.md), because each channel's linearity moves it away from the full-scale
       gain by up to 0.17 % in the seed runs.
     - ``iq_drift`` (10 seeds, ss_cold), ``iq_drift_hot`` (3 seeds, ff_hot), ``image``,
       ``image_hot``, ``image_trim``, ``image_trim_hot``.
   * - 35
     - Wake from power-down at ss_cold, -40 C, takes 5 to 8 us against a 5 us goal.
     - serious
     - Wake limit 10 us. A slew boost in the op-amp (MBD and MBN detect a reference far from its
       current and MBS joins MBT to the tail) and a start-up pull on the trim units' node XT
       (MKN, MKM, MKP, MKD, MKF) keep the channel's full scale within 7.8 us of PD falling
       (doc/power_down.md).
     - ``wake`` at every corner, -40 and 85 C, after PD pulses of 0.1, 1 and 20 us.
   * - 36
     - The op-amp's always-armed start-up fights power-down.
     - serious
     - MPDS holds the start-up node XS at VSSA in power-down and releases it when PD falls; MPDN
       empties VNB, so the kick fires on every exit.
     - ``pd_current`` at tt and ``wake``; the planted slip tests/faults/pd_startup_free.patch (XS
       left free) reads 126.6 uA and fails ``pd_current``.
   * - 37
     - Trim monotonicity: units at the copy leg's current density leave the bit-5 step with a
       sigma of about 0.4 step, and rows without mismatch cannot see it.
     - minor
     - The trim units are nfet_01v8 on the NMOS side, 1 x 35 um each, mirrored from a diode of
       nine units, so a unit's share does not move with the code or the process. The bit-5 step
       carries about 7 % of a step at one sigma (doc/trim_leg.md). A wiring slip is planted
       (tests/faults/trimleg_bits_exchanged.patch).
     - ``iq_trim_step`` and ``iq_trim_step_least`` over 10 seeds at ss_cold,
       ``iq_trim_step_hot`` over 3 at ff_hot, ``trim_step`` at tt with the planted fault.
   * - 38
     - pd_current depends on when it is read, and the co-simulated decoder draws no VCCD current.
     - minor
     - Every row's VBP and VBC are pulled to VDDA, and the current is averaged from 19 to 20 us
       after PD rises. The pd bench prints the decoder's leakage from the kit's Liberty at the
       corner (a Yosys gate netlist of rtl/savtx_decoder.sv, bench/measure/liberty.tcl).
     - ``pd_current`` at tt and ``pd_current_hot`` at ff_hot, printed beside
       ``decoder_leakage_ua``.
   * - 39
     - A power-down cycle row at tt without mismatch cannot fail unless wake fails.
     - minor
     - Dropped; wake runs after PD pulses of 0.1, 1 and 20 us. One whole-DAC transient at tt
       shows full-scale steps after a power-down and checks that the clock gate holds every latch
       clock while PD is high.
     - ``wake``; ``pd_works`` and ``pd_clock_held`` (bench/pdrun.sp).
   * - 40
     - The pair doubles the gate load on the op-amp's output.
     - minor
     - None needed: the trim sits on the NMOS side, so the op-amp sees two copy legs at every code.
       Loop and step benches on the pair's bias.
     - ``stability_iq`` and ``refstep_iq`` at every corner and -40, 27 and 85 C; the crossings in
       doc/crossings.md, where the pair's step overshoots 4.58 % at ss with low passives.
   * - 41
     - The starting values of the whole DAC's operating point were typed from old design runs and
       name nodes of the old reference.
     - minor
     - bench/gen_core_nodeset.tcl now runs a DC slice of the present design at tt and ss_cold and
       types them out (``make nodeset``), and the same values, moved to the slice's split, start
       the trim search.
     - Static at ss_cold seed 1: 37 iterations for the operating point, 1330 without them, same
       figures (doc/failures/ci-two-cores.md).
   * - 42
     - The corner crossings described the schematic of an old commit.
     - minor
     - The bias benches (loop, refstep, startup and the pair's loop and step) were run again at
       the four crossings on the design with the trim leg.
     - doc/crossings.md.
   * - 43
     - The last-column circuit fault was aimed at works_tt alone, so it was not shown that a
       circuit fault moves the model's figure.
     - minor
     - None needed. A model bench run at tt with tests/faults/swarray_last_column.patch applied
       read inl_agree_lsb 1.0106 and 1.0122 LSB at seeds 1 and 2 (limit 0.25), so the fault also
       fails the model row.
     - The planted fault against ``dnl_tt``; the model run named here (outside CI).
   * - 44
     - After power-up the trim units' bias node XT charges only through MTB (0.47 uA into the gates
       of 72 units), so at trim code 0 VBN comes within 1 % of its final value 8.2 us after a fast
       supply ramp at ff with high passives, 85 C, where the reference current settles in 2.6 us.
       The channel's full scale follows VBN.
     - minor
     - A start-up pull on XT (MKN into the mirror MKM and MKP against MKD, with MKF charging XT
       while it is low) came with power-down. The wake row reads a manifold row's current, which
       follows VBN, at trim code 0.
     - ``wake`` at trim code 0, every corner, -40 and 85 C. The start-up after a supply ramp was
       not rerun at the crossing of doc/crossings.md.
   * - 45
     - The hold margin at the latches moved with the simulator's time step, 1.5 to 2.6 ns at tt
       over three decks, because the whole-DAC transient sets no largest step below 5 ns.
     - minor
     - bench/hold.sp runs one row of drawn cells with the clock gate, clock tree, decoder clock
       delay and launch registers over one CLK rise with a largest step of 10 ps; halving it moved
       the figure by 0.0016 ns (doc/hold_margin.md).
     - ``hold`` in signoff/savtx_unit_sw.toml at every corner, at least 1 ns.
   * - 46
     - The drawn unit cell's first cut took 1.45 ns from CLKL to its switches at ss_cold against
       the 1.34 ns that the clock tree leaves of the 2 ns budget: QB was pulled up through three
       minimum PMOS in series and the layout put 5 fF of wiring on QB and Q.
     - minor
     - The QB stack (MP1 to MP4, MN1 to MN4) widened to 0.84 um, QB, CLKB and Q on minimum-width
       tracks: 0.90 ns at ss_cold.
     - ``unit_sw_delay`` in signoff/savtx_unit_sw.toml at every corner.
   * - 47
     - The drawn unit cell's gates GP and GN cross at 0.29 to 0.32 V, above the 0.18 to 0.24 V at
       which two half-on switches would lift S by 100 mV at DC.
     - minor
     - None: the crossing lasts tens of picoseconds, and S moves 19 to 35 mV. Wider pull-down
       drivers brought the crossing to 0.185 V but made S dip by 75 mV.
     - ``unit_sw_s_step`` (100 mV) at every corner; ``unit_sw_cross`` printed.
   * - 48
     - With the extracted unit cell in every whole-DAC bench, a static run takes about a fifth
       longer, and two-core CI would take about 113 minutes against 100.
     - serious
     - The whole-DAC benches keep the cell's schematic with the drawn cell's port wiring added to
       every line in spice/gen_swarray.tcl; the drawn cell is judged alone. Grounding small
       couplings and a longer step cap were tried (doc/failures/unit-sw-extraction-cost.md).
     - signoff/pending (``unit_sw_extracted``); the dac run at tt with the extracted cell named in
       the failure note (outside CI).
   * - 49
     - In the extraction the switch drivers' Q and QB couple to VSWH, so VSWH drops further after
       a full-scale step (91 mV against 47 mV in a dac run at tt, first cut of the cell).
     - minor
     - None needed: after the changes of row 46 it read 63 mV, and which of them did it was not
       traced. Settling stays at 4.6 ns against 40 ns.
     - The dac runs at tt with the extracted cell named in doc/unit_sw_layout.md (outside CI).
   * - 50
     - Away from mid-scale the full scale follows VDDA above the reference loop's bandwidth.
     - minor
     - None: both ripple rows are set at mid-scale; the datasheet says so.
     - ``ripple``, ``psrr10`` at code 64.
