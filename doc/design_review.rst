Design review table
===================

The findings R1 to R11 below come from the design review of the plan, held before any block was built, and R12 to R16 from its second round after the first drawn cell. A second reading of the plan and the specification gave the cases S1 to S3, and the drawn Vbias generator the faults G1 to G4. For each finding we keep the failing case, its severity, the fix in the design and the test, run or sign-off row that covers it. A row whose cover is still to be built names the planned bench and has its own row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Code 0 to 255 at tt. Each sink returns its channel charge to vbias when its drain rises from 0 V, far more than its overlap charge, and the whole matrix kicks vbias by over 100 mV.
     - high
     - A cancelling hv NMOS in every cell (gate on vbias, source and drain on the inverted enable), a vbias driver of 1 kOhm or less, vcasc decoupled and driven.
     - The start point's one-cell kick transient, with its figures in ``checks.r1_*`` of the start point: 3.044 fC per 6.8/1.5 um sink at tt without cancellation, and within 0.13 fC of zero with it at all three corners. ``test_kick_charge.py`` compares the 3.044 fC with a DC integration of the sink's gate capacitance (3.044 fC). The kick 2 ns after the edge is at most 2.5 mV, but the peak within the first 0.3 ns (up to 42 mV at turn-off) exceeds the 10 mV budget and stands as ``pacsink:budget:kick_peak``. The sizing search's one-cell transient (``pacsink size``) runs 0 to 255 and 255 to 0 at every locked corner with each cell's share of a driver of output resistance r_out, and holds the vbias error 35 ns after the edge, referred to the output, at 0.1 LSB. At the design point of the sizing search (r_out 440 Ohm) that error is 0.096 LSB, and the kick peaks at 46.7 mV with the cancelling device and at 82.4 mV without it (both ff_cold, 0 to 255). Without the cancelling device the slowest 0 to 255 step takes 42.6 ns (ff_cold), against 37.7 ns (ss_hot) with it. ``test_sizing.py`` compares the raw kick of this deck at tt with the start point's kick bench (71.0 against 72.3 mV on, 59.0 against 58.9 mV off). The settling row on 0 to 255 is ``csdac8:spec:settling``. The Vbias generator's own kick rows run the same step on the extracted generator with one extracted cell and 254 current-controlled copies of its gate currents: 1.29 to 2.97 mV up and 0.46 to 1.33 mV down 35 ns after the edge, against 0.4 mV, where the sizing record's schematic runs give 0.16 mV at worst (``signoff run`` at the design point of the live-state repair, every run in the live state). They were traced to the coupling of the drawn cell's switching nets into its core, which the next repair takes up, and the rows stand on the pending list.
   * - R2
     - Code 255 to 0 at tt. The cascode conducts below threshold while it charges its own source, so the output tail falls as 1/t and misses 0.5 LSB at 40 ns.
     - high
     - An lv PMOS in every cell pulls the cascode's source to DVDD while the cell is off.
     - The pull-up is in the icell schematic and layout. The sizing search's one-cell transient runs 255 to 0 at every locked corner with the pull-up in place, and the design point of the sizing search settles from it in 37.5 ns at ss_hot, against 37.7 ns for 0 to 255. The settling row on 255 to 0 waits for the channel (``csdac8:spec:settling``).
   * - R3
     - ss, DVDD 1.08 V. The DVDD-gated switch holds the sink's drain near 0.2 to 0.4 V, so a sink of the first size runs in triode and follows DVDD.
     - high
     - The sink is sized for a drain at least 50 mV above its knee at ss, DVDD 1.08 V, -40 and 125 C. The replica is the same cell on the same DVDD. New binding row supply_dvdd. The switch is in the mismatch budget.
     - The start point's headroom check (``checks.r3_*``: 64.8 mV at -40 C and 53.2 mV at 125 C) and the icell row ``icell_margin`` at every corner and at -40, 27 and 125 C. The Vbias generator's replicas are unit cells on DVDD, and its row ``vbias_supply_dvdd`` moves the full scale by at most 0.059% over DVDD 1.08 to 1.32 V on the extracted cell (ff_cold, -40 C, ``signoff run signoff/csdac8.toml`` at the design point of the live-state repair). supply_dvdd waits for the channel (``csdac8:spec:supply_dvdd``).
   * - R4
     - Static code sweep into 1 kOhm. Each on cell loses current as the output falls, which bows the endpoint INL by R_L N^2 / (4 R_cell).
     - high
     - R_cell of at least 108 MOhm from 0.77 V to 3.63 V at 125 C. Systematic INL split into load bow, ground bow and gradients, 0.4 LSB in all.
     - The start point's output-impedance checks at tt, ss and ff and 125 C, and the icell rows ``icell_zout_0v77``, ``icell_zout_3v3``, ``icell_zout_3v63`` and ``icell_load_bow``. All but the first miss at some corner and stand on the pending list. See the note on R4 below. Three recorded attempts put ``icell_zout_0v77`` out of reach at ff and 125 C (best 32.8 MOhm without a second cascode). The sizing search holds ``load_bow`` (0.15 LSB) and 108 MOhm at each corner's own lowest output over nine DC runs, and its design point gives 0.128 LSB and 112.6 MOhm at worst. inl and linearity_yield wait for the channel.
   * - R5
     - ``pacsink size`` with every row a 10% constraint finds no feasible point and writes nothing.
     - high
     - Margins in each row's own unit, full_scale an objective, the least infeasible point reported with its violated rows and a non-zero exit.
     - ``pacsink size`` keeps each margin in its row's own unit, records full_scale as an objective, and when no point is feasible writes the least infeasible one with its violated rows and exits with status 1. ``test_search.py`` runs a feasible and an infeasible analytic problem through NSGA-II and TPE, and ``test_sizing.py`` runs the command on the real problem and checks the exit and the rows it names. Three runs found no feasible point and named their violated rows. The fourth (the sizing run record, 480 evaluations, seed 1) found its first feasible point at evaluation 209 and wrote the design point.
   * - R6
     - CI on 2 cores. The planned transients and sweeps take 100 to 110 CPU minutes before DRC, LVS and extraction.
     - high
     - KLU, warm DC sweeps, ordered transitions, parallel corners, fault copies through needed stages only, stage times printed and tabled.
     - CI prints every stage's time, and the unit cell's are tabled in the CI figures note (97 s in all on 2 cores). The whole channel's are still to come (``pacsink:cell:csdac8``).
   * - R7
     - Halving the cascode length moves the compliance deviation from 0.21% to 0.29% against a 1% row, so that fault would not be caught.
     - high
     - Two named faults, one against compliance and one against INL. Whatever is not caught is listed as a miss. The cascode is never weakened.
     - Not planted yet (``pacsink:fault:cascode_half_compliance``, ``pacsink:fault:cascode_half_inl``).
   * - R8
     - Sizing for 95% yield gives a 45% chance that the 30-sample row fails.
     - medium
     - Size for 1% failure per sample and hold the behavioural loop to 99%.
     - The start point's sigma target, tested against a hand calculation (``test_sigma_target_by_hand``: 2.308%). The sizing search holds sigma at that target at every DC run, and the design point of the search has 2.18%. A Monte Carlo of one cell with the kit's mismatch sections gives 1.867% over 200 seeds against the start point's 1.945% (the note on the Monte Carlo of the unit cell's mismatch, ``test_montecarlo.py``). The linearity_yield row and the behavioural loop wait for the channel.
   * - R9
     - A slow tail moves a settling reference taken from the end of the window.
     - medium
     - The band is centred on the DC value of the target code, from an operating point in the same bench, after a long hold.
     - ``pacsink.settling`` takes the last exit from the band around the DC value of an operating point, from the 50% point of the data edge. ``test_settling.py`` checks a plain RC step against 6.234 tau, a 1 LSB tail of 200 ns that a reference from the last 5 ns of a 60 ns window calls settled at 6.8 ns while the DC value gives 138.6 ns, cases just past the band, garbled waveforms, and a real ngspice RC step within 1%. The sizing search's one-cell transient measures with it.
   * - R10
     - full_scale at the locked corners. The rppd spread with temperature alone spans more than the row allows.
     - medium
     - Arithmetic corrected. full_scale is expected to end out of reach after three attempts, and full_scale_trimmed is the constraint.
     - ``test_full_scale_arithmetic.py`` measures the kit's rppd at the locked corners' resistor extremes and temperatures: 4675 to 5828 Ohm, a ratio of 1.2466 against the row's 1.2222 (1.2157 from the process alone at 27 C), which corrects the review's 4645 and 5834 Ohm and keeps its conclusion. The record "Full scale at one fixed setting, attempt 1" gives the Vbias generator's full scale at every locked corner, supply and temperature on the extracted cell. The Vbias generator's own row ``vbias_trimmed`` holds the best of the 8 settings at each corner. ``csdac8:spec:full_scale`` and ``csdac8:spec:full_scale_trimmed`` wait for the channel.
   * - R11
     - Up-carry 239 to 240. Each row-encoder output drives two rows, so a late edge briefly drops the lower row's cells.
     - medium
     - Row drivers sized for two rows, row and column edges balanced.
     - Waits for the encoders (``pacsink:cell:thermo15``).

