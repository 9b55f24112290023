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
