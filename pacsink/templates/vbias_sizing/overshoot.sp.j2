* vbias_overshoot: step of vbias on a change of setting, every step of the loop report, {{ title }}
{%- for line in libraries %}
{{ line }}
{%- endfor %}
.temp {{ temp }}
{{ cells }}

* GENERATOR
xdut vbias vcasc bias2 bias1 bias0 avdd dvdd 0 vbias
.option rshunt=1e12
.nodeset v(vbias)={{ fmt(vbias) }} v(vcasc)={{ fmt(vcasc) }} v(xdut.vbg)={{ fmt(vbg) }}

* MATRIX AT CODE 255
* The same model as the sign-off step bench: one cell, copies of its gate currents, the line wiring
* and the cell's share of the load.
vgate vbias vbias_cell 0
vcgate vcasc vcasc_cell 0
xcell iout vbias_cell vcasc_cell 0 dvdd dvdd dvdd 0 icell
fgate vbias 0 vgate {{ cells_on - 1 }}
fcgate vcasc 0 vcgate {{ cells_on - 1 }}
cline vbias 0 {{ fmt(line_vbias_f) }}
ccline vcasc 0 {{ fmt(line_vcasc_f) }}
eload avdd_load 0 avdd 0 1
vload avdd_load nload 0
rload nload iout {{ fmt(load_ohm) }}
cload iout 0 {{ fmt(load_f) }}

* SUPPLIES
va avdd 0 {{ avdd }}
vd dvdd 0 {{ dvdd }}
vb2 bias2 0 dc 0 pwl(0 0 1 0)
vb1 bias1 0 dc 0 pwl(0 0 1 0)
vb0 bias0 0 dc 0 pwl(0 0 1 0)

.control
set num_threads=1
{{ optran }}
set wr_singlescale
set wr_vecnames

* VBIAS AT EVERY SETTING
{%- for setting in range(8) %}
alter vb2 dc = {{ dvdd if setting // 4 % 2 else 0 }}
alter vb1 dc = {{ dvdd if setting // 2 % 2 else 0 }}
alter vb0 dc = {{ dvdd if setting % 2 else 0 }}
op
echo "dc {{ setting }} $&v(vbias)" >> {{ table }}
destroy all
{%- endfor %}
{%- for low, high in steps %}

* STEP {{ low }} TO {{ high }}
* The operating point of the transient takes the DC values, so they are set to the first setting.
{%- for bit in (2, 1, 0) %}
{%- set before = dvdd if low // 2 ** bit % 2 else 0 %}
{%- set after = dvdd if high // 2 ** bit % 2 else 0 %}
alter vb{{ bit }} dc = {{ before }}
alter @vb{{ bit }}[pwl] = [ 0 {{ before }} {{ fmt(step.at) }} {{ before }} {{ fmt(step.at + step.edge) }} {{ after }} 1 {{ after }} ]
{%- endfor %}
tran {{ fmt(step.step) }} {{ fmt(step.stop) }}
let vline = v(vbias)
wrdata {{ waveform(low, high) }} vline
destroy all
{%- endfor %}
.endc

.end