Findings of the second review
-----------------------------

The second review of the plan came after the first drawn cell and worked with its measured figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - Code 0 to 255 at tt. The drawn cell hangs 2.0 fF of devices and 2.56 fF of extracted wiring on iout, so C_dac is 1.17 pF before the edge bus and the step needs about 41 ns against the 40 ns row.
     - high
     - Single cascode kept. Per-cell iout capacitance at most 3.7 fF at 1.3 V, devices and wiring, shown on the extracted cell before the matrix is drawn.
     - The ``icell_cap`` rows hold the iout capacitance of one on and one off extracted cell at 1.3 and 3.3 V at 3.7 fF (the note on the iout capacitance of the unit cell). The first drawn wiring gave 3.90 fF at ff_cold and 125 C. After the plate and the collector were redrawn (four layouts, tabled in that note) the worst figure is 3.351 fF, of which 2.007 fF is extracted wiring, against 2.016 fF by a hand calculation from the kit's Magic tables (``test_iout_cap.py``). From it the start point estimates full-scale settling at 39.45 ns against the 40 ns row (C_dac 0.911 pF). The settling row itself waits for the channel (``csdac8:spec:settling``).
   * - R13
     - Quiescent at ff_cold, setting 7, 3.63 V. A follower sized for the hot corner and three replica instances already spend 193 uA of the 200 uA before the rest of the generator.
     - high
     - A quiescent table of every AVDD branch before sizing, and an output stage with a small standing current or a bias that does not follow rppd.
     - The sizing search holds an estimate of the replicas and a follower, scaled by 1.25 for an rppd bias at res_bcs and -40 C, at 200 uA, and its design point spends 138 uA on them with a driver of 440 Ohm. The generator's own AVDD current at code 0, largest over the 8 settings, is 106.8 to 130.8 uA on the extracted cell over the locked corners, AVDD 2.97 to 3.63 V and -40 to 125 C (row ``vbias_quiescent``, same run). The table by branch (``make quiescent-table``, runs/vbias_quiescent.md, in the generator's design note) sums every AVDD branch at setting 7, 3.63 V and ff_cold to 130.8 uA at -40 C and 129.1 uA at 125 C on the schematic, equal to the source's current. The vbias stage takes 50.4 uA of it and the vcasc generator 27.5 uA.
   * - R14
     - vbias_out_quarter with an npn13G2 output device moves settling by about 0.2 ns, so the fault cannot fail the settling row.
     - medium
     - A second fault entry against the generator's own output-impedance row. The output stage is never weakened.
     - Not planted yet (``pacsink:fault:vbias_out_quarter``).
   * - R15
     - Settling and INL at ff_cold, where the sink runs at gm/I near 11.6 per volt, so 0.5 LSB is 0.169 mV of vbias.
     - high
     - Vbias sensitivity restated per corner with the measured gm/I, the driver's residual a 0.1 LSB share, shared ground at most 0.10 Ohm.
     - The sizing search refers the vbias error 35 ns after the edge to the output with the gm/I measured at each corner (8.0 to 11.6 per volt in its DC runs) and holds it at 0.1 LSB. The ground resistance waits for the matrix (``pacsink:cell:matrix``).
   * - R16
     - cascode_half on a 0.5 um cascode plants a 0.25 um device, below the kit's 0.45 um minimum.
     - medium
     - Cascode held at 0.9 um or longer, its capacitance carried in the C_dac budget of R12.
     - The start point's ``CASCODE_L_MIN_UM`` and the sizing search's lower bound on cascode_l. The drawn icell has a 3.0/0.9 um cascode and passes drc, lvs and pex, so its halved copy is a 0.45 um device. The start point's figures with the longer cascode are in the note on the cascode length. The cascode_half faults wait for the channel's compliance and linearity benches (``pacsink:fault:cascode_half_compliance``, ``pacsink:fault:cascode_half_inl``).

