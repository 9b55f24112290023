{#- vcasc from the generator's law: slope times vbias plus the offset #}
{% macro law(vector) -%}
{%- if bias.vcasc_slope != 1 %}{{ fmt(bias.vcasc_slope) }} * {% endif %}{{ vector }} {{ "+" if bias.vcasc_offset_v >= 0 else "-" }} {{ fmt(bias.vcasc_offset_v | abs) }}
{%- endmacro %}

{% macro dut() -%}
xdut iout vbias vcasc row_n prev_n col_n dvdd 0 icell
{%- endmacro %}

{% macro sources() -%}
vout iout 0 {{ fmt(servo.vout) }}
vb vbias 0 {{ fmt(bias.vbias_v) }}
vc vcasc 0 {{ fmt(bias.vcasc_v) }}
vd dvdd 0 {dvdd}
va avdd 0 {vdd}
vrow row_n 0 0
vprev prev_n 0 0
vcol col_n 0 0
{%- endmacro %}

{% macro start() -%}
set num_threads=1
option reltol={{ fmt(solver.reltol) }}
setplot const
let avdd_v = @va[dc]
let dvdd_v = @vd[dc]
{%- endmacro %}

{#- Bisection of vbias until the switched-on cell sinks the unit current, as the
    replica loop of the Vbias generator will. A miss stops the run with an error. #}
{% macro servo_vbias() -%}
* SERVO VBIAS
setplot const
let iunit = {{ iunit }}
let vlow = {{ fmt(servo.low) }}
let vhigh = {{ fmt(servo.high) }}
let vmid = vlow
let isink = 0
alter vout dc = {{ fmt(servo.vout) }}
repeat {{ servo.steps }}
let vmid = (vlow + vhigh) / 2
alter vb dc = vmid
{%- if bias.vcasc_offset_v is not none %}
alter vc dc = {{ law("vmid") }}
{%- endif %}
op
let isink = -i(vout)
if isink > iunit
let vhigh = vmid
else
let vlow = vmid
end
destroy all
end
let vbias_v = (vlow + vhigh) / 2
alter vb dc = vbias_v
{%- if bias.vcasc_offset_v is not none %}
alter vc dc = {{ law("vbias_v") }}
{%- endif %}
let vcasc_v = @vc[dc]
op
let isink = -i(vout)
destroy all
let servo_miss = abs(isink / iunit - 1)
if servo_miss > {{ fmt(servo.tolerance) }}
echo "error: vbias servo missed the unit current by $&servo_miss of it, search ended at $&vbias_v V"
quit 1
end
{%- endmacro %}
