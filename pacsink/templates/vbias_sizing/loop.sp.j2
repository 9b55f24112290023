* vbias_loop: loop gain of every loop of the Vbias generator by Tian's method, {{ title }}
{%- for line in libraries %}
{{ line }}
{%- endfor %}
.temp {{ temp }}
{{ cells }}

* GENERATOR WITH ITS LOOPS BROKEN
xdut vbias vcasc bias2 bias1 bias0 avdd dvdd 0 {{ probe_ports }} vbias_probe
{%- for name, nets in loops.items() %}
v{{ name }} {{ nets[1] }} {{ nets[0] }} dc 0 ac 0
i{{ name }} 0 {{ nets[0] }} dc 0 ac 0
{%- endfor %}
* The same start as the generator's benches: 1 TOhm shunts and the live bandgap state. The sparse
* solver stays the default one: with KLU the operating points came out NaN at tt and 27 C.
.option rshunt=1e12
.nodeset v(vbias)={{ fmt(vbias) }} v(vcasc)={{ fmt(vcasc) }} v(xdut.vbg)={{ fmt(vbg) }}

* MATRIX AT CODE 255
* One cell and current-controlled copies of its gate currents stand for the 255 cells on the lines.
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

* SUPPLIES
va avdd 0 {{ avdd }}
vd dvdd 0 {{ dvdd }}
vb2 bias2 0 0
vb1 bias1 0 0
vb0 bias0 0 0

.control
set num_threads=1
{{ optran }}
* Every AC analysis of the run makes the next plot ac1, ac2 ..., so no plot is destroyed.
{%- for setting in settings %}
{%- set outer = loop %}

* SETTING {{ setting }}
alter vb2 dc = {{ dvdd if setting // 4 % 2 else 0 }}
alter vb1 dc = {{ dvdd if setting // 2 % 2 else 0 }}
alter vb0 dc = {{ dvdd if setting % 2 else 0 }}
op
let ifs_s{{ setting }}_ma = i(vload) * {{ cells_on }} * 1e3
let iavdd_s{{ setting }}_ua = -i(va) * 1e6
let vbias_s{{ setting }}_v = v(vbias)
print ifs_s{{ setting }}_ma iavdd_s{{ setting }}_ua vbias_s{{ setting }}_v
{%- for name, nets in loops.items() %}
alter v{{ name }} acmag = 1
ac dec {{ points }} {{ fmt(low) }} {{ fmt(high) }}
let tv = -v({{ nets[0] }}) / v({{ nets[1] }})
alter v{{ name }} acmag = 0
alter i{{ name }} acmag = 1
ac dec {{ points }} {{ fmt(low) }} {{ fmt(high) }}
let ti = (i(v{{ name }}) + 1) / (-i(v{{ name }}))
let tloop = (ac{{ outer.index0 * loop.length * 2 + loop.index0 * 2 + 1 }}.tv * ti - 1) / (ac{{ outer.index0 * loop.length * 2 + loop.index0 * 2 + 1 }}.tv + ti + 2)
alter i{{ name }} acmag = 0
let gain = mag(tloop)
let phase = 180 / pi * cph(tloop)
meas ac crossing_s{{ setting }}_{{ name }} when gain=1 fall=1
meas ac phase_s{{ setting }}_{{ name }} find phase when gain=1 fall=1
let pm_s{{ setting }}_{{ name }}_deg = 180 + phase_s{{ setting }}_{{ name }}
let gain_s{{ setting }}_{{ name }}_db = db(gain[0])
print pm_s{{ setting }}_{{ name }}_deg gain_s{{ setting }}_{{ name }}_db
{%- endfor %}
{%- endfor %}
.endc

.end
