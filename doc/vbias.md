# Vbias generator

The generator sets the full-scale current of CSDAC8. A Brokaw bandgap made of npn13G2 devices drives its base node into an rppd string, so the bandgap's own driver carries vbg over rppd. Copies of that driver, in units of a quarter of it, source the programmed current into a node `rep`, where three replica unit cells sink it. An error amplifier holds `rep` 1.0 V below AVDD by driving the vbias line through a super source follower, so the replicas carry exactly the programmed current and the 255 matrix cells copy it from the line. A second super source follower holds vcasc 0.73 V above vbias. Every device is a 3.3 V kit device except the replica cells' select logic, which sits on DVDD as in the matrix.

The netlist is rendered from `pacsink/cells/vbias.spice.j2` and the `[vbias]` tables of the design point, and the layout is drawn from the same point by `pacsink/cells/vbias_layout.py` with the row placer of `pacsink.placement`.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vbias | out | AVDD | gate line of the 256 sinks and cancelling devices |
| vcasc | out | AVDD | gate line of the 256 cascodes |
| bias2, bias1, bias0 | in | DVDD | setting s, 0 to 7, full scale (0.80 + 0.05 s) x 2.0 mA |
| avdd | supply | 3.3 V | every device but the replica logic |
| dvdd | supply | 1.2 V | the replica cells' switch gates and logic |
| vss | supply | 0 V | ground and substrate |

## Blocks

| block | devices | function |
|---|---|---|
| bandgap core | Qsmall, Qbig1 to Qbig8, Rptat (5 segments), Rsum (17 segments), Mmirror1/2, Ccompensate | Brokaw cell with a 1:8 emitter ratio; the PMOS mirror and the 8x side form the loop's only gain stage |
| lift diode | Mlift (hv NMOS, 1/1 um, gate on drain) | carries the driver current down to vbg, and its top (`lift`) is the gate of both collector cascodes |
| collector cascodes | Mcascodesmall, Mcascodebig | hold both collectors one Mlift gate drop less one cascode gate drop above vbg in every state, so the npn avalanche current stays out of vbg and neither npn can saturate |
| driver and conversion | Mdriver, Mdrivercascode, Rconvert (10 segments), Rconvert_trim | driver current vbg / R_convert, about 4.7 uA at tt |
| output legs | Mlegbase (16 units), Mleg0/1/2 (1, 2, 4 units) and their cascodes | programmed current into rep |
| setting | Mshift0..2, Mpullup0..2, Mdump0..2 | a high bit pulls its select line low, which turns the leg's dump switch off and adds the leg to rep |
| bias outputs | Mlegnbias, Mcascodenbias, Mnbias, Msinkpbias, Mpbias, Msinkcascode, Mcascodegate | nbias and pbias, 2.0 uA at tt that follow 1/R_rppd and not the setting |
| start-up | Mstartload, Mstartsense, Mstartdrive, Mstartcascode, Cstart | pulls the driver and cascode gates low while nbias carries no current |
| replicas | Xreplica1 to 3, Crep | three unit cells, switches on DVDD |
| replica gate filter | Rfilter (15 segments of 48/0.5 um rppd, about 0.37 MOhm), Cfilter (63.2 x 63.2 um MIM, about 6.0 pF) | a time constant of about 2.2 us from the line, returned to the loop signal, so a kick on the line reaches the replicas spread over microseconds |
| error amplifier | Mtail, Minput pair, folded mirrors, Rzero (70/0.5 um rppd, about 36 kOhm), Czero1 to Czero3 (three 63.2 x 63.2 um MIM, about 18 pF), Mshift, Mshift_sink | holds rep at the target, loop zero near 0.24 MHz |
| target | Rtarget, Mtarget_sink | AVDD less an nbias current through rppd, a resistor ratio times vbg |
| vbias stage | Mfollower, Rdrain, Mshunt, Msink | super source follower with a resistor load on the follower's drain |
| vcasc generator | Mcasc_source, Mcasc_diode, Rcasc_offset, Mcasc_follower, Rcasc_drain, Mcasc_shunt, Mcasc_sink, Ccasc | a pbias current through Rcasc_offset and a diode matched to the follower, stacked on vbias |

