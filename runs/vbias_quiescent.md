# Quiescent table of the Vbias generator

Made by `python -m pacsink.quiescent --out runs/vbias_quiescent.md` from the design point design/csdac8.toml, with a 0 V ammeter on every device terminal at avdd.

Quiescent AVDD current of the Vbias generator at ff_cold (ff MOS, resistors, capacitors and HBT at bcs, DVDD 1.32 V), setting 7, AVDD 3.63 V and code 0. The matrix load is fed from its own source.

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
