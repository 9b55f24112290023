* sizing: one icell with its 1/{{ cells_on }} share of the load, the iout capacitance and the line drivers, {{ title }}
{%- import "common.j2" as common %}
{{ common.setup(libraries, temp, cells) }}

* CELL
* prev_n and col_n high, so row_n alone switches the cell (on while low)
xdut iout vbias vcasc row_n high high dvdd 0 icell
Vhigh high 0 {{ dvdd }}
Vdvdd dvdd 0 {{ dvdd }}

* DATA EDGE
* row_n is a DC part in series with a step that is 0 at time 0, so that an operating point with
* the DC part at its final value gives the DC output of the target code in this same bench.
Vrow row_n step {{ fmt(row_initial) }}
Vstep step 0 PWL(0 0 {{ fmt(t_edge) }} 0 {{ fmt(t_edge + edge) }} {{ fmt(row_final - row_initial) }})

* SHARE OF THE LOAD
Vavdd avdd 0 {{ avdd }}
Rload avdd iout {{ fmt(r_load) }}
Cload iout 0 {{ fmt(c_load) }}

* SHARE OF THE VBIAS AND VCASC DRIVERS
Vbdrive bdrive 0 {{ fmt(vbias) }}
Rbdrive vbias bdrive {{ fmt(r_drive) }}
Cbline vbias 0 {{ fmt(c_line) }}
Vcdrive cdrive 0 {{ fmt(vcasc) }}
Rcdrive vcasc cdrive {{ fmt(r_drive) }}

.control
set num_threads=1
alter vrow dc = {{ fmt(row_final) }}
op
let vout_dc = v(iout)
let vbias_dc = v(vbias)
print vout_dc vbias_dc
alter vrow dc = {{ fmt(row_initial) }}
tran {{ fmt(t_step) }} {{ fmt(t_stop) }} 0 {{ fmt(t_step) }}
wrdata wave.txt v(iout) v(vbias) v(row_n)
.endc
.end
