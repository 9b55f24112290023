* icell_dummy: row-end dummy of the matrix, the devices of icell with every terminal on vss
{%- macro dev(name, group) %}
{%- set p = cell[group] %}
X{{ name }} vss vss vss vss {{ models[group] }} w={{ "%.4g" % p.w_um }}u l={{ "%.4g" % p.l_um }}u ng={{ p.ng }}
{%- endmacro %}
.subckt icell_dummy vss
{{- dev("Msink", "sink") }}
{{- dev("Mswitch", "switch") }}
{{- dev("Mcascode", "cascode") }}
{{- dev("Mcancel", "cancel") }}
{{- dev("Mpullup", "pullup") }}
{%- for index in range(1, 5) %}
{{- dev("Mn" ~ index, "logic_n") }}
{{- dev("Mp" ~ index, "logic_p") }}
{%- endfor %}
.ends icell_dummy