Note on R4
----------

The budget of 108 MOhm per cell from 0.77 V to 3.63 V at 125 C was derived from a load bow of R_L N^2 / (4 R_cell) with an impedance that does not depend on voltage. The kit's hv NMOS does not behave that way. Above about 2.8 V output the cascode holds nearly 3 V and its avalanche current, which leaves through the bulk and bypasses the stack's gain, sets the impedance at 6 to 16 MOhm. Below that the single cascode gives 110 to 525 MOhm at 0.77 V, except at ff with DVDD 1.32 V, where the switch is in deep triode and 28 MOhm is left at 125 C. The cascode study of the unit cell tried a longer or wider cascode, a second cascode on a rail that tracks vbias and a second cascode on AVDD. The second cascode meets the budget from 1.3 V up at every corner, but it triples the small-signal capacitance on iout at code 255, which is estimated to move the full-scale step past the 40 ns settling row. We keep the single cascode. The load bow measured on the extracted cell is 0.018 to 0.039 LSB at tt and ss_hot and 0.10 LSB at the locked ff_cold point (-40 C), against the 0.15 LSB share. It reaches 0.151 LSB at ff and 125 C. The missed rows stand on the pending list with their figures until the channel's settling bench decides between the two stacks.

Cases of the second review
--------------------------

