# Design point for the bench renderer tests: icell sizes with a [bias] table.

[icell.sink]
w_um = 8.0
l_um = 2.0
ng = 1

[icell.switch]
w_um = 4.0
l_um = 0.45
ng = 1

[icell.cascode]
w_um = 2.0
l_um = 1.0
ng = 1

[icell.cancel]
w_um = 4.0
l_um = 2.0
ng = 1

[icell.pullup]
w_um = 0.3
l_um = 0.13
ng = 1

[icell.logic_n]
w_um = 0.5
l_um = 0.13
ng = 1

[icell.logic_p]
w_um = 1.0
l_um = 0.13
ng = 1

[bias]
vbias_v = 0.82
vcasc_v = 1.4