The resistances and capacitances in the table are by hand, from 260 Ohm a square of rppd and 1.5 fF/um2 of MIM (the kit's nominal values), without ends or edges.

## Design choices

- The Brokaw cell converts its own voltage to a current, because its base node is driven by one PMOS. Loading that node with the conversion string makes the driver current vbg / R_convert without a second amplifier or loop. The npn base current enters the driver current. The kit's npn13G2 has a beta of about 700 at 2 uA and 27 C (440 at 125 C, 1260 at -40 C), so that error is below 0.1%.
- The bits only reach transistor gates, so DVDD does not change the programmed current, and no switch sits in the path of a current that reaches rep.
- `rep` is held at AVDD less 1.0 V, so the PMOS legs keep a fixed drain voltage over the supply range.
- The replica gates sit behind Rfilter. With the replicas on the line, every kick on the line makes the replicas sink extra charge, and the loop answers with an excursion of the same area in the other direction, about 1 mV at 35 ns by hand against the 0.034 mV share (not simulated). Cfilter returns the filter to the loop signal, so inside the loop the replicas see the amplifier's output one for one and the filter adds no pole.
- A plain MOS or npn follower needs 65 to 250 uA for 440 Ohm. The super source follower reaches that with a few tens of uA, because the shunt PMOS amplifies the follower's current change. A resistor loads the follower's drain, so that node has no slow pole and the local loop stays single-pole with the line as its dominant pole.
- Each amplifier and output stage is biased from nbias or pbias, which follow 1/R_rppd but not the setting.

## Start-up

The core used to have three DC states: the live one, a dead one without current (vbg at 0 V), and a saturated one. The start-up circuit pulls the driver's gate low until nbias carries current, and on a fast ramp the driver takes vbg to about 3 V for a microsecond before the core's loop takes over. With the gates of the collector cascodes at a fixed two diode drops (about 2 V), both npn then sat with their bases about 0.95 V above their collectors, drew almost nothing through the cascodes, starved the core mirror, and left vbg near AVDD. A `signoff run` on the extracted cell found it after a 1 us ramp to 3.63 V at -40 C: 14.05 uA per cell 150 us after the ramp at ff_cold, against 8.62 uA at DC. A start-up that senses nbias cannot see that state, because nbias is higher in it than in the live one.

The cure is structural. The driver current now reaches vbg through Mlift, a diode-connected hv NMOS of 1/1 um, and the gates of both collector cascodes hang from its top (`lift`). The collectors therefore sit one Mlift gate drop less one cascode gate drop above vbg in every state, and vbg can no longer rise above the collectors by the driver's push. In the live state of the extracted cell (tt, 27 C, 3.3 V, setting 4, the operating point from which every bench's nodesets are taken) vbg is 1.0413 V, lift 2.1463 V and the small collector 1.2147 V, so the collector sits 0.17 V above vbg. The lift diode carries the driver current and adds no AVDD branch of its own.

Whether the saturated state still exists as a DC solution was asked of ngspice in two ways, in the tests `test_saturated_generator_fails_the_live_check` and `test_present_core_leaves_the_forced_saturated_state` (tests/test_vbias_benches.py). The saturated node voltages come from an own run of the old core (the present netlist with Mlift shorted and the cascode gates on the old fixed level) after a 1 us ramp to 3.63 V at tt and -40 C, stored in tests/cases/vbias_saturated_state.toml by its generator beside it (vbg 3.0388 V, 13.99 uA a cell):

