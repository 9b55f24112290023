* one cell, vbias kick on switching{{ " with" if cancel else " without" }} the cancelling device: {{ title }}
{%- macro dev(name, d, g, s, b, group) %}
{%- set p = cell[group] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ models[group] }} w={{ "%.4g" % p.w_um }}u l={{ "%.4g" % p.l_um }}u ng={{ p.ng }}
{%- endmacro %}
{% for line in libraries %}
{{ line }}
{%- endfor %}
.temp {{ temp }}
.option klu

* CELL
{{- dev("Msink", "nsink", "vbias", "vss", "vss", "sink") }}
{{- dev("Mswitch", "ncas", "en", "nsink", "vss", "switch") }}
{{- dev("Mcascode", "iout", "vcasc", "ncas", "vss", "cascode") }}
{%- if cancel %}
{{- dev("Mcancel", "en_n", "vbias", "en_n", "vss", "cancel") }}
{%- endif %}
{{- dev("Mpullup", "ncas", "en", "dvdd", "dvdd", "pullup") }}
Vss vss 0 0
Vdvdd dvdd 0 {{ dvdd }}
Vavdd avdd 0 {{ avdd }}

* ENABLE EDGES
Ven en 0 PWL(0 0 {{ t_on }} 0 {{ t_on + t_edge }} {{ dvdd }} {{ t_off }} {{ dvdd }} {{ t_off + t_edge }} 0)
Ven_n en_n 0 PWL(0 {{ dvdd }} {{ t_on }} {{ dvdd }} {{ t_on + t_edge }} 0 {{ t_off }} 0 {{ t_off + t_edge }} {{ dvdd }})

* SHARE OF THE LOAD, THE VBIAS DRIVER AND THE LINE
Rload avdd iout {{ r_load }}
Cload iout 0 {{ c_load }}
Vdrive drive 0 {{ vbias }}
Rdrive vbias drive {{ r_drive }}
Cline vbias 0 {{ c_line }}
Vcasc vcasc 0 {{ vcasc }}

.control
tran {{ t_step }} {{ t_end }}
let kick = v(vbias) - {{ vbias }}
let iback = (v(vbias) - v(drive)) / {{ r_drive }}
meas tran kick_on_max max kick from={{ t_on }} to={{ t_off }}
meas tran kick_on_min min kick from={{ t_on }} to={{ t_off }}
meas tran kick_off_max max kick from={{ t_off }} to={{ t_end }}
meas tran kick_off_min min kick from={{ t_off }} to={{ t_end }}
meas tran late_on_max max kick from={{ t_on + t_late }} to={{ t_off }}
meas tran late_on_min min kick from={{ t_on + t_late }} to={{ t_off }}
meas tran late_off_max max kick from={{ t_off + t_late }} to={{ t_end }}
meas tran late_off_min min kick from={{ t_off + t_late }} to={{ t_end }}
meas tran charge_on integ iback from={{ t_on }} to={{ t_off }}
meas tran charge_off integ iback from={{ t_off }} to={{ t_end }}
meas tran vout_on_settle find v(iout) at={{ t_on + t_settle }}
meas tran vout_on_final find v(iout) at={{ t_off }}
meas tran vout_off_settle find v(iout) at={{ t_off + t_settle }}
meas tran vout_off_final find v(iout) at={{ t_end }}
.endc
.end
