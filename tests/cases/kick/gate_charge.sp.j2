* sink gate charge between the on-state drain voltage and 0 V, from DC operating points: {{ title }}
{%- macro dev(name, d, g, s, b, group) %}
{%- set p = cell[group] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ models[group] }} w={{ "%.4g" % p.w_um }}u l={{ "%.4g" % p.l_um }}u ng={{ p.ng }}
{%- endmacro %}
{% for line in libraries %}
{{ line }}
{%- endfor %}
.temp {{ temp }}
.option klu

* CELL SWITCHED ON, LOAD AS IN THE KICK BENCH
{{- dev("Msink", "nsink", "vbias", "vss", "vss", "sink") }}
{{- dev("Mswitch", "ncas", "dvdd", "nsink", "vss", "switch") }}
{{- dev("Mcascode", "iout", "vcasc", "ncas", "vss", "cascode") }}
{{- dev("Mpullup", "ncas", "dvdd", "dvdd", "dvdd", "pullup") }}
Vss vss 0 0
Vdvdd dvdd 0 {{ dvdd }}
Vavdd avdd 0 {{ avdd }}
Rload avdd iout {{ r_load }}
Vbias vbias 0 {{ vbias }}
Vcasc vcasc 0 {{ vcasc }}

* LONE SINK
{{- dev("Mlone", "drain", "gate", "vss", "vss", "sink") }}
Vgate gate 0 {{ vbias }}
Vdrain drain 0 0 ac 1

.control
op
let vd_on = v(nsink)
let sweep_step = vd_on / {{ points }}
let sweep_stop = vd_on + sweep_step / 2
print vd_on
set vd_on_text = "$&vd_on"
set sweep_step_text = "$&sweep_step"
set sweep_stop_text = "$&sweep_stop"

* gate charge from the drain transcapacitance, cgd being intrinsic only
save all @n.xmlone.nsg13_hv_nmos[cgd] @n.xmlone.nsg13_hv_nmos[cgdol]
dc vdrain 0 $sweep_stop_text $sweep_step_text
let cgd_total = @n.xmlone.nsg13_hv_nmos[cgd] + @n.xmlone.nsg13_hv_nmos[cgdol]
let charge = integ(cgd_total)
let overlap = integ(@n.xmlone.nsg13_hv_nmos[cgdol])
let last = length(charge) - 1
let q_returned = charge[last]
let q_overlap = overlap[last]
let sweep_end_v = v(drain)[last]
let cgd_total_zero = cgd_total[0]
let cgd_total_on = cgd_total[last]
print q_returned q_overlap sweep_end_v cgd_total_zero cgd_total_on

* dQg/dVd from the gate current of a drain excitation, at both ends
alter vdrain dc = 0
ac lin 1 {{ frequency }} {{ frequency }}
let dqg_dvd_zero = imag(-i(vgate)) / (2 * pi * {{ frequency }})
print dqg_dvd_zero
alter vdrain dc = $vd_on_text
ac lin 1 {{ frequency }} {{ frequency }}
let dqg_dvd_on = imag(-i(vgate)) / (2 * pi * {{ frequency }})
print dqg_dvd_on
.endc
.end
