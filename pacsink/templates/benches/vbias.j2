{#- Models, temperature, supplies and cells for our own runs; a sign-off deck leaves them out,
    since signoff supplies them. #}
{% macro own_setup() -%}
{%- if own %}
{%- for line in own.libraries %}
{{ line }}
{%- endfor %}
.temp {{ own.temp }}
.param vdd={{ fmt(own.vdd) }} dvdd={{ fmt(own.dvdd) }}
{%- for path in own.cells %}
.include {{ path }}
{%- endfor %}
{%- endif %}
{%- endmacro %}

{% macro dut(bits="bias2 bias1 bias0") -%}
xdut vbias vcasc {{ bits }} avdd dvdd 0 vbias
* The bandgap also has states without current, so every operating point starts near the live one.
* The 1 TOhm shunts on every node let the operating points of the extracted cell converge without
* ngspice's transient fallback, which can stop before the replica filter has settled; they load the
* highest-impedance node, rep (about 10 MOhm), by 1e-5.
.option rshunt=1e12
.nodeset v(vbias)={{ fmt(nodeset.vbias) }} v(vcasc)={{ fmt(nodeset.vcasc) }} v(xdut.vbg)={{ fmt(nodeset.vbg) }}
{%- endmacro %}

{#- One real cell stands for the matrix. The current-controlled sources draw from each line
    the copies' share of the cell's gate current, so the generator sees the gates of every
    cell with their real charge. The dummy cells have their gates on vss and are left out. #}
{% macro matrix() -%}
* MATRIX MODEL
vgate vbias vbias_cell 0
vcgate vcasc vcasc_cell 0
xcell iout vbias_cell vcasc_cell row_n dvdd dvdd dvdd 0 icell
fgate vbias 0 vgate {{ model.copies }}
fcgate vcasc 0 vcgate {{ model.copies }}

* LINE WIRING
cline vbias 0 {{ fmt(model.line_vbias_f) }}
ccline vcasc 0 {{ fmt(model.line_vcasc_f) }}

* SHARE OF THE LOAD
* The load follows AVDD through its own source, so that the AVDD source feeds the generator alone.
eload avdd_load 0 avdd 0 1
vload avdd_load nload 0
rload nload iout {{ fmt(model.load_ohm) }}
cload iout 0 {{ fmt(model.load_f) }}
{%- endmacro %}

{% macro start(reltol=none) -%}
set num_threads=1
* an operating point that falls back to a pseudo-transient runs it until the slow nodes settle
{{ optran }}
set wr_singlescale
set wr_vecnames
{%- if reltol %}
option reltol={{ fmt(reltol) }}
{%- endif %}
setplot const
let avdd_v = @va[dc]
let dvdd_v = @vd[dc]
{%- endmacro %}

{#- bias[2:0] as DC levels for one setting #}
{% macro setting(value) -%}
alter vb2 dc = {{ level(value, 2) }}
alter vb1 dc = {{ level(value, 1) }}
alter vb0 dc = {{ level(value, 0) }}
{%- endmacro %}

{% macro level(value, bit) -%}
{{ "dvdd_v" if value // 2 ** bit % 2 else "0" }}
{%- endmacro %}

{#- PWL of one bit through a list of setting changes (time, setting), at the DVDD level #}
{% macro bit_pwl(bit, first, changes, edge) -%}
{%- set state = namespace(level="$&dvdd_v" if first // 2 ** bit % 2 else "0") -%}
[ 0 {{ state.level }}
{%- for at, value in changes %} {{ fmt(at) }} {{ state.level }}
{%- set state.level = "$&dvdd_v" if value // 2 ** bit % 2 else "0" %} {{ fmt(at + edge) }} {{ state.level }}
{%- endfor %} 1 {{ state.level }} ]
{%- endmacro %}