- As a nodeset, the operating points of both cores leave the state: dynamic gmin stepping lands in the live state (vbg 1.0405 V in the vbias_rout deck's operating points). A nodeset only starts the solver, so this does not decide the question.
- As an initial condition of the setting step's transient (.ic of the same nodes), the old core stays in the state and ends the 11 us step with vbg at 3.031 V, and the live-state check fails the run. The present core leaves the state 0.23 us into the transient and ends at vbg 1.0405 V. With Mlift the saturated state is no longer a state the core holds.

The start-up bench ramps AVDD from 0 V at each of the 8 settings: in 1 us to the run's own AVDD, in 1 us to 3.63 V, and in 1 ms, and then changes the setting from 0 to 7 and back. The ramps start from the dead state, since the operating point of each ramp is taken at 0 V. On the schematic at the design point of the sizing run (runs/vbias_size.md), with `python -m pacsink.vbias_benches run --corner C vbias_startup` at each locked corner and its own temperature, every setting started:

| corner | 1 us ramp, own AVDD | 1 us ramp, 3.63 V | 1 ms ramp | setting 0 to 7 | setting 7 to 0 |
|---|---|---|---|---|---|
| tt, 27 C | 59.8 to 61.0 us | 59.3 to 60.4 us | 0 us | 6.7 us | 6.7 us |
| ss_hot, 125 C | 74.1 to 75.8 us | 73.0 to 74.6 us | 0 us | 8.4 us | 7.6 us |
| ff_cold, -40 C | 44.9 to 45.7 us | the run's own | 0 us | 5.5 us | 5.6 us |

Each figure is the time after the end of the ramp at which the code 255 current enters 0.1% of its DC value at that setting and stays there, and each range spans the 8 settings (setting 0 the fastest). The limits are 100 us for the ramps and 10 us for the change. SCHEMATIC_OTHER_TEMPS

The 1 us figures are slow because the amplifier's output slews into Czero and Cfilter at a fraction of a microamp when the core wakes: at ff_cold and -40 C amp_out moved at about 0.035 V/us in an own run of the schematic, about 0.7 uA into some 20 pF. The compensation below sets that capacitance.

ngspice needed three things to run these ramps with the npn's self-heating on, as the extracted netlist has it:

- Gear integration. The trapezoidal rule stalled on the npn's self-heating node on a 1 us ramp at 125 C.
- A truncation-error tolerance of 1 (option trtol=1, in place of 7). With gear alone the ramps still stalled on xqsmall at ff_cold and -40 C when the loop arrives, some 40 us after a 1 us ramp and 0.23 ms into a 1 ms ramp. trtol 1 passed all 8 settings there for two design points of the compensation study.
- Steps of at most 250 ns on the 1 us ramps and 100 ns on the 1 ms ramp. Steps of 1 us stalled 41 to 54 us after a 1 us ramp at all 8 settings at ff_cold and -40 C. On the 1 ms ramp, steps of 250 ns stalled at tt (0.255 ms) and at ff_cold on the schematic without trtol 1, and steps of 1 us with trtol 1 stalled at all three locked corners (0.23 ms at ff_cold, 0.74 ms at tt, 0.83 ms at ss_hot; own runs of this design point).

## Live state

Every deck that holds the generator prints vbg beside its figures, at each operating point and at the end of each transient, and its post fails with the message `BENCH: vbg is V V at WHERE, outside the live state's 0.95 to 1.15 V, so the generator is not running as designed` when vbg lies outside `VBG_LIVE_V` in pacsink/vbias_benches.py, so a run in another state gives an error and never a figure. The window is written there once. vbg stayed within 1.035 to 1.047 V in own runs over the three corners, -40 to 125 C, AVDD 2.97 to 3.63 V and all 8 settings; the saturated state holds vbg near AVDD (2.95 V and more) and the dead one near 0 V, so a window of 0.1 V either side of the live range separates the three with room for the spread that mismatch adds.

Operating points start from nodesets of the live state (`LIVE_NODES_V`, from an own operating point of the extracted cell at tt, 27 C, 3.3 V, setting 4, code 255), with the nodes that hang from AVDD given as their drop below the run's AVDD, and with the npn's self-heating on. The tests of the window are in tests/test_vbias_benches.py: a vbg just inside and just outside each edge, a missing and a garbled value, and the run forced into the saturated state above.

## Loop compensation

Before this repair the schematic gave 42.3% overshoot on the sign-off step bench's setting step (tt, 27 C) against the 25% of vbias_overshoot, and the loop report gave the vbias stage 43.3 degrees of phase margin at ss_hot and -40 C against the 45 of the sizing search. The loop report now also runs the setting steps 0 to 1 up to 6 to 7 and 1 to 0 on the schematic at all 9 conditions, so the overshoot is searched for where it is largest.

The first change (commit f11c3df) made the error amplifier's compensation larger and its level shift stronger together: Czero from 63.2 to 89.4 um a side with Rzero from 105 to 157 um, Cfilter from 31.6 to 63.2 um a side, Mshift_sink from 1 to 4 um wide, and the setting's pull-ups (Mpullup) from 4 to 2 um long for a sharper setting edge. Their separate shares were not measured. It gave 18.8% and 47.8 degrees, but a loop zero that low let the replica loop answer a kick late, and kick_lsb rose to 0.172 LSB at ss_hot against 0.1. Rzero then moved down with Czero split into equal MIM devices of 63.2 um a side (so that the layout places them in rows), in own runs of variant design points written by a study script that is not kept, each evaluated with `pacsink.vbias_size --values` and the loop report (Rfilter 39 bends, Cfilter 63.2 um a side, the search variables of that time):

| Rzero length | Czero | kick_lsb | vbias stage phase margin | least phase margin of the report | largest overshoot |
|---|---|---|---|---|---|
| 157 um | one of 89.4 um | 0.172 (ss_hot) | | 47.8 | 18.8% |
| 105 um | 2 x 63.2 um | 0.1165 | 50.9 | | |
| 105 um | 3 x 63.2 um | 0.1154 | 50.9 | | |
| 80 um | 2 x 63.2 um | 0.1003 | 52.4 | | |
| 80 um | 3 x 63.2 um | 0.0993 | 52.4 | 48.6 | 22.9% (ff_cold, 125 C, 1 to 0) |
| 75 um | 3 x 63.2 um | 0.0954 | 52.7 | 48.6 | 24.3% |
| 70 um | 4 x 63.2 um | 0.0907 | 53.1 | 48.7 | 22.3% |
| 60 um | 3 x 63.2 um | | | 48.8 | 29.7% |
| 60 um | 4 x 63.2 um | 0.0810 | 54.1 | 48.8 | 25.7% |

Empty cells were not run. A lower zero resistance answers a kick sooner and lowers kick_lsb, and below about 70 um it lets the setting step overshoot past 25%. A sizing run at Rzero 70 um with four Czero met every row of the search, but the start-up bench then missed on the schematic: the 1 us ramp took 97 us at tt and 120 us at ss_hot against 100 us, and the setting change 18.6 to 23 us against 10 us. The slow tail of the change had a time constant of about 7.4 us, that of Rfilter (1 MOhm at 39 bends) into Cfilter, and the ramp waited on the amplifier slewing into Czero. A shorter filter and fewer Czero devices trade kick against start-up:

| Rfilter bends | Czero | kick_lsb | 1 us start, tt / ss_hot | setting change, slowest |
|---|---|---|---|---|
| 9 | 4 | 0.1146 | 76 / 94 us | 8.1 us |
| 9 | 3 | 0.1156 | 58 / 73 us | 6 us |
| 19 | 4 | 0.0843 | 82 / 102 us | 11.4 us |
| 14 | 3 | 0.0979 | 60.6 / 75.3 us | 8.4 us |

The last line (called S3 in the study) met kick_lsb and every start-up row on the schematic at the locked corners, and its search variables are the start values of the sizing run that set the present point (runs/vbias_size.md, 60 evaluations, seed 1, feasible from its first evaluation). At that point the loop report (runs/vbias_loop.md, `make loop-report`) gives at least 48.6 degrees (the vcasc stage at ff_cold, -40 C) and at most 23.8% overshoot (ff_cold, 125 C, setting 1 to 0) over all 8 settings, 3 corners and -40, 27 and 125 C, against 45 degrees and 25%. The vbias stage has at least 50.5 degrees (ss_hot, -40 C).

## Quiescent table

Every AVDD branch at setting 7, AVDD 3.63 V, ff_cold (ff MOS, resistors, capacitors and HBT at bcs, DVDD 1.32 V) and code 0, from `make quiescent-table` (runs/vbias_quiescent.md) on the schematic at the present design point. The sum of the branches equals the AVDD source's current.

| Branch | Devices on avdd | -40 C (uA) | 125 C (uA) |
|---|---|---:|---:|
| bandgap core | Mmirror1, Mmirror2, Ccompensate | 1.836 | 3.137 |
| driver and conversion | Mdriver, Mdrivercascode | 5.160 | 5.003 |
| output legs | Mlegbase, Mlegbasecascode, Mleg0, Mleg0cascode, Mleg1, Mleg1cascode, Mleg2, Mleg2cascode | 29.668 | 28.763 |
| setting level shifters | Mpullup0, Mpullup1, Mpullup2 | 1.909 | 1.561 |
| bias outputs | Mlegnbias, Mcascodenbias, Mpbias, Mcascodegate | 5.484 | 5.362 |
| start-up | Mstartload | 0.466 | 0.279 |
| replicas | Crep | 0.000 | 0.000 |
| target | Rtarget | 2.247 | 2.193 |
| error amplifier | Mfold_rep, Msource_out, Mfold_target, Mfold_mirror | 1.216 | 1.129 |
| filter drive | Mshift | 4.461 | 4.385 |
| vbias stage | Rdrain, Mshunt | 50.382 | 49.513 |
| vcasc generator | Mcasc_source, Rcasc_drain, Mcasc_shunt | 27.468 | 26.963 |
| sum of the branches | | 130.298 | 128.289 |
| AVDD source | | 130.298 | 128.289 |
| limit of row vbias_quiescent | | 200 | 200 |

Two thirds of the current is in the two output stages, which the sizing search sets for the line's output resistance and the kick. The row allows 200 uA.

## Figures

The generator's own rows on the extracted cell, from `signoff run signoff/csdac8.toml` on the design point of commit 0ef4b15 (build/signoff/csdac8/spec/values.csv of that run, 633 s of spec on 8 cores), at the three locked corners and -40, 27 and 125 C. Every figure was taken with the live-state check in place, and no run failed it.

| row | limit | worst | where | best | met |
|---|---|---|---|---|---|
| vbias_trimmed | 10% | 3.97% | ff_cold | 3.02% (ss_hot) | yes |
| vbias_quiescent | 200 uA | 130.3 uA | ff_cold -40 C 3.63 V | 106.2 uA | yes |
| vbias_supply | 1% | 0.033% | ff_cold 125 C | 0.004% | yes |
| vbias_supply_dvdd | 1% | 0.059% | ff_cold -40 C | 0.011% | yes |
| vbias_startup_1us | 100 us | 83.8 us | tt -40 C | 46.1 us | yes |
| vbias_startup_1ms | 100 us | 0 us | every run | 0 us | yes |
| vbias_setting_up | 10 us | 10.67 us | ss_hot 125 C | 7.55 us | no |
| vbias_setting_down | 10 us | 9.84 us | ss_hot 125 C | 6.72 us | yes |
| vbias_rout | 1000 Ohm | 455 Ohm | ss_hot 125 C | 348 Ohm | yes |
| vbias_kick_up | 0.4 mV | 2.97 mV | ff_cold -40 C | 1.28 mV | no |
| vbias_kick_down | 0.4 mV | 1.33 mV | ff_cold 27 C | 0.47 mV | no |
| vbias_kick_up_lsb | 0.1 LSB | 7.47 LSB | ff_cold -40 C | 3.24 LSB | no |
| vbias_kick_down_lsb | 0.1 LSB | 0.748 LSB | ff_cold 27 C | 0.222 LSB | no |
| vbias_overshoot | 25% | 333% | ff_cold -40 C | 198% | no |

The quiescent row at ff_cold, -40 C and 3.63 V gives 130.3 uA, which is the sum of the quiescent table above (130.298 uA on the schematic). The 1 us start-up is slowest at tt and -40 C (83.8 us against 61.0 us at tt and 27 C on the schematic).

Three of the misses are the coupling of the drawn cell's switching nets into its core, which the next repair takes up: the setting step rings at 198 to 333% on the extracted cell against at most 23.8% on the schematic, and the kicks are 1.3 to 7.5 times larger than the schematic's (0.087 LSB in the sizing run). The setting change 0 to 7 takes 10.21 to 10.67 us at ss_hot on the extracted cell against 8.4 us on the schematic at ss_hot and 125 C. Three recorded attempts on the replica filter (Rfilter of 39, 19 and 14 bends, in the tables of Loop compensation) did not bring the schematic and the kick rows in at once with margin: 14 bends is the longest filter that starts and changes setting in time on the schematic, and 9 bends, which changes faster, misses kick_lsb in the search. Whether the coupling accounts for the whole of the extracted cell's 2.3 us is not measured. The row stands on the pending list with its figure.

The layout of this point is clean in DRC and LVS and extracts (`signoff run signoff/csdac8.toml --only drc,lvs,pex`): 277.4 x 400.5 um, 111,093 um2 (signoff's vbias.area_um2).

## CI cost

CI_COST