The second review read the plan and the specification without simulating. We ran the shortest simulation that shows each case where a built block allows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - No bench tests start-up or loop stability. A start-up device too weak at ss and -40 C still lets every DC bench find the live state, and a replica loop that rings at setting 0 or 7 still has a valid operating point.
     - high
     - The Vbias generator gets a transient bench that ramps the supplies from zero at all 8 settings, every process corner and -40, 27 and 125 C. The code 255 current must reach its DC value and stay there without ringing.
     - The ``vbias_startup`` bench ramps AVDD from 0 V in 1 us and in 1 ms at all 8 settings, at every corner and -40, 27 and 125 C, and the 1 us ramp a second time to 3.63 V. Its rows ``vbias_startup_1us`` and ``vbias_startup_1ms`` time the full scale into 0.1% of its DC value, and ``vbias_setting_up`` and ``vbias_setting_down`` a change from setting 0 to 7 and back. The 1 us ramp to 3.63 V found a saturated second state of the bandgap at -40 C, which G1 below removes. On the extracted cell the 1 us start-up takes at most 88.0 us and the 1 ms start-up 0 us (``signoff run`` at the design point of the live-state repair), and the setting change 0 to 7 takes 10.68 us at ss_hot and 125 C against 10 us and stands on the pending list. The loop report of the sizing tool (``runs/vbias_loop.md``) gives the phase margin of the four loops and the overshoot of every setting step at all 8 settings, 3 corners and -40, 27 and 125 C on the schematic: at least 48.6 degrees and at most 23.9%.
   * - S2
     - Only the trim and quiescent benches change the setting, so linearity, settling, supply and compliance run at setting 4. At ss_hot that is 1.78 mA, while the trimmed part runs at setting 6 or 7 and 1.96 to 2.05 mA, with less headroom.
     - medium
     - The linearity, settling, supply and compliance benches run at the setting that trim selects at each process corner as well as at setting 4, and report the worse figure.
     - For the unit cell, already handled: the icell benches servo vbias to the unit current of a 2.0 mA channel at every corner and hold the output impedance down to 0.77 V, which is the output at 2.2 mA and AVDD 2.97 V. The channel benches are not built yet, and the rule stands as ``pacsink:bench:trim_setting``.
   * - S3
     - AVDD up with DVDD at 0 V. The replica switch has no gate drive, so the loop drives vbias and vcasc towards AVDD, every cascode turns on, and the output current flows through the lv PMOS pull-ups' drain junctions into the DVDD rail.
     - high
     - An AVDD-domain circuit in the Vbias generator holds vbias and vcasc at vss until DVDD is valid. Both supply orders and DVDD held at 0 V are simulated.
     - Shown on the extracted unit cell by the ``icell_order`` bench: with vbias and vcasc at AVDD, 8.8 to 12.2 uA per cell flows into dvdd at every corner (2.2 to 3.1 mA for 255 cells). With both held at 0 V it stays below 0.3 nA, which the rows ``icell_hold_dvdd`` and ``icell_hold_iout`` hold at 1 nA. The hold circuit is not built yet and stands as ``pacsink:bench:dvdd_off_hold``.

Faults of the drawn Vbias generator
-----------------------------------

