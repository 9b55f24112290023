* icell: unit current sink of CSDAC8
{%- macro dev(name, d, g, s, b, group) %}
{%- set p = cell[group] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ models[group] }} w={{ "%.4g" % p.w_um }}u l={{ "%.4g" % p.l_um }}u ng={{ p.ng }}
{%- endmacro %}
.subckt icell iout vbias vcasc row_n prev_n col_n dvdd vss

* SINK STACK
{{- dev("Msink", "nsink", "vbias", "vss", "vss", "sink") }}
{{- dev("Mswitch", "ncas", "en", "nsink", "vss", "switch") }}
{{- dev("Mcascode", "iout", "vcasc", "ncas", "vss", "cascode") }}

* KICK CANCELLATION AND CASCODE PULL-UP
{%- if cancel is not defined or cancel %}
{{- dev("Mcancel", "en_n", "vbias", "en_n", "vss", "cancel") }}
{%- endif %}
{{- dev("Mpullup", "ncas", "en", "dvdd", "dvdd", "pullup") }}

* SELECT LOGIC
* en = !((prev_n | col_n) & row_n)
{{- dev("Mn1", "en", "row_n", "nx", "vss", "logic_n") }}
{{- dev("Mn2", "nx", "prev_n", "vss", "vss", "logic_n") }}
{{- dev("Mn3", "nx", "col_n", "vss", "vss", "logic_n") }}
{{- dev("Mp1", "en", "row_n", "dvdd", "dvdd", "logic_p") }}
{{- dev("Mp2", "en", "prev_n", "py", "dvdd", "logic_p") }}
{{- dev("Mp3", "py", "col_n", "dvdd", "dvdd", "logic_p") }}
{{- dev("Mn4", "en_n", "en", "vss", "vss", "logic_n") }}
{{- dev("Mp4", "en_n", "en", "dvdd", "dvdd", "logic_p") }}
.ends icell
