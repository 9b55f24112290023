* sizing: DC figures of one icell, {{ title }}
{%- import "common.j2" as common %}
{%- set hv = "sg13_hv_nmos" %}
{%- macro op(device, parameter) -%}@n.xdut.x{{ device }}.n{{ hv }}[{{ parameter }}]{%- endmacro %}
{{ common.setup(libraries, temp, cells) }}

* CELL, SWITCHED ON
xdut iout_i vbias vcasc sel sel sel dvdd 0 icell
Vsel sel 0 0
Vdvdd dvdd 0 {{ dvdd }}
Vout iout 0 {{ fmt(servo_vout) }}
Vsense iout iout_i 0

* CURRENT SERVO
* vbias = vhold + v(x), where x integrates the current error through a 1e12 Ohm load while
* vhold is 0, then is shorted so that vhold alone holds vbias for the sweeps.
Iref 0 x {{ current }}
Fsense x 0 Vsense 1
Rx x 0 1e12
Bbias vbias hold V = min(max(v(x), 0), 3.3)
Vhold hold 0 0
* vcasc = slope vbias + offset
Ecasc vcasc offset vbias 0 {{ fmt(vcasc_slope) }}
Voffset offset 0 {{ fmt(vcasc_offset) }}
.nodeset v(x)={{ fmt(vbias_guess) }}

.control
set num_threads=1
option reltol=1e-7
* vectors that later plots read live in const
setplot const
let ilow = 0
let ifull = 0
op
let vbias_v = v(vbias)
let iservo = i(vsense)
print vbias_v iservo
set vbias_hold = "$&vbias_v"
alter rx 1e-3
alter vhold dc = $vbias_hold

* LOWEST OUTPUT: HEADROOM AND IMPEDANCE
alter vout dc = {{ fmt(vout_min) }}
op
let headroom_mv = (v(xdut.nsink) - {{ op("msink", "vdss") }}) * 1e3
let cascode_margin_mv = ({{ op("mcascode", "vds") }} - {{ op("mcascode", "vdss") }}) * 1e3
print headroom_mv cascode_margin_mv
alter vout dc = {{ fmt(vout_min - zout_step) }}
op
let ilow = i(vsense)
alter vout dc = {{ fmt(vout_min + zout_step) }}
op
let ihigh = i(vsense)
let zout_low_mohm = {{ fmt(2 * zout_step) }} / (ihigh - ilow) / 1e6
print zout_low_mohm

* IMPEDANCE AT THIS CORNER'S OWN LOWEST OUTPUT, AVDD LESS THE LARGEST FULL SCALE
alter vout dc = {{ fmt(vout_corner - zout_step) }}
op
let ilow = i(vsense)
alter vout dc = {{ fmt(vout_corner + zout_step) }}
op
let ihigh = i(vsense)
let zout_corner_mohm = {{ fmt(2 * zout_step) }} / (ihigh - ilow) / 1e6
print zout_corner_mohm

* UNIT CURRENT AT 1.3 V AND AT AVDD
alter vout dc = 1.3
op
let iout_1v3_ua = i(vsense) * 1e6
let cout_ff = ({{ op("mcascode", "cjd") }} + {{ op("mcascode", "cgdol") }} + max({{ op("mcascode", "cdd") }}, 0)) * 1e15
print iout_1v3_ua cout_ff
alter vout dc = {{ avdd }}
op
let iout_avdd_ua = i(vsense) * 1e6
print iout_avdd_ua

* OUTPUT AT CODE 255: SENSITIVITIES AND LINE LOAD
alter vout dc = {{ fmt(vout_full) }}
op
let ifull = i(vsense)
let gm_over_i = {{ op("msink", "gm") }} / {{ op("msink", "ids") }}
let cline_ff = ({{ op("msink", "cgg") }} + {{ op("msink", "cgsol") }} + {{ op("msink", "cgdol") }} + {{ op("mcancel", "cgg") }}) * 1e15
let fs_err_pct = ({{ cells_on }} * ifull / {{ full_scale }} - 1) * 100
let gm_switch_over_i = {{ op("mswitch", "gm") }} / ifull
let gm_cascode_over_i = {{ op("mcascode", "gm") }} / ifull
print gm_over_i cline_ff fs_err_pct gm_switch_over_i gm_cascode_over_i
alter vhold acmag = 1
ac lin 1 10 10
let sens_sink = mag(i(vsense)) / ifull
print sens_sink
alter vhold acmag = 0
alter voffset acmag = 1
ac lin 1 10 10
let sens_cascode = mag(i(vsense)) / ifull
print sens_cascode
alter voffset acmag = 0
alter vdvdd acmag = 1
ac lin 1 10 10
let sens_switch = mag(i(vsense)) / ifull
print sens_switch
alter vdvdd acmag = 0

* COMPLIANCE
* Largest deviation of the current from its value at {{ fmt(compliance_high) }} V over {{ fmt(compliance_low) }} to {{ fmt(compliance_high) }} V.
dc vout {{ fmt(compliance_low) }} {{ fmt(compliance_high) }} {{ fmt(compliance_step) }}
let icomp = i(vsense)
let ntop = length(icomp) - 1
let compliance_pct = vecmax(abs(icomp / icomp[ntop] - 1)) * 100
print compliance_pct

* LOAD BOW
* One point for each code from 255 up to 0, the output falling by R_L I_unit per code.
* INL(n) = n (I(V_n) / I(V_255) - 1) against the endpoint line, in LSB.
dc vout {{ fmt(vout_full) }} {{ avdd }} {{ fmt(code_step) }}
let icode = i(vsense)
let ncode = ({{ avdd }} - v(iout)) / {{ fmt(code_step) }}
let inl = ncode * (icode / icode[0] - 1)
let bow_lsb = vecmax(abs(inl))
print bow_lsb
.endc
.end
