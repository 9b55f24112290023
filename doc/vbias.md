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
| collector cascodes | Mcascodesmall, Mcascodebig | hold both collectors near vbg, so the npn avalanche current stays out of vbg |
| driver and conversion | Mdriver, Mdrivercascode, Rconvert (10 segments), Rconvert_trim | driver current vbg / R_convert, about 4.7 uA at tt |
| output legs | Mlegbase (16 units), Mleg0/1/2 (1, 2, 4 units) and their cascodes | programmed current into rep |
| setting | Mshift0..2, Mpullup0..2, Mdump0..2 | a high bit pulls its select line low, which turns the leg's dump switch off and adds the leg to rep |
| bias outputs | Mlegnbias, Mstack, Mnbias, Msinkpbias, Mpbias, Msinkcascode, Mcascodegate | nbias and pbias, 2.0 uA at tt that follow 1/R_rppd and not the setting |
| start-up | Mstartload, Mstartsense, Mstartdrive, Mstartcascode, Cstart | pulls the driver and cascode gates low while nbias carries no current |
| replicas | Xreplica1 to 3, Crep | three unit cells, switches on DVDD |
| replica gate filter | Rfilter, Cfilter | 1 MOhm to the line, returned to the loop signal, so a kick on the line reaches the replicas spread over microseconds |
| error amplifier | Mtail, Minput pair, folded mirrors, Rzero, Czero, Mshift, Mshift_sink | holds rep at the target, loop zero near 0.5 MHz |
| target | Rtarget, Mtarget_sink | AVDD less an nbias current through rppd, a resistor ratio times vbg |
| vbias stage | Mfollower, Rdrain, Mshunt, Msink | super source follower with a resistor load on the follower's drain |
| vcasc generator | Mcasc_source, Mcasc_diode, Rcasc_offset, Mcasc_follower, Rcasc_drain, Mcasc_shunt, Mcasc_sink, Ccasc | a pbias current through Rcasc_offset and a diode matched to the follower, stacked on vbias |

## Design choices

- The Brokaw cell converts its own voltage to a current, because its base node is driven by one PMOS. Loading that node with the conversion string makes the driver current vbg / R_convert without a second amplifier or loop. The npn base current enters the driver current. The kit's npn13G2 has a beta of about 700 at 2 uA and 27 C (440 at 125 C, 1260 at -40 C), so that error is below 0.1%.
- The bits only reach transistor gates, so DVDD does not change the programmed current, and no switch sits in the path of a current that reaches rep.
- `rep` is held at AVDD less 1.0 V, so the PMOS legs keep a fixed drain voltage over the supply range.
- The replica gates sit behind Rfilter. With the replicas on the line, every kick on the line makes the replicas sink extra charge, and the loop answers with an excursion of the same area in the other direction, about 1 mV at 35 ns by hand against the 0.034 mV share (not simulated). Cfilter returns the filter to the loop signal, so inside the loop the replicas see the amplifier's output one for one and the filter adds no pole.
- A plain MOS or npn follower needs 65 to 250 uA for 440 Ohm. The super source follower reaches that with a few tens of uA, because the shunt PMOS amplifies the follower's current change. A resistor loads the follower's drain, so that node has no slow pole and the local loop stays single-pole with the line as its dominant pole.
- Each amplifier and output stage is biased from nbias or pbias, which follow 1/R_rppd but not the setting.

## Figures

The generator's own rows on the extracted cell, from `signoff run signoff/csdac8.toml` on the commit that records the saturated state (build/signoff/csdac8/spec/values.csv), at the three locked corners and -40, 27 and 125 C:

| row | limit | worst | where | met |
|---|---|---|---|---|
| vbias_trimmed | 10% | 77.6% | tt (op in the saturated state at -40 C, 3.63 V) | no |
| vbias_quiescent | 200 uA | 682.8 uA | tt -40 C 3.63 V (the same state); 130.9 uA elsewhere | no |
| vbias_supply | 1% | 0.040% | ff_cold 125 C | yes |
| vbias_supply_dvdd | 1% | 0.058% | ff_cold -40 C | yes |
| vbias_startup_1us | 100 us | no value | -40 C at every corner (saturated state), ff_cold 125 C (ngspice stop) | no |
| vbias_rout | 1000 Ohm | 686 Ohm | ss_hot -40 C | yes |
| vbias_kick_up | 0.4 mV | 7.92 mV | ff_cold -40 C | no |
| vbias_kick_down | 0.4 mV | 81.9 mV | ff_cold -40 C | no |
| vbias_overshoot | 25% | 608% | ff_cold -40 C | no |

The loop report (`make loop-report`, runs/vbias_loop.md) gives the least phase margin over all 8 settings on the schematic: the bandgap loop 62.0 degrees, the replica loop 54.5, the vcasc stage 48.3 and the vbias stage 43.3 (ss_hot, -40 C). The sizing search holds 45 degrees at each corner's own temperature only, so the vbias stage's 43.3 and 43.8 (tt, -40 C) stand on the pending list.

## Start-up

The core has three DC states: the live one, one without current (vbg at 0 V), and a saturated one. The start-up circuit pulls the driver's gate low until nbias carries current, and on a fast ramp the driver takes vbg to about 3 V for a microsecond before the core's loop takes over. With the collector cascodes' gate at a fixed two diode drops (about 2 V), both npn then sit with their bases about 0.95 V above their collectors. Saturated, they draw almost nothing through the cascodes, the core mirror starves, the driver's gate stays low, and vbg stays near AVDD. `signoff sim signoff/csdac8.toml vbias_startup --corner ff_cold --at temp=-40` on the extracted cell left the full scale at 14.05 uA per cell, against 8.62 uA at DC, 150 us after a 1 us ramp to 3.63 V. Transients of the schematic generator with one unit cell on its lines (one deck a point, written for this study and not kept) reached the same state at tt and ss at -40 C on the same ramp, and an operating point of the extracted cell at ff_cold, -40 C and 3.63 V can land in it too. The start-up bench therefore ramps AVDD in 1 us to the highest supply as well as to each run's own, and the state is an open design fault on the pending list.

Two fixes were tried in the same study decks, and neither is in the design yet:

- The cascode gate as a follower of vbg (a PMOS in its own well, fed from pbias and from a 1 MOhm rppd), so the collectors follow the bases. It removes the state, but ngspice's operating point then fails at some corners and settings even from a full set of node voltages.
- A saturation release: a PMOS from vbg with its gate on the small npn's collector, which conducts only when a base is a threshold above its collector, drives through a 4 MOhm rppd and an inverter a PMOS that pulls the cascode gates to AVDD. All its devices are off in the live state. On the schematic a 1 us ramp then started the core at all 16 points tried (tt, ss and ff, -40, 27 and 125 C, AVDD 2.97, 3.3 and 3.63 V), and single operating points converged there. In the benches, though, with the matrix model on the lines, the operating points failed: 3 of the 73 of `signoff sim signoff/csdac8.toml vbias_fullscale --corner ff_cold --schematic`, and 23 of the first 26 of the same bench on the extracted cell in a `signoff run`, which was stopped there. A weaker sense does not release the state at ss and -40 C, and a stronger inverter made the schematic's operating points fail as well.

In every failing case ngspice's homotopy passes through the saturated region, and the npn's self-heating node turns the solution into NaN. With the kit's `selft=0` on the npn the same points converge, but the extracted netlist carries the kit's default, so every run here keeps self-heating on. The next attempt makes the release act only while AVDD comes up, or finds node sets that keep the homotopy out of saturation at every bench point.