The drawn generator showed faults that the plan did not foresee. G1 to G3 have their fixes below. G4, the coupling of its switching nets into the core, is open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Saturated second state of the bandgap. After a 1 us AVDD ramp to 3.63 V at -40 C the driver lifts vbg to about 3 V, both npn saturate under collector cascodes whose gates sit at a fixed two diode drops, and vbg stays near AVDD: 14.05 uA a cell 150 us after the ramp at ff_cold against 8.62 uA at DC on the extracted cell, and the trim, quiescent and kick benches measured that state (77.6%, 682.8 uA, 81.9 mV).
     - high
     - Mlift, a diode-connected hv NMOS of 1/1 um, carries the driver current down to vbg, and the collector cascodes take their gate from its top, so the collectors sit above vbg in the live state (0.17 V on the extracted cell at tt, 27 C) and above the bases in any state. Every deck prints vbg, and its post fails outside 0.95 to 1.15 V. The start-up senses a copy of the core mirror's current in place of nbias, which follows the driver current that the start-up sets itself: with the nbias sense a 1 ms ramp at ss, -40 C and 2.97 V left settings 2 to 7 44 to 50% low 150 us after the ramp on the schematic. A start node of about 1.5 pF and a weaker kick (Mstartdrive 0.5/16 um) keep the start-up from returning within one swing of the core, which with the small start node oscillated on the extracted cell at ff_cold and -40 C.
     - ``test_saturated_generator_fails_the_live_check`` forces the old core into the stored saturated state (tests/cases/vbias_saturated_state.toml) and the post fails; ``test_present_core_leaves_the_forced_saturated_state`` shows the present core leaving it 0.23 us into the same transient. The window's edges, a missing and a garbled vbg are tested in tests/test_vbias_benches.py. The ``vbias_startup`` bench ramps AVDD at all 8 settings. Own runs of its deck on the schematic at the three locked corners and -40, 27 and 125 C, and the sign-off run on the extracted cell, started every setting on every ramp (the generator's design note, sections Start-up and Figures).
   * - G2
     - The npn's self-heating node turns ngspice's homotopy into NaN when it passes through saturation, and a transient stalls on it (timestep too small on xqsmall) when the loop wakes: after a 1 us ramp at ff_cold and -40 C, and 0.23 ms into a 1 ms ramp. selft is an instance parameter of the kit's npn13G2, but the extracted netlist carries only nx, so self-heating stays on.
     - high
     - Operating points start from nodesets of the live state (``LIVE_NODES_V``). The ramps use gear integration with trtol 1, steps of at most 250 ns on the 1 us ramps and 100 ns on the 1 ms ramp.
     - The tests of the start-up deck in tests/test_vbias_benches.py read those options and steps from the rendered deck. Schematic runs of the start-up bench at the three locked corners passed all 8 settings, and the sign-off run of this repair runs it on the extracted cell at every corner and temperature (the generator's design note, sections Start-up and Figures). Steps of 1 us on the 1 ms ramp stalled at all three corners even with trtol 1.
   * - G3
     - Loop margin. The schematic gave 42.3% overshoot on a setting step (tt, 27 C) against the 25% of ``vbias_overshoot``, and the vbias stage 43.3 degrees of phase margin at ss_hot and -40 C against the 45 of the sizing search.
     - high
     - Larger compensation with a lower zero resistance (Rzero 70 um, three Czero of 63.2 um a side), a larger replica filter capacitor (Cfilter 63.2 um a side) with a shorter filter resistor (15 segments), a stronger level shift into the filter (Mshift_sink 4 um) and a sharper setting edge (Mpullup 2 um long). The sizing search was run again from these sizes.
     - runs/vbias_loop.md (``make loop-report``) now runs every setting step 0 to 1 up to 6 to 7 and 1 to 0 at all 9 conditions on the schematic: at least 48.6 degrees and at most 23.9% overshoot. The study that chose the compensation is in the generator's design note, section Loop compensation.
   * - G4
     - The extracted generator's kick leaves 7.47 LSB 35 ns after 0 to 255 (vbias_kick_up_lsb), so the settling row is missed; the search's one-cell model does not show it.
     - high
     - open
     - ``csdac8:spec:settling``

Requirements carried to blocks not built yet
--------------------------------------------

- The Vbias generator has a start-up circuit that brings the reference up from an AVDD ramp of 0 to 3.3 V in 1 us and in 1 ms at ss and -40 C, and its replica loop is stable with the whole vbias line as load at every setting and corner (S1).
- The Vbias generator holds vbias and vcasc at vss while DVDD is below its valid level, in both supply orders (S3).
- The channel's linearity, settling, supply and compliance benches run at setting 4 and at the trimmed setting of each process corner, and report the worse (S2).
- The sizing search holds vcasc at vbias plus a fixed offset. At ff and 125 C that leaves the cascode 8 mV above its knee at 0.77 V while the sink has 300 mV to spare, and at ss the sink is the one short of room. A vcasc generator that tracks the cascode's own threshold, rather than vbias, would share the room better, and its law goes into the search once the generator is designed.
- The vbias line carries 12.1 pF of sink gates with their overlaps at the present sink size (``sizing.vbias_line_gate_pf`` in the design point), not the 4.5 pF of the plan, so the driver needs an output resistance near 370 Ohm for the same time constant. The cancelling devices load the line as well and are not counted yet.
