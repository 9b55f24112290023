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
| start-up | Mstartload, Mstartcopy, Mstartmirror, Mstartsense, Mstartdrive, Mstartcascode, Cstart | pulls the driver and cascode gates low while the core mirror carries no current |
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

The core used to have three DC states: the live one, a dead one without current (vbg at 0 V), and a saturated one. The start-up circuit pulls the driver's gate low until the core carries current, and on a fast ramp the driver takes vbg to about 3 V for a microsecond before the core's loop takes over. With the gates of the collector cascodes at a fixed two diode drops (about 2 V), both npn then sat with their bases about 0.95 V above their collectors, drew almost nothing through the cascodes, starved the core mirror, and left vbg near AVDD. A `signoff run` on the extracted cell found it after a 1 us ramp to 3.63 V at -40 C: 14.05 uA per cell 150 us after the ramp at ff_cold, against 8.62 uA at DC.

The cure is structural. The driver current now reaches vbg through Mlift, a diode-connected hv NMOS of 1/1 um, and the gates of both collector cascodes hang from its top (`lift`). The collectors therefore sit one Mlift gate drop less one cascode gate drop above vbg in every state, and vbg can no longer rise above the collectors by the driver's push. In the live state of the extracted cell (tt, 27 C, 3.3 V, setting 4, the operating point from which every bench's nodesets are taken) vbg is 1.0413 V, lift 2.1463 V and the small collector 1.2147 V, so the collector sits 0.17 V above vbg. The lift diode carries the driver current and adds no AVDD branch of its own.

