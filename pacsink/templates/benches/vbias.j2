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
* The bandgap also has states without current, so every operating point starts from the live one.
* The 1 TOhm shunts on every node let the operating points of the extracted cell converge without
* ngspice's transient fallback, which can stop before the replica filter has settled; they load the
* highest-impedance node, rep (about 10 MOhm), by 1e-5.
.option rshunt=1e12
.nodeset {% for node, value in nodeset.items() %}{{ node }}={{ value }}{{ " " if not loop.last }}{% endfor %}
{%- endmacro %}

{#- The setting as one voltage, vset, decoded into bias[2:0] at the DVDD level, so that a DC sweep
    steps through the settings. vb2 to vb0 add the bit edges of a transient on top. #}
{% macro setting_sources(value=0) -%}
vset vset 0 {{ value }}
{%- for bit in (2, 1, 0) %}
bbit{{ bit }} bit{{ bit }} 0 v = v(dvdd) * (floor((v(vset) + 0.5) / {{ 2 ** bit }}) - 2 * floor((v(vset) + 0.5) / {{ 2 ** (bit + 1) }}))
vb{{ bit }} bias{{ bit }} bit{{ bit }} dc 0 pwl(0 0 1 0)
{%- endfor %}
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

{#- Rows of a DC sweep into a table, one echo line a point: tag, the fixed fields, then the vectors #}
{% macro rows(tag, fields, vectors, path) -%}
let point = 0
while point < length({{ vectors[0] }})
{%- for vector in vectors %}
let row_{{ loop.index }} = {{ vector }}[point]
{%- endfor %}
echo "{{ tag }}{% for field in fields %} {{ field }}{% endfor %}{% for vector in vectors %} $&row_{{ loop.index }}{% endfor %}" >> {{ path }}
let point = point + 1
end
{%- endmacro %}

{#- vbg at the end of the transient just run #}
{% macro last(name, vector) -%}
let {{ name }} = {{ vector }}[length({{ vector }}) - 1]
{%- endmacro %}

{#- PWL of one bit through a list of setting changes (time, setting), at the DVDD level #}
{% macro bit_pwl(bit, first, changes, edge) -%}
{%- set state = namespace(level="$&dvdd_v" if first // 2 ** bit % 2 else "0") -%}
[ 0 {{ state.level }}
{%- for at, value in changes %} {{ fmt(at) }} {{ state.level }}
{%- set state.level = "$&dvdd_v" if value // 2 ** bit % 2 else "0" %} {{ fmt(at + edge) }} {{ state.level }}
{%- endfor %} 1 {{ state.level }} ]
{%- endmacro %}