The start-up used to sense nbias. nbias follows the driver current, which the start-up itself sets, so the start-up could let go before the core had taken over. On the schematic at ss, -40 C and 2.97 V it did so on the 1 ms ramp (`signoff sim signoff/csdac8.toml vbias_startup --schematic --corner ss_hot --at temp=-40`, and an own run of the same deck with the start-up nodes written): the start node fell at 0.35 ms with vbg at 0.18 V, the small collector stayed within 0.3 V of AVDD (both npn nearly off), and vbg crept up from 0.45 V to 0.58 V over the rest of the ramp. 150 us after the ramp the full scale at settings 2 to 7 was still 44 to 50% low and at setting 1 0.7% high, and at tt and -40 C the 1 ms ramp took 37 us to settle. The start-up now senses the core's own current: Mstartcopy, a PMOS of 2/4 um on the core mirror's gate (`collector`, a copy of about half of the small side's current), feeds the diode Mstartmirror (1/4 um), and Mstartsense (2/4 um, 1/4 um before) mirrors it onto the start node against Mstartload. The start-up so holds on until both npn conduct. The two new devices add 0.48 uA at ff_cold, setting 7 and 3.63 V (the quiescent table below), and the bandgap loop's least phase margin in the sizing record fell from 57.5 to 54.3 degrees.

With that sense alone the extracted cell did not start at ff_cold and -40 C (`signoff run` of the design point with Cstart 10 x 10 um and Mstartdrive 0.5/4 um): the start-up's kick lifts vbg to about 2.1 V, the core's loop then pulls it down to 0.4 V, the core current vanishes, and the start-up kicks again. vbg swung between 0.36 and 2.17 V with a period of about 1 us and stood at 1.705 V 150 us after the 1 us ramp, where the live-state check stopped the run. The schematic rang the same way for one cycle and settled within 1.2 us of the ramp. A slower start node or a weaker kick each ended the oscillation in `signoff sim signoff/csdac8.toml vbias_startup --corner ff_cold --at temp=-40` on the extracted cell, and both together give the smallest swing:

| start-up | vbg after the kick, highest and lowest | vbg inside the live window from | 1 us start-up | setting 0 to 7 |
|---|---|---|---|---|
| Cstart 10 x 10 um, Mstartdrive 0.5/4 um | 0.36 to 2.17 V, sustained | never | no value | no value |
| Cstart 31.6 x 31.6 um | 0.44 to 2.05 V | 4.6 us | 50.4 us | 7.6 us |
| Mstartdrive 0.5/16 um | 0.37 to 2.12 V | 4.4 us | 49.2 us | 7.6 us |
| both | 0.55 to 1.92 V | 4.2 us | 50.7 us | 7.6 us |

The figures are those of setting 0 after the 1 us ramp to 3.63 V. The design takes both. Cstart (about 1.5 pF) makes the start node slower than the core's loop, so the start-up does not return within one swing of the core, and the longer Mstartdrive and Mstartcascode (which share its size) lower the kick's overshoot from 1.13 to 0.88 V above the live vbg.

Whether the saturated state still exists as a DC solution was asked of ngspice in two ways, in the tests `test_saturated_generator_fails_the_live_check` and `test_present_core_leaves_the_forced_saturated_state`. The saturated node voltages come from an own run of the old core (the present netlist with Mlift shorted, the cascode gates on the old fixed level, and the old start-up's Cstart and Mstartdrive) after a 1 us ramp to 3.63 V at tt and -40 C, stored in tests/cases/vbias_saturated_state.toml by its generator beside it (vbg 3.1141 V, 14.01 uA a cell). Both start from those voltages in the vbias_rout deck at tt, -40 C and 3.63 V:

- As a nodeset, the old core's impedance operating point stays in the state (vbg 2.844 V), so for the old core it is a DC solution that ngspice finds. The present core's operating points all land in the live state (vbg 1.0405 V).
- As an initial condition of the setting step's transient (.ic of the same nodes), the old core stays in the state and ends the 11 us step above 3 V. The present core leaves it 0.26 us into the transient and ends at vbg 1.0405 V.

With Mlift the core does not hold the saturated state in either test, and the live-state check fails the old core's run at its first operating point. With the present start-up's slower start node and weaker kick, the old core itself started on the same ramp (vbg 1.0405 V 30 us after it), so the case keeps the old start-up's sizes.

The start-up bench ramps AVDD from 0 V at each of the 8 settings: in 1 us to the run's own AVDD, in 1 us to 3.63 V, and in 1 ms, and then changes the setting from 0 to 7 and back. The ramps start from the dead state, since the operating point of each ramp is taken at 0 V. On the schematic at the present design point, in own runs of the sign-off deck with the kit's models at each locked corner and -40, 27 and 125 C (the corner's own AVDD, one run a point), every setting started:

| corner and temperature | 1 us ramp, own AVDD | 1 us ramp, 3.63 V | 1 ms ramp | setting 0 to 7 | setting 7 to 0 |
|---|---|---|---|---|---|
| tt, -40 C | 65.8 us | 64.7 us | 0 us | 6.5 us | 6.7 us |
| tt, 27 C | 66.3 us | 65.0 us | 0 us | 6.7 us | 6.7 us |
| tt, 125 C | 64.5 us | 63.2 us | 0 us | 7.1 us | 6.4 us |
| ss_hot, -40 C | 85.2 us | 82.0 us | 0 us | 7.6 us | 7.9 us |
| ss_hot, 27 C | 85.9 us | 82.6 us | 0 us | 7.9 us | 7.8 us |
| ss_hot, 125 C | 83.8 us | 80.3 us | 0 us | 8.4 us | 7.6 us |
| ff_cold, -40 C | 49.6 us | the run's own | 0 us | 5.5 us | 5.6 us |
| ff_cold, 27 C | 50.0 us | the run's own | 0 us | 5.6 us | 5.6 us |
| ff_cold, 125 C | 48.5 us | the run's own | 0 us | 6.0 us | 5.3 us |

Each figure is the time after the end of the ramp at which the code 255 current enters 0.1% of its DC value at that setting and stays there, the latest over the 8 settings. The limits are 100 us for the ramps and 10 us for the change.

The 1 us figures are slow because the amplifier's output slews into Czero and Cfilter at a fraction of a microamp when the core wakes: at ff_cold and -40 C amp_out moved at about 0.035 V/us in an own run of the schematic, about 0.7 uA into some 20 pF. The compensation below sets that capacitance.

ngspice needed three things to run these ramps with the npn's self-heating on, as the extracted netlist has it:

- Gear integration. The trapezoidal rule stalled on the npn's self-heating node on a 1 us ramp at 125 C.
- A truncation-error tolerance of 1 (option trtol=1, in place of 7). With gear alone the ramps still stalled on xqsmall at ff_cold and -40 C when the loop arrives, some 40 us after a 1 us ramp and 0.23 ms into a 1 ms ramp. trtol 1 passed all 8 settings there for two design points of the compensation study.
- Steps of at most 250 ns on the 1 us ramps and 100 ns on the 1 ms ramp. Steps of 1 us stalled 41 to 54 us after a 1 us ramp at all 8 settings at ff_cold and -40 C. On the 1 ms ramp, steps of 250 ns stalled at tt (0.255 ms) and at ff_cold on the schematic without trtol 1, and steps of 1 us with trtol 1 stalled at all three locked corners (0.23 ms at ff_cold, 0.74 ms at tt, 0.83 ms at ss_hot, own runs at the design point before the start-up sense).

## Live state

Every deck that holds the generator prints vbg beside its figures, at each operating point and at the end of each transient, and its post fails with the message `BENCH: vbg is V V at WHERE, outside the live state's 0.95 to 1.15 V, so the generator is not running as designed` when vbg lies outside `VBG_LIVE_V` in pacsink/vbias_benches.py, so a run in another state gives an error and never a figure. The window is written there once. vbg stayed within 1.035 to 1.047 V in own runs over the three corners, -40 to 125 C, AVDD 2.97 to 3.63 V and all 8 settings. The saturated state holds vbg near AVDD (2.95 V and more) and the dead one near 0 V, so a window of 0.1 V either side of the live range separates the three with room for the spread that mismatch adds. The window caught two other states during this repair: vbg creeping at 0.45 to 0.58 V behind a start-up that let go early, and the start-up's oscillation on the extracted cell (vbg 1.705 V at the end of a ramp), both in the section Start-up.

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

The last line (called S3 in the study) met kick_lsb and every start-up row on the schematic at the locked corners, and its search variables are the start values of the sizing run of commit 0ef4b15 (60 evaluations, seed 1, feasible from its first evaluation), which chose the present variables. After the start-up sense (section Start-up) was added, those variables were evaluated again with `--values`, and that is the present record (runs/vbias_size.md): every row met, kick_lsb 0.090 LSB at worst. At that point the loop report (runs/vbias_loop.md, `make loop-report`) gives at least 48.6 degrees (the vcasc stage at ff_cold, -40 C) and at most 23.9% overshoot (ff_cold, 125 C, setting 1 to 0) over all 8 settings, 3 corners and -40, 27 and 125 C, against 45 degrees and 25%. The vbias stage has at least 50.5 degrees (ss_hot, -40 C).

## Quiescent table

Every AVDD branch at setting 7, AVDD 3.63 V, ff_cold (ff MOS, resistors, capacitors and HBT at bcs, DVDD 1.32 V) and code 0, from `make quiescent-table` (runs/vbias_quiescent.md) on the schematic at the present design point. The sum of the branches equals the AVDD source's current.

| Branch | Devices on avdd | -40 C (uA) | 125 C (uA) |
|---|---|---:|---:|
| bandgap core | Mmirror1, Mmirror2, Ccompensate | 1.836 | 3.137 |
| driver and conversion | Mdriver, Mdrivercascode | 5.160 | 5.003 |
| output legs | Mlegbase, Mlegbasecascode, Mleg0, Mleg0cascode, Mleg1, Mleg1cascode, Mleg2, Mleg2cascode | 29.668 | 28.763 |
| setting level shifters | Mpullup0, Mpullup1, Mpullup2 | 1.909 | 1.561 |
| bias outputs | Mlegnbias, Mcascodenbias, Mpbias, Mcascodegate | 5.484 | 5.362 |
| start-up | Mstartload, Mstartcopy | 0.943 | 1.078 |
| replicas | Crep | 0.000 | 0.000 |
| target | Rtarget | 2.247 | 2.193 |
| error amplifier | Mfold_rep, Msource_out, Mfold_target, Mfold_mirror | 1.216 | 1.129 |
| filter drive | Mshift | 4.461 | 4.385 |
| vbias stage | Rdrain, Mshunt | 50.382 | 49.513 |
| vcasc generator | Mcasc_source, Rcasc_drain, Mcasc_shunt | 27.468 | 26.963 |
| sum of the branches | | 130.774 | 129.087 |
| AVDD source | | 130.774 | 129.087 |
| limit of row vbias_quiescent | | 200 | 200 |

Two thirds of the current is in the two output stages, which the sizing search sets for the line's output resistance and the kick. The row allows 200 uA.

## Figures

The generator's own rows on the extracted cell, from `signoff run signoff/csdac8.toml` on the design point of this repair (the sign-off run that ended SIGNOFF OPEN, 723 s of spec on 8 cores, build/signoff/csdac8/spec/values.csv of that run), at the three locked corners and -40, 27 and 125 C. Every figure was taken with the live-state check in place, and no run failed it.

| row | limit | worst | where | best | met |
|---|---|---|---|---|---|
| vbias_trimmed | 10% | 3.97% | ff_cold | 3.02% (ss_hot) | yes |
| vbias_quiescent | 200 uA | 130.8 uA | ff_cold -40 C 3.63 V | 106.8 uA | yes |
| vbias_supply | 1% | 0.033% | ff_cold 125 C | 0.004% | yes |
| vbias_supply_dvdd | 1% | 0.059% | ff_cold -40 C | 0.011% | yes |
| vbias_startup_1us | 100 us | 88.0 us | ss_hot 27 C | 49.7 us | yes |
| vbias_startup_1ms | 100 us | 0 us | every run | 0 us | yes |
| vbias_setting_up | 10 us | 10.68 us | ss_hot 125 C | 7.56 us | no |
| vbias_setting_down | 10 us | 9.85 us | ss_hot 125 C | 6.71 us | yes |
| vbias_rout | 1000 Ohm | 455 Ohm | ss_hot 125 C | 348 Ohm | yes |
| vbias_kick_up | 0.4 mV | 2.97 mV | ff_cold 125 C | 1.29 mV | no |
| vbias_kick_down | 0.4 mV | 1.33 mV | ff_cold 27 C | 0.46 mV | no |
| vbias_kick_up_lsb | 0.1 LSB | 7.47 LSB | ff_cold -40 C | 3.26 LSB | no |
| vbias_kick_down_lsb | 0.1 LSB | 0.749 LSB | ff_cold 27 C | 0.218 LSB | no |
| vbias_overshoot | 25% | 334% | ff_cold -40 C | 200% | no |

The quiescent row at ff_cold, -40 C and 3.63 V gives 130.8 uA, as the sum of the quiescent table above (130.8 uA on the schematic). The 1 us start-up on the extracted cell is slowest at ss_hot (86 to 88 us), against 84 to 86 us on the schematic.

Three of the misses are the coupling of the drawn cell's switching nets into its core, which the next repair takes up: the setting step rings at 200 to 334% on the extracted cell against at most 23.9% on the schematic, and the kicks are 1.3 to 7.5 times larger than the schematic's (0.090 LSB in the sizing record). The setting change 0 to 7 takes 10.23 to 10.68 us at ss_hot on the extracted cell against 7.6 to 8.4 us on the schematic. Three recorded attempts on the replica filter (Rfilter of 39, 19 and 14 bends, in the tables of Loop compensation) did not bring the schematic and the kick rows in at once with margin: 14 bends is the longest filter that starts and changes setting in time on the schematic, and 9 bends, which changes faster, misses kick_lsb in the search. Whether the coupling accounts for the whole of the extracted cell's 2.3 us is not measured. The row stands on the pending list with its figure.

The layout of this point is clean in DRC and LVS and extracts in the same run: 120,420 um2 (signoff's vbias.area_um2).

## CI cost

The architecture's CI table gives the generator's benches 900 CPU-seconds on 2 cores. They do not fit, and the budget stands on the pending list as `pacsink:budget:vbias_ci_cost`.

In a run of `bash .ci/run` on a clean clone of commit 7d35972 under `taskset -c 0,1` (the CI figures note), the generator's 66 bench runs took these times, each read as the time from its deck's writing to its newest file in its run folder, with two runs at a time on the 2 cores, so each run had a core of its own:

| bench | runs | CPU-seconds |
|---|---|---|
| vbias_startup | 9 | 2,595 |
| vbias_quiescent | 27 | 180 |
| vbias_fullscale | 3 | 139 |
| vbias_kick | 9 | 63 |
| vbias_rout | 9 | 62 |
| vbias_supply | 9 | 37 |
| all | 66 | 3,076 |

The sign-off's spec check took 1,564 s on the 2 cores, or 3,128 CPU-seconds, of which the unit cell's 54 runs took 29, so the sum of the run folders accounts for the whole of it.

The start-up bench is most of it, and its 1 ms ramps are most of that: in the run at tt and 27 C the eight 1 ms ramps took 92,600 of the 112,470 time points (steps of at most 100 ns over 1.15 ms), the sixteen 1 us ramps 18,400 and the setting change 1,500. In the schematic run at tt a 1 ms ramp took about 12 s and a 1 us ramp about 2.5 s. Three attempts to take longer steps on the 1 ms ramp, in own runs of the schematic start-up bench at the three locked corners at the design point before the start-up sense (a study script that patched the bench's step table, not kept):

1. Steps of at most 1 us, gear with trtol 1: ngspice stopped on xqsmall (timestep too small) at 0.74 ms at tt, 0.83 ms at ss_hot and 0.23 ms at ff_cold.
2. The same with option itl4=100 (100 Newton iterations a time point in place of 10): the same stops at the same times.
3. Steps of at most 250 ns, gear with trtol 1: tt and ss_hot ran through with the same figures as at 100 ns (60.95 and 75.80 us for the 1 us ramps, 0 us for the 1 ms ramp) in 108 and 119 s in place of about 157 s, and ff_cold stopped on xqsmall at 0.93 ms.

Even a free 1 ms ramp leaves the 1 us ramps, the change and the other five benches at about 1,200 of the 3,076 CPU-seconds above, so the budget is out of reach unless a ramp, setting, corner or temperature is dropped, and none is. A lever not tried yet is one warm sweep over AVDD in place of the quiescent bench's 27 operating points, which needs the row's supplies stepped inside the deck; it saves at most its 180 CPU-seconds.
